* bias
.subckt bias ibias vbn vbnh vcas vcc vss

* pin isolation
xrin ibias vbnh vss rppd w=1u l=3.7u ; 1 kohm keeps the pin off the decoupled gate line

* hv reference diode, fed from ibias
xmh1 vbnh vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6 ; hv unit, 100 uA at vgs 0.97 V

* hv copy into a pmos diode
xmh2 np vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6
xmp1 np np vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=14.4e-12 ad=12.0e-12 ps=60.2e-6 pd=48.6e-6 ; vsg near 1 V leaves 1.4 V on xmh2

* pmos copy into the lv diode
xmp2 vbn np vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=14.4e-12 ad=12.0e-12 ps=60.2e-6 pd=48.6e-6
xml1 vbn vbn vss vss sg13_lv_nmos w=10u l=2.5u ng=2 as=5.4e-12 ad=3.0e-12 ps=22.8e-6 pd=11.2e-6 ; lv unit, 100 uA at vgs 0.57 V, saturated above 0.3 V

* cascode base divider
xrc1 vcc vcas vss rppd w=4u l=4.3u ; 300 ohm, vcas = vcc - 0.15 V
xrc2 vcas vss vss rppd w=2u l=35u ; 4.6 kohm, 0.5 mA so the cascode base current moves vcas by under 5 mV

* gate-line decoupling
xcn vbn vss cap_cmim w=20u l=20u ; 0.6 pF keeps clock kickback off vbn
xch vbnh vss cap_cmim w=20u l=20u
xcs vcas vss cap_cmim w=20u l=20u
.ends bias
