* CML latch
.subckt latch dp dn ckp ckn qp qn vbn vcc vss

* loads
xrp vcc qp vss rppd w=2u l=2.62u ; 375 ohm gives 0.3 V at 0.8 mA, 2 um wide for the current
xrn vcc qn vss rppd w=2u l=2.62u ; as xrp

* track pair
xq1 qn dp et vss npn13G2 Nx=1 ; one emitter, 0.4 mA at balance sits below its peak-fT current
xq2 qp dn et vss npn13G2 Nx=1 ; as xq1

* hold pair
xq3 qn qp eh vss npn13G2 Nx=1 ; as xq1, loop gain near 6 at balance
xq4 qp qn eh vss npn13G2 Nx=1 ; as xq3

* clock pair
xq5 et ckp es vss npn13G2 Nx=1 ; as xq1, driven at level 1
xq6 eh ckn es vss npn13G2 Nx=1 ; as xq5

* tail
xm1 es vbn vss vss sg13_lv_nmos w=10u l=2.5u ng=2 as=5.4e-12 ad=3.0e-12 ps=22.8e-6 pd=11.2e-6 m=8 ; eight bias units, 0.8 mA
.ends latch
