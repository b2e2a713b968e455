MALVA comparator thresholds
vcc vcc 0 {vdd}
vd dpos 0 0
.include $ROOT/benches/frontend_track.inc

.control
* sweep the pins over +-220 mV in 5 mV steps
dc vd -0.44 0.44 0.01
wrdata thresholds.txt v(vinp)-v(vinn) v(xcmp.m1p)-v(xcmp.m1n) v(xcmp.m2p)-v(xcmp.m2n) v(xcmp.m3p)-v(xcmp.m3n) v(xcmp.m4p)-v(xcmp.m4n) v(xcmp.m5p)-v(xcmp.m5n) v(xcmp.m6p)-v(xcmp.m6n) v(xcmp.m7p)-v(xcmp.m7n) v(xcmp.m8p)-v(xcmp.m8n) v(xcmp.m9p)-v(xcmp.m9n) v(xcmp.m10p)-v(xcmp.m10n) v(xcmp.m11p)-v(xcmp.m11n) v(xcmp.m12p)-v(xcmp.m12n) v(xcmp.m13p)-v(xcmp.m13n) v(xcmp.m14p)-v(xcmp.m14n) v(xcmp.m15p)-v(xcmp.m15n)
.endc
.end
