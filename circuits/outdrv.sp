* output driver
.subckt outdrv ip in outp outn vbnh vcc vss

* switching pair, driven at level 0
xqp outn ip e vss npn13G2 Nx=8 ; 7 mA, 0.9 mA per emitter unit
xqn outp in e vss npn13G2 Nx=8

* hv tail
xmt e vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 m=70 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6 ; 70 hv units, drain near 1.7 V (nmos_hv rows 53-54)

* back-termination
xrtp vcc outp vss rppd w=6u l=0.885u ; 50 ohm at tt with the heads, 175 mV a side into 100 ohm differential
xrtn vcc outn vss rppd w=6u l=0.885u
.ends outdrv
