* clock input
.subckt clkin ckp ckn cp cn vbnh vcc vss

* termination and pin bias
xrtp ckp ctap vss rppd w=6u l=0.885u ; 50 ohm at tt, head resistance included
xrtn ckn ctap vss rppd w=6u l=0.885u
xrb1 vcc ctap vss rppd w=1u l=2.25u ; 620 ohm and 5.6 kohm hold the pins at vcc - 0.25 V when the source is open
xrb2 ctap vss vss rppd w=1u l=21.4u
xct ctap vss cap_cmim w=25u l=25u

* limiting pair, driven from the pins
xqp cn ckp e vss npn13G2 Nx=6 ; 6 mA, 1 mA per emitter unit
xqn cp ckn e vss npn13G2 Nx=6
xmt e vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 m=60 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6 ; 60 hv units, drain near 1.5 V (nmos_hv rows 53-54)

* loads
xrlp vcc cp vss rppd w=6u l=1.0u ; 50 ohm, 0.3 V swing at 6 mA
xrln vcc cn vss rppd w=6u l=1.0u
.ends clkin
