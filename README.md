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
drivers are schematics with estimated wire loads. The real-number model takes
its parameters from the transistors of the same corner and mismatch draw
(doc/model.rst), and the code monitor is RTL, routed through the kit's stock
OpenROAD flow (doc/monitor.rst). The source column says which of these a
figure rests on. Every figure comes from the CI run of revision 894f946
(`JOBS=2 bash .ci/run` on a clean clone with an empty HOME, which calls
`make check`), read from build/signoff/malva/spec/table.md,
build/signoff/frontend/spec/table.md and the run folders beside them, unless
the run column names another command. Both configurations ended in SIGNOFF
PASS, and the same run of revision e562a16 gave the same tables row for row.

| figure | limit | worst | corner | source | run |
|---|---|---|---|---|---|
| code error, 128 codes of a 90% sine at 31/64 fs, 5 GS/s | at most 1 LSB | 1 LSB (0 at slow_cold) | tt, slow, fast | extracted front end | conversion bench, CI |
| ENOB of the same 128 codes | at least 3.5 bit | 3.681 bit (3.726 slow, 3.885 slow_cold, 3.690 fast) | tt | extracted front end | conversion bench, CI |
| largest distance of a code from the best-fit sine | | 0.651 LSB | tt | extracted front end | conversion bench, CI |
| latency | 3 cycles | 3 cycles | all four | extracted front end | conversion bench, CI |
| overrange words wrong (1000 before the step, 0000 after) | 0 | 0 | all four | extracted front end | conversion bench, CI |
| the bench's sine at the pins (0.36 V peak of EMF behind 2 × 50 ohm) | | 361.4 mVpp (374.7 slow, 375.4 slow_cold, 347.2 fast) | tt | extracted front end | conversion bench, CI |
| highest HBT collector-emitter voltage | at most 1.5 V | 1.389 V | slow_cold | extracted front end | conversion bench, CI |
| highest LV NMOS drain-source voltage | at most 1.2 V | 0.907 V | fast | extracted front end | conversion bench, CI |
| power at 5 GS/s | at most 800 mW | 533.0 mW (581.3 mW at fast) | tt | extracted front end | conversion bench, CI |
| threshold INL | at most 0.3 LSB | 0.067 LSB | slow_cold | extracted front end | thresholds bench, CI |
| threshold DNL | at most 0.3 LSB | 0.068 LSB | slow_cold | extracted front end | thresholds bench, CI |
| missing codes | 0 | 0 | all four | extracted front end | thresholds bench, CI |
| threshold INL under mismatch, 30 samples | at most 0.45 LSB | 0.272 LSB (sample 10) | tt | extracted front end | thresholds bench, CI |
| threshold INL under mismatch, 10 samples | at most 0.45 LSB | 0.335 LSB (sample 10) | slow | extracted front end | thresholds bench, CI |
| threshold offset at mid-scale, mean and 3 sigma of 30 samples | within 12.5 mV | −5.44 to 7.61 mV (mean 1.08, sigma 2.17 mV) | tt | extracted front end | thresholds bench, CI |
| preamplifier tail drain less its sized saturation voltage | at least 0.05 V | 0.315 V | slow_cold | extracted front end | thresholds bench, CI |
| INL of the preamplifier outputs' zero crossings | at most 0.3 LSB | 0.048 LSB | slow | extracted front end | frontend_inl bench, CI |
| -3 dB input bandwidth from 50 ohm | at least 4 GHz | 5.88 GHz | slow | extracted front end | bandwidth bench, CI |
| mid-scale threshold shift, 20 mVpp 100 MHz supply ripple | at most 0.2 LSB | 6.1e-5 LSB | slow | extracted front end | ripple bench, CI |
| the same, 3 mismatch samples | at most 0.2 LSB | 4.0e-4 LSB (sample 1) | tt | extracted front end | ripple bench, CI |
| shift at thresholds 1 and 15, no mismatch | | 2.3e-3 LSB (threshold 1, fast) and 4.5e-3 LSB (threshold 15, slow_cold) | | extracted front end | ripple bench, CI |
| Gray tree words wrong (16 codes, overranges, 240 single bubbles) | 0 | 0 | all four | schematic | tree bench, CI |
| Gray tree output skew, latency | at most 10 ps, 3 cycles | 1.3 ps, 3 cycles | slow | schematic | tree bench, CI |
| Gray tree HBT collector-emitter voltage, lowest LV tail drain | at most 1.5 V, at least 0.3 V | 1.283 V, 0.497 V | slow_cold | schematic | tree bench, CI |
| HBT collector-emitter voltage, clock and input pins open | at most 1.5 V | 1.095 V | fast | extracted front end | open_inputs bench, CI |
| front end DRC errors, LVS | 0, match | 0, match | | layout | frontend configuration, CI |
| model ENOB at 5 GS/s, lowest of 16 phases, 10 mismatch draws | at least 3.4 bit | 3.505 bit (mean of the phases 3.547) | slow, draw 7 | model | model bench, CI |
| the same at the typical corner, no mismatch | at least 3.4 bit | 3.754 bit (mean 3.841, highest 3.885) | tt | model | model bench, CI |
| model ENOB at 8 GS/s, stretch | at least 3.4 bit | 2.481 bit (3.218 to 3.506 in the nine other draws) | slow, draw 7 | model | model bench, CI |
| model thresholds against the transistors', 5 draws at each corner | at most 0.1 LSB | 0.0078 LSB | slow and fast | model and extracted front end | model bench, CI |
| monitor testbench failures, output bits unknown after reset | 0, 0 | 0, 0 | | RTL around the model | monitor_bench, CI |
| monitor worst setup or hold slack, 3.2 ns clock, 5% derate | at least 0 ns | 0.094 ns (setup) | slow standard cells | routed layout | monitor_flow, CI |
| monitor routing, antenna and DRC violations | 0 | 0 | | routed layout | monitor_flow, CI |
| planted faults caught (two taps crossed in the layout, a tree XOR pair swapped, a clock branch loaded tenfold, a Gray bit decoded out of order) | all | all four | | | CI |

The model's ENOB at 8 GS/s is the specification's stretch goal, printed and
not gating. In draw 7 the sampler alone regenerates with a time constant of
20 ps at slow, so at 62.5 ps of regeneration many decisions are left
metastable. The monitor's DRC count leaves out the kit deck's density rules,
which the chip's fill meets at the top level (doc/monitor.rst).

Every transistor bench but the open-pin one first looks for its operating
point by Newton iteration and gmin stepping from its nodesets, and only where
that fails starts again from rest in the same draw, printing
start_from_rest = 1. In the CI run of 894f946 all 86 such runs of the malva
configuration (the model bench's latch decks included) and the 3 of the
frontend configuration found their operating point, so no run needed the
start from rest. The open-pin bench, whose pins are left open, always starts
from rest, and at fast it took the start with ramped supplies
(start_ramped = 1). The CI run of 80e82a7 had started tt draws 5, 18 and 22
of the thresholds bench from rest. Since then gmin stepping takes a factor of
30 (design failures, CPU time with the model and the monitor), and those
draws found their operating point too.

### Full scale at each corner

Because the ladder references are fixed sources behind 50 ohm, 1 LSB at the
input pins follows the ladder's resistance. The thresholds bench and the
conversion bench of the same run give:

| corner | 1 LSB at the pins | full scale | the conversion bench's sine at the pins |
|---|---|---|---|
| tt | 25.23 mV | 403.7 mVpp | 361.4 mVpp |
| slow | 26.53 mV | 424.5 mVpp | 374.7 mVpp |
| slow_cold | 25.80 mV | 412.7 mVpp | 375.4 mVpp |
| fast | 23.85 mV | 381.6 mVpp | 347.2 mVpp |

From tt to slow the LSB grows by 5.1%, most of it from the ladder's span,
because its rsil segments rise against the fixed 50 ohm sources. The tap
difference of thresholds 1 and 15 grows by 4.5% (350.8 to 366.7 mV), and the
input follower's gain falls by 0.2% (0.9946 to 0.9924), both measured by the
model bench, at tt in the CI run of 894f946 and at slow without mismatch in
`make model-compare` of revision e8f6852, whose circuits are the same. The
preamplifier's gain does not set the thresholds, which are the zero crossings
of its two like pairs. The 50 ohm input termination rises to 53.6 ohm at slow
and falls to 46.3 ohm at fast (sizing/termination.py of `make sizing`, run on
revision 6c2a0c4), which moves the sine at the pins the same way.

### Model against the transistors

`make model-compare` (revision e8f6852) runs the whole converter and the
model bench at tt and at slow, nominal and in mismatch draws 1 and 2, and
plays the conversion bench's stimulus through the model with each run's
parameters. The benches instantiate the bias cell, front end, comparators and
clock in the same order, so a draw number gives those devices the same draw
in both.

| run | codes that differ, of 128 | transistor ENOB | model ENOB |
|---|---|---|---|
| tt | 23 | 3.681 | 3.861 |
| tt, draw 1 | 17 | 3.620 | 3.785 |
| tt, draw 2 | 20 | 3.773 | 3.780 |
| slow | 19 | 3.726 | 3.697 |
| slow, draw 1 | 34 | 3.425 | 3.589 |
| slow, draw 2 | 38 | 3.460 | 3.731 |

Every code that differs does so by one. The ENOB of one 128-code record
hangs on its phase and offset (an ideal quantizer reads 3.61 to 3.83 bit on
it), so the model rows take the lowest of 16 phases. Under mismatch the
model reads 0.16 to 0.27 bit above the transistors at slow. It leaves out
the comparators' offsets in clocked operation: in the two draws at slow, each
comparator's threshold as the whole converter samples it (fitted from its
preamplifier output and latched decisions by benches/comparator_report.py)
moved from the nominal run by 2.2 and 2.7 mV rms more or less than its static
threshold in track, against a static spread of about 4 mV between draws.
Those dynamic offsets come from the samplers' hold and clock pairs, which
sit still in track, and the fits of 128 codes resolve them only to a few mV.
The model's pole is the samplers' tracking bandwidth, taken at 2.42 GHz: with
a pole taken at the preamplifier outputs, 107 of the 128 codes at slow
differed, and the model read 3.83 bit against 3.57 (design failures, Model
ENOB under mismatch at slow).

### The whole converter under mismatch at slow

`make conversion-mismatch` on revision 894f946 started every run from its
operating point and gave:

| run at slow | code error | ENOB | largest distance from the sine |
|---|---|---|---|
| nominal | 1 LSB | 3.726 bit | 0.591 LSB |
| draw 1 | 1 LSB | 3.425 bit | 0.749 LSB |
| draw 2 | 1 LSB | 3.460 bit | 0.766 LSB |
| draw 3 | 1 LSB | 3.627 bit | 0.794 LSB |
| draw 4 | 1 LSB | 3.606 bit | 0.648 LSB |

On revision 37c413a, before the 50 ohm terminations and the 300 ohm sampler
loads, the same target read 3.885 bit nominal and 3.572 to 3.695 bit in the
draws. No limit applies to the transistors under mismatch, where the
specification judges the model (3.505 bit in the lowest of ten draws), but
two draws now read under the 3.5 bit that conversion_enob sets for the
nominal corners. At slow the sine at the pins peaks at 187 mV and
thresholds 1 and 15 sit at about ±186 mV, so a few mV of common shift in a draw
leaves an outer code unreached (design failures, ENOB under mismatch at slow
after the terminations).

### Other recorded runs

| target, revision | result |
|---|---|
| `signoff sim signoff/malva.toml bandwidth --corner C` for tt, slow_cold and fast, 894f946 | -3 dB input bandwidth from 50 ohm of 7.56 GHz at tt, 6.05 GHz at slow_cold and 9.93 GHz at fast, against 5.88 GHz at slow in CI |
| `make conversion-8g`, e8f6852 | the whole converter at 8 GS/s at tt: code error 1 LSB, ENOB 3.533 bit, latency 3 cycles, no overrange word wrong, 532.0 mW, 1.306 V, sine at the pins 363.7 mVpp |
| `make mismatch`, e8f6852 | 10 draws of the thresholds bench: worst INL 0.266 LSB at slow_cold and 0.240 LSB at fast, offset mean 0.89 and 0.91 mV, sigma 2.38 and 1.98 mV; every draw found its operating point by gmin stepping |
| `make noise`, e8f6852 | the comparator at mid-scale in track at tt, an estimate from .noise: 2.38 mV rms at sampler 8's output, 0.39 mV rms (0.016 LSB) referred to the pins |
| `make crossed`, e8f6852 | every bench at six crossed corners of the ranges, all rows held; the design review gives the table |
| `signoff sim signoff/malva.toml model --corner slow --samples 10 -j 2`, fa8fb1b (draws 1 to 6) and b456c8f (draws 7 to 10 and nominal) | sampler regeneration time constant 12.94 ps nominal (12.97 above and 12.91 below the balance point at -1.926 mV), 11.95 to 13.38 ps in nine draws with both sides within 2.0%, latch 17.30 to 18.71 ps; model ENOB 3.505 to 3.708 bit (3.672 nominal) and 3.219 to 3.483 bit at 8 GS/s (3.579 nominal); draw 4 stopped because its latch balanced beyond the 16 mV then searched |
| `make ripple-clocked`, d429d9d | threshold 8 moved by at most 0.105 mV (0.0042 LSB) at tt and 0.044 mV (0.0017 LSB) at slow over one ripple period with the clock running, against 6.1e-5 LSB held at slow in CI; 7.8 and 8.6 CPU minutes a run |
| `signoff sim signoff/malva.toml ripple_clocked --corner tt,slow --at outer=1 -j 2`, d429d9d | thresholds 1 and 15 moved by at most 0.0031 and 0.0102 LSB at tt and 0.0021 and 0.0029 LSB at slow, and threshold 8 by the same as above; 20.3 and 22.4 CPU minutes a run |
| `make metastability` (`signoff sim signoff/malva.toml metastability --corner slow`), af2b66f | the sampler alone misses its slave's hold below 20 to 50 uV, the chain of sampler, slave and first tree latch resolves every overdrive from 10 uV, and the model's equation gives 100.7 uV for the sampler, 0.30 uV with the slave and 1.1 nV with the tree latch (doc/model.rst) |

The clocked ripple bench (benches/ripple_clocked.py) puts the ripple bench's
20 mVpp at 100 MHz on vcc while the clock runs at 5 GHz. A first deck with the
clock held finds the threshold of comparator 8 from input steps in track, and
takes 1 LSB from the ladder taps of thresholds 1 and 15 and the input buffer's
gain. The second deck starts the clock and holds the input 10 mV and then
6 mV above that threshold for eight cycles each, so that every decision has
the same sign and the sampler's memory of its last decision does not change.
The sampler output is read 5 ps after each of its own holds, and the two
levels give the gain from the pins to that reading. The ripple then runs for
one period (50 cycles) at the lower level, and each reading is referred to the
pins by that gain. The figure is the peak movement from the threshold before
the ripple, less a straight drift through the first and last holds of the
period, which fall at the same phase. A change of the sampler's gain with the
supply counts as movement too, scaled by the 6 mV of overdrive. The bench's
own readings scatter from hold to hold: at tt the peak comes from one hold
that sits about 0.15 mV off its neighbours, while the movement at slow follows
the ripple smoothly, lowest when vcc is highest. Thresholds 1 and 15 each add
a clocked segment of the same length, so they run only with `--at outer=1`. The ladder's LSB of these runs (25.15 mV at tt and
26.36 mV at slow) is 0.3% and 0.7% below the thresholds bench's, which fits a
line through all fifteen thresholds.

### Run time

`JOBS=2 bash .ci/run` on a clean clone with an empty HOME and nothing else
running passed on revision e562a16 in 80.8 minutes of wall time. `make
check`, which holds the unit tests and `signoff run -j 2` of both
configurations, took 162.7 CPU minutes (9,683 s user and 82 s system, by
`/usr/bin/time`), against a budget of 180. The same run on revision 894f946,
whose decks differ only in where the solver options are written, took 133.6
CPU minutes and 67.1 minutes of wall time, and gave the same table row for
row. Every bench took about a fifth longer in the later run, so the machine
ran slower then. It has 8 cores of AMD EPYC and 23 GiB of memory, and with
`-j 2` the run takes what a 2-core machine would. The benches took, from the
first and last file times of each run folder:

| bench | runs | minutes a run, e562a16 | minutes a run, 894f946 |
|---|---|---|---|
| conversion | 4 | 12.87 | 10.59 |
| thresholds | 44 | 0.75 | 0.64 |
| model | 26 | 1.04 | 0.84 |
| tree | 4 | 3.13 | 2.48 |
| monitor_flow | 1 | 8.49 | 7.36 |
| ripple | 7 | 1.10 | 0.71 |
| open_inputs | 1 | 6.24 | 4.10 |
| frontend_inl | 3 | 0.13 | 0.17 |
| bandwidth | 1 | 0.36 | 0.28 |
| monitor_bench | 1 | 0.05 | 0.03 |

In the run of e562a16 the benches add up to 147.3 minutes, the faults to
5.5 minutes (the tree XOR pair 3.0, the sampler clock load 1.8, the crossed
ladder taps 0.6) and the unit tests to 2.1 minutes. The rest is the layout,
its extraction, DRC and LVS.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus
Verilog, KLayout's Python module in `$PYTHON_EXE`, Magic, Netgen,
OpenROAD-flow-scripts in `$FLOW_HOME` and the `signoff` command, which judges
every figure against the specification and runs DRC, LVS and extraction of the
drawn front end. `signoff` is installed on the project's machines and is not
part of this repository. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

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
| `make model-compare` | the whole converter and the model on the conversion bench's stimulus at tt and slow, nominal and in two mismatch draws, with the codes that differ (`SIM_JOBS="-j 2"` limits the cores) |
| `make conversion-8g` | the whole converter at 8 GS/s at tt; it exits non-zero because the 5 GS/s rows, ENOB of 3.5 bit among them, judge this run too |
| `make conversion-mismatch` | the whole converter at slow under four mismatch draws, then each comparator's threshold and sampling instant against the nominal run |
| `make mismatch` | ten mismatch samples of the thresholds bench at slow_cold and at fast, with the worst INL and the offset sigma of each (`MISMATCH_JOBS`, 2 by default) |
| `make noise` | the comparator's noise at mid-scale in track, from .noise |
| `make metastability` | the sampler, its slave and the first tree latch at slow from 10 uV to 2 mV beyond the sampler's balance point, with each stage's decision time and the overdrive at which it misses its next stage's hold, against the model's metastability band |
| `make ripple-clocked` | the ripple bench's 20 mVpp at 100 MHz on vcc with the clock running, at tt and slow: how far threshold 8 moves over one ripple period (`--at outer=1` on the `signoff sim` line adds thresholds 1 and 15) |
| `make crossed` | the thresholds, bandwidth, ripple, tree and open-pin benches at six crossed corners (corners/crossed.toml) |
| `make monitor` | the monitor's testbench around the real-number model, then the monitor through the OpenROAD flow |
| `make layout`, `make plot` | the front end's GDS and its extracted netlist under build/layout, and doc/frontend.png |
| `make curves` | the datasheet's curves, from the latest `make check` |
| `make sizing` | the device tables, the LV unit candidates, the sizes and the 50 ohm terminations |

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
| benches/ | ngspice testbenches, the model bench, and the scripts that turn their waveforms into figures |
| model/ | the real-number SystemVerilog model, its Icarus testbench and the Python that runs it |
| malva_measure/ | Gray decoding, sine fit, code error, ENOB over phases, threshold extraction, INL, DNL, offset and the front end's block figures |
| sizing/ | ngspice sweeps of fT, gm/I, CML delay and LV tail unit candidates, the generated tables, the sizing script and the termination check |
| rtl/ | the code monitor for the receiver's DSP |
| tb/ | the monitor's testbench and the script that runs it |
| flow/ | the monitor's OpenROAD flow configuration, constraints, run script and report |
| signoff/ | the configurations malva and frontend, the locked limits and the pending list |
| corners/ | the crossed corners, run outside CI by `make crossed` |
| doc/ | datasheet, model, monitor, front end layout, design review, design failures, their curves and the script that draws them |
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
