MALVA front end threshold linearity
* The zero crossings of the fifteen preamplifier outputs under a slow input
* ramp. Each output carries a capacitance in place of its sampler.
vcc vcc 0 {vdd}
.include $ROOT/circuits/bias.sp

* bias current
ibs vcc ibx 100u
rbs ibx ibias 50
xbias ibias vbn vbnh vcas vcc 0 bias

* ladder references, as in the conversion bench
vrts vrtx 0 1.575
rrt vrtx vrt 50
vrbs vrbx 0 1.325
rrb vrbx vrb 50

* differential input through 50 ohm, a ramp over +-220 mV at the pins in 20 ns
vd dpos 0 pwl(0 -0.44 2n -0.44 22n 0.44)
vcm cm 0 {vdd-0.2}
ep vinpx cm dpos 0 0.5
en vinnx cm dpos 0 -0.5
rsp vinpx vinp 50
rsn vinnx vinn 50

xfe vinp vinn vrt vrb o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n vbn vbnh vcas vcc 0 frontend

* sampler track-pair bases and wiring, about 40 fF an output
.param cs=40f
c1p o1p 0 {cs}
c1n o1n 0 {cs}
c2p o2p 0 {cs}
c2n o2n 0 {cs}
c3p o3p 0 {cs}
c3n o3n 0 {cs}
c4p o4p 0 {cs}
c4n o4n 0 {cs}
c5p o5p 0 {cs}
c5n o5n 0 {cs}
c6p o6p 0 {cs}
c6n o6n 0 {cs}
c7p o7p 0 {cs}
c7n o7n 0 {cs}
c8p o8p 0 {cs}
c8n o8n 0 {cs}
c9p o9p 0 {cs}
c9n o9n 0 {cs}
c10p o10p 0 {cs}
c10n o10n 0 {cs}
c11p o11p 0 {cs}
c11n o11n 0 {cs}
c12p o12p 0 {cs}
c12n o12n 0 {cs}
c13p o13p 0 {cs}
c13n o13n 0 {cs}
c14p o14p 0 {cs}
c14n o14n 0 {cs}
c15p o15p 0 {cs}
c15n o15n 0 {cs}

.nodeset v(ibias)=1.07 v(vbn)=0.4 v(vbnh)=0.97 v(vcas)=2.34
.include $ROOT/benches/solver.inc
.save v(vinp) v(vinn) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(o5p) v(o5n) v(o6p) v(o6n) v(o7p) v(o7n) v(o8p) v(o8n) v(o9p) v(o9n) v(o10p) v(o10n) v(o11p) v(o11n) v(o12p) v(o12n) v(o13p) v(o13n) v(o14p) v(o14n) v(o15p) v(o15n)

.control
* sweep the input quasi-statically, in steps of up to 200 ps
* start by Newton iteration and stepping from the nodesets, without ngspice's
* transient fallback, which starts from the failed state and stops
optran 1 1 1 0 1n 0
let points = 0
tran 20p 22n 0 200p >& start.log
let points = length(time) >& start_check.log

* start again from rest where that failed
* The reset keeps the mismatch draw. The attempt's messages stay in start.log
* and are printed only when it succeeded.
if points eq 0
  echo "start_from_rest = 1"
  reset
  optran 0 0 0 100p 200n 0
  tran 20p 22n 0 200p
else
  echo "start_from_rest = 0"
  shell cat start.log
end

wrdata frontend_inl.txt v(vinp)-v(vinn) v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n) v(o4p)-v(o4n) v(o5p)-v(o5n) v(o6p)-v(o6n) v(o7p)-v(o7n) v(o8p)-v(o8n) v(o9p)-v(o9n) v(o10p)-v(o10n) v(o11p)-v(o11n) v(o12p)-v(o12n) v(o13p)-v(o13n) v(o14p)-v(o14n) v(o15p)-v(o15n)
.endc
.end
