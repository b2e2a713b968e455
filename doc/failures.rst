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
   Every transient bench finds its operating point by a transient from rest
   (``optran 0 0 0 100p 200n 0``) with Newton iteration, gmin and source
   stepping skipped. Steps of 1 ns stalled in five of ten mismatch samples of
   the thresholds bench at tt (``signoff sim ... --samples 10``), and steps of
   100 ps ran in all ten. The open-pin bench, whose latches all sit balanced,
   stalled at fast with 100 ps steps and runs with 50 ps. The nodesets on the
   bias lines, the preamplifier outputs and cascode emitters, the clock lines
   and every latch output serve the bandwidth bench, which starts with Newton
   iteration (see below). The whole-converter benches carry the same kind of
   nodesets from benches/stress.py, which reads the hierarchy, for a Newton
   start, although the transient from rest does not need them.

Slow start of the bias gate lines
---------------------------------

What failed
   In the thresholds bench at tt, run by ``signoff sim`` and then by hand from
   its deck, the comparators did not respond to the input after a 3 ns and
   then a 20 ns transient operating point (sampler 8 moved 2 mV for a 230 mV
   input). vbn sat at 0.16 V and vbnh at 0.41 V. With 2 us the lines reached
   only 0.49 V and 0.86 V.

Cause
   By estimate from the gate areas, vbn carried about 160 pF of tail gates
   (sixty preamplifier tails of 100 um2 and the latch tails) and vbnh about
   20 pF of pull-down gates. The faster preamplifier's 225 um2 tails since
   roughly doubled the load on vbn, which the 200 ns operating-point transient
   still settles in the CI runs. Both were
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

Static-clock benches stalled on held latches
--------------------------------------------

What failed
   The ripple bench stopped with "timestep too small" at 0.43 ns, each time at
   the same instant whatever the options, first in the divider and then in a
   clock follower.

Cause
   With the clock held still, the fifteen slave latches and the divider hold,
   and a transient from rest leaves them balanced. They resolve together about
   0.4 ns into the run and the step control collapses.

Fix
   The divider is a block of its own (div2, beside clock in the clock file), so
   the static-clock benches leave it out. Those benches feed the slave latches
   the inverted clock branch, so that they are transparent while the samplers
   track, and no latch holds.

AC analysis on a transient operating point
------------------------------------------

What failed
   The bandwidth bench read a low-frequency gain of -37 dB from the source to
   the mid-scale preamplifier output, where the DC transfer gives -3 dB.

Cause
   ngspice keeps the matrix of the transient operating point for the analysis
   that follows. The AC analysis linearizes it wrongly.

Fix
   The bandwidth bench starts with Newton iteration and gmin stepping from its
   nodesets (``optran 1 1 1``), which converged at slow, and keeps the transient
   from rest as a last resort.

Input bandwidth at the slow corner
----------------------------------

What failed
   The -3 dB bandwidth from the 50 ohm source to the mid-scale preamplifier
   output was 2.56 GHz at slow (``signoff sim signoff/malva.toml bandwidth
   --corner slow``), against 4 GHz. At 4 GHz the input buffer lost 1.1 dB and
   the preamplifier output 4.2 dB more.

Cause
   The preamplifier output node carries the sampler's eight-instance track pair,
   whose collector-base capacitance is multiplied by the track gain, and the
   cascode's collector capacitance. With 300 ohm loads (330 ohm at slow) the
   pole fell near 3 GHz, not the 7 GHz of the plan.

Fix
   The preamplifier runs at 3.6 mA with 133 ohm loads, a 147 ohm degeneration
   resistor and one-emitter cascodes, so the gain and the decision-point drop
   stay as they were and the output pole more than doubles. The split tails
   are 225 um2 (nine units) each. That gave 3.98 GHz, with 1.3 dB of the loss
   at 4 GHz in the input follower, which drives all fifteen input pairs. The
   follower now runs at 6 mA with six emitters a side, and the bandwidth at
   slow is 4.56 GHz on the schematic (same command). The extracted preamplifier
   outputs will carry more capacitance than the wire estimate, so this margin
   must be checked again on the drawn front end.

Transition word after the overrange step
----------------------------------------

What failed
   The first conversion run read 2 instead of 0000 in the first word after the
   input stepped from above to below full scale, so latency_cycles came out 4
   and overrange_errors 1.

Cause
   The step was placed 90 ps before a sampling edge. A 600 mV step through the
   input path does not settle in that time, and comparators 1 and 2 still saw
   the input above their thresholds.

Fix
   The step now comes just after a sampling edge, 180 ps before the next one.

Preamplifier loads drawn upside down
------------------------------------

What failed
   The first LVS of the drawn preamplifier alone (``signoff run`` of a scratch
   configuration holding only preamp, ``--only lvs``) reported outp, outn and
   vcc shorted.

Cause
   The layout script put a resistor's first node on its lower pin. The loads
   are written vcc first, so their supply end went to the lower pin, where the
   output wire also landed, while the supply vias sat on the upper pin.

Fix
   The script puts the supply end of a load on its upper pin, under the supply
   rail, whatever the order of its nodes. LVS of the preamplifier then matched.

Tail wires that stopped short
-----------------------------

What failed
   The next LVS of the preamplifier found the four tail gates unconnected from
   vbn and the tail drains missing from the emitter nets.

Cause
   The wires from the net strip ended at the first source stripe of the NMOS,
   but the gate bar starts at the first poly finger and the drain bar at the
   first drain stripe, both further in. The wires never touched the bars.

Fix
   Each wire ends inside the bar that it feeds. The preamplifier matched (895
   devices and 39 ports for the whole front end later).

Input buffer over the first preamplifier
----------------------------------------

What failed
   LVS of the whole front end (``signoff run signoff/frontend.toml --only lvs``)
   reported vbn and vss shorted, through the substrate.

Cause
   The script took the input buffer's width from an estimate of 4.1 um a
   pull-down unit, but a unit is 3.6 um wide plus 1 um of space. Its pull-down
   rows reached 4 um into the first preamplifier and shorted its emitter and
   bias lines to the pull-down sources. The buffer's net strip was also never
   drawn, so its pins were open.

Fix
   The row starts after the buffer's drawn bounding box, and the buffer draws
   its strip. A net check of the flattened GDS with KLayout, which probes every
   top-level label, found no further short, and LVS matched.

Input bandwidth on the extracted front end
------------------------------------------

What failed
   With the first drawn front end in the converter's configuration, the
   bandwidth bench gave 2.79 GHz at slow (``signoff sim signoff/malva.toml
   bandwidth --corner slow``, 488 s of CPU), against 4.56 GHz on the schematic
   and a limit of 4 GHz.

Cause
   The input lines carried 2.1 pF of extracted wiring each, where the schematic
   estimated 0.12 pF. Each preamplifier collects its 24 input-pair bases from
   eight channels, and on Metal3 each base track lay 0.3 um from a collector or
   reference track. On the bus, bufp and bufn ran side by side for 1.2 mm
   (289 fF between them). Three runs on netlists edited from the same
   extraction, through scratch configurations that name them as the front
   end's netlist, showed that the input lines alone set the loss:

   ================================== ===========
   wiring kept                        f3db at slow
   ================================== ===========
   none                               5.19 GHz
   all but that on bufp and bufn      6.73 GHz
   only that on bufp and bufn         2.77 GHz
   all                                2.84 GHz
   ================================== ===========

Fix
   The layout was changed in steps, each extracted and simulated with the same
   command:

   ========================================================== ============ =========== ========
   layout                                                     bufp wiring  f3db slow   CPU
   ========================================================== ============ =========== ========
   first cut                                                  2.12 pF      2.79 GHz    488 s
   input lines apart on the bus and in the net strips          2.19 pF      2.84 GHz    386 s
   base lines on Metal5, three tracks apart                    1.17 pF      3.76 GHz    445 s
   mirrored rows share one base channel, fixed track slots    0.86 pF      3.96 GHz    342 s
   free strip slots and double bus pitch beside the inputs    0.79 pF      4.11 GHz    408 s
   narrow input lines, pull-down drains on Metal3             0.77 pF      4.14 GHz    373 s
   ========================================================== ============ =========== ========

   The margin over 4 GHz stays small, so the input follower's drive is the
   next lever if the front end grows.

Bench runs on the extracted front end
-------------------------------------

What failed
   Nothing failed, but the runs are slower than on the schematic. Magic
   extracts each finger of a multi-finger NMOS as its own device, so the
   extracted front end holds 2,423 devices and 1,604 wiring capacitors.

Cause
   The thresholds bench at tt took 337 s of CPU on the extracted front end
   (``signoff sim signoff/malva.toml thresholds --corner tt --samples 0 -j 1``;
   INL 0.017 LSB, DNL 0.015 LSB, 25.48 mV a step). The front end's own row,
   frontend_inl, took 215 s of wall time for its three corners, and the whole
   ``signoff run signoff/frontend.toml`` 601 s of CPU (733 s for the first
   layout, whose input lines carried more wiring).

Fix
   None yet. The forty mismatch samples of the thresholds rows will cost about
   225 CPU minutes at this rate, which the CI budget of the design plan does
   not hold, so their step and start time must be cut before CI runs them on
   the extracted netlist.
