# MALVA

MALVA is a 4-bit, 5 GS/s flash analog-to-digital converter in IHP SG13G2 with
npn13G2 HBTs. It digitizes one in-phase or quadrature lane of a coherent QPSK
optical receiver and sits beside the receiver's CMOS DSP. Fifteen comparators
sample the input on one clock edge, and a pipelined binary tree of clocked CML
XOR gates turns their thermometer code straight into Gray code, with no
bubble-correction logic. The architecture follows Adamczyk and Noé, "5-bit 12.5
Gsamples/s Analog-to-Digital Converter for a Digital Receiver in a Synchronous
Optical QPSK Transmission System", section II.

The converter runs from one 2.5 V supply (2.375 to 2.625 V) over 0 to 85 °C.
The clock, the ladder references and one 100 uA bias current come from outside
through 50 ohm, and each output drives 100 ohm differential and 50 fF.

```
vinp,vinn ─► inbuf ─► bufp,bufn ─► 15 × preamp ◄── r1…r15 ◄── ladder ◄── vrt, vrb
                                     │ o1…o15
ckp,ckn ─► clkin ─► 5 × clkbuf ──────┼────────────► clocks to every latch
                        │            ▼
                        │  15 × (sampler + latch) ─► t1…t15 (thermometer)
                        │            ▼
                        │  Gray tree: 11 × (xor2 + latch), delay latches, retiming
                        ▼            ▼
                div2 ─► outdrv ─► clkoutp/n      4 × outdrv ─► g0…g3 (g3 = MSB)
ibias ─► bias ─► vbn (LV NMOS tails), vbnh (HV NMOS pull-downs), vcas (cascodes)
```

## Results

The front end (inbuf, the ladder and the fifteen preamplifiers) is drawn, and
every bench that includes it simulates its extracted netlist, with the wiring
capacitance that Magic extracts and the equal MOS fingers merged into m copies
(layout/merge_fingers.py). The comparators, clock, Gray tree and output
drivers are still schematics with estimated wire loads. The source column says
which of the two a figure rests on. Every figure comes from the CI run
(`JOBS=2 bash .ci/run`, which calls `make check`) of revision 323b364 on a clean clone,
read from build/signoff/malva/spec/table.md and build/signoff/frontend/spec/table.md,
unless the run column names another command.

| figure | limit | worst | corner | source | run |
|---|---|---|---|---|---|
| code error, 128 codes of a 90% sine at 31/64 fs, 5 GS/s | at most 1 LSB | 1 LSB | all four | extracted front end | conversion bench, CI |
| ENOB of the same 128 codes | at least 3.5 bit | 3.666 bit (3.678 tt, 3.885 slow, 3.702 fast) | slow_cold | extracted front end | conversion bench, CI |
| largest distance of a code from the best-fit sine | | 0.720 LSB | tt | extracted front end | conversion bench, CI |
| latency | 3 cycles | 3 cycles | all four | extracted front end | conversion bench, CI |
| overrange words wrong (1000 before the step, 0000 after) | 0 | 0 | all four | extracted front end | conversion bench, CI |
| highest HBT collector-emitter voltage | at most 1.5 V | 1.387 V | slow_cold | extracted front end | conversion bench, CI |
| highest LV NMOS drain-source voltage | at most 1.2 V | 0.907 V | fast | extracted front end | conversion bench, CI |
| power at 5 GS/s | at most 800 mW | 533 mW (581 mW at fast) | tt | extracted front end | conversion bench, CI |
| threshold INL | at most 0.3 LSB | 0.066 LSB | slow_cold | extracted front end | thresholds bench, CI |
| threshold DNL | at most 0.3 LSB | 0.066 LSB | slow_cold | extracted front end | thresholds bench, CI |
| missing codes | 0 | 0 | all four | extracted front end | thresholds bench, CI |
| threshold INL under mismatch, 30 samples | at most 0.45 LSB | 0.326 LSB | tt, sample 10 | extracted front end | thresholds bench, CI |
| threshold INL under mismatch, 10 samples | at most 0.45 LSB | 0.248 LSB in the 8 draws that started; draws 4 and 10 found no operating point | slow, sample 8 | extracted front end | thresholds bench, CI; pending |
| threshold offset at mid-scale, mean and 3 sigma of 30 samples | within 12.5 mV | -5.3 to 7.5 mV (mean 1.09, sigma 2.14 mV) | tt | extracted front end | thresholds bench, CI |
| preamplifier tail drain less its sized saturation voltage | at least 0.05 V | 0.315 V | slow_cold | extracted front end | thresholds bench, CI |
| INL of the preamplifier outputs' zero crossings | at most 0.3 LSB | 0.048 LSB | slow | extracted front end | frontend_inl bench, CI |
| -3 dB input bandwidth from 50 ohm | at least 4 GHz | 5.36 GHz | slow | extracted front end | bandwidth bench, CI |
| mid-scale threshold shift, 20 mVpp 100 MHz supply ripple | at most 0.2 LSB | 6.5e-5 LSB | slow | extracted front end | ripple bench, CI |
| the same, 3 mismatch samples | at most 0.2 LSB | 6.7e-4 LSB | tt, sample 1 | extracted front end | ripple bench, CI |
| shift at thresholds 1 and 15, no mismatch | | 3.0e-3 LSB (threshold 1, slow_cold) and 2.2e-3 LSB (threshold 15, fast) | | extracted front end | ripple bench, CI |
| Gray tree words wrong (16 codes, overranges, 240 single bubbles) | 0 | 0 | all four | schematic | tree bench, CI |
| Gray tree output skew | at most 10 ps | 1.4 ps | slow | schematic | tree bench, CI |
| HBT collector-emitter voltage, clock and input pins open | at most 1.5 V | 1.161 V | fast | extracted front end | open_inputs bench, CI |
| front end DRC errors, LVS | 0, match | 0, match | | layout | frontend configuration, CI |
| model ENOB at 5 GS/s, and the model's thresholds against the transistors | at least 3.4 bit, within 0.1 LSB | not built | slow, every corner | model | see the pending list |
| monitor testbench failures and output bits unknown after reset | 0, 0 | 0, 0 | | RTL around the model | `signoff sim signoff/malva.toml monitor_bench monitor_flow`, revision 099dedc |
| monitor worst setup or hold slack, 3.2 ns clock, 5% derate | at least 0 ns | 0.094 ns (setup) | slow standard cells | routed layout | the same |
| monitor routing, antenna and DRC violations | 0 | 0 | | routed layout | the same |

Because the ladder references are fixed sources behind 50 ohm, 1 LSB at the
input pins follows the ladder's resistance. The thresholds bench of the same
run gives:

| corner | 1 LSB at the pins | full scale |
|---|---|---|
| tt | 25.23 mV | 403.7 mVpp |
| slow | 26.53 mV | 424.5 mVpp |
| slow_cold | 25.80 mV | 412.7 mVpp |
| fast | 23.85 mV | 381.6 mVpp |

From tt to slow the LSB grows by 5.1%. With the earlier six-instance
followers it grew by 4.9%, of which the ladder's span took 4.8%, because its
rsil segments rise against the 50 ohm sources, and the input follower's gain
0.3%. The preamplifier's gain does not set the thresholds, which are the zero
crossings of its two like pairs. The datasheet gives the runs behind that
split, which was not measured again for the twelve-instance followers.

After the CI run of 323b364 the input, clock and output terminations were
shortened to 50 ohm at tt (revision 85311f9), which brings the conversion
bench's sine at the pins from 381.5 to 361.4 mVpp. Its run at tt then read a
code error of 1 LSB, 3.850 bit, 532.5 mW and 1.308 V. The other rows were not
run again on the new terminations. The design failures (Terminations above
50 ohm) give both runs.

Ten mismatch samples at slow_cold and at fast, which CI leaves out (the
thresholds bench with `--samples 10`, as `make mismatch` runs it, on the
circuits and extracted front end of revision 37c413a; 8.8 CPU minutes at
fast), give:

| corner | worst INL | offset sigma | offset, mean and 3 sigma |
|---|---|---|---|
| slow_cold | 0.319 LSB | 2.32 mV | -6.0 to 7.9 mV |
| fast | 0.293 LSB | 1.92 mV | -4.9 to 6.7 mV |

The crossed corners (`make crossed` on revision 37c413a, with the open-pin
bench run again with its 2 ps steps) are recorded in the design review. Every
bench held every row's limit where it ran, but the tree bench did not start
at R and C bcs, ss, HBT wcs, 2.375 V and 85 C, which stands in the pending
list (crossed_tree_start). The lowest input bandwidth of a crossing was
5.18 GHz, at the slow process with 2.625 V and 0 C.

### Run time

The CI run of revision 323b364 (`JOBS=2 bash .ci/run` on a clean clone, with
`/usr/bin/time` around `make check`) took 127.2 CPU minutes (7,603 s user and
30 s system) and 67.6 minutes of wall time, on a machine with 8 cores and
23 GiB of memory. That is over the budget of 120, but it is not a clean
measurement: two other simulations ran beside it for its first 15 minutes,
while the four conversion runs were under way, and eight for its last 3
minutes. The conversion runs took 14.3 minutes each against 10.6 in the CI
run of revision f355753, which took 105.1 CPU minutes with three simulations
beside it for 13 minutes. The times of the benches, from the first and last
file times of each run folder, were:

| bench | runs | minutes, sum | minutes a run, mean |
|---|---|---|---|
| conversion | 4 | 57.1 | 14.28 |
| thresholds | 44 | 31.3 | 0.71 |
| ripple | 7 | 13.7 | 1.96 |
| tree | 4 | 12.6 | 3.16 |
| open_inputs | 1 | 3.9 | 3.88 |
| bandwidth | 1 | 0.5 | 0.45 |
| frontend_inl | 3 | 0.3 | 0.10 |

The benches add up to 119.4 minutes; the tree fault (175 s), the layout
fault, the unit tests, the layout, its extraction, DRC and LVS make up the
rest. A run of the whole sign-off with nothing beside it was not made for
this revision.

Every bench but the open-pin one starts from a DC operating point, found by
Newton iteration and gmin stepping from nodesets, with a 200 ns transient from
rest as the last resort. The design failures (Operating point in place of the
transient start) give the trials that led to it. The CI run of revision
274200b, with the transient start on a machine that ran more jobs beside it,
took 172.6 CPU minutes.

Under mismatch at slow the whole converter starts in every draw tried.
`make conversion-mismatch` on revision 37c413a, with the extracted front end,
gave:

| run at slow | code error | ENOB | largest distance from the sine |
|---|---|---|---|
| nominal | 0 LSB | 3.885 bit | 0.471 LSB |
| sample 1 | 1 LSB | 3.572 bit | 0.755 LSB |
| sample 2 | 1 LSB | 3.575 bit | 0.887 LSB |
| sample 3 | 1 LSB | 3.694 bit | 0.796 LSB |
| sample 4 | 1 LSB | 3.695 bit | 0.600 LSB |

Before the input followers were split into twelve instances a side, the
lowest draw read 3.405 bit (revision a8e4602) and 3.469 bit (revision
f355753). The draws of those runs fall on other devices, because the
extracted devices come in another order after each layout change. The design
failures (ENOB under mismatch at slow) give where the ENOB goes, and
benches/comparator_report.py prints each comparator's threshold and sampling
instant in every draw.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout's
Python module in `$PYTHON_EXE`, Magic, Netgen and the `signoff` command, which
judges every figure against the specification and runs DRC, LVS and
extraction of the drawn front end. `signoff` is installed on the project's
machines and is not part of this repository. Only a last line of `SIGNOFF
PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list.

Run the whole converter at the typical corner. This draws and extracts the
front end, then prints the 128 output codes of a 90% full-scale sine at 31/64
of the sample rate, their code error and their ENOB:

    make convert

Run the unit tests and the whole sign-off of both configurations, as CI does
(`.ci/run` calls the same target after it has installed and checked the
tools; `JOBS=2` sets the parallel runs):

    make check

Both commands install the Python packages that they import
(`requirements.txt`). Other targets record results that CI leaves out:

| target | what it runs |
|---|---|
| `make conversion-mismatch` | the whole converter at slow under four mismatch draws, with the nominal run beside them, then each comparator's threshold and sampling instant against the nominal run (`SIM_JOBS="-j 2"` limits the cores) |
| `make mismatch` | ten mismatch samples of the thresholds bench at slow_cold and at fast, with the worst INL and the offset sigma of each (`MISMATCH_JOBS`, 2 by default) |
| `make crossed` | the thresholds, bandwidth, ripple, tree and open-pin benches at six crossed corners (corners/crossed.toml) |
| `make layout`, `make plot` | the front end's GDS and its extracted netlist under build/layout, and doc/frontend.png |
| `make sizing` | the device tables, the LV unit candidates, the sizes and the 50 ohm terminations |
| `make monitor` | the monitor's testbench around the real-number model, then the monitor through the OpenROAD flow (doc/monitor.rst) |

## Ports

| port | direction | level |
|---|---|---|
| vinp, vinn | input | 400 mVpp differential full scale, common mode vcc - 0.2 V, terminated in 2 × 50 ohm |
| vrt, vrb | input | ladder ends, 1.55 V and 1.35 V at the ladder |
| ckp, ckn | input | 5 GHz, 500 mVpp differential, biased on chip to vcc - 0.25 V, terminated in 2 × 50 ohm |
| ibias | input | 100 uA into the pin |
| g3p/n … g0p/n | output | Gray code, g3 = MSB, 50 ohm back-terminated CML |
| clkoutp, clkoutn | output | half-rate clock, retimed with the data |
| vcc, vss | supply | 2.5 V |

An input above full scale reads 1000 (code 15) and one below reads 0000.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf cell, and the hierarchy files frontend, comparators, clock, gray_tree and malva; comparators, clock, gray_tree and malva carry wire estimates |
| layout/ | the gdstk script that draws the front end, its kit PCells, the finger merge of its extracted netlist and the plot of doc/frontend.png |
| benches/ | ngspice testbenches and the scripts that turn their waveforms into figures, and the tree stimulus generator |
| malva_measure/ | Gray decoding, sine fit, code error, ENOB, threshold extraction, INL, DNL and offset |
| sizing/ | ngspice sweeps of fT, gm/I, CML delay and LV tail unit candidates, the generated tables, the sizing script and the termination check |
| rtl/ | the code monitor for the receiver's DSP |
| tb/ | the monitor's testbench and the script that runs it |
| flow/ | the monitor's OpenROAD flow configuration, constraints, run script and report |
| signoff/ | the configurations malva and frontend, the locked limits and the pending list |
| corners/ | the crossed corners, run outside CI by `make crossed` |
| doc/ | front end layout, design review, design failures, datasheet and the monitor guide |
| tests/ | unit tests, the project's own test records in tests/cases and the planted faults in tests/faults |

`make sizing` sweeps the device tables again, compares LV tail unit
candidates, prints the sizes and measures the 50 ohm terminations, and it
passes. The saturation voltage of a unit is taken at the knee of its output
curve, 95% of the line fitted to the saturated part, so the output slope is
kept apart. Every LV tail is built
from a unit of 20 um by 1.25 um (0.162 V at 100 uA, against the 0.20 V rule
of the plan's 0.15 V and a 0.05 V margin), and the thresholds bench measures
the preamplifier tails' margin over it (preamp_tail_margin). The design
failures document gives the history under "LV tail saturation voltage" and
the two sections after it.
