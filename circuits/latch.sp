* CML latch
.subckt latch dp dn ckp ckn qp qn vbn vcc vss

* loads
xrp vcc qp vss rppd w=2u l=2.62u ; 375 ohm gives 0.3 V at 0.8 mA, 6 ps a stage (cml_delay row 15)
xrn vcc qn vss rppd w=2u l=2.62u ; as xrp

* track pair
xq1 qn dp et vss npn13G2 Nx=1 ; one emitter at 0.4 mA, 221 GHz, 64% of peak fT (hbt_ft row 17)
xq2 qp dn et vss npn13G2 Nx=1 ; as xq1

* hold pair
xq3 qn qp eh vss npn13G2 Nx=1 ; as xq1, loop gain near 6 at balance
xq4 qp qn eh vss npn13G2 Nx=1 ; as xq3

* clock pair
xq5 et ckp es vss npn13G2 Nx=1 ; as xq1, driven at level 1
xq6 eh ckn es vss npn13G2 Nx=1 ; as xq5

* tail
xm1 es vbn vss vss sg13_lv_nmos w=20u l=1.25u ng=2 as=10.8e-12 ad=6.0e-12 ps=42.8e-6 pd=21.2e-6 m=8 ; eight lv units, 0.8 mA (nmos_lv rows 20-21)
.ends latch
