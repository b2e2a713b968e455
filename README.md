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

Every figure below comes from the schematic (transistor netlists with estimated
wire loads), as no block is drawn yet. The run column names the bench and the
command that made it.

| figure | limit | worst | corner | source | run |
|---|---|---|---|---|---|
| code error, 128 codes of a 90% sine at 31/64 fs, 5 GS/s | at most 1 LSB | 1 LSB (1 at every corner) | all four | schematic | conversion bench, `signoff run` (CI) |
| latency | | 3 cycles | all four | schematic | conversion bench, `signoff run` (CI) |
| overrange words wrong (1000 before the step, 0000 after) | 0 | 0 | all four | schematic | conversion bench, `signoff run` (CI) |
| highest HBT collector-emitter voltage | at most 1.5 V | 1.356 V | slow_cold | schematic | conversion bench, `signoff run` (CI) |
| highest LV NMOS drain-source voltage | at most 1.2 V | 0.911 V | fast | schematic | conversion bench, `signoff run` (CI) |
| power at 5 GS/s | at most 800 mW | 504 mW | tt | schematic | conversion bench, `signoff run` (CI) |
| threshold INL | at most 0.3 LSB | 0.055 LSB | slow_cold | schematic | thresholds bench, `signoff run` (CI) |
| threshold DNL | at most 0.3 LSB | 0.054 LSB | slow_cold | schematic | thresholds bench, `signoff run` (CI) |
| missing codes | 0 | 0 | all four | schematic | thresholds bench, `signoff run` (CI) |
| threshold INL under mismatch, 30 samples | at most 0.45 LSB | 0.256 LSB | tt, sample 22 | schematic | thresholds bench, `signoff run` (CI) |
| -3 dB input bandwidth from 50 ohm | at least 4 GHz | 4.56 GHz | slow | schematic | bandwidth bench, `signoff run` (CI) |
| mid-scale threshold shift, 20 mVpp 100 MHz supply ripple | at most 0.2 LSB | 4.2e-5 LSB | slow | schematic | ripple bench, `signoff run` (CI) |
| Gray tree words wrong (16 codes, overranges, 240 single bubbles) | 0 | 0 | all four | schematic | tree bench, `signoff run` (CI) |
| Gray tree output skew | at most 10 ps | 1.1 ps | slow | schematic | tree bench, `signoff run` (CI) |
| HBT collector-emitter voltage, clock and input pins open | at most 1.5 V | 1.130 V | fast | schematic | open_inputs bench, `signoff run` (CI) |
| model ENOB at 5 GS/s, and the model's thresholds against the transistors | at least 3.4 bit, within 0.1 LSB | not built | slow, every corner | model | see the pending list |
| monitor logic bench, reset, slack and routing | 0, 0, at least 0 ns, 0 | not built | | | see the pending list |

The figures are those of the `signoff run signoff/malva.toml` that CI makes on
this revision, read from build/signoff/malva/spec/table.md. The ripple figure
is tiny because the nominal circuit is symmetric about mid-scale, and the
bench has no mismatch. The thirty mismatch samples of the same run print their
fifteen thresholds. Against each sample's least-squares line the INL of one
threshold has a sigma of 0.065 to 0.101 LSB, with 0.096 LSB at threshold 1 and
0.065 LSB at threshold 15, within the 0.11 LSB that the offset budget allows
at the ends. The fifteen thresholds also moved together, with a sigma of
8.6 mV. That common offset came from the input follower, one instance a side,
which carried one emitter-area draw. The follower is now six separate
instances a side, and 30 mismatch samples at tt (`signoff sim
signoff/malva.toml thresholds --corner tt --samples 30`, run with `.options
klu`) give an offset sigma of 3.21 mV and a worst INL of 0.323 LSB. The
threshold_offset row bounds that offset. The table above is from the CI run
before that change. After it, the conversion bench (`signoff sim
signoff/malva.toml conversion --corner CORNER`) gave a code error of 1 LSB at
every corner, and:

| corner | ENOB | largest distance from the best-fit sine |
|---|---|---|
| tt | 3.75 bit | 0.66 LSB |
| slow | 3.75 bit | 0.57 LSB |
| slow_cold | 3.83 bit | 0.58 LSB |
| fast | 3.71 bit | 0.64 LSB |

Before it, at tt, the ENOB was 3.80 bit and the distance 0.57 LSB. Each run
took 26 to 34 minutes on the shared 8-core machine.

One whole-converter run (30 ns, 1,426 HBTs, one ngspice thread) took 21 to
24 minutes at each corner in that CI run, with the four corners side by side.
The whole of `bash .ci/run` took 29 minutes on 8 cores.

Since that run the benches solve with KLU and take longer steps through the
clock-held sweeps and the conversion. One whole-converter run now takes
11.8 CPU minutes at tt (`signoff sim signoff/malva.toml conversion --corner
tt`, one thread) and gives the same 128 codes, 504.29 mW and 1.3164 V. The design failures (Bench run time) give each bench's time before and
after, and the count of runs of a whole sign-off.

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints with the reason for each.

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
| `make conversion-mismatch` | the whole converter at slow under four mismatch draws, with the nominal run beside them (`SIM_JOBS="-j 2"` limits the cores) |
| `make mismatch` | ten mismatch samples of the thresholds bench at slow_cold and at fast, with the worst INL and the offset sigma of each (`MISMATCH_JOBS`, 2 by default) |
| `make crossed` | the thresholds, bandwidth, ripple, tree and open-pin benches at six crossed corners (corners/crossed.toml) |
| `make layout`, `make plot` | the front end's GDS and its extracted netlist under build/layout, and doc/frontend.png |
| `make sizing` | the device tables and the sizes |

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
| sizing/ | ngspice sweeps of fT, gm/I and CML delay, the generated tables, and the sizing script |
| signoff/ | the configurations malva and frontend, the locked limits and the pending list |
| corners/ | the crossed corners, run outside CI by `make crossed` |
| doc/ | front end layout, design review, design failures and datasheet |
| tests/ | unit tests, the project's own test records in tests/cases and the planted faults in tests/faults |

`make sizing` sweeps the device tables again and prints the sizes. It exits
non-zero because the LV tail unit does not meet the 0.15 V saturation voltage
that the plan assumed, by the sizing script's definition. The thresholds bench
measures the real margin of the preamplifier tails instead (preamp_tail_margin).
The design failures document records it under "LV tail saturation voltage".
