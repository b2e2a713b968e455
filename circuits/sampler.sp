* sampler
.subckt sampler dp dn ckp ckn qp qn vbn vcc vss

* track pair
xqtp1 qn dp et vss npn13G2 Nx=1 ; eight separate instances a side cut the referred offset to 1.3 mV
xqtp2 qn dp et vss npn13G2 Nx=1
xqtp3 qn dp et vss npn13G2 Nx=1
xqtp4 qn dp et vss npn13G2 Nx=1
xqtp5 qn dp et vss npn13G2 Nx=1
xqtp6 qn dp et vss npn13G2 Nx=1
xqtp7 qn dp et vss npn13G2 Nx=1
xqtp8 qn dp et vss npn13G2 Nx=1
xqtn1 qp dn et vss npn13G2 Nx=1 ; 
xqtn2 qp dn et vss npn13G2 Nx=1
xqtn3 qp dn et vss npn13G2 Nx=1
xqtn4 qp dn et vss npn13G2 Nx=1
xqtn5 qp dn et vss npn13G2 Nx=1
xqtn6 qp dn et vss npn13G2 Nx=1
xqtn7 qp dn et vss npn13G2 Nx=1
xqtn8 qp dn et vss npn13G2 Nx=1

* hold pair
xqhp qn qp eh vss npn13G2 Nx=1 ; 0.8 mA in hold, 221 GHz at 0.4 mA a side (hbt_ft row 17)
xqhn qp qn eh vss npn13G2 Nx=1

* clock pair and tail
xqcp et ckp tail vss npn13G2 Nx=1
xqcn eh ckn tail vss npn13G2 Nx=1
xmt tail vbn vss vss sg13_lv_nmos w=20u l=1.25u ng=2 m=8 as=10.8e-12 ad=6.0e-12 ps=42.8e-6 pd=21.2e-6 ; 0.8 mA, eight lv units (nmos_lv rows 20-21)

* loads
xrlp vcc qp vss rppd w=4u l=4.43u ; 300 ohm, 0.24 V swing
xrln vcc qn vss rppd w=4u l=4.43u
.ends sampler
