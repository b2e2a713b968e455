MALVA with open clock and input pins
.include $ROOT/circuits/malva.sp
.include $ROOT/circuits/frontend.sp
.include $ROOT/circuits/comparators.sp
.include $ROOT/circuits/clock.sp
.include $ROOT/circuits/gray_tree.sp
.include $ROOT/build/stress/malva.inc

* supply, bias current and ladder references only
* The clock and input pins are left unconnected, as with a missing or AC-coupled source.
vcc vcc 0 {vdd}
ibs vcc ibx 100u
rbs ibx ibias 50
vrts vrtx 0 1.575
rrt vrtx vrt 50
vrbs vrbx 0 1.325
rrb vrbx vrb 50

* converter
xdut vinp vinn vrt vrb ckp ckn ibias g0p g0n g1p g1n g2p g2n g3p g3n clkoutp clkoutn vcc 0 malva

* outputs into 100 ohm differential and 50 fF
rl0 g0p g0n 100
rl1 g1p g1n 100
rl2 g2p g2n 100
rl3 g3p g3n 100
rlc clkoutp clkoutn 100
cl0p g0p 0 50f
cl0n g0n 0 50f
cl1p g1p 0 50f
cl1n g1n 0 50f
cl2p g2p 0 50f
cl2n g2n 0 50f
cl3p g3p 0 50f
cl3n g3n 0 50f
clcp clkoutp 0 50f
clcn clkoutn 0 50f

* solve with KLU
.options method=gear reltol=1e-4 klu

.control
* find the operating point by a 200 ns transient from rest, because gmin and
* source stepping fail on the self-heating HBTs, and keep the messages of this
* attempt in start.log
* With every latch balanced by the open clock pins, steps of 100 ps stall at
* fast, so they are held to 50 ps. The run itself steps at 2 ps, because with
* 5 ps the clock output driver's HBT stopped it at R and C wcs, ff, HBT bcs,
* 2.625 V and 0 C.
optran 0 0 0 50p 200n 0
let points = 0
tran 2p 2n 0 2p >& start.log
let points = length(time) >& start_check.log

* start again from rest where that failed, with the supplies ramped up over
* 100 ns as at power-up
* Each start fails at its first time point at some corners that the other serves.
if points eq 0
  echo "start_ramped = 1"
  reset
  optran 0 0 0 50p 300n 100n
  tran 2p 2n 0 2p
else
  echo "start_ramped = 0"
  shell cat start.log
end

source $ROOT/build/stress/malva
echo "vce_max_v = $&vce_max"
echo "lv_vds_max_v = $&lv_vds_max"
.endc
.end
