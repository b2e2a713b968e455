* CML emitter follower
.subckt ef ip in op on vbnh vcc vss

* followers
xq1 vcc ip op vss npn13G2 Nx=1 ; one emitter, drives one base of a lower pair
xq2 vcc in on vss npn13G2 Nx=1 ; as xq1

* pull-downs
xm1 op vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6 m=3 ; three hv units, 0.3 mA, hv since the drain sits near 1.5 V (nmos_hv rows 53-54)
xm2 on vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6 m=3 ; as xm1
.ends ef
