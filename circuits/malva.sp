* MALVA converter
.subckt malva vinp vinn vrt vrb ckp ckn ibias g0p g0n g1p g1n g2p g2n g3p g3n clkoutp clkoutn vcc vss

* bias
xbias ibias vbn vbnh vcas vcc vss bias

* front end and comparators
xfe vinp vinn vrt vrb o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n vbn vbnh vcas vcc vss frontend
xcmp o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n c1p c1n c2p c2n c3p c3n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n vbn vcc vss comparators

* clock
xclk ckp ckn c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n vbnh vcc vss clock
xdiv c5p c5n dvp dvn vbn vcc vss div2

* Gray tree
xtree t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n c4p c4n dvp dvn q0p q0n q1p q1n q2p q2n q3p q3n qcp qcn vbn vbnh vcc vss gray_tree

* output drivers
xo0 q0p q0n g0p g0n vbnh vcc vss outdrv
xo1 q1p q1n g1p g1n vbnh vcc vss outdrv
xo2 q2p q2n g2p g2n vbnh vcc vss outdrv
xo3 q3p q3n g3p g3n vbnh vcc vss outdrv
xoc qcp qcn clkoutp clkoutn vbnh vcc vss outdrv

* wire estimates
* Each tree output runs 150 um to its driver at the pad.
cwq0p q0p vss 30f
cwq0n q0n vss 30f
cwq1p q1p vss 30f
cwq1n q1n vss 30f
cwq2p q2p vss 30f
cwq2n q2n vss 30f
cwq3p q3p vss 30f
cwq3n q3n vss 30f
cwqcp qcp vss 30f
cwqcn qcn vss 30f
.ends malva
