Design failures
===============

Each failure met while the converter was built, with its cause and its fix.
Figures name the run that showed them.

Operating point of the whole front end
--------------------------------------

What failed
   The operating point of the front end with its comparators, clock and bias
   cell did not converge. Gmin stepping, true gmin stepping and source stepping
   each failed, and ngspice's default transient operating point (100 ns steps
   over 10 us) ran for minutes without an answer. Blocks alone converged.

Cause
   Two things together. The self-heating HBTs start from zero current (the
   model reports a NaN temperature on the first iteration), and the preamplifier
   cascodes start saturated, so their base currents pull the 280 ohm vcas
   divider down. With an ideal vcas source, or with nodesets on the cascode
   emitters and preamplifier outputs, the same circuit converged. A clock block
   started with its lines balanced made it fail again.

Fix
   Every bench starts from nodesets on the bias lines, the preamplifier outputs
   and cascode emitters, the clock lines and every latch output, and finds its
   operating point by a ramped transient (``optran 1 0 0 1n 400n 10n``) with
   gmin and source stepping skipped. The whole-converter benches take their
   nodesets from benches/stress.py, which reads the hierarchy.

Slow start of the bias gate lines
---------------------------------

What failed
   After a 3 ns and then a 20 ns transient operating point the comparators did
   not respond to the input (sampler 8 moved 2 mV for a 230 mV input). vbn sat
   at 0.16 V and vbnh at 0.41 V. With 2 us the lines reached only 0.49 V and
   0.86 V.

Cause
   vbn carries about 160 pF of tail gates (sixty preamplifier tails of 100 um2
   and the latch tails) and vbnh about 20 pF of pull-down gates. Both were
   charged from the 100 uA pin current through a diode of gm near 0.5 mS.
   The same slow start would hold the real chip off for microseconds after
   power-up and leave the gate lines soft against clock kickback.

Fix
   The pin current sets a reference diode, whose copy is mirrored ten times up,
   so the vbn and vbnh diodes each carry 1 mA (ten units). The unit current and
   every mirror ratio stay as they were. The bias cell draws 2 mA more.

Threshold sweep by DC analysis
------------------------------

What failed
   A DC sweep of the input fell back to the transient operating point at every
   step and took minutes a point.

Cause
   The slave latches hold, and each small step of the input restarts the
   operating-point search on a bistable circuit.

Fix
   The thresholds bench ramps the input over +-220 mV in 40 ns, slowly against
   the comparator delay, and interpolates each sampler's zero crossing. The
   delay of about 30 ps shifts every threshold by the same 0.3 mV, which the
   least-squares line absorbs.

LV tail saturation voltage
--------------------------

What failed
   The sizing script (sizing/size.py, run on the tables of sizing/sweep.py)
   gives the LV unit (sg13_lv_nmos W = 10 um, L = 2.5 um at 100 uA) a
   saturation voltage of 0.336 V, against the 0.15 V that the plan assumed for
   the tails. At 0.3 V of drain it keeps 93.3% of its current.

Cause
   At 100 uA the unit runs in strong inversion. The 95% definition also takes
   in its output slope.

Fix
   None yet. Tree and latch tails sit at 0.48 V or more at slow_cold (tree
   bench), so they keep their current. The preamplifier input-pair tails sit
   near 0.3 V at slow_cold, and the threshold rows at that corner show the
   effect. A lower-density tail line for the preamplifiers is the candidate fix.
