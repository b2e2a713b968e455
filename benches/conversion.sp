MALVA conversion at 5 GS/s
* The clock period is a parameter, so the same bench runs at 8 GS/s with
* --at period=125p.
.param period=200p
.include $ROOT/circuits/malva.sp
.include $ROOT/circuits/frontend.sp
.include $ROOT/circuits/comparators.sp
.include $ROOT/circuits/clock.sp
.include $ROOT/circuits/gray_tree.sp
.include $ROOT/build/stress/malva.inc

* supply and bias current
vcc vcc 0 {vdd}
ibs vcc ibx 100u
rbs ibx ibias 50

* ladder references, set once so the ladder spans 200 mV at tt
vrts vrtx 0 1.575
rrt vrtx vrt 50
vrbs vrbx 0 1.325
rrb vrbx vrb 50

* clock, 1 Vpp differential EMF so the terminated pins see 500 mVpp
vckp ckpx 0 pulse({vdd-0.5} {vdd} {period/2} 20p 20p {period/2-20e-12} {period})
rckp ckpx ckp 50
vckn cknx 0 pulse({vdd} {vdd-0.5} {period/2} 20p 20p {period/2-20e-12} {period})
rckn cknx ckn 50

* input: above full scale, a step below it 50 ps after the tenth sampling edge
* (1.96 ns at 5 GS/s), so that it settles before the next, then a 90% sine at
* 31/64 fs from 3 ns
* The source EMF is twice the pin voltage because the pins are terminated in 50 ohm.
vsp1 np1 0 pwl(0 {vdd-0.2+0.3} {9.5*period+50e-12} {vdd-0.2+0.3} {9.5*period+70e-12} {vdd-0.2-0.3} 2.98n {vdd-0.2-0.3} 3.0n {vdd-0.2})
vsp2 vinpx np1 sin(0 0.18 {31/64/period} 3.0n)
rsp vinpx vinp 50
vsn1 nn1 0 pwl(0 {vdd-0.2-0.3} {9.5*period+50e-12} {vdd-0.2-0.3} {9.5*period+70e-12} {vdd-0.2+0.3} 2.98n {vdd-0.2+0.3} 3.0n {vdd-0.2})
vsn2 vinnx nn1 sin(0 -0.18 {31/64/period} 3.0n)
rsn vinnx vinn 50

* converter
xdut vinp vinn vrt vrb ckp ckn ibias g0p g0n g1p g1n g2p g2n g3p g3n clkoutp clkoutn vcc 0 malva

* outputs into 100 ohm differential and 50 fF
rl0 g0p g0n 100
cl0p g0p 0 50f
cl0n g0n 0 50f
rl1 g1p g1n 100
cl1p g1p 0 50f
cl1n g1n 0 50f
rl2 g2p g2n 100
cl2p g2p 0 50f
cl2n g2n 0 50f
rl3 g3p g3n 100
cl3p g3p 0 50f
cl3n g3n 0 50f
rlc clkoutp clkoutn 100
clcp clkoutp 0 50f
clcn clkoutn 0 50f

.save v(g0p) v(g0n) v(g1p) v(g1n) v(g2p) v(g2n) v(g3p) v(g3n) v(clkoutp) v(clkoutn) i(vcc) v(vcc)

* pins, sampler clocks, preamplifier outputs and latch decisions for the comparator analysis
.save v(vinp) v(vinn) v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n) v(xdut.c4p)
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.o4p) v(xdut.o4n) v(xdut.o5p) v(xdut.o5n) v(xdut.o6p) v(xdut.o6n) v(xdut.o7p) v(xdut.o7n) v(xdut.o8p) v(xdut.o8n) v(xdut.o9p) v(xdut.o9n) v(xdut.o10p) v(xdut.o10n) v(xdut.o11p) v(xdut.o11n) v(xdut.o12p) v(xdut.o12n) v(xdut.o13p) v(xdut.o13n) v(xdut.o14p) v(xdut.o14n) v(xdut.o15p) v(xdut.o15n)
.save v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n) v(xdut.t4p) v(xdut.t4n) v(xdut.t5p) v(xdut.t5n) v(xdut.t6p) v(xdut.t6n) v(xdut.t7p) v(xdut.t7n) v(xdut.t8p) v(xdut.t8n) v(xdut.t9p) v(xdut.t9n) v(xdut.t10p) v(xdut.t10n) v(xdut.t11p) v(xdut.t11n) v(xdut.t12p) v(xdut.t12n) v(xdut.t13p) v(xdut.t13n) v(xdut.t14p) v(xdut.t14n) v(xdut.t15p) v(xdut.t15n)

* solve with KLU
.include $ROOT/benches/solver.inc

.control
* convert in steps of up to 5 ps
* start by Newton iteration and stepping from the nodesets, without ngspice's
* transient fallback, which starts from the failed state and stops
optran 1 1 1 0 1n 0
let points = 0
tran 1p 30n 0 5p >& start.log
let points = length(time) >& start_check.log

* start again from rest where that failed
* The reset keeps the mismatch draw. The attempt's messages stay in start.log
* and are printed only when it succeeded.
if points eq 0
  echo "start_from_rest = 1"
  reset
  optran 0 0 0 50p 200n 0
  tran 1p 30n 0 5p
else
  echo "start_from_rest = 0"
  shell cat start.log
end

wrdata conversion.txt v(g0p)-v(g0n) v(g1p)-v(g1n) v(g2p)-v(g2n) v(g3p)-v(g3n) v(clkoutp)-v(clkoutn)
wrdata comparators.txt v(vinp)-v(vinn) v(xdut.c1p)-v(xdut.c1n) v(xdut.c2p)-v(xdut.c2n) v(xdut.o1p)-v(xdut.o1n) v(xdut.o2p)-v(xdut.o2n) v(xdut.o3p)-v(xdut.o3n) v(xdut.o4p)-v(xdut.o4n) v(xdut.o5p)-v(xdut.o5n) v(xdut.o6p)-v(xdut.o6n) v(xdut.o7p)-v(xdut.o7n) v(xdut.o8p)-v(xdut.o8n) v(xdut.o9p)-v(xdut.o9n) v(xdut.o10p)-v(xdut.o10n) v(xdut.o11p)-v(xdut.o11n) v(xdut.o12p)-v(xdut.o12n) v(xdut.o13p)-v(xdut.o13n) v(xdut.o14p)-v(xdut.o14n) v(xdut.o15p)-v(xdut.o15n) v(xdut.t1p)-v(xdut.t1n) v(xdut.t2p)-v(xdut.t2n) v(xdut.t3p)-v(xdut.t3n) v(xdut.t4p)-v(xdut.t4n) v(xdut.t5p)-v(xdut.t5n) v(xdut.t6p)-v(xdut.t6n) v(xdut.t7p)-v(xdut.t7n) v(xdut.t8p)-v(xdut.t8n) v(xdut.t9p)-v(xdut.t9n) v(xdut.t10p)-v(xdut.t10n) v(xdut.t11p)-v(xdut.t11n) v(xdut.t12p)-v(xdut.t12n) v(xdut.t13p)-v(xdut.t13n) v(xdut.t14p)-v(xdut.t14n) v(xdut.t15p)-v(xdut.t15n)
meas tran supply_ma avg i(vcc) from=3n to=30n
meas tran supply_v avg v(vcc) from=3n to=30n
let power = -supply_ma*supply_v*1000
echo "power_mw = $&power"

* fall time of the tree's clock branch c4, the branch with the largest load
meas tran c4_high max v(xdut.c4p) from=25n to=30n
meas tran c4_low min v(xdut.c4p) from=25n to=30n
let c4_upper = c4_low + 0.9*(c4_high-c4_low)
let c4_lower = c4_low + 0.1*(c4_high-c4_low)
meas tran c4_fall trig v(xdut.c4p) val=$&c4_upper fall=1 td=25n targ v(xdut.c4p) val=$&c4_lower fall=1 td=25n
let c4_fall_ps = c4_fall*1e12
let c4_swing = c4_high-c4_low
echo "c4_fall_ps = $&c4_fall_ps"
echo "c4_swing_v = $&c4_swing"
source $ROOT/build/stress/malva
echo "vce_max_v = $&vce_max"
echo "lv_vds_max_v = $&lv_vds_max"
rusage totaltime
.endc
.end
