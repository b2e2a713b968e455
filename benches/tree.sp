Gray tree testbench
.include $ROOT/circuits/gray_tree.sp

* feed the supply and the bias cell
vcc vcc 0 {vdd}
ib vcc ibp 100u
rb ibp ib 50
xb ib vbn vbnh vcas vcc 0 bias

* place the tree
xdut t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n ckp ckn dvp dvn g0p g0n g1p g1n g2p g2n g3p g3n rcp rcn vbn vbnh vcc 0 gray_tree

* drive the 5 GHz clock at level 0 and take it to level 1 through a clock branch buffer
vckp cksp vcc pulse(-0.25 0 0 20p 20p 80p 200p)
vckn cksn vcc pulse(0 -0.25 0 20p 20p 80p 200p)
rckp cksp ckbp 50
rckn cksn ckbn 50
xck ckbp ckbn ckp ckn vbnh vcc 0 clkbuf

* drive the half-rate clock, which the divider switches after the falling clock edge
vdvp dvsp vcc pulse(0 -0.3 140p 20p 20p 180p 400p)
vdvn dvsn vcc pulse(-0.3 0 140p 20p 20p 180p 400p)
rdvp dvsp dvp 50
rdvn dvsn dvn 50

* apply the codes and single bubbles, one a cycle, switching 40 ps after the rising source edge
* as the comparators' slave latches do (written by benches/tree_stimulus.py)
.include $ROOT/build/tree/stimulus.inc

* load each output with its run to the pad and an output driver into 100 ohm and 50 fF
cwog0p g0p 0 30f
cwog0n g0n 0 30f
xog0 g0p g0n og0p og0n vbnh vcc 0 outdrv
rlog0 og0p og0n 100
clog0p og0p 0 50f
clog0n og0n 0 50f
cwog1p g1p 0 30f
cwog1n g1n 0 30f
xog1 g1p g1n og1p og1n vbnh vcc 0 outdrv
rlog1 og1p og1n 100
clog1p og1p 0 50f
clog1n og1n 0 50f
cwog2p g2p 0 30f
cwog2n g2n 0 30f
xog2 g2p g2n og2p og2n vbnh vcc 0 outdrv
rlog2 og2p og2n 100
clog2p og2p 0 50f
clog2n og2n 0 50f
cwog3p g3p 0 30f
cwog3n g3n 0 30f
xog3 g3p g3n og3p og3n vbnh vcc 0 outdrv
rlog3 og3p og3n 100
clog3p og3p 0 50f
clog3n og3n 0 50f
cworcp rcp 0 30f
cworcn rcn 0 30f
xorc rcp rcn orcp orcn vbnh vcc 0 outdrv
rlorc orcp orcn 100
clorcp orcp 0 50f
clorcn orcn 0 50f

* save the waveforms and every tree HBT's collector and emitter
.save v(vcc) v(ckp) v(ckn) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(t5p) v(t5n) v(t6p) v(t6n)
+ v(t7p) v(t7n) v(t8p) v(t8n) v(t9p) v(t9n) v(t10p) v(t10n) v(t11p) v(t11n) v(t12p) v(t12n) v(t13p) v(t13n)
+ v(t14p) v(t14n) v(t15p) v(t15n) v(g0p) v(g0n) v(g1p) v(g1n) v(g2p) v(g2n) v(g3p) v(g3n) v(rcp) v(rcn)
+ v(xdut.b1g0ap) v(xdut.b1g0an) v(xdut.y1g0ap) v(xdut.xx1g0a.e1) v(xdut.y1g0an) v(xdut.xx1g0a.e2)
+ v(xdut.xx1g0a.es) v(xdut.l1g0an) v(xdut.xl1g0a.et) v(xdut.l1g0ap) v(xdut.xl1g0a.eh) v(xdut.xl1g0a.es)
+ v(xdut.b1g0bp) v(xdut.b1g0bn) v(xdut.y1g0bp) v(xdut.xx1g0b.e1) v(xdut.y1g0bn) v(xdut.xx1g0b.e2)
+ v(xdut.xx1g0b.es) v(xdut.l1g0bn) v(xdut.xl1g0b.et) v(xdut.l1g0bp) v(xdut.xl1g0b.eh) v(xdut.xl1g0b.es)
+ v(xdut.b1g0cp) v(xdut.b1g0cn) v(xdut.y1g0cp) v(xdut.xx1g0c.e1) v(xdut.y1g0cn) v(xdut.xx1g0c.e2)
+ v(xdut.xx1g0c.es) v(xdut.l1g0cn) v(xdut.xl1g0c.et) v(xdut.l1g0cp) v(xdut.xl1g0c.eh) v(xdut.xl1g0c.es)
+ v(xdut.b1g0dp) v(xdut.b1g0dn) v(xdut.y1g0dp) v(xdut.xx1g0d.e1) v(xdut.y1g0dn) v(xdut.xx1g0d.e2)
+ v(xdut.xx1g0d.es) v(xdut.l1g0dn) v(xdut.xl1g0d.et) v(xdut.l1g0dp) v(xdut.xl1g0d.eh) v(xdut.xl1g0d.es)
+ v(xdut.b1g1ap) v(xdut.b1g1an) v(xdut.y1g1ap) v(xdut.xx1g1a.e1) v(xdut.y1g1an) v(xdut.xx1g1a.e2)
+ v(xdut.xx1g1a.es) v(xdut.l1g1an) v(xdut.xl1g1a.et) v(xdut.l1g1ap) v(xdut.xl1g1a.eh) v(xdut.xl1g1a.es)
+ v(xdut.b1g1bp) v(xdut.b1g1bn) v(xdut.y1g1bp) v(xdut.xx1g1b.e1) v(xdut.y1g1bn) v(xdut.xx1g1b.e2)
+ v(xdut.xx1g1b.es) v(xdut.l1g1bn) v(xdut.xl1g1b.et) v(xdut.l1g1bp) v(xdut.xl1g1b.eh) v(xdut.xl1g1b.es)
+ v(xdut.b1g2p) v(xdut.b1g2n) v(xdut.y1g2p) v(xdut.xx1g2.e1) v(xdut.y1g2n) v(xdut.xx1g2.e2) v(xdut.xx1g2.es)
+ v(xdut.l1g2n) v(xdut.xl1g2.et) v(xdut.l1g2p) v(xdut.xl1g2.eh) v(xdut.xl1g2.es) v(xdut.l1g3n)
+ v(xdut.xl1g3.et) v(xdut.l1g3p) v(xdut.xl1g3.eh) v(xdut.xl1g3.es) v(xdut.b2g0ap) v(xdut.b2g0an)
+ v(xdut.y2g0ap) v(xdut.xx2g0a.e1) v(xdut.y2g0an) v(xdut.xx2g0a.e2) v(xdut.xx2g0a.es) v(xdut.l2g0an)
+ v(xdut.xl2g0a.et) v(xdut.l2g0ap) v(xdut.xl2g0a.eh) v(xdut.xl2g0a.es) v(xdut.b2g0bp) v(xdut.b2g0bn)
+ v(xdut.y2g0bp) v(xdut.xx2g0b.e1) v(xdut.y2g0bn) v(xdut.xx2g0b.e2) v(xdut.xx2g0b.es) v(xdut.l2g0bn)
+ v(xdut.xl2g0b.et) v(xdut.l2g0bp) v(xdut.xl2g0b.eh) v(xdut.xl2g0b.es) v(xdut.b2g1p) v(xdut.b2g1n)
+ v(xdut.y2g1p) v(xdut.xx2g1.e1) v(xdut.y2g1n) v(xdut.xx2g1.e2) v(xdut.xx2g1.es) v(xdut.l2g1n)
+ v(xdut.xl2g1.et) v(xdut.l2g1p) v(xdut.xl2g1.eh) v(xdut.xl2g1.es) v(xdut.l2g2n) v(xdut.xl2g2.et)
+ v(xdut.l2g2p) v(xdut.xl2g2.eh) v(xdut.xl2g2.es) v(xdut.l2g3n) v(xdut.xl2g3.et) v(xdut.l2g3p)
+ v(xdut.xl2g3.eh) v(xdut.xl2g3.es) v(xdut.b3g0p) v(xdut.b3g0n) v(xdut.y3g0p) v(xdut.xx3g0.e1) v(xdut.y3g0n)
+ v(xdut.xx3g0.e2) v(xdut.xx3g0.es) v(xdut.l3g0n) v(xdut.xl3g0.et) v(xdut.l3g0p) v(xdut.xl3g0.eh)
+ v(xdut.xl3g0.es) v(xdut.l3g1n) v(xdut.xl3g1.et) v(xdut.l3g1p) v(xdut.xl3g1.eh) v(xdut.xl3g1.es)
+ v(xdut.l3g2n) v(xdut.xl3g2.et) v(xdut.l3g2p) v(xdut.xl3g2.eh) v(xdut.xl3g2.es) v(xdut.l3g3n)
+ v(xdut.xl3g3.et) v(xdut.l3g3p) v(xdut.xl3g3.eh) v(xdut.xl3g3.es) v(xdut.mg0n) v(xdut.xmg0.et) v(xdut.mg0p)
+ v(xdut.xmg0.eh) v(xdut.xmg0.es) v(xdut.mg1n) v(xdut.xmg1.et) v(xdut.mg1p) v(xdut.xmg1.eh) v(xdut.xmg1.es)
+ v(xdut.mg2n) v(xdut.xmg2.et) v(xdut.mg2p) v(xdut.xmg2.eh) v(xdut.xmg2.es) v(xdut.mg3n) v(xdut.xmg3.et)
+ v(xdut.mg3p) v(xdut.xmg3.eh) v(xdut.xmg3.es) v(xdut.mrcn) v(xdut.xmrc.et) v(xdut.mrcp) v(xdut.xmrc.eh)
+ v(xdut.xmrc.es) v(xdut.xsg0.et) v(xdut.xsg0.eh) v(xdut.xsg0.es) v(xdut.xsg1.et) v(xdut.xsg1.eh)
+ v(xdut.xsg1.es) v(xdut.xsg2.et) v(xdut.xsg2.eh) v(xdut.xsg2.es) v(xdut.xsg3.et) v(xdut.xsg3.eh)
+ v(xdut.xsg3.es) v(xdut.xsrc.et) v(xdut.xsrc.eh) v(xdut.xsrc.es)

* start the bias lines near their levels and every latch in a stored state,
* because the operating point fails from zero current and from balanced latches
.nodeset v(ib)=1.07 v(vbn)=0.4 v(vbnh)=0.97 v(vcas)=2.34
.nodeset v(xdut.l1g0ap)=2.5 v(xdut.l1g0an)=2.2
.nodeset v(xdut.l1g0bp)=2.5 v(xdut.l1g0bn)=2.2
.nodeset v(xdut.l1g0cp)=2.5 v(xdut.l1g0cn)=2.2
.nodeset v(xdut.l1g0dp)=2.5 v(xdut.l1g0dn)=2.2
.nodeset v(xdut.l1g1ap)=2.5 v(xdut.l1g1an)=2.2
.nodeset v(xdut.l1g1bp)=2.5 v(xdut.l1g1bn)=2.2
.nodeset v(xdut.l1g2p)=2.5 v(xdut.l1g2n)=2.2
.nodeset v(xdut.l1g3p)=2.5 v(xdut.l1g3n)=2.2
.nodeset v(xdut.l2g0ap)=2.5 v(xdut.l2g0an)=2.2
.nodeset v(xdut.l2g0bp)=2.5 v(xdut.l2g0bn)=2.2
.nodeset v(xdut.l2g1p)=2.5 v(xdut.l2g1n)=2.2
.nodeset v(xdut.l2g2p)=2.5 v(xdut.l2g2n)=2.2
.nodeset v(xdut.l2g3p)=2.5 v(xdut.l2g3n)=2.2
.nodeset v(xdut.l3g0p)=2.5 v(xdut.l3g0n)=2.2
.nodeset v(xdut.l3g1p)=2.5 v(xdut.l3g1n)=2.2
.nodeset v(xdut.l3g2p)=2.5 v(xdut.l3g2n)=2.2
.nodeset v(xdut.l3g3p)=2.5 v(xdut.l3g3n)=2.2
.nodeset v(xdut.mg0p)=2.5 v(xdut.mg0n)=2.2
.nodeset v(xdut.mg1p)=2.5 v(xdut.mg1n)=2.2
.nodeset v(xdut.mg2p)=2.5 v(xdut.mg2n)=2.2
.nodeset v(xdut.mg3p)=2.5 v(xdut.mg3n)=2.2
.nodeset v(xdut.mrcp)=2.5 v(xdut.mrcn)=2.2

* solve with KLU
.include $ROOT/benches/solver.inc

.control
* run the stimulus in steps of up to 10 ps
* start by Newton iteration and stepping from the nodesets, without ngspice's
* transient fallback, which starts from the failed state and stops
optran 1 1 1 0 1n 0
let points = 0
tran 2p 53.2n 0 10p >& start.log
let points = length(time) >& start_check.log

* start again from rest where that failed
* The reset keeps the mismatch draw. The attempt's messages stay in start.log
* and are printed only when it succeeded.
if points eq 0
  echo "start_from_rest = 1"
  reset
  optran 0 0 0 50p 200n 0
  tran 2p 53.2n 0 10p
else
  echo "start_from_rest = 0"
  shell cat start.log
end
set run_plot = $curplot

* write the differential waves for the checker
set wr_singlescale
set wr_vecnames
let ck = v(ckp) - v(ckn)
let t1 = v(t1p) - v(t1n)
let t2 = v(t2p) - v(t2n)
let t3 = v(t3p) - v(t3n)
let t4 = v(t4p) - v(t4n)
let t5 = v(t5p) - v(t5n)
let t6 = v(t6p) - v(t6n)
let t7 = v(t7p) - v(t7n)
let t8 = v(t8p) - v(t8n)
let t9 = v(t9p) - v(t9n)
let t10 = v(t10p) - v(t10n)
let t11 = v(t11p) - v(t11n)
let t12 = v(t12p) - v(t12n)
let t13 = v(t13p) - v(t13n)
let t14 = v(t14p) - v(t14n)
let t15 = v(t15p) - v(t15n)
let g0 = v(g0p) - v(g0n)
let g1 = v(g1p) - v(g1n)
let g2 = v(g2p) - v(g2n)
let g3 = v(g3p) - v(g3n)
let rc = v(rcp) - v(rcn)
linearize ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 g0 g1 g2 g3 rc
wrdata tree.dat ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 g0 g1 g2 g3 rc

* find the largest collector-emitter voltage of each tree HBT
setplot $run_plot
let vce = vector(250) * 0
let vce[0] = vecmax(v(vcc) - v(xdut.b1g0ap))
let vce[1] = vecmax(v(vcc) - v(xdut.b1g0an))
let vce[2] = vecmax(v(xdut.y1g0ap) - v(xdut.xx1g0a.e1))
let vce[3] = vecmax(v(xdut.y1g0an) - v(xdut.xx1g0a.e1))
let vce[4] = vecmax(v(xdut.y1g0an) - v(xdut.xx1g0a.e2))
let vce[5] = vecmax(v(xdut.y1g0ap) - v(xdut.xx1g0a.e2))
let vce[6] = vecmax(v(xdut.xx1g0a.e1) - v(xdut.xx1g0a.es))
let vce[7] = vecmax(v(xdut.xx1g0a.e2) - v(xdut.xx1g0a.es))
let vce[8] = vecmax(v(xdut.l1g0an) - v(xdut.xl1g0a.et))
let vce[9] = vecmax(v(xdut.l1g0ap) - v(xdut.xl1g0a.et))
let vce[10] = vecmax(v(xdut.l1g0an) - v(xdut.xl1g0a.eh))
let vce[11] = vecmax(v(xdut.l1g0ap) - v(xdut.xl1g0a.eh))
let vce[12] = vecmax(v(xdut.xl1g0a.et) - v(xdut.xl1g0a.es))
let vce[13] = vecmax(v(xdut.xl1g0a.eh) - v(xdut.xl1g0a.es))
let vce[14] = vecmax(v(vcc) - v(xdut.b1g0bp))
let vce[15] = vecmax(v(vcc) - v(xdut.b1g0bn))
let vce[16] = vecmax(v(xdut.y1g0bp) - v(xdut.xx1g0b.e1))
let vce[17] = vecmax(v(xdut.y1g0bn) - v(xdut.xx1g0b.e1))
let vce[18] = vecmax(v(xdut.y1g0bn) - v(xdut.xx1g0b.e2))
let vce[19] = vecmax(v(xdut.y1g0bp) - v(xdut.xx1g0b.e2))
let vce[20] = vecmax(v(xdut.xx1g0b.e1) - v(xdut.xx1g0b.es))
let vce[21] = vecmax(v(xdut.xx1g0b.e2) - v(xdut.xx1g0b.es))
let vce[22] = vecmax(v(xdut.l1g0bn) - v(xdut.xl1g0b.et))
let vce[23] = vecmax(v(xdut.l1g0bp) - v(xdut.xl1g0b.et))
let vce[24] = vecmax(v(xdut.l1g0bn) - v(xdut.xl1g0b.eh))
let vce[25] = vecmax(v(xdut.l1g0bp) - v(xdut.xl1g0b.eh))
let vce[26] = vecmax(v(xdut.xl1g0b.et) - v(xdut.xl1g0b.es))
let vce[27] = vecmax(v(xdut.xl1g0b.eh) - v(xdut.xl1g0b.es))
let vce[28] = vecmax(v(vcc) - v(xdut.b1g0cp))
let vce[29] = vecmax(v(vcc) - v(xdut.b1g0cn))
let vce[30] = vecmax(v(xdut.y1g0cp) - v(xdut.xx1g0c.e1))
let vce[31] = vecmax(v(xdut.y1g0cn) - v(xdut.xx1g0c.e1))
let vce[32] = vecmax(v(xdut.y1g0cn) - v(xdut.xx1g0c.e2))
let vce[33] = vecmax(v(xdut.y1g0cp) - v(xdut.xx1g0c.e2))
let vce[34] = vecmax(v(xdut.xx1g0c.e1) - v(xdut.xx1g0c.es))
let vce[35] = vecmax(v(xdut.xx1g0c.e2) - v(xdut.xx1g0c.es))
let vce[36] = vecmax(v(xdut.l1g0cn) - v(xdut.xl1g0c.et))
let vce[37] = vecmax(v(xdut.l1g0cp) - v(xdut.xl1g0c.et))
let vce[38] = vecmax(v(xdut.l1g0cn) - v(xdut.xl1g0c.eh))
let vce[39] = vecmax(v(xdut.l1g0cp) - v(xdut.xl1g0c.eh))
let vce[40] = vecmax(v(xdut.xl1g0c.et) - v(xdut.xl1g0c.es))
let vce[41] = vecmax(v(xdut.xl1g0c.eh) - v(xdut.xl1g0c.es))
let vce[42] = vecmax(v(vcc) - v(xdut.b1g0dp))
let vce[43] = vecmax(v(vcc) - v(xdut.b1g0dn))
let vce[44] = vecmax(v(xdut.y1g0dp) - v(xdut.xx1g0d.e1))
let vce[45] = vecmax(v(xdut.y1g0dn) - v(xdut.xx1g0d.e1))
let vce[46] = vecmax(v(xdut.y1g0dn) - v(xdut.xx1g0d.e2))
let vce[47] = vecmax(v(xdut.y1g0dp) - v(xdut.xx1g0d.e2))
let vce[48] = vecmax(v(xdut.xx1g0d.e1) - v(xdut.xx1g0d.es))
let vce[49] = vecmax(v(xdut.xx1g0d.e2) - v(xdut.xx1g0d.es))
let vce[50] = vecmax(v(xdut.l1g0dn) - v(xdut.xl1g0d.et))
let vce[51] = vecmax(v(xdut.l1g0dp) - v(xdut.xl1g0d.et))
let vce[52] = vecmax(v(xdut.l1g0dn) - v(xdut.xl1g0d.eh))
let vce[53] = vecmax(v(xdut.l1g0dp) - v(xdut.xl1g0d.eh))
let vce[54] = vecmax(v(xdut.xl1g0d.et) - v(xdut.xl1g0d.es))
let vce[55] = vecmax(v(xdut.xl1g0d.eh) - v(xdut.xl1g0d.es))
let vce[56] = vecmax(v(vcc) - v(xdut.b1g1ap))
let vce[57] = vecmax(v(vcc) - v(xdut.b1g1an))
let vce[58] = vecmax(v(xdut.y1g1ap) - v(xdut.xx1g1a.e1))
let vce[59] = vecmax(v(xdut.y1g1an) - v(xdut.xx1g1a.e1))
let vce[60] = vecmax(v(xdut.y1g1an) - v(xdut.xx1g1a.e2))
let vce[61] = vecmax(v(xdut.y1g1ap) - v(xdut.xx1g1a.e2))
let vce[62] = vecmax(v(xdut.xx1g1a.e1) - v(xdut.xx1g1a.es))
let vce[63] = vecmax(v(xdut.xx1g1a.e2) - v(xdut.xx1g1a.es))
let vce[64] = vecmax(v(xdut.l1g1an) - v(xdut.xl1g1a.et))
let vce[65] = vecmax(v(xdut.l1g1ap) - v(xdut.xl1g1a.et))
let vce[66] = vecmax(v(xdut.l1g1an) - v(xdut.xl1g1a.eh))
let vce[67] = vecmax(v(xdut.l1g1ap) - v(xdut.xl1g1a.eh))
let vce[68] = vecmax(v(xdut.xl1g1a.et) - v(xdut.xl1g1a.es))
let vce[69] = vecmax(v(xdut.xl1g1a.eh) - v(xdut.xl1g1a.es))
let vce[70] = vecmax(v(vcc) - v(xdut.b1g1bp))
let vce[71] = vecmax(v(vcc) - v(xdut.b1g1bn))
let vce[72] = vecmax(v(xdut.y1g1bp) - v(xdut.xx1g1b.e1))
let vce[73] = vecmax(v(xdut.y1g1bn) - v(xdut.xx1g1b.e1))
let vce[74] = vecmax(v(xdut.y1g1bn) - v(xdut.xx1g1b.e2))
let vce[75] = vecmax(v(xdut.y1g1bp) - v(xdut.xx1g1b.e2))
let vce[76] = vecmax(v(xdut.xx1g1b.e1) - v(xdut.xx1g1b.es))
let vce[77] = vecmax(v(xdut.xx1g1b.e2) - v(xdut.xx1g1b.es))
let vce[78] = vecmax(v(xdut.l1g1bn) - v(xdut.xl1g1b.et))
let vce[79] = vecmax(v(xdut.l1g1bp) - v(xdut.xl1g1b.et))
let vce[80] = vecmax(v(xdut.l1g1bn) - v(xdut.xl1g1b.eh))
let vce[81] = vecmax(v(xdut.l1g1bp) - v(xdut.xl1g1b.eh))
let vce[82] = vecmax(v(xdut.xl1g1b.et) - v(xdut.xl1g1b.es))
let vce[83] = vecmax(v(xdut.xl1g1b.eh) - v(xdut.xl1g1b.es))
let vce[84] = vecmax(v(vcc) - v(xdut.b1g2p))
let vce[85] = vecmax(v(vcc) - v(xdut.b1g2n))
let vce[86] = vecmax(v(xdut.y1g2p) - v(xdut.xx1g2.e1))
let vce[87] = vecmax(v(xdut.y1g2n) - v(xdut.xx1g2.e1))
let vce[88] = vecmax(v(xdut.y1g2n) - v(xdut.xx1g2.e2))
let vce[89] = vecmax(v(xdut.y1g2p) - v(xdut.xx1g2.e2))
let vce[90] = vecmax(v(xdut.xx1g2.e1) - v(xdut.xx1g2.es))
let vce[91] = vecmax(v(xdut.xx1g2.e2) - v(xdut.xx1g2.es))
let vce[92] = vecmax(v(xdut.l1g2n) - v(xdut.xl1g2.et))
let vce[93] = vecmax(v(xdut.l1g2p) - v(xdut.xl1g2.et))
let vce[94] = vecmax(v(xdut.l1g2n) - v(xdut.xl1g2.eh))
let vce[95] = vecmax(v(xdut.l1g2p) - v(xdut.xl1g2.eh))
let vce[96] = vecmax(v(xdut.xl1g2.et) - v(xdut.xl1g2.es))
let vce[97] = vecmax(v(xdut.xl1g2.eh) - v(xdut.xl1g2.es))
let vce[98] = vecmax(v(xdut.l1g3n) - v(xdut.xl1g3.et))
let vce[99] = vecmax(v(xdut.l1g3p) - v(xdut.xl1g3.et))
let vce[100] = vecmax(v(xdut.l1g3n) - v(xdut.xl1g3.eh))
let vce[101] = vecmax(v(xdut.l1g3p) - v(xdut.xl1g3.eh))
let vce[102] = vecmax(v(xdut.xl1g3.et) - v(xdut.xl1g3.es))
let vce[103] = vecmax(v(xdut.xl1g3.eh) - v(xdut.xl1g3.es))
let vce[104] = vecmax(v(vcc) - v(xdut.b2g0ap))
let vce[105] = vecmax(v(vcc) - v(xdut.b2g0an))
let vce[106] = vecmax(v(xdut.y2g0ap) - v(xdut.xx2g0a.e1))
let vce[107] = vecmax(v(xdut.y2g0an) - v(xdut.xx2g0a.e1))
let vce[108] = vecmax(v(xdut.y2g0an) - v(xdut.xx2g0a.e2))
let vce[109] = vecmax(v(xdut.y2g0ap) - v(xdut.xx2g0a.e2))
let vce[110] = vecmax(v(xdut.xx2g0a.e1) - v(xdut.xx2g0a.es))
let vce[111] = vecmax(v(xdut.xx2g0a.e2) - v(xdut.xx2g0a.es))
let vce[112] = vecmax(v(xdut.l2g0an) - v(xdut.xl2g0a.et))
let vce[113] = vecmax(v(xdut.l2g0ap) - v(xdut.xl2g0a.et))
let vce[114] = vecmax(v(xdut.l2g0an) - v(xdut.xl2g0a.eh))
let vce[115] = vecmax(v(xdut.l2g0ap) - v(xdut.xl2g0a.eh))
let vce[116] = vecmax(v(xdut.xl2g0a.et) - v(xdut.xl2g0a.es))
let vce[117] = vecmax(v(xdut.xl2g0a.eh) - v(xdut.xl2g0a.es))
let vce[118] = vecmax(v(vcc) - v(xdut.b2g0bp))
let vce[119] = vecmax(v(vcc) - v(xdut.b2g0bn))
let vce[120] = vecmax(v(xdut.y2g0bp) - v(xdut.xx2g0b.e1))
let vce[121] = vecmax(v(xdut.y2g0bn) - v(xdut.xx2g0b.e1))
let vce[122] = vecmax(v(xdut.y2g0bn) - v(xdut.xx2g0b.e2))
let vce[123] = vecmax(v(xdut.y2g0bp) - v(xdut.xx2g0b.e2))
let vce[124] = vecmax(v(xdut.xx2g0b.e1) - v(xdut.xx2g0b.es))
let vce[125] = vecmax(v(xdut.xx2g0b.e2) - v(xdut.xx2g0b.es))
let vce[126] = vecmax(v(xdut.l2g0bn) - v(xdut.xl2g0b.et))
let vce[127] = vecmax(v(xdut.l2g0bp) - v(xdut.xl2g0b.et))
let vce[128] = vecmax(v(xdut.l2g0bn) - v(xdut.xl2g0b.eh))
let vce[129] = vecmax(v(xdut.l2g0bp) - v(xdut.xl2g0b.eh))
let vce[130] = vecmax(v(xdut.xl2g0b.et) - v(xdut.xl2g0b.es))
let vce[131] = vecmax(v(xdut.xl2g0b.eh) - v(xdut.xl2g0b.es))
let vce[132] = vecmax(v(vcc) - v(xdut.b2g1p))
let vce[133] = vecmax(v(vcc) - v(xdut.b2g1n))
let vce[134] = vecmax(v(xdut.y2g1p) - v(xdut.xx2g1.e1))
let vce[135] = vecmax(v(xdut.y2g1n) - v(xdut.xx2g1.e1))
let vce[136] = vecmax(v(xdut.y2g1n) - v(xdut.xx2g1.e2))
let vce[137] = vecmax(v(xdut.y2g1p) - v(xdut.xx2g1.e2))
let vce[138] = vecmax(v(xdut.xx2g1.e1) - v(xdut.xx2g1.es))
let vce[139] = vecmax(v(xdut.xx2g1.e2) - v(xdut.xx2g1.es))
let vce[140] = vecmax(v(xdut.l2g1n) - v(xdut.xl2g1.et))
let vce[141] = vecmax(v(xdut.l2g1p) - v(xdut.xl2g1.et))
let vce[142] = vecmax(v(xdut.l2g1n) - v(xdut.xl2g1.eh))
let vce[143] = vecmax(v(xdut.l2g1p) - v(xdut.xl2g1.eh))
let vce[144] = vecmax(v(xdut.xl2g1.et) - v(xdut.xl2g1.es))
let vce[145] = vecmax(v(xdut.xl2g1.eh) - v(xdut.xl2g1.es))
let vce[146] = vecmax(v(xdut.l2g2n) - v(xdut.xl2g2.et))
let vce[147] = vecmax(v(xdut.l2g2p) - v(xdut.xl2g2.et))
let vce[148] = vecmax(v(xdut.l2g2n) - v(xdut.xl2g2.eh))
let vce[149] = vecmax(v(xdut.l2g2p) - v(xdut.xl2g2.eh))
let vce[150] = vecmax(v(xdut.xl2g2.et) - v(xdut.xl2g2.es))
let vce[151] = vecmax(v(xdut.xl2g2.eh) - v(xdut.xl2g2.es))
let vce[152] = vecmax(v(xdut.l2g3n) - v(xdut.xl2g3.et))
let vce[153] = vecmax(v(xdut.l2g3p) - v(xdut.xl2g3.et))
let vce[154] = vecmax(v(xdut.l2g3n) - v(xdut.xl2g3.eh))
let vce[155] = vecmax(v(xdut.l2g3p) - v(xdut.xl2g3.eh))
let vce[156] = vecmax(v(xdut.xl2g3.et) - v(xdut.xl2g3.es))
let vce[157] = vecmax(v(xdut.xl2g3.eh) - v(xdut.xl2g3.es))
let vce[158] = vecmax(v(vcc) - v(xdut.b3g0p))
let vce[159] = vecmax(v(vcc) - v(xdut.b3g0n))
let vce[160] = vecmax(v(xdut.y3g0p) - v(xdut.xx3g0.e1))
let vce[161] = vecmax(v(xdut.y3g0n) - v(xdut.xx3g0.e1))
let vce[162] = vecmax(v(xdut.y3g0n) - v(xdut.xx3g0.e2))
let vce[163] = vecmax(v(xdut.y3g0p) - v(xdut.xx3g0.e2))
let vce[164] = vecmax(v(xdut.xx3g0.e1) - v(xdut.xx3g0.es))
let vce[165] = vecmax(v(xdut.xx3g0.e2) - v(xdut.xx3g0.es))
let vce[166] = vecmax(v(xdut.l3g0n) - v(xdut.xl3g0.et))
let vce[167] = vecmax(v(xdut.l3g0p) - v(xdut.xl3g0.et))
let vce[168] = vecmax(v(xdut.l3g0n) - v(xdut.xl3g0.eh))
let vce[169] = vecmax(v(xdut.l3g0p) - v(xdut.xl3g0.eh))
let vce[170] = vecmax(v(xdut.xl3g0.et) - v(xdut.xl3g0.es))
let vce[171] = vecmax(v(xdut.xl3g0.eh) - v(xdut.xl3g0.es))
let vce[172] = vecmax(v(xdut.l3g1n) - v(xdut.xl3g1.et))
let vce[173] = vecmax(v(xdut.l3g1p) - v(xdut.xl3g1.et))
let vce[174] = vecmax(v(xdut.l3g1n) - v(xdut.xl3g1.eh))
let vce[175] = vecmax(v(xdut.l3g1p) - v(xdut.xl3g1.eh))
let vce[176] = vecmax(v(xdut.xl3g1.et) - v(xdut.xl3g1.es))
let vce[177] = vecmax(v(xdut.xl3g1.eh) - v(xdut.xl3g1.es))
let vce[178] = vecmax(v(xdut.l3g2n) - v(xdut.xl3g2.et))
let vce[179] = vecmax(v(xdut.l3g2p) - v(xdut.xl3g2.et))
let vce[180] = vecmax(v(xdut.l3g2n) - v(xdut.xl3g2.eh))
let vce[181] = vecmax(v(xdut.l3g2p) - v(xdut.xl3g2.eh))
let vce[182] = vecmax(v(xdut.xl3g2.et) - v(xdut.xl3g2.es))
let vce[183] = vecmax(v(xdut.xl3g2.eh) - v(xdut.xl3g2.es))
let vce[184] = vecmax(v(xdut.l3g3n) - v(xdut.xl3g3.et))
let vce[185] = vecmax(v(xdut.l3g3p) - v(xdut.xl3g3.et))
let vce[186] = vecmax(v(xdut.l3g3n) - v(xdut.xl3g3.eh))
let vce[187] = vecmax(v(xdut.l3g3p) - v(xdut.xl3g3.eh))
let vce[188] = vecmax(v(xdut.xl3g3.et) - v(xdut.xl3g3.es))
let vce[189] = vecmax(v(xdut.xl3g3.eh) - v(xdut.xl3g3.es))
let vce[190] = vecmax(v(xdut.mg0n) - v(xdut.xmg0.et))
let vce[191] = vecmax(v(xdut.mg0p) - v(xdut.xmg0.et))
let vce[192] = vecmax(v(xdut.mg0n) - v(xdut.xmg0.eh))
let vce[193] = vecmax(v(xdut.mg0p) - v(xdut.xmg0.eh))
let vce[194] = vecmax(v(xdut.xmg0.et) - v(xdut.xmg0.es))
let vce[195] = vecmax(v(xdut.xmg0.eh) - v(xdut.xmg0.es))
let vce[196] = vecmax(v(xdut.mg1n) - v(xdut.xmg1.et))
let vce[197] = vecmax(v(xdut.mg1p) - v(xdut.xmg1.et))
let vce[198] = vecmax(v(xdut.mg1n) - v(xdut.xmg1.eh))
let vce[199] = vecmax(v(xdut.mg1p) - v(xdut.xmg1.eh))
let vce[200] = vecmax(v(xdut.xmg1.et) - v(xdut.xmg1.es))
let vce[201] = vecmax(v(xdut.xmg1.eh) - v(xdut.xmg1.es))
let vce[202] = vecmax(v(xdut.mg2n) - v(xdut.xmg2.et))
let vce[203] = vecmax(v(xdut.mg2p) - v(xdut.xmg2.et))
let vce[204] = vecmax(v(xdut.mg2n) - v(xdut.xmg2.eh))
let vce[205] = vecmax(v(xdut.mg2p) - v(xdut.xmg2.eh))
let vce[206] = vecmax(v(xdut.xmg2.et) - v(xdut.xmg2.es))
let vce[207] = vecmax(v(xdut.xmg2.eh) - v(xdut.xmg2.es))
let vce[208] = vecmax(v(xdut.mg3n) - v(xdut.xmg3.et))
let vce[209] = vecmax(v(xdut.mg3p) - v(xdut.xmg3.et))
let vce[210] = vecmax(v(xdut.mg3n) - v(xdut.xmg3.eh))
let vce[211] = vecmax(v(xdut.mg3p) - v(xdut.xmg3.eh))
let vce[212] = vecmax(v(xdut.xmg3.et) - v(xdut.xmg3.es))
let vce[213] = vecmax(v(xdut.xmg3.eh) - v(xdut.xmg3.es))
let vce[214] = vecmax(v(xdut.mrcn) - v(xdut.xmrc.et))
let vce[215] = vecmax(v(xdut.mrcp) - v(xdut.xmrc.et))
let vce[216] = vecmax(v(xdut.mrcn) - v(xdut.xmrc.eh))
let vce[217] = vecmax(v(xdut.mrcp) - v(xdut.xmrc.eh))
let vce[218] = vecmax(v(xdut.xmrc.et) - v(xdut.xmrc.es))
let vce[219] = vecmax(v(xdut.xmrc.eh) - v(xdut.xmrc.es))
let vce[220] = vecmax(v(g0n) - v(xdut.xsg0.et))
let vce[221] = vecmax(v(g0p) - v(xdut.xsg0.et))
let vce[222] = vecmax(v(g0n) - v(xdut.xsg0.eh))
let vce[223] = vecmax(v(g0p) - v(xdut.xsg0.eh))
let vce[224] = vecmax(v(xdut.xsg0.et) - v(xdut.xsg0.es))
let vce[225] = vecmax(v(xdut.xsg0.eh) - v(xdut.xsg0.es))
let vce[226] = vecmax(v(g1n) - v(xdut.xsg1.et))
let vce[227] = vecmax(v(g1p) - v(xdut.xsg1.et))
let vce[228] = vecmax(v(g1n) - v(xdut.xsg1.eh))
let vce[229] = vecmax(v(g1p) - v(xdut.xsg1.eh))
let vce[230] = vecmax(v(xdut.xsg1.et) - v(xdut.xsg1.es))
let vce[231] = vecmax(v(xdut.xsg1.eh) - v(xdut.xsg1.es))
let vce[232] = vecmax(v(g2n) - v(xdut.xsg2.et))
let vce[233] = vecmax(v(g2p) - v(xdut.xsg2.et))
let vce[234] = vecmax(v(g2n) - v(xdut.xsg2.eh))
let vce[235] = vecmax(v(g2p) - v(xdut.xsg2.eh))
let vce[236] = vecmax(v(xdut.xsg2.et) - v(xdut.xsg2.es))
let vce[237] = vecmax(v(xdut.xsg2.eh) - v(xdut.xsg2.es))
let vce[238] = vecmax(v(g3n) - v(xdut.xsg3.et))
let vce[239] = vecmax(v(g3p) - v(xdut.xsg3.et))
let vce[240] = vecmax(v(g3n) - v(xdut.xsg3.eh))
let vce[241] = vecmax(v(g3p) - v(xdut.xsg3.eh))
let vce[242] = vecmax(v(xdut.xsg3.et) - v(xdut.xsg3.es))
let vce[243] = vecmax(v(xdut.xsg3.eh) - v(xdut.xsg3.es))
let vce[244] = vecmax(v(rcn) - v(xdut.xsrc.et))
let vce[245] = vecmax(v(rcp) - v(xdut.xsrc.et))
let vce[246] = vecmax(v(rcn) - v(xdut.xsrc.eh))
let vce[247] = vecmax(v(rcp) - v(xdut.xsrc.eh))
let vce[248] = vecmax(v(xdut.xsrc.et) - v(xdut.xsrc.es))
let vce[249] = vecmax(v(xdut.xsrc.eh) - v(xdut.xsrc.es))
echo "$&vce" > vce.txt

* find the lowest and highest drain voltage of each lv tail
let drain_low = vector(38) * 0
let drain_high = vector(38) * 0
let drain_low[0] = vecmin(v(xdut.xx1g0a.es))
let drain_high[0] = vecmax(v(xdut.xx1g0a.es))
let drain_low[1] = vecmin(v(xdut.xl1g0a.es))
let drain_high[1] = vecmax(v(xdut.xl1g0a.es))
let drain_low[2] = vecmin(v(xdut.xx1g0b.es))
let drain_high[2] = vecmax(v(xdut.xx1g0b.es))
let drain_low[3] = vecmin(v(xdut.xl1g0b.es))
let drain_high[3] = vecmax(v(xdut.xl1g0b.es))
let drain_low[4] = vecmin(v(xdut.xx1g0c.es))
let drain_high[4] = vecmax(v(xdut.xx1g0c.es))
let drain_low[5] = vecmin(v(xdut.xl1g0c.es))
let drain_high[5] = vecmax(v(xdut.xl1g0c.es))
let drain_low[6] = vecmin(v(xdut.xx1g0d.es))
let drain_high[6] = vecmax(v(xdut.xx1g0d.es))
let drain_low[7] = vecmin(v(xdut.xl1g0d.es))
let drain_high[7] = vecmax(v(xdut.xl1g0d.es))
let drain_low[8] = vecmin(v(xdut.xx1g1a.es))
let drain_high[8] = vecmax(v(xdut.xx1g1a.es))
let drain_low[9] = vecmin(v(xdut.xl1g1a.es))
let drain_high[9] = vecmax(v(xdut.xl1g1a.es))
let drain_low[10] = vecmin(v(xdut.xx1g1b.es))
let drain_high[10] = vecmax(v(xdut.xx1g1b.es))
let drain_low[11] = vecmin(v(xdut.xl1g1b.es))
let drain_high[11] = vecmax(v(xdut.xl1g1b.es))
let drain_low[12] = vecmin(v(xdut.xx1g2.es))
let drain_high[12] = vecmax(v(xdut.xx1g2.es))
let drain_low[13] = vecmin(v(xdut.xl1g2.es))
let drain_high[13] = vecmax(v(xdut.xl1g2.es))
let drain_low[14] = vecmin(v(xdut.xl1g3.es))
let drain_high[14] = vecmax(v(xdut.xl1g3.es))
let drain_low[15] = vecmin(v(xdut.xx2g0a.es))
let drain_high[15] = vecmax(v(xdut.xx2g0a.es))
let drain_low[16] = vecmin(v(xdut.xl2g0a.es))
let drain_high[16] = vecmax(v(xdut.xl2g0a.es))
let drain_low[17] = vecmin(v(xdut.xx2g0b.es))
let drain_high[17] = vecmax(v(xdut.xx2g0b.es))
let drain_low[18] = vecmin(v(xdut.xl2g0b.es))
let drain_high[18] = vecmax(v(xdut.xl2g0b.es))
let drain_low[19] = vecmin(v(xdut.xx2g1.es))
let drain_high[19] = vecmax(v(xdut.xx2g1.es))
let drain_low[20] = vecmin(v(xdut.xl2g1.es))
let drain_high[20] = vecmax(v(xdut.xl2g1.es))
let drain_low[21] = vecmin(v(xdut.xl2g2.es))
let drain_high[21] = vecmax(v(xdut.xl2g2.es))
let drain_low[22] = vecmin(v(xdut.xl2g3.es))
let drain_high[22] = vecmax(v(xdut.xl2g3.es))
let drain_low[23] = vecmin(v(xdut.xx3g0.es))
let drain_high[23] = vecmax(v(xdut.xx3g0.es))
let drain_low[24] = vecmin(v(xdut.xl3g0.es))
let drain_high[24] = vecmax(v(xdut.xl3g0.es))
let drain_low[25] = vecmin(v(xdut.xl3g1.es))
let drain_high[25] = vecmax(v(xdut.xl3g1.es))
let drain_low[26] = vecmin(v(xdut.xl3g2.es))
let drain_high[26] = vecmax(v(xdut.xl3g2.es))
let drain_low[27] = vecmin(v(xdut.xl3g3.es))
let drain_high[27] = vecmax(v(xdut.xl3g3.es))
let drain_low[28] = vecmin(v(xdut.xmg0.es))
let drain_high[28] = vecmax(v(xdut.xmg0.es))
let drain_low[29] = vecmin(v(xdut.xmg1.es))
let drain_high[29] = vecmax(v(xdut.xmg1.es))
let drain_low[30] = vecmin(v(xdut.xmg2.es))
let drain_high[30] = vecmax(v(xdut.xmg2.es))
let drain_low[31] = vecmin(v(xdut.xmg3.es))
let drain_high[31] = vecmax(v(xdut.xmg3.es))
let drain_low[32] = vecmin(v(xdut.xmrc.es))
let drain_high[32] = vecmax(v(xdut.xmrc.es))
let drain_low[33] = vecmin(v(xdut.xsg0.es))
let drain_high[33] = vecmax(v(xdut.xsg0.es))
let drain_low[34] = vecmin(v(xdut.xsg1.es))
let drain_high[34] = vecmax(v(xdut.xsg1.es))
let drain_low[35] = vecmin(v(xdut.xsg2.es))
let drain_high[35] = vecmax(v(xdut.xsg2.es))
let drain_low[36] = vecmin(v(xdut.xsg3.es))
let drain_high[36] = vecmax(v(xdut.xsg3.es))
let drain_low[37] = vecmin(v(xdut.xsrc.es))
let drain_high[37] = vecmax(v(xdut.xsrc.es))
echo "$&drain_low" > drains.txt
echo "$&drain_high" >> drains.txt
.endc
.end
