MALVA supply ripple
* 20 mVpp at 100 MHz on the supply pins from 4 ns, one period after settling
vcc vcc 0 dc {vdd} sin({vdd} 0.01 100meg 4n)

* input at mid-scale, with two small steps first that give the gain to sampler 8
vd dpos 0 pwl(0 0 1n 0 1.05n 0.01 2n 0.01 2.05n -0.01 3n -0.01 3.05n 0)
.include $ROOT/benches/frontend_track.inc
.save v(vinp) v(vinn) v(xcmp.m8p) v(xcmp.m8n)

.control
* find the operating point by a 200 ns transient from rest, because gmin and
* source stepping fail on the self-heating HBTs. The bias diodes charge the
* tail gates on vbn within it, and steps above 100 ps stall at some corners.
optran 0 0 0 100p 200n 0

* ripple transient, quasi-static at 100 MHz, in steps of up to 100 ps
tran 10p 14n 0 100p
let out = v(xcmp.m8p)-v(xcmp.m8n)
let pins = v(vinp)-v(vinn)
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
.endc
.end
