MALVA comparator thresholds
vcc vcc 0 {vdd}
* input ramp over +-220 mV at the pins in 40 ns, slow against the comparator delay
vd dpos 0 pwl(0 -0.44 2n -0.44 42n 0.44)
.include $ROOT/benches/frontend_track.inc
.save v(vinp) v(vinn) v(xcmp.m1p) v(xcmp.m1n) v(xcmp.m2p) v(xcmp.m2n) v(xcmp.m3p) v(xcmp.m3n) v(xcmp.m4p) v(xcmp.m4n) v(xcmp.m5p) v(xcmp.m5n) v(xcmp.m6p) v(xcmp.m6n) v(xcmp.m7p) v(xcmp.m7n) v(xcmp.m8p) v(xcmp.m8n) v(xcmp.m9p) v(xcmp.m9n) v(xcmp.m10p) v(xcmp.m10n) v(xcmp.m11p) v(xcmp.m11n) v(xcmp.m12p) v(xcmp.m12n) v(xcmp.m13p) v(xcmp.m13n) v(xcmp.m14p) v(xcmp.m14n) v(xcmp.m15p) v(xcmp.m15n)

.control
* find the operating point by a 200 ns transient from rest, because gmin and
* source stepping fail on the self-heating HBTs. The bias diodes charge the
* tail gates on vbn within it, and steps above 100 ps stall at some corners.
optran 0 0 0 100p 200n 0

* sweep the input quasi-statically
* A DC sweep needs a new operating point at every step here, so a slow ramp stands in for it.
* Nothing in the bench moves faster than the ramp, so steps may reach 200 ps.
tran 20p 42n 0 200p
wrdata thresholds.txt v(vinp)-v(vinn) v(xcmp.m1p)-v(xcmp.m1n) v(xcmp.m2p)-v(xcmp.m2n) v(xcmp.m3p)-v(xcmp.m3n) v(xcmp.m4p)-v(xcmp.m4n) v(xcmp.m5p)-v(xcmp.m5n) v(xcmp.m6p)-v(xcmp.m6n) v(xcmp.m7p)-v(xcmp.m7n) v(xcmp.m8p)-v(xcmp.m8n) v(xcmp.m9p)-v(xcmp.m9n) v(xcmp.m10p)-v(xcmp.m10n) v(xcmp.m11p)-v(xcmp.m11n) v(xcmp.m12p)-v(xcmp.m12n) v(xcmp.m13p)-v(xcmp.m13n) v(xcmp.m14p)-v(xcmp.m14n) v(xcmp.m15p)-v(xcmp.m15n)
.endc
.end
