* clock branch buffer
.subckt clkbuf ip in op on vbnh vcc vss

* follower pair
xqp vcc ip op vss npn13G2 Nx=2 ; 2 mA, 1 mA per emitter unit
xqn vcc in on vss npn13G2 Nx=2

* pull-downs
xmp op vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 m=20 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6 ; 20 hv units, 2 mA slews 250 fF by 250 mV in 30 ps (nmos_hv rows 53-54)
xmn on vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 m=20 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6
.ends clkbuf
