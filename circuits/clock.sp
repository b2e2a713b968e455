* clock input, branches and divider
.subckt clock ckp ckn c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n dvp dvn vbn vbnh vcc vss

* limiting stage
xin ckp ckn cp cn vbnh vcc vss clkin

* branch followers
xb1 cp cn c1p c1n vbnh vcc vss clkbuf
xb2 cp cn c2p c2n vbnh vcc vss clkbuf
xb3 cp cn c3p c3n vbnh vcc vss clkbuf
xb4 cp cn c4p c4n vbnh vcc vss clkbuf
xb5 cp cn c5p c5n vbnh vcc vss clkbuf

* divide by two
* Two latches close an inverting loop, so dv toggles once a period and gives the half-rate clock.
xda dvn dvp c5p c5n xp xn vbn vcc vss latch
xdb xp xn c5n c5p dvp dvn vbn vcc vss latch

* wire estimates
cwcp cp vss 40f
cwcn cn vss 40f
cwdp dvp vss 20f
cwdn dvn vss 20f
.ends clock
