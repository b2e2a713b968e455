MALVA supply ripple
* 20 mVpp at 100 MHz on the supply pins from 1 ns, one period after settling
vcc vcc 0 dc {vdd} sin({vdd} 0.01 100meg 1n)
vd dpos 0 0
.include $ROOT/benches/frontend_track.inc
.save v(vinp) v(vinn) v(xcmp.m8p) v(xcmp.m8n)

.control
* find the operating point by a 2 us transient from rest, because gmin and
* source stepping fail on the self-heating HBTs, and the bias diodes need
* that long to charge the tail gates on vbn and vbnh
optran 0 0 0 1n 2u 0
* gain from the pins to sampler 8 at mid-scale
dc vd -0.01 0.01 0.02
let out = v(xcmp.m8p)-v(xcmp.m8n)
let pins = v(vinp)-v(vinn)
let gain = (out[1]-out[0])/(pins[1]-pins[0])
echo "gain_to_sampler = $&gain"
set gain_value = "$&gain"

* ripple transient, quasi-static at 100 MHz
tran 10p 11n 0 20p
let out = v(xcmp.m8p)-v(xcmp.m8n)
meas tran out_start find out at=1n
meas tran out_high max out from=1n to=11n
meas tran out_low min out from=1n to=11n
let shift_up = abs(out_high-out_start)
let shift_down = abs(out_low-out_start)
let shift = shift_up
if shift_down > shift_up
let shift = shift_down
end
let threshold_shift_lsb = shift/abs($gain_value)/0.025
echo "threshold_shift_lsb = $&threshold_shift_lsb"
.endc
.end
