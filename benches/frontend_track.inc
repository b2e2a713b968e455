* front end held in track
* Included by the thresholds, bandwidth and ripple benches. The clock pins sit
* still with ckp low, so every sampler tracks. The slave latches get their
* branch inverted and are transparent too, because fifteen held latches start
* balanced from rest and stall the simulator when they resolve together.
.include $ROOT/circuits/frontend.sp
.include $ROOT/circuits/comparators.sp
.include $ROOT/circuits/clock.sp

* bias current
ibs vcc ibx 100u
rbs ibx ibias 50
xbias ibias vbn vbnh vcas vcc 0 bias

* ladder references, as in the conversion bench
vrts vrtx 0 1.575
rrt vrtx vrt 50
vrbs vrbx 0 1.325
rrb vrbx vrb 50

* clock pins held low
vckp ckpx 0 {vdd-0.5}
rckp ckpx ckp 50
vckn cknx 0 {vdd}
rckn cknx ckn 50

* differential input through 50 ohm, set by vd (twice the pin voltage)
vcm cm 0 {vdd-0.2}
ep vinpx cm dpos 0 0.5
en vinnx cm dpos 0 -0.5
rsp vinpx vinp 50
rsn vinnx vinn 50

* front end, comparators and clock, without the divider
xfe vinp vinn vrt vrb o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n vbn vbnh vcas vcc 0 frontend
xcmp o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n c1p c1n c2p c2n c3n c3p t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n vbn vcc 0 comparators
xclk ckp ckn c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n vbnh vcc 0 clock

* starting point
* The operating point fails from zero bias current, from balanced latches and
* from preamplifier cascodes that start saturated on the vcas divider.
.nodeset v(ibias)=1.07 v(vbn)=0.4 v(vbnh)=0.97 v(vcas)=2.34
.nodeset v(o1p)=2.26 v(o1n)=2.26 v(xfe.xp1.cp)=1.45 v(xfe.xp1.cn)=1.45
.nodeset v(o2p)=2.26 v(o2n)=2.26 v(xfe.xp2.cp)=1.45 v(xfe.xp2.cn)=1.45
.nodeset v(o3p)=2.26 v(o3n)=2.26 v(xfe.xp3.cp)=1.45 v(xfe.xp3.cn)=1.45
.nodeset v(o4p)=2.26 v(o4n)=2.26 v(xfe.xp4.cp)=1.45 v(xfe.xp4.cn)=1.45
.nodeset v(o5p)=2.26 v(o5n)=2.26 v(xfe.xp5.cp)=1.45 v(xfe.xp5.cn)=1.45
.nodeset v(o6p)=2.26 v(o6n)=2.26 v(xfe.xp6.cp)=1.45 v(xfe.xp6.cn)=1.45
.nodeset v(o7p)=2.26 v(o7n)=2.26 v(xfe.xp7.cp)=1.45 v(xfe.xp7.cn)=1.45
.nodeset v(o8p)=2.26 v(o8n)=2.26 v(xfe.xp8.cp)=1.45 v(xfe.xp8.cn)=1.45
.nodeset v(o9p)=2.26 v(o9n)=2.26 v(xfe.xp9.cp)=1.45 v(xfe.xp9.cn)=1.45
.nodeset v(o10p)=2.26 v(o10n)=2.26 v(xfe.xp10.cp)=1.45 v(xfe.xp10.cn)=1.45
.nodeset v(o11p)=2.26 v(o11n)=2.26 v(xfe.xp11.cp)=1.45 v(xfe.xp11.cn)=1.45
.nodeset v(o12p)=2.26 v(o12n)=2.26 v(xfe.xp12.cp)=1.45 v(xfe.xp12.cn)=1.45
.nodeset v(o13p)=2.26 v(o13n)=2.26 v(xfe.xp13.cp)=1.45 v(xfe.xp13.cn)=1.45
.nodeset v(o14p)=2.26 v(o14n)=2.26 v(xfe.xp14.cp)=1.45 v(xfe.xp14.cn)=1.45
.nodeset v(o15p)=2.26 v(o15n)=2.26 v(xfe.xp15.cp)=1.45 v(xfe.xp15.cn)=1.45
.nodeset v(xclk.cp)=2.2 v(xclk.cn)=2.5 v(c1p)=1.29 v(c1n)=1.62 v(c2p)=1.29 v(c2n)=1.62 v(c3p)=1.29 v(c3n)=1.62 v(c4p)=1.29 v(c4n)=1.62 v(c5p)=1.29 v(c5n)=1.62

* solve with KLU
.include $ROOT/benches/solver.inc
