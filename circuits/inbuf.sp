* input buffer
.subckt inbuf vinp vinn bufp bufn vbnh vcc vss

* termination and centre tap
xrtp vinp ctap vss rppd w=6u l=0.885u ; 50 ohm at tt, head resistance included
xrtn vinn ctap vss rppd w=6u l=0.885u
xrb1 vcc ctap vss rppd w=1u l=1.8u ; 500 ohm and 5.7 kohm hold the tap at vcc - 0.2 V when the source is open
xrb2 ctap vss vss rppd w=1u l=21.8u
xct ctap vss cap_cmim w=25u l=25u ; 0.94 pF keeps the tap quiet at the clock rate

* follower pair
xqp1 vcc vinp bufp vss npn13G2 Nx=1 ; twelve separate instances a side at 0.5 mA average the emitter-area spread
xqp2 vcc vinp bufp vss npn13G2 Nx=1
xqp3 vcc vinp bufp vss npn13G2 Nx=1
xqp4 vcc vinp bufp vss npn13G2 Nx=1
xqp5 vcc vinp bufp vss npn13G2 Nx=1
xqp6 vcc vinp bufp vss npn13G2 Nx=1
xqp7 vcc vinp bufp vss npn13G2 Nx=1
xqp8 vcc vinp bufp vss npn13G2 Nx=1
xqp9 vcc vinp bufp vss npn13G2 Nx=1
xqp10 vcc vinp bufp vss npn13G2 Nx=1
xqp11 vcc vinp bufp vss npn13G2 Nx=1
xqp12 vcc vinp bufp vss npn13G2 Nx=1
xqn1 vcc vinn bufn vss npn13G2 Nx=1
xqn2 vcc vinn bufn vss npn13G2 Nx=1
xqn3 vcc vinn bufn vss npn13G2 Nx=1
xqn4 vcc vinn bufn vss npn13G2 Nx=1
xqn5 vcc vinn bufn vss npn13G2 Nx=1
xqn6 vcc vinn bufn vss npn13G2 Nx=1
xqn7 vcc vinn bufn vss npn13G2 Nx=1
xqn8 vcc vinn bufn vss npn13G2 Nx=1
xqn9 vcc vinn bufn vss npn13G2 Nx=1
xqn10 vcc vinn bufn vss npn13G2 Nx=1
xqn11 vcc vinn bufn vss npn13G2 Nx=1
xqn12 vcc vinn bufn vss npn13G2 Nx=1

* pull-downs
xmp bufp vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 m=60 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6 ; 60 hv units (nmos_hv rows 53-54)
xmn bufn vbnh vss vss sg13_hv_nmos w=16u l=1u ng=2 m=60 as=8.5e-12 ad=4.8e-12 ps=35.4e-6 pd=17.2e-6
.ends inbuf
