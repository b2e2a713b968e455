MALVA comparator noise estimate
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the comparator's noise is estimated from .noise with every
* sampler in track, at the mid-scale threshold. The sampled noise is taken as
* the noise at sampler 8's output, integrated over frequency and referred to
* the pins by the low-frequency gain.
vcc vcc 0 {vdd}
vd dpos 0 dc 0 ac 1
.include $ROOT/benches/frontend_track.inc

* solve with Sparse, because KLU breaks .noise
.options sparse

.control
* find the operating point by Newton iteration and stepping, because small-signal
* analyses on a transient operating point linearize it wrongly
optran 1 1 1 0 1n 0

* low-frequency gain from the source EMF to the pins and to sampler 8
ac lin 1 10meg 10meg
let pins_gain = mag(v(vinp)-v(vinn))
let sampler_gain = mag(v(xcmp.m8p)-v(xcmp.m8n))

* noise at sampler 8 over its whole band
noise v(xcmp.m8p, xcmp.m8n) vd dec 20 1meg 200g
setplot noise2
let output_noise_mv = onoise_total * 1e3
let input_noise_mv = onoise_total / ac1.sampler_gain * ac1.pins_gain * 1e3
let input_noise_lsb = input_noise_mv / 25
echo "sampler_gain = $&ac1.sampler_gain"
echo "output_noise_mv = $&output_noise_mv"
echo "input_noise_mv = $&input_noise_mv"
echo "input_noise_lsb = $&input_noise_lsb"
.endc
.end
