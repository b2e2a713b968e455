MALVA input bandwidth
vcc vcc 0 {vdd}
vd dpos 0 dc 0 ac 1
.include $ROOT/benches/frontend_track.inc

.control
* find the operating point by Newton iteration and gmin stepping first, because
* the AC analysis linearizes a transient operating point wrongly (the gain came
* out 34 dB low). The transient from rest stays as the last resort.
optran 1 1 1 100p 200n 0
* find the -3 dB point of the mid-scale preamplifier
ac dec 40 100meg 40g
let gain = db(v(o8p)-v(o8n))
let gain_low = gain[0]
meas ac f3db when gain=gain_low-3 fall=1
let f3db_ghz = f3db/1e9
echo "gain_low_db = $&gain_low"
echo "f3db_ghz = $&f3db_ghz"
.endc
.end
