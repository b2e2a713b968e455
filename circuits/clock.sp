* clock input, branches and divider
.subckt clock ckp ckn c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n vbnh vcc vss

* limiting stage
xin ckp ckn cp cn vbnh vcc vss clkin

* branch followers
xb1 cp cn c1p c1n vbnh vcc vss clkbuf
xb2 cp cn c2p c2n vbnh vcc vss clkbuf
xb3 cp cn c3p c3n vbnh vcc vss clkbuf
xb4 cp cn c4p c4n vbnh vcc vss clkbuf
xb5 cp cn c5p c5n vbnh vcc vss clkbuf

* wire estimates
cwcp cp vss 40f
cwcn cn vss 40f
.ends clock

* divide by two
* Two latches close an inverting loop, so dv toggles once a period and gives
* the half-rate clock. It is a block of its own because, with the clock held
* still, it sits at its metastable point and stalls the simulator.
.subckt div2 ckp ckn dvp dvn vbn vcc vss
xda dvn dvp ckp ckn xp xn vbn vcc vss latch
xdb xp xn ckn ckp dvp dvn vbn vcc vss latch

* wire estimates
cwdp dvp vss 20f
cwdn dvn vss 20f
.ends div2
