MALVA comparator thresholds
vcc vcc 0 {vdd}
* input ramp over +-220 mV at the pins in 40 ns, slow against the comparator delay
vd dpos 0 pwl(0 -0.44 2n -0.44 42n 0.44)
.include $ROOT/benches/frontend_track.inc
.save v(vinp) v(vinn) v(xcmp.m1p) v(xcmp.m1n) v(xcmp.m2p) v(xcmp.m2n) v(xcmp.m3p) v(xcmp.m3n) v(xcmp.m4p) v(xcmp.m4n) v(xcmp.m5p) v(xcmp.m5n) v(xcmp.m6p) v(xcmp.m6n) v(xcmp.m7p) v(xcmp.m7n) v(xcmp.m8p) v(xcmp.m8n) v(xcmp.m9p) v(xcmp.m9n) v(xcmp.m10p) v(xcmp.m10n) v(xcmp.m11p) v(xcmp.m11n) v(xcmp.m12p) v(xcmp.m12n) v(xcmp.m13p) v(xcmp.m13n) v(xcmp.m14p) v(xcmp.m14n) v(xcmp.m15p) v(xcmp.m15n)
.save v(xfe.xp1.eip) v(xfe.xp1.ein) v(xfe.xp1.erp) v(xfe.xp1.ern) v(xfe.xp2.eip) v(xfe.xp2.ein) v(xfe.xp2.erp) v(xfe.xp2.ern) v(xfe.xp3.eip) v(xfe.xp3.ein) v(xfe.xp3.erp) v(xfe.xp3.ern) v(xfe.xp4.eip) v(xfe.xp4.ein) v(xfe.xp4.erp) v(xfe.xp4.ern) v(xfe.xp5.eip) v(xfe.xp5.ein) v(xfe.xp5.erp) v(xfe.xp5.ern) v(xfe.xp6.eip) v(xfe.xp6.ein) v(xfe.xp6.erp) v(xfe.xp6.ern) v(xfe.xp7.eip) v(xfe.xp7.ein) v(xfe.xp7.erp) v(xfe.xp7.ern) v(xfe.xp8.eip) v(xfe.xp8.ein) v(xfe.xp8.erp) v(xfe.xp8.ern) v(xfe.xp9.eip) v(xfe.xp9.ein) v(xfe.xp9.erp) v(xfe.xp9.ern) v(xfe.xp10.eip) v(xfe.xp10.ein) v(xfe.xp10.erp) v(xfe.xp10.ern) v(xfe.xp11.eip) v(xfe.xp11.ein) v(xfe.xp11.erp) v(xfe.xp11.ern) v(xfe.xp12.eip) v(xfe.xp12.ein) v(xfe.xp12.erp) v(xfe.xp12.ern) v(xfe.xp13.eip) v(xfe.xp13.ein) v(xfe.xp13.erp) v(xfe.xp13.ern) v(xfe.xp14.eip) v(xfe.xp14.ein) v(xfe.xp14.erp) v(xfe.xp14.ern) v(xfe.xp15.eip) v(xfe.xp15.ein) v(xfe.xp15.erp) v(xfe.xp15.ern)

.control
* sweep the input quasi-statically, in steps of up to 500 ps
* A DC sweep needs a new operating point at every step here, so a slow ramp
* stands in for it. Nothing in the bench moves faster than the ramp.
* start by Newton iteration and stepping from the nodesets, without ngspice's
* transient fallback, which starts from the failed state and stops
optran 1 1 1 0 1n 0
let points = 0
tran 20p 42n 0 500p >& start.log
let points = length(time) >& start_check.log

* start again from rest where that failed
* The reset keeps the mismatch draw. The attempt's messages stay in start.log
* and are printed only when it succeeded.
if points eq 0
  echo "start_from_rest = 1"
  reset
  optran 0 0 0 100p 200n 0
  tran 20p 42n 0 500p
else
  echo "start_from_rest = 0"
  shell cat start.log
end

wrdata thresholds.txt v(vinp)-v(vinn) v(xcmp.m1p)-v(xcmp.m1n) v(xcmp.m2p)-v(xcmp.m2n) v(xcmp.m3p)-v(xcmp.m3n) v(xcmp.m4p)-v(xcmp.m4n) v(xcmp.m5p)-v(xcmp.m5n) v(xcmp.m6p)-v(xcmp.m6n) v(xcmp.m7p)-v(xcmp.m7n) v(xcmp.m8p)-v(xcmp.m8n) v(xcmp.m9p)-v(xcmp.m9n) v(xcmp.m10p)-v(xcmp.m10n) v(xcmp.m11p)-v(xcmp.m11n) v(xcmp.m12p)-v(xcmp.m12n) v(xcmp.m13p)-v(xcmp.m13n) v(xcmp.m14p)-v(xcmp.m14n) v(xcmp.m15p)-v(xcmp.m15n)

* lowest preamplifier tail drain at mid-scale, where the ramp crosses zero, and over the ramp
let tail_drain = 10
let tail_drain_ramp = 10
let mid = length(time) - mean(time ge 22n)*length(time)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach side eip ein erp ern
    let drain = v(xfe.xp{$k}_{$side})[mid]
    if drain < tail_drain
      let tail_drain = drain
    end
    let drain = vecmin(v(xfe.xp{$k}_{$side}))
    if drain < tail_drain_ramp
      let tail_drain_ramp = drain
    end
  end
end
echo "tail_drain_v = $&tail_drain"
echo "tail_drain_ramp_v = $&tail_drain_ramp"
print tail_drain > tail_drain.txt
.endc
.end
