MALVA input bandwidth
vcc vcc 0 {vdd}
vd dpos 0 dc 0 ac 1
.include $ROOT/benches/frontend_track.inc

.control
* find the -3 dB point of the mid-scale preamplifier
* start by Newton iteration and stepping from the nodesets, without ngspice's
* transient fallback, which starts from the failed state and stops
optran 1 1 1 0 1n 0
let points = 0
ac dec 40 100meg 40g >& start.log
let points = length(frequency) >& start_check.log

* The AC analysis linearizes a transient operating point wrongly (the gain
* came out 34 dB low), so a run that needed the start from rest prints its
* gain but no f3db_ghz, and the bandwidth row fails for want of its figure.
set from_rest = 0
if points eq 0
  echo "start_from_rest = 1"
  set from_rest = 1
  reset
  optran 0 0 0 100p 200n 0
  ac dec 40 100meg 40g
else
  echo "start_from_rest = 0"
  shell cat start.log
end

let gain = db(v(o8p)-v(o8n))
let gain_low = gain[0]
meas ac f3db when gain=gain_low-3 fall=1
let f3db_ghz = f3db/1e9
echo "gain_low_db = $&gain_low"
if $from_rest eq 0
  echo "f3db_ghz = $&f3db_ghz"
else
  echo "bandwidth: no f3db_ghz, because the operating point came from a transient"
end
.endc
.end
