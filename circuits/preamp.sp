* preamplifier
.subckt preamp inp inn refp refn outp outn vcas vbn vcc vss

* input pair, split tails
xqip1 cn inp eip vss npn13G2 Nx=1 ; twelve separate instances a side average the emitter-area spread, 75 uA and 75 GHz each (hbt_ft rows 9-10)
xqip2 cn inp eip vss npn13G2 Nx=1
xqip3 cn inp eip vss npn13G2 Nx=1
xqip4 cn inp eip vss npn13G2 Nx=1
xqip5 cn inp eip vss npn13G2 Nx=1
xqip6 cn inp eip vss npn13G2 Nx=1
xqip7 cn inp eip vss npn13G2 Nx=1
xqip8 cn inp eip vss npn13G2 Nx=1
xqip9 cn inp eip vss npn13G2 Nx=1
xqip10 cn inp eip vss npn13G2 Nx=1
xqip11 cn inp eip vss npn13G2 Nx=1
xqip12 cn inp eip vss npn13G2 Nx=1
xqin1 cp inn ein vss npn13G2 Nx=1 ; 
xqin2 cp inn ein vss npn13G2 Nx=1
xqin3 cp inn ein vss npn13G2 Nx=1
xqin4 cp inn ein vss npn13G2 Nx=1
xqin5 cp inn ein vss npn13G2 Nx=1
xqin6 cp inn ein vss npn13G2 Nx=1
xqin7 cp inn ein vss npn13G2 Nx=1
xqin8 cp inn ein vss npn13G2 Nx=1
xqin9 cp inn ein vss npn13G2 Nx=1
xqin10 cp inn ein vss npn13G2 Nx=1
xqin11 cp inn ein vss npn13G2 Nx=1
xqin12 cp inn ein vss npn13G2 Nx=1
xrei eip ein vss rppd w=10u l=5.385u ; 147 ohm, 54 um2, keeps half the centre gain at thresholds 1 and 15
xmtip eip vbn vss vss sg13_lv_nmos w=180u l=1.25u ng=18 as=30.0e-12 ad=24.0e-12 ps=206.0e-6 pd=174.0e-6 ; 0.9 mA, nine lv units in 225 um2 (nmos_lv rows 20-21)
xmtin ein vbn vss vss sg13_lv_nmos w=180u l=1.25u ng=18 as=30.0e-12 ad=24.0e-12 ps=206.0e-6 pd=174.0e-6

* reference pair, split tails
xqrp1 cp refp erp vss npn13G2 Nx=1 ; same as the input pair, so the zero crossing is exact
xqrp2 cp refp erp vss npn13G2 Nx=1
xqrp3 cp refp erp vss npn13G2 Nx=1
xqrp4 cp refp erp vss npn13G2 Nx=1
xqrp5 cp refp erp vss npn13G2 Nx=1
xqrp6 cp refp erp vss npn13G2 Nx=1
xqrp7 cp refp erp vss npn13G2 Nx=1
xqrp8 cp refp erp vss npn13G2 Nx=1
xqrp9 cp refp erp vss npn13G2 Nx=1
xqrp10 cp refp erp vss npn13G2 Nx=1
xqrp11 cp refp erp vss npn13G2 Nx=1
xqrp12 cp refp erp vss npn13G2 Nx=1
xqrn1 cn refn ern vss npn13G2 Nx=1 ; 
xqrn2 cn refn ern vss npn13G2 Nx=1
xqrn3 cn refn ern vss npn13G2 Nx=1
xqrn4 cn refn ern vss npn13G2 Nx=1
xqrn5 cn refn ern vss npn13G2 Nx=1
xqrn6 cn refn ern vss npn13G2 Nx=1
xqrn7 cn refn ern vss npn13G2 Nx=1
xqrn8 cn refn ern vss npn13G2 Nx=1
xqrn9 cn refn ern vss npn13G2 Nx=1
xqrn10 cn refn ern vss npn13G2 Nx=1
xqrn11 cn refn ern vss npn13G2 Nx=1
xqrn12 cn refn ern vss npn13G2 Nx=1
xrer erp ern vss rppd w=10u l=5.385u
xmtrp erp vbn vss vss sg13_lv_nmos w=180u l=1.25u ng=18 as=30.0e-12 ad=24.0e-12 ps=206.0e-6 pd=174.0e-6
xmtrn ern vbn vss vss sg13_lv_nmos w=180u l=1.25u ng=18 as=30.0e-12 ad=24.0e-12 ps=206.0e-6 pd=174.0e-6

* cascodes
xqcp outp vcas cp vss npn13G2 Nx=1 ; 1.8 mA near peak fT, takes the input pair's excess vce and the sampler's kickback, one emitter for the least collector capacitance
xqcn outn vcas cn vss npn13G2 Nx=1

* loads
xrlp vcc outp vss rppd w=10.5u l=5.1u ; 133 ohm, 54 um2, 0.24 V drop at 1.8 mA, low enough for a 4 GHz pole into the sampler at slow
xrln vcc outn vss rppd w=10.5u l=5.1u
.ends preamp
