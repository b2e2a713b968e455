* CML Gilbert XOR
.subckt xor2 ap an bp bn yp yn vbn vcc vss

* loads
xrp vcc yp vss rppd w=2u l=2.62u ; 375 ohm gives 0.3 V at 0.8 mA, 6 ps a stage (cml_delay row 15)
xrn vcc yn vss rppd w=2u l=2.62u ; as xrp

* upper quad, a at level 0
xq1 yp ap e1 vss npn13G2 Nx=1 ; one emitter at 0.4 mA, 221 GHz, 64% of peak fT (hbt_ft row 17)
xq2 yn an e1 vss npn13G2 Nx=1 ; as xq1
xq3 yn ap e2 vss npn13G2 Nx=1 ; as xq1
xq4 yp an e2 vss npn13G2 Nx=1 ; as xq1

* lower pair, b at level 1
xq5 e1 bp es vss npn13G2 Nx=1 ; as xq1
xq6 e2 bn es vss npn13G2 Nx=1 ; as xq1

* tail
xm1 es vbn vss vss sg13_lv_nmos w=20u l=1.25u ng=2 as=10.8e-12 ad=6.0e-12 ps=42.8e-6 pd=21.2e-6 m=8 ; eight lv units, 0.8 mA (nmos_lv rows 20-21)
.ends xor2
