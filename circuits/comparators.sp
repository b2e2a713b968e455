* comparator row with wire estimates
.subckt comparators o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n cap can cbp cbn csp csn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n vbn vcc vss

* samplers, tracking while the clock is low
* Samplers 1 to 8 sit on branch a, 9 to 15 on branch b, so the sampling edge is the rising one.
xs1 o1p o1n can cap m1p m1n vbn vcc vss sampler
xs2 o2p o2n can cap m2p m2n vbn vcc vss sampler
xs3 o3p o3n can cap m3p m3n vbn vcc vss sampler
xs4 o4p o4n can cap m4p m4n vbn vcc vss sampler
xs5 o5p o5n can cap m5p m5n vbn vcc vss sampler
xs6 o6p o6n can cap m6p m6n vbn vcc vss sampler
xs7 o7p o7n can cap m7p m7n vbn vcc vss sampler
xs8 o8p o8n can cap m8p m8n vbn vcc vss sampler
xs9 o9p o9n cbn cbp m9p m9n vbn vcc vss sampler
xs10 o10p o10n cbn cbp m10p m10n vbn vcc vss sampler
xs11 o11p o11n cbn cbp m11p m11n vbn vcc vss sampler
xs12 o12p o12n cbn cbp m12p m12n vbn vcc vss sampler
xs13 o13p o13n cbn cbp m13p m13n vbn vcc vss sampler
xs14 o14p o14n cbn cbp m14p m14n vbn vcc vss sampler
xs15 o15p o15n cbn cbp m15p m15n vbn vcc vss sampler

* slave latches, transparent while the clock is high
xl1 m1p m1n csp csn t1p t1n vbn vcc vss latch
xl2 m2p m2n csp csn t2p t2n vbn vcc vss latch
xl3 m3p m3n csp csn t3p t3n vbn vcc vss latch
xl4 m4p m4n csp csn t4p t4n vbn vcc vss latch
xl5 m5p m5n csp csn t5p t5n vbn vcc vss latch
xl6 m6p m6n csp csn t6p t6n vbn vcc vss latch
xl7 m7p m7n csp csn t7p t7n vbn vcc vss latch
xl8 m8p m8n csp csn t8p t8n vbn vcc vss latch
xl9 m9p m9n csp csn t9p t9n vbn vcc vss latch
xl10 m10p m10n csp csn t10p t10n vbn vcc vss latch
xl11 m11p m11n csp csn t11p t11n vbn vcc vss latch
xl12 m12p m12n csp csn t12p t12n vbn vcc vss latch
xl13 m13p m13n csp csn t13p t13n vbn vcc vss latch
xl14 m14p m14n csp csn t14p t14n vbn vcc vss latch
xl15 m15p m15n csp csn t15p t15n vbn vcc vss latch

* wire estimates
* Each clock branch runs 300 um at about 0.2 fF/um, and each thermometer line 200 um to the tree.
cwcap cap vss 60f
cwcan can vss 60f
cwcbp cbp vss 60f
cwcbn cbn vss 60f
cwcsp csp vss 60f
cwcsn csn vss 60f
cwt1p t1p vss 40f
cwt1n t1n vss 40f
cwt2p t2p vss 40f
cwt2n t2n vss 40f
cwt3p t3p vss 40f
cwt3n t3n vss 40f
cwt4p t4p vss 40f
cwt4n t4n vss 40f
cwt5p t5p vss 40f
cwt5n t5n vss 40f
cwt6p t6p vss 40f
cwt6n t6n vss 40f
cwt7p t7p vss 40f
cwt7n t7n vss 40f
cwt8p t8p vss 40f
cwt8n t8n vss 40f
cwt9p t9p vss 40f
cwt9n t9n vss 40f
cwt10p t10p vss 40f
cwt10n t10n vss 40f
cwt11p t11p vss 40f
cwt11n t11n vss 40f
cwt12p t12p vss 40f
cwt12n t12n vss 40f
cwt13p t13p vss 40f
cwt13n t13n vss 40f
cwt14p t14p vss 40f
cwt14n t14n vss 40f
cwt15p t15p vss 40f
cwt15n t15n vss 40f
.ends comparators
