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
capacitance that Magic extracts. The comparators, clock, Gray tree and output
drivers are schematics with estimated wire loads. The real-number model takes
its parameters from the transistors of the same corner and mismatch draw
(doc/model.rst), and the code monitor is RTL, routed through the kit's stock
OpenROAD flow (doc/monitor.rst). Every figure comes from the CI run of
revision b6a85a7 (`bash .ci/run` on a clean clone with an empty HOME,
which calls `make check`), read from build/signoff/malva/spec/table.md,
build/signoff/frontend/spec/table.md and the run folders beside them. The
frontend configuration ended in SIGNOFF PASS and the malva configuration in
SIGNOFF OPEN, because model_enob is missed and stands in signoff/pending.

| figure | limit | worst | corner | source | run |
|---|---|---|---|---|---|
| code error, 128 codes of a 90% sine at 31/64 fs, 5 GS/s | at most 1 LSB | 1 LSB (0 at slow_cold) | tt, slow, fast | extracted front end | conversion bench, CI |
| ENOB of the same 128 codes | at least 3.5 bit | 3.681 bit (3.726 slow, 3.885 slow_cold, 3.690 fast) | tt | extracted front end | conversion bench, CI |
| latency, overrange words wrong | 3 cycles, 0 | 3 cycles, 0 | all four | extracted front end | conversion bench, CI |
| highest HBT collector-emitter voltage | at most 1.5 V | 1.389 V | slow_cold | extracted front end | conversion bench, CI |
| highest LV NMOS drain-source voltage | at most 1.2 V | 0.907 V | fast | extracted front end | conversion bench, CI |
| power at 5 GS/s | at most 800 mW | 533.0 mW (581.3 mW at fast) | tt | extracted front end | conversion bench, CI |
| fall time of the tree's clock branch c4, 10 to 90% | | 66.9 ps (63.5 tt, 66.6 slow_cold, 58.5 fast), of a 0.33 V swing | slow | extracted front end | conversion bench, CI |
| threshold INL, DNL (LSB of the fitted line) | at most 0.3 LSB | 0.067, 0.068 LSB | slow_cold | extracted front end | thresholds bench, CI |
| missing codes | 0 | 0 | all four | extracted front end | thresholds bench, CI |
| threshold INL under mismatch, 30 and 10 samples | at most 0.45 LSB | 0.272 LSB at tt, 0.335 LSB at slow | tt, slow | extracted front end | thresholds bench, CI |
| threshold offset at mid-scale, mean and 3 sigma of 30 samples | within 12.5 mV | −5.44 to 7.61 mV | tt | extracted front end | thresholds bench, CI |
| preamplifier tail drain less its sized saturation voltage | at least 0.05 V | 0.315 V | slow_cold | extracted front end | thresholds bench, CI |
| INL of the preamplifier outputs' zero crossings | at most 0.3 LSB | 0.048 LSB | slow | extracted front end | frontend_inl bench, CI |
| -3 dB input bandwidth from 50 ohm, at mid-scale (preamplifier 8) | at least 4 GHz | 5.88 GHz | slow | extracted front end | bandwidth bench, CI |
| mid-scale threshold shift, 20 mVpp 100 MHz supply ripple | at most 0.2 LSB | 6.1e-5 LSB, 4.0e-4 LSB in 3 samples at tt | slow | extracted front end | ripple bench, CI |
| Gray tree words wrong (16 codes, overranges, 240 single bubbles) | 0 | 0 | all four | schematic | tree bench, CI |
| Gray tree output skew, latency | at most 10 ps, 3 cycles | 1.3 ps, 3 cycles | slow | schematic | tree bench, CI |
| Gray tree HBT collector-emitter voltage, lowest LV tail drain | at most 1.5 V, at least 0.3 V | 1.283 V, 0.497 V | slow_cold | schematic | tree bench, CI |
| HBT collector-emitter voltage, clock and input pins open | at most 1.5 V | 1.095 V | fast | extracted front end | open_inputs bench, CI |
| front end DRC errors, LVS | 0, match | 0, match | | layout | frontend configuration, CI |
| model ENOB at 5 GS/s, lowest of 16 phases, 10 mismatch draws | at least 3.4 bit | 3.378 bit in draw 1 (3.386 draw 7, 3.395 draw 5, 3.418 to 3.557 in the others; mean of the phases 3.498) | slow | model | model bench, CI; pending |
| the same at the typical corner, no mismatch | at least 3.4 bit | 3.785 bit (mean of the phases 3.817) | tt | model | model bench, CI |
| model ENOB at 8 GS/s, stretch | at least 3.4 bit | 3.106 bit (3.106 to 3.310 in the ten draws) | slow | model | model bench, CI |
| model thresholds against the transistors' on the held ramp, 5 draws a corner | at most 0.1 LSB | 0.0078 LSB | slow and fast | model and extracted front end | model bench, CI |
| model thresholds against the transistors' with the clock running, both directions, 10 draws | at most 0.1 LSB | 0.032 LSB | slow | model and extracted front end | model bench, CI |
| the same at the typical corner, no mismatch | at most 0.1 LSB | 0.034 LSB | tt | model and extracted front end | model bench, CI |
| sampler regeneration time constant, its two sides' difference | within 20% of nominal, at most 0.1 | 11.98 to 13.33 ps against 12.90 ps nominal (−7.1% to +3.3%); sides within 0.9% | slow | schematic | model bench, CI |
| monitor testbench failures, output bits unknown after reset | 0, 0 | 0, 0 | | RTL around the model | monitor_bench, CI |
| monitor worst setup or hold slack, 3.2 ns clock, 5% derate | at least 0 ns | 0.094 ns (setup) | slow standard cells | routed layout | monitor_flow, CI |
| monitor routing, antenna and DRC violations | 0 | 0 | | routed layout | monitor_flow, CI |
| planted faults caught (two taps crossed in the layout, a tree XOR pair swapped, a clock branch loaded tenfold, a clock wire estimate tied to a preamplifier output, a Gray bit decoded out of order) | all | all five | | | CI |

The model corrected for the running clock misses model_enob in slow draw 1
(3.378 bit, lowest of 16 phases). At the conversion bench's one phase the
transistors read 3.425 bit in that draw and the model 3.493, so the row's
miss is the converter's, not the model's. Three changes of the circuit did
not raise the lowest draw (design failures, ENOB margin at slow under
mismatch), and the row stays in signoff/pending with that reason. The ENOB
budget in the datasheet gives where the bits go. The recorded runs outside
CI (model against transistors, the whole converter under mismatch, 8 GS/s,
metastability, clocked ripple, noise, crossed corners) are in doc/runs.rst.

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
| `make model-compare` | the whole converter and the model on the conversion bench's stimulus at tt (nominal and two mismatch draws) and on the runs of `make conversion-mismatch` at slow, with the codes that differ (`SIM_JOBS="-j 2"` limits the cores) |
| `make conversion-8g` | the whole converter at 8 GS/s at slow, nominal and in two mismatch draws, beside the model of the same draws at 8 GS/s; it exits non-zero because the 5 GS/s rows judge this run too |
| `make enob-budget` | the model's ENOB at slow with one term taken out at a time (memory, clocked offsets, static offsets, aperture spread, input roll-off, metastability), on the model runs of the latest `make check` |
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

## Run time

`bash .ci/run` on a clean clone of revision e77e7ec with an empty HOME at the
default jobs, with nothing else running on the 8-core machine, took 30.9
minutes of wall time, and `make check` 180.1 CPU minutes (/usr/bin/time).
That is 0.9 minutes over the 30 minutes that the specification aims at. The
model bench's clocked ramps add 3 to 4.5 CPU minutes to each of the thirteen
runs that carry them (ten draws at slow, tt nominal and the two planted
faults that rerun a tt model row), and signoff starts the model runs after
the conversion and thresholds runs, so they form the tail. The row figures in
its report are those that the results give from the CI run of b6a85a7.
doc/runs.rst gives the minutes of each bench.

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
| doc/ | datasheet, model, monitor, front end layout, recorded runs, design review, design failures, their curves and the script that draws them |
| tests/ | unit tests, the project's own test records in tests/cases and the planted faults in tests/faults |
