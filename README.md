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
wire loads), as no block is drawn yet. The run column names the command that
made it, run from the project root after `make build`.

RESULTS_TABLE

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints with the reason for each.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and the
`signoff` command, which judges every figure against the specification.
`signoff` is installed on the project's machines and is not part of this
repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

Run the whole converter at the typical corner. This prints the 128 output codes
of a 90% full-scale sine at 31/64 of the sample rate and their code error:

    make convert

Run the unit tests and the whole sign-off, as CI does:

    bash .ci/run

Both commands install the Python packages that they import (`requirements.txt`).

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
| circuits/ | one SPICE subcircuit a leaf cell, and the hierarchy files frontend, comparators, clock, gray_tree and malva with wire estimates |
| benches/ | ngspice testbenches and the scripts that turn their waveforms into figures |
| malva_measure/ | Gray decoding, sine fit, code error, ENOB, threshold extraction, INL and DNL |
| sizing/ | ngspice sweeps of fT, gm/I and CML delay, the generated tables, and the sizing script |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | unit tests, the project's own test records in tests/cases and the planted faults in tests/faults |

`make sizing` sweeps the device tables again and prints the sizes. It exits
non-zero because the LV tail unit does not meet the 0.15 V saturation voltage
that the plan assumed. The design failures document records it under "LV tail
saturation voltage".
