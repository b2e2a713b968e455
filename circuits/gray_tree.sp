* Gray tree

.subckt gray_tree t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n ckp ckn dvp dvn g0p g0n g1p g1n g2p g2n g3p g3n rcp rcn vbn vbnh vcc vss

* level 1, latched in N
xe1g0a t3p t3n b1g0ap b1g0an vbnh vcc vss ef
xx1g0a t1p t1n b1g0ap b1g0an y1g0ap y1g0an vbn vcc vss xor2
xl1g0a y1g0ap y1g0an ckn ckp l1g0ap l1g0an vbn vcc vss latch
xe1g0b t7p t7n b1g0bp b1g0bn vbnh vcc vss ef
xx1g0b t5p t5n b1g0bp b1g0bn y1g0bp y1g0bn vbn vcc vss xor2
xl1g0b y1g0bp y1g0bn ckn ckp l1g0bp l1g0bn vbn vcc vss latch
xe1g0c t11p t11n b1g0cp b1g0cn vbnh vcc vss ef
xx1g0c t9p t9n b1g0cp b1g0cn y1g0cp y1g0cn vbn vcc vss xor2
xl1g0c y1g0cp y1g0cn ckn ckp l1g0cp l1g0cn vbn vcc vss latch
xe1g0d t15p t15n b1g0dp b1g0dn vbnh vcc vss ef
xx1g0d t13p t13n b1g0dp b1g0dn y1g0dp y1g0dn vbn vcc vss xor2
xl1g0d y1g0dp y1g0dn ckn ckp l1g0dp l1g0dn vbn vcc vss latch
xe1g1a t6p t6n b1g1ap b1g1an vbnh vcc vss ef
xx1g1a t2p t2n b1g1ap b1g1an y1g1ap y1g1an vbn vcc vss xor2
xl1g1a y1g1ap y1g1an ckn ckp l1g1ap l1g1an vbn vcc vss latch
xe1g1b t14p t14n b1g1bp b1g1bn vbnh vcc vss ef
xx1g1b t10p t10n b1g1bp b1g1bn y1g1bp y1g1bn vbn vcc vss xor2
xl1g1b y1g1bp y1g1bn ckn ckp l1g1bp l1g1bn vbn vcc vss latch
xe1g2 t12p t12n b1g2p b1g2n vbnh vcc vss ef
xx1g2 t4p t4n b1g2p b1g2n y1g2p y1g2n vbn vcc vss xor2
xl1g2 y1g2p y1g2n ckn ckp l1g2p l1g2n vbn vcc vss latch
xl1g3 t8p t8n ckn ckp l1g3p l1g3n vbn vcc vss latch

* level 2, latched in P
xe2g0a l1g0bp l1g0bn b2g0ap b2g0an vbnh vcc vss ef
xx2g0a l1g0ap l1g0an b2g0ap b2g0an y2g0ap y2g0an vbn vcc vss xor2
xl2g0a y2g0ap y2g0an ckp ckn l2g0ap l2g0an vbn vcc vss latch
xe2g0b l1g0dp l1g0dn b2g0bp b2g0bn vbnh vcc vss ef
xx2g0b l1g0cp l1g0cn b2g0bp b2g0bn y2g0bp y2g0bn vbn vcc vss xor2
xl2g0b y2g0bp y2g0bn ckp ckn l2g0bp l2g0bn vbn vcc vss latch
xe2g1 l1g1bp l1g1bn b2g1p b2g1n vbnh vcc vss ef
xx2g1 l1g1ap l1g1an b2g1p b2g1n y2g1p y2g1n vbn vcc vss xor2
xl2g1 y2g1p y2g1n ckp ckn l2g1p l2g1n vbn vcc vss latch
xl2g2 l1g2p l1g2n ckp ckn l2g2p l2g2n vbn vcc vss latch
xl2g3 l1g3p l1g3n ckp ckn l2g3p l2g3n vbn vcc vss latch

* level 3, latched in N
xe3g0 l2g0bp l2g0bn b3g0p b3g0n vbnh vcc vss ef
xx3g0 l2g0ap l2g0an b3g0p b3g0n y3g0p y3g0n vbn vcc vss xor2
xl3g0 y3g0p y3g0n ckn ckp l3g0p l3g0n vbn vcc vss latch
xl3g1 l2g1p l2g1n ckn ckp l3g1p l3g1n vbn vcc vss latch
xl3g2 l2g2p l2g2n ckn ckp l3g2p l3g2n vbn vcc vss latch
xl3g3 l2g3p l2g3n ckn ckp l3g3p l3g3n vbn vcc vss latch

* retiming masters, P
xmg0 l3g0p l3g0n ckp ckn mg0p mg0n vbn vcc vss latch
xmg1 l3g1p l3g1n ckp ckn mg1p mg1n vbn vcc vss latch
xmg2 l3g2p l3g2n ckp ckn mg2p mg2n vbn vcc vss latch
xmg3 l3g3p l3g3n ckp ckn mg3p mg3n vbn vcc vss latch
xmrc dvp dvn ckp ckn mrcp mrcn vbn vcc vss latch

* retiming slaves, N
xsg0 mg0p mg0n ckn ckp g0p g0n vbn vcc vss latch
xsg1 mg1p mg1n ckn ckp g1p g1n vbn vcc vss latch
xsg2 mg2p mg2n ckn ckp g2p g2n vbn vcc vss latch
xsg3 mg3p mg3n ckn ckp g3p g3n vbn vcc vss latch
xsrc mrcp mrcn ckn ckp rcp rcn vbn vcc vss latch

* wire estimates at 0.2 fF/um, on an assumed comparator pitch of 30 um
* thermometer lines to their first gate
cw_t1p t1p vss 10f
cw_t1n t1n vss 10f
cw_t3p t3p vss 10f
cw_t3n t3n vss 10f
cw_t5p t5p vss 10f
cw_t5n t5n vss 10f
cw_t7p t7p vss 10f
cw_t7n t7n vss 10f
cw_t9p t9p vss 10f
cw_t9n t9n vss 10f
cw_t11p t11p vss 10f
cw_t11n t11n vss 10f
cw_t13p t13p vss 10f
cw_t13n t13n vss 10f
cw_t15p t15p vss 10f
cw_t15n t15n vss 10f
cw_t2p t2p vss 16f
cw_t2n t2n vss 16f
cw_t6p t6p vss 16f
cw_t6n t6n vss 16f
cw_t10p t10p vss 16f
cw_t10n t10n vss 16f
cw_t14p t14p vss 16f
cw_t14n t14n vss 16f
cw_t4p t4p vss 28f
cw_t4n t4n vss 28f
cw_t12p t12p vss 28f
cw_t12n t12n vss 28f
cw_t8p t8p vss 4f
cw_t8n t8n vss 4f
* level 1 outputs
cw_l1g0ap l1g0ap vss 16f
cw_l1g0an l1g0an vss 16f
cw_l1g0bp l1g0bp vss 16f
cw_l1g0bn l1g0bn vss 16f
cw_l1g0cp l1g0cp vss 16f
cw_l1g0cn l1g0cn vss 16f
cw_l1g0dp l1g0dp vss 16f
cw_l1g0dn l1g0dn vss 16f
cw_l1g1ap l1g1ap vss 28f
cw_l1g1an l1g1an vss 28f
cw_l1g1bp l1g1bp vss 28f
cw_l1g1bn l1g1bn vss 28f
cw_l1g2p l1g2p vss 4f
cw_l1g2n l1g2n vss 4f
cw_l1g3p l1g3p vss 4f
cw_l1g3n l1g3n vss 4f
* level 2 outputs
cw_l2g0ap l2g0ap vss 28f
cw_l2g0an l2g0an vss 28f
cw_l2g0bp l2g0bp vss 28f
cw_l2g0bn l2g0bn vss 28f
cw_l2g1p l2g1p vss 4f
cw_l2g1n l2g1n vss 4f
cw_l2g2p l2g2p vss 4f
cw_l2g2n l2g2n vss 4f
cw_l2g3p l2g3p vss 4f
cw_l2g3n l2g3n vss 4f
* level 3 outputs to the retiming stage
cw_l3g0p l3g0p vss 10f
cw_l3g0n l3g0n vss 10f
cw_l3g1p l3g1p vss 10f
cw_l3g1n l3g1n vss 10f
cw_l3g2p l3g2p vss 10f
cw_l3g2n l3g2n vss 10f
cw_l3g3p l3g3p vss 10f
cw_l3g3n l3g3n vss 10f
* clock over the whole tree, about 750 um
cw_ckp ckp vss 150f
cw_ckn ckn vss 150f
.ends gray_tree
