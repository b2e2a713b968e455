* bias
.subckt bias ibias vbn vbnh vcas vcc vss

* pin isolation
xrin ibias vref vss rppd w=1u l=3.7u ; 1 kohm keeps the pin off the reference gate

* reference diode, fed from ibias
xmr vref vref vss vss sg13_hv_nmos w=16u l=1u ng=2 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6 ; hv unit, 100 uA at vgs 0.96 V (nmos_hv rows 53-54)

* copy, ten times up, into a pmos diode
* The gate lines carry about 160 pF of tail gates, so they are driven from
* diodes at 1 mA rather than from the 100 uA pin current, to start in 0.2 us.
xmc np vref vss vss sg13_hv_nmos w=16u l=1u ng=2 m=10 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6
xmp1 np np vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=10 as=14.4e-12 ad=12.0e-12 ps=60.2e-6 pd=48.6e-6 ; 1 mA, vsg near 1 V leaves 1.4 V on xmc

* lv gate line
xmp2 vbn np vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=10 as=14.4e-12 ad=12.0e-12 ps=60.2e-6 pd=48.6e-6
* The diode holds its drain at its own 0.4 V gate, below every tail drain, so
* the unit's output slope lifts a tail at 0.6 to 0.9 V by 6 to 14%. Eleven
* units, which centre that spread, cost threshold INL at slow_cold.
xml vbn vbn vss vss sg13_lv_nmos w=20u l=1.25u ng=2 m=10 as=10.8e-12 ad=6.0e-12 ps=42.8e-6 pd=21.2e-6 ; ten lv units, 100 uA each at vgs 0.40 V (nmos_lv rows 20-21)

* hv gate line
xmp3 vbnh np vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=10 as=14.4e-12 ad=12.0e-12 ps=60.2e-6 pd=48.6e-6
xmh vbnh vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 m=10 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6 ; ten hv units

* cascode base divider
* The 54 mA of the thirty preamplifier cascodes draw 0.1 to 0.2 mA of base
* current through xrc1, so vcas sits 0.19 V below vcc at tt, 0.24 V at slow
* and 0.18 V at fast (operating point of the held front end) rather than at
* the divider's 0.15 V. That leaves the preamplifier input pairs' collector-base
* junctions forward-biased by up to 0.33 V at slow (0.25 V at tt) at 220 mV
* of input (DC sweep of the held front end). The benches measure the tail
* margins, linearity and bandwidth with this drop.
xrc1 vcc vcas vss rppd w=4u l=4.3u ; 300 ohm, vcc - 0.15 V unloaded
xrc2 vcas vss vss rppd w=2u l=35u ; 4.6 kohm, 0.5 mA

* gate-line decoupling
xcn vbn vss cap_cmim w=20u l=20u ; 0.6 pF against clock kickback on vbn
xch vbnh vss cap_cmim w=20u l=20u
xcs vcas vss cap_cmim w=20u l=20u
.ends bias
