MALVA supply ripple
* 20 mVpp at 100 MHz on the supply pins from 4 ns, one period after settling
vcc vcc 0 dc {vdd} sin({vdd} 0.01 100meg 4n)

* input at mid-scale, with two small steps first that give the gain to sampler 8,
* then steps of the same size at thresholds 1 and 15 once the servo holds them
vd dpos dhold pwl(0 0 1n 0 1.05n 0.01 2n 0.01 2.05n -0.01 3n -0.01 3.05n 0
+ 16.3n 0 16.35n 0.01 16.9n 0.01 16.95n -0.01 17.5n -0.01 17.55n 0
+ 30.3n 0 30.35n 0.01 30.9n 0.01 30.95n -0.01 31.5n -0.01 31.55n 0)

* servo for thresholds 1 and 15
* It integrates the output of sampler 1 or 15 into the input while its enable is
* high, and holds the input where it stopped, so that sampler sits at its
* threshold: sampler 1 from 14 to 16.2 ns, sampler 15 from 28 to 30.2 ns.
bhold dhold 0 v = v(hold)
chold hold 0 1p
rhold hold 0 1g
bservo 0 hold i = -2m*(v(en1)*(v(xcmp.m1p)-v(xcmp.m1n)) + v(en15)*(v(xcmp.m15p)-v(xcmp.m15n)))
ven1 en1 0 pwl(0 0 14n 0 14.05n 1 16.2n 1 16.25n 0)
ven15 en15 0 pwl(0 0 28n 0 28.05n 1 30.2n 1 30.25n 0)

* hold the integrator at zero in the operating point, which would otherwise
* find it at the rail
.ic v(hold)=0

.include $ROOT/benches/frontend_track.inc
.save v(vinp) v(vinn) v(xcmp.m8p) v(xcmp.m8n) v(xcmp.m1p) v(xcmp.m1n) v(xcmp.m15p) v(xcmp.m15n)

.control
* run quasi-statically at 100 MHz, in steps of up to 50 ps
* End the run at an odd instant past 42 ns, because runs that ended on a whole
* nanosecond stopped with "timestep too small" on their last step.

* start by Newton iteration and stepping from the nodesets, without ngspice's
* transient fallback, which starts from the failed state and stops
optran 1 1 1 0 1n 0
let points = 0
tran 10p 42.0123n 0 50p >& start.log
let points = length(time) >& start_check.log

* start again from rest where that failed
* The reset keeps the mismatch draw. The attempt's messages stay in start.log
* and are printed only when it succeeded.
if points eq 0
  echo "start_from_rest = 1"
  reset
  optran 0 0 0 100p 200n 0
  tran 10p 42.0123n 0 50p
else
  echo "start_from_rest = 0"
  shell cat start.log
end

let pins = v(vinp)-v(vinn)

* gain to sampler 8 at mid-scale
let out = v(xcmp.m8p)-v(xcmp.m8n)
meas tran out_up find out at=1.95n
meas tran out_down find out at=2.95n
meas tran pins_up find pins at=1.95n
meas tran pins_down find pins at=2.95n
let gain = (out_up-out_down)/(pins_up-pins_down)

* peak movement of the sampler output, referred to the input
meas tran out_start find out at=3.95n
meas tran out_high max out from=4n to=14n
meas tran out_low min out from=4n to=14n
let shift = abs(out_high-out_start)
if abs(out_low-out_start) > shift
let shift = abs(out_low-out_start)
end
let threshold_shift_lsb = shift/abs(gain)/0.025
echo "gain_to_sampler = $&gain"
echo "threshold_shift_lsb = $&threshold_shift_lsb"

* thresholds 1 and 15, each over one ripple period after its servo and steps
* Each output is measured against the straight line between the ends of its
* period, because after the 350 mV move from threshold 1 to 15 sampler 15
* still drifts slowly.
let out1 = v(xcmp.m1p)-v(xcmp.m1n)
let out15 = v(xcmp.m15p)-v(xcmp.m15n)

* threshold 1
meas tran out1_up find out1 at=16.85n
meas tran out1_down find out1 at=17.45n
meas tran pins1_up find pins at=16.85n
meas tran pins1_down find pins at=17.45n
let gain1 = (out1_up-out1_down)/(pins1_up-pins1_down)
meas tran out1_start find out1 at=18n
meas tran out1_end find out1 at=28n
let ripple1 = out1-out1_start-(out1_end-out1_start)*(time-18e-9)/10e-9
meas tran ripple1_high max ripple1 from=18n to=28n
meas tran ripple1_low min ripple1 from=18n to=28n
let shift1 = abs(ripple1_high)
if abs(ripple1_low) > shift1
let shift1 = abs(ripple1_low)
end
let threshold_shift_1_lsb = shift1/abs(gain1)/0.025

* threshold 15
meas tran out15_up find out15 at=30.85n
meas tran out15_down find out15 at=31.45n
meas tran pins15_up find pins at=30.85n
meas tran pins15_down find pins at=31.45n
let gain15 = (out15_up-out15_down)/(pins15_up-pins15_down)
meas tran out15_start find out15 at=32n
meas tran out15_end find out15 at=42n
let ripple15 = out15-out15_start-(out15_end-out15_start)*(time-32e-9)/10e-9
meas tran ripple15_high max ripple15 from=32n to=42n
meas tran ripple15_low min ripple15 from=32n to=42n
let shift15 = abs(ripple15_high)
if abs(ripple15_low) > shift15
let shift15 = abs(ripple15_low)
end
let threshold_shift_15_lsb = shift15/abs(gain15)/0.025
echo "gain_to_sampler_1 = $&gain1"
echo "gain_to_sampler_15 = $&gain15"
echo "threshold_shift_1_lsb = $&threshold_shift_1_lsb"
echo "threshold_shift_15_lsb = $&threshold_shift_15_lsb"
.endc
.end
