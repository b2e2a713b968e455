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

   Output curves of the unit at 100 uA (a separate sweep with a diode-fed
   gate, not part of sizing/sweep.py) show that the 95% point is set by the
   output slope and not by the knee. A wider unit keeps no more of its current
   at 0.3 V, and its 95% point rises:

   .. list-table::
      :header-rows: 1

      * - unit (W / L in um)
        - Id(0.3 V) / Id(0.6 V), tt 27 C
        - 95% of Id(0.6 V)
        - 95% of the line through 0.45 to 0.6 V, tt 27 C
        - same, ss 0 C
      * - 10 / 2.5
        - 0.933
        - 0.336 V
        - 0.261 V
        - 0.243 V
      * - 20 / 2.5
        - 0.937
        - 0.352 V
        - 0.201 V
        - 0.188 V
      * - 30 / 2.5
        - 0.929
        - 0.377 V
        - 0.176 V
        - 0.164 V
      * - 16 / 1.5
        - 0.921
        - 0.396 V
        - 0.185 V
        - 0.172 V

   Every LV tail shares the gate line vbn, which the ten-unit diode of the
   bias cell sets. A preamplifier tail at the unit's length therefore runs at
   the unit's current density and saturation voltage whatever its width, and
   a lower saturation voltage at 0.9 mA needs a lower gate voltage, from a
   wider diode unit in the bias cell (for every tail) or a gate line of its own.

   The thresholds bench now prints the lowest preamplifier tail drain at
   mid-scale (``thresholds.tail_drain_v``), over the whole input ramp
   (``thresholds.tail_drain_ramp_v``), and the mid-scale drain less the sized
   0.336 V (``thresholds.tail_margin_v``, row preamp_tail_margin). At
   slow_cold (``signoff sim signoff/malva.toml thresholds --corner slow_cold``)
   the lowest drain is 0.444 V at mid-scale and 0.400 V over the +-220 mV
   ramp, not the 0.3 V that the plan assumed, so the margin is 0.108 V at
   mid-scale and 0.064 V at the ends of the ramp. It is 0.288 V at tt (same
   bench, in a copy with ``.options klu``).

   A lower saturation voltage at the same 225 um2 raises gm/Id of the tail,
   and with it the tail-ratio term of the offset budget. With the kit's
   3.9 mV um for Vt and 0.5% um for the current factor, a 225 um2 tail has
   sigma(Vt) = 0.26 mV. At 100 uA a unit, gm/Id is 5.2 /V for the present
   unit, 7.1 /V for 20 um by 2.5 um and 8.1 /V for 16 um by 1.5 um (same
   sweep), so the tail current spreads by 0.14%, 0.19% and 0.21%, and the term
   refers 0.26, 0.36 and 0.41 mV through its 195 mV. All stay within the
   0.9 mV of the budget.

Fix
   None in the circuit. The preamplifier tails keep 50 mV or more below their
   lowest drain at slow_cold with the sized 0.336 V, which the
   preamp_tail_margin row holds at every corner. The sizing rule (0.15 V plus
   0.05 V, from the 0.3 V drain of the plan) cannot be met by any width at
   100 uA a unit with the 95% definition, and ``make sizing`` still fails on
   the latch, XOR, sampler and preamplifier tails. The units tried against
   that definition are compared in the next section.

LV unit candidates against the saturation rule
----------------------------------------------

What failed
   ``make sizing`` stops on the latch, XOR, sampler and preamplifier tails.
   The sizing rule allows 0.15 V plus 0.05 V of margin, measured as the drain
   voltage at which the unit's current reaches 95% of its current at 0.6 V,
   and the unit (W = 10 um, L = 2.5 um, ng = 2 at 100 uA) gives 0.336 V.

Cause
   The output slope of sg13_lv_nmos, and not its knee, sets the 95% point. A
   unit of the same gate area with a shorter channel has a lower knee
   (2 Id/gm) but a steeper slope, so its 95% point rises. The slope per unit
   of current also grows as the gate voltage falls, so a lower unit current
   does not help either.

   Each unit below was swept at 100 uA or 50 uA by sizing/lv_units.py, which
   ``make sizing`` runs after sizing/sweep.py, with the gate set for the
   current at a 0.6 V drain and the 95% point taken as sizing/sweep.py takes
   it. The current spread is that of 300 seeded draws (seed 1) of the kit's
   mos_tt_mismatch library, for one unit and for nine units merged into one
   device as in a preamplifier tail. The ss 0 C figures set the gate again
   for the current at that corner, as the bias diode would. The run whose
   tables are committed (sizing/tables/lv_units.csv and lv_cascodes.csv) took
   69 s of ngspice CPU on the shared machine, and earlier runs of the script
   without the ss columns took 50 to 89 s. Every figure below comes from
   those tables, at tt and 27 C unless ss 0 C is named.

   .. list-table::
      :header-rows: 1

      * - unit W / L / ng
        - gate area
        - Id
        - 2 Id/gm
        - 95% point
        - 95% point, ss 0 C
        - Id(0.3 V) / Id(0.6 V)
        - gds at 0.6 V
        - sigma(dI/I), one unit
        - sigma(dI/I), nine units
      * - 10 / 2.5 / 2
        - 25 um2
        - 100 uA
        - 0.387 V
        - 0.336 V
        - 0.331 V
        - 0.933
        - 14.1 uS
        - 0.41%
        - 0.16%
      * - 16 / 1.5 / 2
        - 24 um2
        - 100 uA
        - 0.248 V
        - 0.398 V
        - 0.407 V
        - 0.921
        - 22.5 uS
        - 0.70%
        - 0.24%
      * - 20 / 1.25 / 2
        - 25 um2
        - 100 uA
        - 0.209 V
        - 0.430 V
        - 0.438 V
        - 0.905
        - 27.4 uS
        - 0.78%
        - 0.26%
      * - 25 / 1 / 4
        - 25 um2
        - 100 uA
        - 0.178 V
        - 0.462 V
        - 0.468 V
        - 0.883
        - 34.5 uS
        - 0.92%
        - 0.29%
      * - 20 / 2.5 / 2
        - 50 um2
        - 100 uA
        - 0.279 V
        - 0.353 V
        - 0.362 V
        - 0.936
        - 17.6 uS
        - 0.41%
        - 0.15%
      * - 40 / 2.5 / 4
        - 100 um2
        - 100 uA
        - 0.207 V
        - 0.398 V
        - 0.407 V
        - 0.922
        - 22.5 uS
        - 0.39%
        - 0.14%
      * - 48 / 6 / 4
        - 288 um2
        - 100 uA
        - 0.275 V
        - 0.301 V
        - 0.311 V
        - 0.950
        - 13.7 uS
        - 0.16%
        - 0.06%
      * - 60 / 10 / 6
        - 600 um2
        - 100 uA
        - 0.314 V
        - 0.276 V
        - 0.271 V
        - 0.958
        - 10.8 uS
        - 0.10%
        - 0.04%
      * - 80 / 10 / 8
        - 800 um2
        - 100 uA
        - 0.276 V
        - 0.273 V
        - 0.279 V
        - 0.956
        - 11.9 uS
        - 0.10%
        - 0.04%
      * - 10 / 2.5 / 2
        - 25 um2
        - 50 uA
        - 0.281 V
        - 0.353 V
        - 0.362 V
        - 0.936
        - 8.8 uS
        - 0.58%
        - 0.20%
      * - 50 / 10 / 4
        - 500 um2
        - 50 uA
        - 0.249 V
        - 0.283 V
        - 0.294 V
        - 0.953
        - 6.4 uS
        - 0.15%
        - 0.05%

   No unit of the present gate area meets the rule. The three shorter ones
   raise the 95% point to between 0.398 and 0.462 V, and the current spread
   of a nine-unit tail from 0.16% to between 0.24% and 0.29%, which the tail
   ratio term of the offset budget refers through its 195 mV as 0.46 to
   0.57 mV instead of 0.31 mV. Larger units reach 0.273 V at best, at 10 um,
   the longest channel that the kit's model covers, and 800 um2 a unit. The
   slow corner at 0 C moves every 95% point by 11 mV or less.

   A cascoded unit was swept in the same run: a lower device under an
   sg13_lv_nmos cascode of L = 0.5 um, whose gate sits a fixed offset of
   0.05 to 0.35 V above the lower gate, with the lower gate set for 100 uA at
   an output of 0.6 V. The lowest 95% point of each pair:

   ============================ ============= =========== ========= ================
   lower device under cascode   cascode gate  lower drain 95% point 95% point, ss 0 C
   ============================ ============= =========== ========= ================
   10 / 2.5 / 2 under 20 / 0.5  0.05 V above  0.266 V     0.307 V   0.286 V
   20 / 1.25 / 2 under 40 / 0.5 0.15 V above  0.217 V     0.203 V   0.189 V
   40 / 2.5 / 4 under 40 / 0.5  0.20 V above  0.240 V     0.198 V   0.184 V
   ============================ ============= =========== ========= ================

Fix
   None in the circuit, and ``make sizing`` still exits non-zero. No plain
   unit tried meets 0.20 V by the 95% definition, none comes near the plan's
   0.15 V, and the equal-area units would lose both headroom and matching.
   So the unit was left as it is.

   The smallest change found that meets the rule is a cascoded tail with a
   lower device of 40 um by 2.5 um (100 um2, four times the present unit) and
   a cascode of 40 um by 0.5 um whose gate line sits 0.2 V above vbn. It
   gives 0.198 V, 2 mV inside the rule, and 0.184 V at ss 0 C. The lower
   device alone gives a nine-unit spread of 0.14%, against 0.16% today, and
   the cascode's own spread was not drawn. The change needs a second gate
   line from the bias cell with a cascoded diode, so that the mirror ratio
   stays exact, and four times the gate area in every LV tail (900 um2 for a
   preamplifier tail). The mirror with a cascoded diode, the tail drains
   under the cascode and the benches were not simulated with it.

   The 95% definition itself was at fault, as the next section shows.

Saturation voltage read from the output slope
---------------------------------------------

What failed
   ``make sizing`` stopped on every LV tail, and no plain unit came within
   70 mV of its rule (sections above).

Cause
   The rule took the saturation voltage as the drain voltage at which Id
   reaches 95% of Id at 0.6 V. That point moves with the output slope as
   much as with the knee. A unit in weak inversion, whose knee lies near
   0.1 V, read 0.394 V (the unit of 10 um by 2.5 um at Vgs = 0.4 V, row 1 of
   the nmos_lv table before this fix), and shorter channels read higher
   although their knee is lower.

Fix
   sizing/sweep.py now takes the saturation voltage at the knee. It fits a
   line to Id over the top quarter of the output sweep (0.45 to 0.6 V for
   LV, 1.125 to 1.5 V for HV) and takes the drain voltage at which Id reaches
   95% of that line. The id_ratio column still shows Id at 0.3 V over Id at
   0.6 V, the output slope included. A unit test checks the knee of a
   synthetic curve for three output slopes. By this definition the present
   unit gives 0.261 V (0.243 V at ss 0 C) and still fails, and the equal-area
   units give, from sizing/lv_units.py:

   ==================== ========= ============= ========== ================
   unit W / L / ng      knee      knee, ss 0 C  gds / Id   sigma(dI/I), nine
   ==================== ========= ============= ========== ================
   10 / 2.5 / 2         0.261 V   0.243 V       0.14 /V    0.16%
   16 / 1.5 / 2         0.182 V   0.171 V       0.22 /V    0.24%
   17 / 1.5 / 2         0.179 V   0.167 V       0.23 /V    0.23%
   20 / 1.25 / 2        0.162 V   0.152 V       0.27 /V    0.27%
   25 / 1 / 4           0.145 V   0.137 V       0.34 /V    0.31%
   ==================== ========= ============= ========== ================

   Every LV tail now uses the unit of 20 um by 1.25 um (ng = 2, the same
   25 um2 of gate), and the bias diode too, so the gate line vbn sits at
   0.40 V instead of 0.59 V. The preamplifier tails are 180 um by 1.25 um
   with 18 fingers, drawn in the front end. ``make sizing`` passes, and a
   unit test runs size.py on the committed tables.

   The shorter channel has twice the output slope. The diode holds its drain
   at its own gate voltage, below every tail drain, so a tail runs above
   100 uA a unit by its drain's distance from the diode. A DC sweep of one
   unit under a ten-unit diode at 1 mA (tt, 27 C, outside the benches) gives:

   ============= ============= ========================= ==========================
   tail drain    10 / 2.5 unit 20 / 1.25, ten-unit diode 20 / 1.25, eleven-unit diode
   ============= ============= ========================= ==========================
   0.45 V        97.9 uA       101.6 uA                  92.8 uA
   0.6 V         100.1 uA      106.2 uA                  97.0 uA
   0.9 V         103.7 uA      113.7 uA                  104.2 uA
   ============= ============= ========================= ==========================

   The preamplifier tails sit near 0.6 V at tt and 0.44 V at slow_cold, the
   clocked tails nearer 0.9 V. Both diodes were run on the drawn front end,
   each bench as ``signoff sim signoff/malva.toml BENCH --corner C --samples 0
   -j 1``, against the previous unit (its conversion at tt from a worktree of
   revision f4b7a66, its other figures from the CI run of f355753, whose
   circuits are the same). The 128-phase figures come from
   benches/comparator_report.py on the same runs.

   ============================ ============= =========== ============
   figure                       10 / 2.5 unit ten units   eleven units
   ============================ ============= =========== ============
   power at tt                  510.5 mW      531.7 mW    504.4 mW
   ENOB at tt                   3.826         3.723       3.744
   ENOB at tt, 128 phases       3.779         3.671       3.683
   ENOB at slow                 3.652         3.687       3.635
   ENOB at slow, 128 phases                   3.635       3.592
   vce at tt                    1.322 V       1.306 V     1.324 V
   input bandwidth at slow      4.14 GHz      4.37 GHz    4.46 GHz
   INL at slow                  0.050 LSB     0.060 LSB   0.067 LSB
   INL at slow_cold             0.057 LSB     0.083 LSB   0.113 LSB
   DNL at slow_cold             0.054 LSB     0.082 LSB   0.119 LSB
   tail margin at slow_cold     0.108 V       0.281 V     0.283 V
   ============================ ============= =========== ============

   The ten-unit diode stays. The eleven-unit one centres the tail currents,
   but it cost INL at slow_cold and ENOB at slow. The effective thresholds at
   tt moved by 2 mV at most between the two units, and the bench's 64 phases
   scatter its ENOB by about 0.1 bit under a change of the common delay
   (3.671 to 3.791 for the ten-unit diode at tt), but the 128-phase figure
   fell by 0.11 bit at tt too, so part of that loss is real. It leaves more
   than 0.18 bit over conversion_enob at both corners. The cause of the INL
   rise at slow_cold was not isolated.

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
   layout/merge_fingers.py joins the fingers that Magic extracts into devices
   again, and both configurations name that netlist (``extracted``), which
   signoff matches against the schematic and against Magic's capacitance.
   The first version wrote each tail as one device of ng fingers with the
   fingers' areas and perimeters summed. That read 25% more drain capacitance
   than the fingers (21.3 fF against 16.9 fF for six fingers of an
   sg13_hv_nmos at 1.5 V, in a deck of its own), because the model derives
   its gate-edge perimeters from ng itself. The pull-downs on the input lines
   then gave 3.94 GHz at slow, against 4.14 GHz from Magic's netlist. Equal
   fingers are therefore written as one device with m copies, which the model
   simulates exactly as parallel devices. Each row below is one ``signoff sim
   ... --samples 0 -j 1`` at the corner named, with the solver settings of
   its time (user CPU seconds of the whole command):

   .. list-table::
      :header-rows: 1

      * - bench, corner
        - netlist of the front end
        - CPU s
        - figures
      * - thresholds, tt (KLU, 200 ns start)
        - Magic's, 1,320 MOS fingers
        - 228 (wall)
        - threshold 8 at 1.062 mV, INL 0.0171 LSB
      * - thresholds, tt (KLU, 200 ns start)
        - fingers as ng, 62 devices
        - 142
        - threshold 8 at 1.129 mV, INL 0.0172 LSB
      * - bandwidth, slow (KLU)
        - Magic's
        - 152 (wall)
        - 4.136 GHz
      * - bandwidth, slow (KLU)
        - fingers as ng
        - 72
        - 3.939 GHz
      * - bandwidth, slow (KLU, no node shunts)
        - fingers as m copies, 122 devices
        - 75
        - 4.142 GHz
      * - thresholds, tt (KLU, 80 ns start, 200 ps steps)
        - fingers as m copies
        - 84
        - INL 0.0197 LSB, offset 0.815 mV

   The first four rows ran on the layout before the input follower was split
   into separate instances, the last two after it.

   The bandwidth bench, which finds its operating point by gmin stepping
   from its nodesets, failed to converge on the m-copy netlist while every
   node carried a 1 Gohm shunt, and converged without the shunts, which the
   benches no longer use.

Common input offset from the input follower
-------------------------------------------

What failed
   In the 30 mismatch samples of the thresholds bench at tt (CI run, ``signoff
   sim signoff/malva.toml thresholds --corner tt --samples 30``), the fifteen
   thresholds moved together with a sigma of 8.6 mV (0.34 LSB) at the pins. No
   limit bounded that offset.

Cause
   Mismatch was drawn in one block at a time, in copies of the project under
   build/ in which every other kit device carried ``mm_ok=0`` (the kit's own
   instance switch, which sets the sigma of each agauss draw to zero). These
   copies also ran with ``.options klu``. Each run took 70 to 150 s of wall
   time on the shared machine.

   .. list-table::
      :header-rows: 1

      * - mismatch drawn in
        - samples at tt
        - offset at the pins
      * - input followers only (xqp, xqn of inbuf)
        - 5
        - sigma 7.1 mV, from -4.2 to 12.2 mV
      * - the rest of inbuf (termination, tap divider, pull-downs)
        - 5
        - sigma 0.46 mV
      * - every cell but inbuf
        - 6
        - sigma 0.41 mV

   The nominal offset at tt is 1.0 mV. Each follower was one npn13G2 instance
   with Nx = 6, and the kit draws one 10% emitter-area spread for each
   instance whatever its size. Through the saturation current alone that is
   2.6 mV of Vbe at 27 C. The model also scales the series resistances and the
   thermal resistance by the instance's area, and 6 mA flows through them, so
   each follower moved by 5 to 6 mV.

Fix
   Each follower side is six separate Nx = 1 instances at 1 mA each, with the
   same emitter count, current density and total capacitance, so the area
   spread averages over six draws. In 30 samples at tt (same command, in a
   copy with ``.options klu``, 1 to 2.5 min a sample) the offset has a mean
   of 0.78 mV and a sigma of 3.21 mV, so mean plus and minus three sigma span
   -8.8 to 10.4 mV. The worst INL of those samples is 0.323 LSB (sample 28),
   as the added instances change every later draw. Ten samples each
   (``make mismatch``, same copy) give a sigma of 3.17 mV at slow_cold and
   2.41 mV at fast. The -3 dB input bandwidth at
   slow is 4.57 GHz (``signoff sim signoff/malva.toml bandwidth --corner
   slow``), against 4.56 GHz before.

   The thresholds bench prints the offset as ``thresholds.offset_mv``, the
   least-squares line at mid-scale, and the project row threshold_offset holds
   the mean and three sigma of 30 samples within 12.5 mV (half an LSB) either
   way.

   With the LV unit of 20 um by 1.25 um, ten samples at slow_cold (``make
   mismatch`` on revision a8e4602) gave an offset sigma of 4.09 mV and a mean
   less three sigma of -13.06 mV, past the row's 12.5 mV, which the row
   judges at tt. Two copies under the same command, one with mismatch drawn
   in the LV NMOS alone and one in every other device (``mm_ok=0`` on the
   rest, in the schematics and the extracted netlist), gave offset sigmas of
   0.12 and 3.73 mV. The new tails add almost nothing to the offset, so the
   rise from the 2.97 mV of the earlier ten samples comes from other draws,
   since the extracted devices now come in another order.

   Each follower side is now twelve separate Nx = 1 instances at 0.5 mA,
   which average the emitter-area spread over twelve draws with the same 6 mA
   a side. Runs on a copy with the circuits and extracted netlist of
   revision 37c413a, each ``signoff sim
   signoff/malva.toml BENCH --corner C`` (the first with ``--samples 10
   -j 3``, the others with ``--samples 0 -j 1``), against the six-instance
   followers of revision a8e4602:

   ================================== ================ =================
   figure                             six instances    twelve instances
   ================================== ================ =================
   offset sigma, slow_cold, 10 draws  4.09 mV          2.32 mV
   offset mean and 3 sigma, slow_cold -13.06 to 11.45  -6.01 to 7.90 mV
   worst INL, slow_cold, 10 draws     0.229 LSB        0.319 LSB
   INL and DNL, slow_cold             0.083, 0.082     0.066, 0.066 LSB
   input bandwidth at slow            4.37 GHz         5.36 GHz
   conversion ENOB, tt                3.723            3.678
   conversion ENOB, slow              3.687            3.885
   conversion ENOB, fast              not run          3.702
   ENOB on 128 phases, tt, slow, fast 3.671, 3.635, -- 3.639, 3.813, 3.872
   power at tt                        531.7 mW         533.0 mW
   ================================== ================ =================

   The draws of the two runs fall on other devices, so the worst INL under
   mismatch, which one draw sets, is not comparable between them. How the
   smaller instances raise the bandwidth was not analysed.

Ripple at the outer thresholds
------------------------------

What failed
   The ripple bench held the input at mid-scale only, and the nominal circuit
   is symmetric there, so its figure (6.6e-6 LSB at tt) said little about
   thresholds 1 and 15. A second transient now holds the input at each of
   them in turn with a servo, which integrates the sampler's output into the
   input and then freezes. Its first runs, in a copy with ``.options klu`` at
   tt, stopped with "timestep too small" at xfe.xp1.xqcn on their last step,
   once with the run ending at 28 ns and once at 28.1 ns (3 min of wall time
   each). The data up to that step were complete.

Cause
   Not found. The failure sat on the final step whatever the end time, and a
   run ending at 28.0123 ns finished.

Fix
   The second transient ends at 28.0123 ns. In that run sampler 15 still
   drifted by 1.2 mV over its ripple period after the 350 mV move from
   threshold 1, so each outer output is measured against the straight line
   between the ends of its period. At tt the shifts were 6.6e-6 LSB at
   mid-scale, 2.6e-4 LSB at threshold 1 and 1.6e-3 LSB at threshold 15 (3 min).
   Three mismatch samples at tt (``signoff sim signoff/malva.toml ripple
   --corner tt --samples 3``, in the same copy, 5 to 6 min each) gave at most
   1.1e-3, 6.5e-4 and 1.6e-3 LSB. Under mismatch the mid-scale input of the
   first run is no longer at sampler 8's threshold (its output sat up to 64 mV
   off zero), but the sampler stays in its linear range there.

   The deck as committed, without KLU, ran at every corner (``signoff sim
   signoff/malva.toml ripple --corner CORNER``, 4 to 7 min of wall time each
   on the loaded machine):

   .. list-table::
      :header-rows: 1

      * - corner
        - mid-scale
        - threshold 1
        - threshold 15
      * - tt
        - 6.6e-6 LSB
        - 2.6e-4 LSB
        - 1.6e-3 LSB
      * - slow
        - 2.5e-6 LSB
        - 5.3e-4 LSB
        - 3.1e-3 LSB
      * - slow_cold
        - 7.3e-6 LSB
        - 5.8e-4 LSB
        - 2.2e-3 LSB
      * - fast
        - 1.1e-5 LSB
        - 1.1e-4 LSB
        - 4.1e-4 LSB

Unsettled bias line at the end of the start
-------------------------------------------

What failed
   The 200 ns transient start left vbn at 0.5974 V at tt, 0.9 mV below the
   level it reaches later, so every tail ran about 1% low (ripple bench at tt,
   ``signoff sim signoff/malva.toml ripple --corner tt``, initial transient
   solution). The gain to sampler 8 read 6.946 instead of 6.983, and the
   conversion bench at tt read 504.25 mW.

Cause
   vbn settles with the gm of its diode against a few hundred pF of tail
   gates. At 1 mA that is a time constant of about 30 ns (28 ns at
   slow_cold), read from a 300 ns transient of the thresholds bench after a
   1 ns start, so 200 ns was only just enough, and not at every corner.

Fix
   Not fixed. A vbn diode at 4 mA (forty units, the PMOS copy four times up)
   cuts the time constant to about 8 ns. The table gives the distance from the
   level at 300 ns at the end of an 80 ns start, from the same transient at
   each corner (``signoff sim ... --corner CORNER`` on a copy of the thresholds
   bench with a 1 ns start and a 300 ns transient).

   .. list-table::
      :header-rows: 1

      * - corner
        - vbn
        - vbnh
        - vcas
        - supply current
      * - tt
        - +0.017 mV
        - 0.000 mV
        - -0.005 mV
        - 0.007 mA
      * - slow
        - +0.008 mV
        - 0.000 mV
        - +0.030 mV
        - 0.003 mA
      * - slow_cold
        - +0.009 mV
        - 0.000 mV
        - -0.008 mV
        - 0.004 mA
      * - fast
        - +0.008 mV
        - 0.000 mV
        - -0.001 mV
        - 0.004 mA

   In the same transient the old 1 mA line was 0.39 mV (tt) and 0.22 mV
   (slow_cold) short of its level at 200 ns, and the 200 ns optran start of the
   ripple bench left it 0.9 mV short at tt. With the 4 mA line the power, the
   gain and the collector-emitter voltages moved with the settled tails (see
   the bench times below), but the conversion bench then failed to start at
   slow_cold without mismatch, at the clock output driver, with 80 ns and 200
   ns starts, with KLU and with SPARSE (``signoff sim ... --corner slow_cold``
   on a copy of the conversion bench with a 20 ps transient). The line
   overshoots to 0.91 V (slow_cold) 5 ns into the start and overdrives every
   tail. With the 1 mA line, KLU and the 200 ns start the same copy started at
   tt, slow, slow_cold and fast. So the bias cell keeps its 1 mA line.

   The benches now find their operating point by Newton iteration and gmin
   stepping from nodesets (see Operating point in place of the transient
   start), which puts every line at its level, so the tails no longer start
   short. A faster line with a series resistor was tried there as well.

Bench run time
--------------

What failed
   One CI run of every configuration took 345 CPU minutes, against the 120 that
   a two-core CI machine allows. A conversion run took about 40 minutes, and
   a thresholds run 3.25.

Cause
   ngspice solved with SPARSE 1.3. Every bench spent 200 ns in its start from
   rest, 60% of a thresholds run, only to settle the vbn line (see above).
   The clock-held sweeps stepped at 50 ps (thresholds) and 20 ps (ripple)
   through inputs that move no faster than their ramps, and the conversion
   bench stepped at 2 ps.

Fix
   The benches solve with KLU, the thresholds bench steps at up to 200 ps, the
   ripple bench at 100 ps and the conversion bench at 5 ps. The start stays at
   200 ns (see above). Each change was tried on one bench at one corner before
   it went into the others. The times are the ngspice CPU seconds (user and
   system) of one ``signoff sim signoff/malva.toml BENCH --corner CORNER
   --samples 0 -j 1``, one thread, on a machine that other jobs shared, so they
   compare within the table but not with the CI minutes above.

   .. list-table::
      :header-rows: 1
      :widths: 14 34 9 35 8

      * - bench, corner
        - change
        - CPU s
        - figures
        - adopted
      * - thresholds, tt
        - none (SPARSE, 200 ns start, 50 ps steps)
        - 101.6
        - INL 0.0174, DNL 0.0156 LSB, threshold 1 at -177.69 mV
        -
      * - thresholds, tt
        - KLU
        - 75.2
        - every threshold within 0.001 mV
        - yes
      * - thresholds, tt
        - KLU, 200 ps steps
        - 53.9
        - every threshold within 0.001 mV, INL 0.0173, DNL 0.0155 LSB
        - yes
      * - thresholds, tt
        - Newton iteration from the nodesets before the start
          (``optran 1 0 0``)
        - 3.6
        - no operating point: a NaN temperature in the first iteration, then
          a singular matrix and "timestep too small" in the start
        - no
      * - thresholds, tt
        - KLU, 200 ps steps, vbn line at 4 mA, 80 ns start
        - 30.2
        - every threshold within 0.004 mV, INL 0.0174, DNL 0.0155 LSB
        - no (4 mA, 80 ns)
      * - ripple, tt
        - none (SPARSE, 200 ns start, 20 ps steps)
        - 123.3
        - gain to sampler 8 6.946, shift 3.9e-5 LSB
        -
      * - ripple, tt
        - vbn line at 4 mA alone
        - 91.0
        - gain 6.983, shift 3.5e-5 LSB (the settled tails, see above)
        - no
      * - ripple, tt
        - node shunts of 1 Gohm alone (``rshunt=1e9``)
        - 112.7
        - gain 6.946, shift 3.9e-5 LSB
        - no, see below
      * - ripple, tt
        - KLU, 4 mA, 80 ns start, 1 Gohm shunts, 20 ps steps
        - 49.9
        - gain 6.983, shift 3.3e-5 LSB
        -
      * - ripple, tt
        - the same with 100 ps steps
        - 36.2
        - gain 6.983, shift 3.4e-5 LSB
        - KLU and 100 ps only
      * - tree, tt
        - none (SPARSE, 200 ns start)
        - 233.5
        - 0 words wrong, latency 3, skew 0.8 ps, vce 1.2217 V, tail drain
          0.6878 V
        -
      * - tree, tt
        - KLU, 4 mA, 80 ns start
        - 200.3
        - 0 words wrong, latency 3, skew 0.7 ps, vce 1.2212 V, tail drain
          0.6876 V
        - KLU only
      * - tree, tt
        - KLU (the bench as it stands)
        - 193.3
        - 0 words wrong, latency 3, skew 0.8 ps, vce 1.2217 V, tail drain
          0.6878 V
        - yes
      * - conversion, tt
        - none (SPARSE, 200 ns start, 2 ps steps)
        - 1478.9
        - code error 1 LSB, ENOB 3.802, 504.25 mW, vce 1.3172 V, LV vds
          0.8131 V
        -
      * - conversion, tt
        - KLU, 4 mA, 80 ns start, 5 ps steps
        - 675.7
        - the same 128 codes, ENOB 3.802, 518.45 mW, vce 1.3071 V, LV vds
          0.8115 V
        - KLU and 5 ps only
      * - conversion, tt
        - KLU, 5 ps steps (the bench as it stands)
        - 709.7
        - the same 128 codes, ENOB 3.802, 504.29 mW, vce 1.3164 V, LV vds
          0.8130 V
        - yes
      * - conversion, slow_cold
        - KLU, 5 ps steps (the bench as it stands)
        - 862.7
        - code error 1 LSB, 464.07 mW, vce 1.3547 V, LV vds 0.7121 V
        - yes
      * - conversion, tt
        - the same with 1 Gohm shunts
        - 686.9
        - the same 128 codes, 518.44 mW, vce 1.2862 V, LV vds 0.8115 V
        - no
      * - conversion, tt
        - the same with 50 ps start steps
        - 790.3
        - the same 128 codes, ENOB 3.802, 518.53 mW, vce 1.2884 V
        - no
      * - bandwidth, slow
        - none (SPARSE, 200 ns last-resort start)
        - 321.1
        - 4.5618 GHz, low-frequency gain -3.6786 dB
        -
      * - bandwidth, slow
        - KLU, 4 mA, 80 ns last-resort start, 1 Gohm shunts
        - 36.4
        - 4.5617 GHz, -3.6787 dB
        - KLU only
      * - open_inputs, fast
        - none (SPARSE, 200 ns start)
        - 365.0
        - vce 1.1299 V, LV vds 0.9029 V
        -
      * - open_inputs, fast
        - KLU, 4 mA, 80 ns start, 1 Gohm shunts
        - 96.2
        - vce 1.1352 V, LV vds 0.9021 V
        - no
      * - open_inputs, fast
        - KLU, 4 mA, 80 ns start
        - 102.2
        - vce 1.1352 V, LV vds 0.9021 V
        - KLU only
      * - frontend_inl, tt
        - none (SPARSE, 200 ns start, 50 ps steps), extracted front end
        - 110.0, whole command
        - INL 0.0158, DNL 0.0128 LSB, threshold 1 at -177.88 mV
        -
      * - frontend_inl, tt
        - KLU, 80 ns start, 200 ps steps
        - 70.0, whole command
        - every threshold within 0.02 mV, INL 0.0158, DNL 0.0128 LSB
        - KLU and 200 ps only, as the thresholds bench
      * - thresholds, tt
        - the same as the 30.2 s run, with 1 Gohm shunts
        - 43.0
        - every threshold within 0.01 mV of the first run, INL 0.0174, DNL
          0.0155 LSB
        - no
      * - tree, tt
        - KLU, 4 mA, 80 ns start, 1 Gohm shunts
        - 217.8
        - 0 words wrong, latency 3, skew 0.7 ps, vce 1.2078 V, tail drain
          0.6876 V
        - no

   The vbn line moved the power and the gain, because the old start left every
   tail about 1% low (see above). The highest collector-emitter voltage of the
   conversion bench at tt is reached at 0.126 ns, at the first clock edge after
   the held start, by the clock pairs of the tree latches (xl2g3, xl1g3), and
   its height depends on the state in which the start left them. The stress
   script's pairs, each printed with the time of its peak in a copy of the
   bench, gave 1.3071 V there without shunts and 1.2884 V with them and 50 ps
   start steps (divider and retiming latches), and in both 1.2519 V for the
   highest peak after 1 ns (the clock buffer follower to c5p at 27.7 ns). The
   open-pin bench's highest collector-emitter voltage rose by 5 mV, with and
   without the shunts. That was not traced further.

   The 1 Gohm shunts are not used. They lowered the tree bench's highest
   collector-emitter voltage from 1.2212 V to 1.2078 V, at the lower pairs of
   the level-2 XOR gates (xx2g1, xx2g0a and xx2g0b, pair peaks printed with
   their times in copies of the tree bench), after the first nanosecond as
   well. A collector node there carries no current while its transistor is off,
   and 1 nA into the shunt sets its level where junction leakage would, so the
   shunts ease the stress reading. The last conversion and thresholds runs and
   the bandwidth and open-pin runs shared the machine with more jobs (load near
   11 on 8 cores), which stretched their CPU times, so the thresholds bench
   took 43.0 s there against 30.2 s.

   One ``signoff run signoff/malva.toml`` runs each bench once for each corner
   and sample of its rows, and the tree fault once more. The conversion,
   thresholds and tree benches as they stand were timed at tt. For the ripple
   and open-pin benches the table adds the cost of 120 ns more start to their
   80 ns runs, 24 s in the thresholds bench (53.9 s against 30.2 s) and four
   times that in the open-pin bench, a whole converter with 50 ps steps. It
   comes to about 120 CPU minutes, at the edge of the aim, and the settled
   start above would bring it near 95. The count takes in three ripple samples
   at tt for a row that the configuration does not hold yet.

   .. list-table::
      :header-rows: 1

      * - bench
        - runs
        - CPU s a run
        - CPU minutes
      * - conversion
        - 4 (every corner)
        - 709.7 at tt, 862.7 at slow_cold (measured)
        - 52
      * - thresholds
        - 4, 30 samples at tt, 10 at slow
        - 53.9 (measured)
        - 40
      * - tree
        - 4, and 1 for the fault
        - 193.3 (measured)
        - 16
      * - ripple
        - 4, and 3 samples at tt
        - about 60 (36 with the 80 ns start)
        - 7
      * - bandwidth
        - 1 (slow)
        - 36 to 321 (Newton start, then the transient as a last resort)
        - 1 to 5
      * - open_inputs
        - 1 (fast)
        - about 190 (96 with the 80 ns start)
        - 3
      * - all
        - 62
        -
        - 119 to 123

   That count was an estimate on the schematic front end. The measured run on
   the extracted front end, with the second ripple transient and the front end
   configuration, took 172.6 CPU minutes (``JOBS=2 bash .ci/run`` on a clean
   clone of 274200b, on a machine that ran more jobs beside it). With the start
   from a DC operating point (see Operating point in place of the transient
   start) the same run of f355753 took 105.1 CPU minutes and 56.0 minutes of
   wall time, broken down by bench in the user guide.

   A whole-converter run under mismatch costs about 13 CPU minutes a draw (the
   five runs of ``make conversion-mismatch`` took 4,042 s together), so the
   four draws at slow stay outside CI.

Operating point in place of the transient start
-----------------------------------------------

What failed
   After KLU and the longer steps, one CI run still took 172.6 CPU minutes
   against 120 (``JOBS=2 bash .ci/run`` on a clean clone of 274200b). The 200 ns
   transient start was about 60% of each of the 44 thresholds runs and ran
   twice in each ripple run.

Cause
   The transient from rest must wait for the 1 mA diode to charge about
   140 pF of tail gates on vbn. With shorter starts the thresholds moved by
   0.18 mV (120 ns), 0.74 mV (80 ns), 2.8 mV (50 ns) and 13.4 mV (30 ns) at tt,
   all thresholds moving together with the preamplifier base currents that
   load the ladder.

Fix
   Every bench with nodesets for its stored states and bias lines starts from
   a DC operating point (``optran 1 1 1``: Newton iteration, then gmin and
   source stepping), with the 200 ns transient kept as the last resort. The
   tree bench got nodesets for each of its latches. The open-pin bench keeps
   the transient start, because its stepping failed at fast and the transient
   that followed aborted at 1.48 ns. The servo integrator of the ripple bench
   is held at zero in the operating point (``.ic``), which otherwise finds it
   at the rail. The thresholds sweep steps at up to 500 ps and the second
   ripple transient at up to 50 ps.

   Each trial below ran on one bench at one corner. Times are ngspice CPU
   seconds of one run, one thread, with other jobs on the machine, so they
   compare only within a group of lines run side by side.

   .. list-table::
      :header-rows: 1
      :widths: 14 34 9 35 8

      * - bench, corner
        - change
        - CPU s
        - figures
        - adopted
      * - thresholds, tt, start alone
        - none (1 mA line, 200 ns transient start)
        - 58.6
        - vbn 0.5974 V
        -
      * - thresholds, tt, start alone
        - vbn line at 4 mA through 150 ohm, 80 ns start
        - 31.2
        - whole run: every threshold within 0.01 mV
        - no, see below
      * - thresholds, tt and slow_cold
        - 1 ns start steps
        - 26.9, 27.5
        - every threshold within 0.009 mV
        - no: 500 ps steps failed at tt
      * - thresholds, tt
        - vbn line at 4 mA, supplies ramped over 10 ns (``optran ... 60n
          10n``)
        - 5.8
        - NaN in the HBT temperature limiter, no operating point
        - no
      * - thresholds, tt, slow_cold, fast, start alone
        - 200 ns transient against ``optran 1 1 1``
        - 57.7 / 33.3, 61.3 / 17.8, 56.9 / 33.7
        - true gmin stepping converged at every corner
        - yes
      * - thresholds, tt and slow_cold
        - ``optran 1 1 1``
        -
        - every threshold within 0.01 mV (tt) and 0.06 mV (slow_cold), INL
          0.0571 against 0.0578 LSB at slow_cold
        - yes
      * - thresholds, slow, 10 samples
        - ``optran 1 1 1``
        -
        - every draw started, mismatch INL 0.228 LSB as before
        - yes
      * - thresholds, tt
        - 500 ps and 1 ns sweep steps against 200 ps
        - 44.4, 44.9 / 49.7
        - every threshold within 0.028 mV (500 ps) and 0.117 mV (1 ns)
        - 500 ps
      * - conversion, tt, start alone
        - 200 ns transient
        - 92.1
        -
        -
      * - conversion, tt, slow, slow_cold, fast, start and 1 ns
        - ``optran 1 1 1``
        - 115, 106, 31, 24 (wall)
        - true gmin stepping at tt and slow, Newton iteration at slow_cold and
          fast
        - yes
      * - conversion, slow, 4 samples, and 4 with ``--seed 7``
        - ``optran 1 1 1``, start and 1 ns
        -
        - all eight draws started (true gmin stepping)
        - yes
      * - conversion, tt
        - ``optran 1 1 1``, whole run
        - 804
        - the same 128 codes, ENOB 3.826, 510.47 mW against 503.99 mW, vce
          1.3219 V against 1.3164 V, LV vds 0.8105 V against 0.8130 V
        - yes
      * - conversion, tt
        - the same with the 4 mA line: 10 ps against 5 ps steps
        - 746 / 733
        - the same 128 codes, 517.08 mW against 517.06 mW
        - no
      * - conversion, tt
        - ``method=trap``; ``trtol=14``
        - 621; 593
        - codes changed (ENOB 3.837 against 3.826)
        - no
      * - tree, tt
        - ``optran 1 1 1`` with the bias nodesets only
        - 3.8
        - NaN in Newton iteration, gmin and source stepping failed, then the
          transient start failed
        - no
      * - tree, tt
        - ``optran 1 1 1`` with a nodeset for every latch
        - 151.5
        - 0 words wrong, latency 3, skew 0.8 ps, vce 1.2216 V, tail drain
          0.6875 V (193.3 s before)
        - yes
      * - open_inputs, fast
        - ``optran 1 1 1``
        - 179.2
        - stepping failed, the transient aborted at 1.48 ns
        - no
      * - ripple, tt
        - ``optran 1 1 1``
        -
        - the servo integrator sat at the rail (threshold 1 read 249 LSB)
        - with ``.ic v(hold)=0``
      * - ripple, tt
        - ``optran 1 1 1``, ``.ic v(hold)=0``, second transient at 50 ps and
          100 ps against 20 ps
        - 115.8, 107.1 / 191.8
        - gain 6.9847 in every run, shift at thresholds 1 and 15 6.6e-4 and
          1.32e-3 LSB (50 ps), 9.0e-4 and 1.51e-3 (100 ps), against 7.2e-4
          and 1.36e-3
        - 50 ps

   The conversion figures moved because the transient start had left the
   tails about 1% short (see Unsettled bias line at the end of the start). The
   operating point puts vbn at its level, and the power of 510.5 mW lies
   between the old start's 504.0 mW and the 518.4 mW of a 4 mA line that adds
   7.5 mW of its own.

   The faster line was a 4 mA diode fed through a 150 ohm resistor in series
   with its PMOS copy. Without the resistor, np started near 0.3 V in the
   transient start at slow_cold and the line overshot to 0.95 V, with or
   without decoupling on the reference gate and on np. With the resistor, vbn
   rose without overshoot, and the thresholds at tt and slow_cold matched the
   1 mA line. But the conversion bench then failed to start at slow and at
   slow_cold, and in one of four draws at slow, with a NaN in the temperature
   limiter of the clock output driver's HBT at the first time point. The bias
   cell keeps its 1 mA line.

   With these starts the CI run of f355753 (``JOBS=2 bash .ci/run`` on a clean
   clone) took 105.1 CPU minutes, against 172.6 for 274200b, and every bench
   started at every corner and in every mismatch draw of its rows.

Start of the whole converter under mismatch
-------------------------------------------

What failed
   Under mismatch at slow the conversion bench did not start in three of four
   draws (``signoff sim signoff/malva.toml conversion --corner slow --samples
   2``, sample 1, and with ``--seed 7`` both samples). The logs show a NaN from
   the HBT temperature limiter, a singular matrix at the internal node of a
   preamplifier's degeneration resistor, then "timestep too small" in the
   start. With the 4 mA vbn line and the 80 ns start, sample 1 of seed 7 and
   sample 3 still failed, both at the HBT xqn of the clock output driver
   (xdut.xoc).

Cause
   Not found for certain. Every failed start printed the NaN, and no start
   that finished did. With the clock held in the start, every latch on the
   holding phase, the divider among them, starts balanced and resolves at a
   moment that the draw sets, and both later failures named the clock output
   driver at the end of the divider's path. The open-pin bench, whose latches
   all sit balanced, stalled in the same way at fast until its start steps
   were held to 50 ps.

Fix
   Not fixed. Every start below ran with the 4 mA vbn line and the 80 ns
   start, which the bench no longer has. Each draw is a start of the
   conversion bench at slow (a copy with a 20 ps transient, ``signoff sim ...
   --corner slow --samples 4``, then ``--seed 7``). Steps of 50 ps started all
   eight draws, but the same start failed at tt without mismatch, at the clock
   output driver again, and so did 50 ps with 1 Tohm shunts (``rshunt=1e12``).
   Only 50 ps with 1 Gohm shunts started every run tried, and those shunts
   ease the stress readings (see Bench run time). The conversion bench keeps
   100 ps steps and no shunts.

   The start from a DC operating point (see Operating point in place of the
   transient start) started the nominal run at every corner and all eight
   draws at slow, four of the default seed and four of seed 7, each by true
   gmin stepping (a copy of the bench with a 1 ns transient).

   .. list-table::
      :header-rows: 1
      :widths: 50 25 25

      * - start
        - samples 1 to 4
        - seed 7, samples 1 to 4
      * - 100 ps steps
        - 1 and 2 (3 and 4 not tried)
        - 2 (1 failed, 3 and 4 not tried)
      * - 100 ps steps, supplies ramped over 10 ns (``optran ... 90n 10n``)
        - not tried
        - none of 1 and 2 (singular matrix with the supplies at zero)
      * - the same with 1 Gohm shunts
        - none
        - none of 1 and 2
      * - 100 ps steps, ``gmin=1e-10``
        - not tried
        - 2 (1 failed)
      * - 100 ps steps, 1 Gohm shunts
        - 1, 2 and 4 (3 failed, in a first ``make conversion-mismatch``)
        - 1 and 2
      * - 100 ps steps, 0.1 fF on every node (``cshunt=1e-16``)
        - all four
        - 2, 3 and 4 (1 failed)
      * - 100 ps steps, both shunts
        - all four
        - 2 and 3 (1 and 4 failed)
      * - 50 ps steps
        - all four
        - all four
      * - 50 ps steps, 1 Gohm shunts
        - all four
        - all four

   ``make conversion-mismatch`` (``signoff sim signoff/malva.toml conversion
   --corner slow --samples 4 --out build/conversion_mismatch``), run with the
   4 mA line, 50 ps start steps and the 1 Gohm shunts, started the nominal run
   and all four draws. It was not rerun on the bench as it stands.

   .. list-table::
      :header-rows: 1

      * - run at slow
        - code error
        - ENOB
        - offset of the fitted sine
        - ENOB of an ideal quantizer fed that sine
      * - nominal
        - 1 LSB
        - 3.763
        - -0.01 LSB
        - 3.817
      * - sample 1
        - 1 LSB
        - 3.549
        - -0.42 LSB
        - 3.668
      * - sample 2
        - 1 LSB
        - 3.465
        - +0.36 LSB
        - 3.709
      * - sample 3
        - 1 LSB
        - 3.642
        - +0.26 LSB
        - 3.742
      * - sample 4
        - 1 LSB
        - 3.715
        - -0.98 LSB
        - 3.817

   The ENOB is computed from the 128 codes as the conversion checker reads
   them, with the sine fit and SINAD of malva_measure. Part of the loss under
   mismatch is the common offset of the thresholds, which moves the sine
   against the code grid. The 128 coherent samples hit only 64 phases, so even
   an ideal quantizer gives 3.83 bit at a whole-LSB offset and 3.61 bit at half
   an LSB. Against that ideal figure the nominal run loses 0.05 bit and the
   draws 0.10 to 0.24 bit. The rest lies in the comparators' own thresholds
   and sampling instants, which these runs did not measure one by one (see
   ENOB under mismatch at slow).

ENOB under mismatch at slow
---------------------------

What failed
   Under mismatch at slow the conversion bench read 3.427, 3.563 and 3.496
   bit against 3.662 bit nominal, so one draw of three missed the 3.5 bit of
   conversion_enob (``make conversion-mismatch``, which runs ``signoff sim
   signoff/malva.toml conversion --corner slow --samples 4 --out
   build/conversion_mismatch``, here with ``-j 3``, seed 1). Sample 3 did not
   start. Its log shows a NaN from the HBT temperature limiter, a singular
   matrix at ``xdut.xfe.x188.nr1#i1``, then "Error: Transient op failed,
   timestep too small".

   .. list-table::
      :header-rows: 1

      * - run at slow
        - code error
        - ENOB
        - max_residual_lsb
        - ENOB of the fitted comparators on 128 phases
      * - nominal
        - 1 LSB
        - 3.662
        - 0.547
        - 3.654
      * - sample 1
        - 1 LSB
        - 3.427
        - 0.762
        - 3.512
      * - sample 2
        - 1 LSB
        - 3.563
        - 0.706
        - 3.536
      * - sample 3
        - did not start
        -
        -
        -
      * - sample 4
        - 1 LSB
        - 3.496
        - 0.738
        - 3.474

   With the start from a DC operating point (see Operating point in place of
   the transient start) the same target started all five runs, and sample 3
   converted too (``make conversion-mismatch SIM_JOBS="-j 3"`` on revision
   f355753, 3,896 CPU s for the five runs). The start moves the tails to their
   settled level, so every figure differs a little from the table above.

   .. list-table::
      :header-rows: 1

      * - run at slow
        - code error
        - ENOB
        - max_residual_lsb
        - effective thresholds against nominal, mean and rms
        - instants against nominal, mean and rms
      * - nominal
        - 1 LSB
        - 3.652
        - 0.580
        -
        -
      * - sample 1
        - 1 LSB
        - 3.469
        - 0.800
        - -0.89 and 4.96 mV
        - +0.99 and 1.47 ps
      * - sample 2
        - 1 LSB
        - 3.578
        - 0.762
        - -5.97 and 7.60 mV
        - +2.32 and 2.45 ps
      * - sample 3
        - 1 LSB
        - 3.611
        - 0.685
        - -1.74 and 5.00 mV
        - +2.08 and 2.33 ps
      * - sample 4
        - 1 LSB
        - 3.527
        - 0.761
        - +5.61 and 6.96 mV
        - +1.46 and 1.67 ps

   Sample 1 stays below the 3.5 bit that conversion_enob sets for the nominal
   run. The readings below were taken from the first runs.

How the comparators were measured
   The conversion bench writes the pin input, both sampler clocks, the fifteen
   preamplifier outputs and the fifteen latch outputs (comparators.txt), and
   benches/comparator_report.py reads them with malva_measure.comparators, so
   every figure below comes from the same run, and draw, as its ENOB. The
   zero crossings of each preamplifier output against the fitted pin sine give
   its threshold at the pins and its delay (a synthetic case in the unit tests
   comes back within 0.05 mV and 0.05 ps). Its sampling instant is the
   sampler clock crossing less that delay, plus one aperture for all
   comparators that fits the latched decisions best (16 to 18 ps before the
   clock crossing). Against those decisions the preamplifier
   crossings alone get 27 to 40 of 1,920 decisions wrong, so each threshold
   is then moved by the smallest shift that explains its own decisions, and
   that shifted value is the effective threshold. The 128 samples hit only 64
   phases, which leaves the shift undetermined over a range of up to 20 mV,
   so the effective thresholds are the closest to the preamplifier that the
   decisions allow. With them the latched codes are reproduced in the nominal
   run and to within 2 to 5 decisions in the draws, and the latched
   thermometer codes match the output codes in every run. Comparators 1 and
   15 never changed their decision in any run, so the models keep them out of
   reach. The instants are given against the nominal run's comparator 8.

   Differences from nominal, threshold in mV and instant in ps. The nominal
   column gives the effective threshold and, in parentheses, the
   preamplifier's.

   .. list-table::
      :header-rows: 1

      * - comparator
        - nominal, mV
        - sample 1
        - sample 2
        - sample 4
      * - 1
        - never changes
        - --, -0.3
        - --, +1.9
        - --, +1.1
      * - 2
        - -186.3 (-179.0)
        - -1.2, +0.9
        - -7.9, +2.0
        - -2.6, +1.8
      * - 3
        - -149.3 (-149.3)
        - -5.6, +0.9
        - -6.2, +2.9
        - +7.8, +1.9
      * - 4
        - -119.5 (-117.8)
        - +0.8, -0.4
        - -0.9, +2.6
        - +7.3, +1.3
      * - 5
        - -86.5 (-86.5)
        - -3.0, +1.5
        - -10.3, +4.1
        - +3.3, +0.6
      * - 6
        - -65.6 (-56.5)
        - +2.8, +1.0
        - +4.7, +3.2
        - +14.3, +1.1
      * - 7
        - -27.8 (-27.8)
        - -0.6, +0.5
        - -5.4, +3.5
        - +4.5, +1.6
      * - 8
        - 0.5 (0.5)
        - -6.3, +0.7
        - -1.1, +4.0
        - +7.2, +1.3
      * - 9
        - 28.8 (28.8)
        - -2.1, +2.0
        - -6.4, +2.3
        - +2.7, +3.0
      * - 10
        - 65.6 (57.5)
        - -6.6, +2.7
        - -11.6, +1.7
        - -4.5, +2.1
      * - 11
        - 87.4 (87.4)
        - -2.0, +1.8
        - -4.5, +2.5
        - +8.8, +2.0
      * - 12
        - 120.1 (118.8)
        - +0.8, +2.3
        - +4.9, +1.8
        - +6.9, +2.7
      * - 13
        - 150.0 (150.0)
        - +11.8, +3.2
        - -6.6, +2.0
        - +8.4, +2.9
      * - 14
        - 186.8 (179.6)
        - +2.8, +2.7
        - -10.6, +3.0
        - +2.9, +2.3
      * - 15
        - never changes
        - --, -0.1
        - --, +2.3
        - --, +1.9
      * - mean and rms
        -
        - -0.7 and 4.7 mV, +1.3 and 1.7 ps
        - -4.8 and 7.0 mV, +2.7 and 2.8 ps
        - +5.2 and 7.0 mV, +1.8 and 2.0 ps

   The preamplifier thresholds alone moved by 2.3, 4.5 and 5.9 mV rms. The
   thresholds bench at slow (``signoff sim signoff/malva.toml thresholds
   --corner slow``, 30 samples) gives a static sigma of 3.2 to 5.3 mV a
   threshold and an LSB of 26.65 mV.

Cause
   The fifteen thresholds move one by one. The models below put the draws'
   thresholds and instants into the nominal run's in turn, on a record of 128
   phases (61/128 fs) so that where the sampled levels happen to fall counts
   for little.

   .. list-table::
      :header-rows: 1

      * - ENOB on 128 phases
        - sample 1
        - sample 2
        - sample 4
      * - nominal thresholds and instants
        - 3.654
        - 3.654
        - 3.654
      * - the draw's thresholds and instants
        - 3.512
        - 3.536
        - 3.474
      * - the draw's thresholds, nominal instants
        - 3.561
        - 3.610
        - 3.570
      * - nominal thresholds, the draw's instants
        - 3.603
        - 3.659
        - 3.669
      * - nominal thresholds moved by the draw's mean shift
        - 3.654
        - 3.655
        - 3.664

   The common offset of the thresholds costs nothing and the instants alone
   cost at most 0.05 bit. The loss is in the spread of the effective
   thresholds, 4.7 to 7.0 mV rms (0.16 to 0.23 of the 29.8 mV step that the
   thresholds show at 2.42 GHz), with single comparators 10 to 14 mV off
   (comparator 13 in sample 1, comparators 5, 10 and 14 in sample 2,
   comparator 6 in sample 4). The instants
   move by 1.3 to 2.7 ps together and spread by about 1 ps, which makes the
   threshold errors cost somewhat more than alone. At slow the static sigma
   is 0.12 to 0.20 LSB a threshold, and the effective spread at 2.42 GHz of
   0.16 to 0.23 LSB, with the instants, costs 0.12 to 0.18 bit on 128
   phases.

   The front end's bandwidth stretches the preamplifier thresholds at
   2.42 GHz by 1.118 over the static ones (comparators 2 to 14 within 2 mV of
   that line in the nominal run), so the sine spans 6.4 LSB peak in codes and
   comparators 1 and 15 are never reached. That stretch is the same in every
   draw, so it lowers the nominal figure and not the draws against it.

   The bench's own figure scatters more than the converter does. Its 128
   samples visit 64 phases, and a common delay of less than one phase step
   (6.45 ps) moves the model ENOB of the nominal run between 3.647 and 3.727,
   and of the draws over ranges up to 0.24 bit wide (sample 4 from 3.430 to
   3.672).

   In the nominal run, comparators 2, 6, 10 and 14 need their thresholds 7
   to 9 mV farther out than their preamplifier crossings, or their instants
   about 3 ps off, to give their latched decisions. The record can't tell which, and the sampler's kickback on the
   preamplifier outputs is one candidate that was not measured.

Fix
   Not fixed. The spread of the thresholds is the comparators' mismatch. The
   conversion_enob row is judged without mismatch, and under mismatch one
   draw of three falls below 3.5 bit. A record at 61/128 fs would read the
   converter with less scatter, but the bench's stimulus was not changed.

   The nominal run and samples 1 and 2 took 13.5 minutes each with three at
   once, sample 4 took 18.6 minutes (14 CPU minutes), and sample 3 stopped
   3 s into its start. The report on all five takes about 3 s. Writing
   comparators.txt adds 13.5 MB to each conversion run folder. A second
   ``make conversion-mismatch SIM_JOBS="-j 3"`` gave every figure above
   again, sample 4 in 13.8 minutes, and exited non-zero because sample 3 did
   not start.

   With the LV unit of 20 um by 1.25 um (see Saturation voltage read from the
   output slope), ``make conversion-mismatch SIM_JOBS="-j 3"`` on revision
   a8e4602 started and converted all five runs (77 CPU minutes, 33 minutes of
   wall time). The layout changed with the tails, and Magic lists the
   extracted devices in another order, so each sample draws its numbers for
   other devices than before. The samples below are therefore new draws and
   not the same draws after the change.

   .. list-table::
      :header-rows: 1

      * - run at slow
        - code error
        - ENOB
        - ENOB on 128 phases
        - effective thresholds against nominal, mean and rms
        - instants against nominal, mean and rms
      * - nominal
        - 1 LSB
        - 3.687
        - 3.635
        -
        -
      * - sample 1
        - 1 LSB
        - 3.405
        - 3.424
        - -0.18 and 4.44 mV
        - -0.05 and 0.85 ps
      * - sample 2
        - 1 LSB
        - 3.520
        - 3.492
        - -13.65 and 14.47 mV
        - -0.86 and 1.37 ps
      * - sample 3
        - 1 LSB
        - 3.478
        - 3.623
        - -7.90 and 8.64 mV
        - +0.62 and 0.96 ps
      * - sample 4
        - 1 LSB
        - 3.519
        - 3.545
        - +4.67 and 6.71 mV
        - +0.13 and 0.88 ps

   Two draws of four fall below 3.5 bit. About their mean, the effective
   thresholds spread by 3.5 to 4.8 mV rms, against 4.7 to 7.0 mV in the draws
   before. Sample 1, the lowest, has no common shift, so its loss is the
   spread. Sample 2 carries a common shift of -13.65 mV, and the nominal
   thresholds moved by that shift alone model 3.501 bit against 3.687, so a
   common offset of half an LSB is not free on this record.

   The levers on the front end's response at 2.42 GHz (Response at 2.42 GHz
   at slow) did not raise the lowest corner's nominal ENOB either.

   With the input followers as twelve instances a side (see Common input
   offset from the input follower), ``make conversion-mismatch SIM_JOBS="-j
   3"`` on revision 37c413a started and converted all five runs:

   .. list-table::
      :header-rows: 1

      * - run at slow
        - code error
        - ENOB
        - ENOB on 128 phases
        - effective thresholds against nominal, mean and rms
        - instants against nominal, mean and rms
      * - nominal
        - 0 LSB
        - 3.885
        - 3.813
        -
        -
      * - sample 1
        - 1 LSB
        - 3.572
        - 3.476
        - -3.50 and 6.34 mV
        - +0.45 and 1.25 ps
      * - sample 2
        - 1 LSB
        - 3.575
        - 3.731
        - -4.40 and 6.13 mV
        - +0.15 and 0.83 ps
      * - sample 3
        - 1 LSB
        - 3.694
        - 3.750
        - -0.76 and 3.51 mV
        - +0.28 and 0.63 ps
      * - sample 4
        - 1 LSB
        - 3.695
        - 3.613
        - +5.32 and 6.28 mV
        - -2.12 and 2.18 ps

   Every draw now holds 3.5 bit on the bench's record, the lowest at
   3.572. The followers raised the bandwidth at slow to 5.36 GHz and with it
   the sine's amplitude at the comparators, which lifts the nominal run and
   the draws alike. The 128-phase figure of sample 1 stays at 3.476, so the
   comparators' own spread is not smaller, and the margin rests partly on
   where this record's samples fall.

Start of the thresholds bench under mismatch at slow
----------------------------------------------------

What failed
   In the CI run of revision 323b364 (``JOBS=2 bash .ci/run`` on a clean
   clone), two of the ten mismatch draws of the thresholds bench at slow
   (samples 4 and 10 of the default seed) found no operating point, so the
   locked row threshold_inl_mismatch_slow had no value for them and
   ``signoff run`` failed. The eight draws that ran gave 0.248 LSB at most
   (sample 8) and an offset sigma of 2.49 mV. Before the LV unit change and
   the twelve-instance followers, all ten draws of that row started (CI run
   of f355753). Those draws fell on other devices, because the layout change
   reorders the extracted devices.

Cause
   As in Start of the whole converter under mismatch: Newton iteration from
   the nodesets fails, dynamic gmin stepping meets a NaN from the HBT
   temperature limiter, true gmin and source stepping fail, and the
   transient fallback, which starts from that failed state, stops with
   "timestep too small" (sample 4's log names a base node of an input
   follower, xfe.x1485, and a preamplifier cascode). Why these two draws
   meet it was not found.

Fix
   None yet. Two starts were tried in copies, each with ``signoff sim
   signoff/malva.toml thresholds --corner slow --samples 10 -j 4``:

   - ``optran 1 0 1`` (no gmin stepping): no run of the eleven started.
   - ``optran 0 0 0`` (a 200 ns transient from rest alone): the nominal run
     and all ten draws started, and the worst INL was 0.391 LSB (sample 10,
     one of the two that had not started). Each run took 65 to 81 s with
     eight runs side by side, against 43 s a run in CI, so the 44 thresholds
     runs of CI would cost about 22 CPU minutes more.

   A start that falls back to the transient from rest only when the
   operating point fails was not built. The row stands in the pending list
   with its eight measured draws.

Bench starts at the crossed corners
-----------------------------------

What failed
   The bandwidth bench found no operating point at ff, 2.375 V and 85 C with
   every corner model at bcs (``signoff sim corners/crossed.toml bandwidth
   --corner fast_hot_low``), on the schematic front end with SPARSE (18 min of
   CPU before it gave up) and with KLU, and on the first drawn front end also
   at HBT bcs with MOS ss, 2.625 V and 85 C. Gmin and source stepping failed
   after a NaN from the HBT temperature limiter, and the transient fallback
   stopped with "timestep too small". With the 4 mA vbn line and the 80 ns
   start, the tree and open-pin benches did not start at the three crossings
   at 0 C with 2.625 V or with the slow HBT, in the same way.

Cause
   The same start hazard as in the whole converter under mismatch, a NaN in
   the first iteration of a self-heating HBT at zero current, which the
   corner decides. Not found in more detail.

Fix
   The 4 mA line and the short start were not adopted. On the revision of
   the CI run in the user guide (``make crossed``), every bench started at
   all six crossings and held every row's limit. The design review gives the
   figures.

   With the LV unit of 20 um by 1.25 um and the twelve-instance followers,
   ``make crossed JOBS=4`` on revision 37c413a (53 CPU minutes, 15 minutes of
   wall time) failed in two benches:

   - The tree bench did not start at R and C bcs, ss, HBT wcs, 2.375 V and
     85 C. Newton iteration, gmin and source stepping met a NaN from the HBT
     temperature limiter, and the transient fallback, which starts from that
     failed state, stopped with "timestep too small". A 200 ns transient from
     rest alone (``optran 0 0 0 50p 200n 0``, as in the open-pin bench)
     started there and gave 0 words wrong, but it did not start at ff, bcs,
     2.375 V, 85 C nor at ss, wcs, 2.625 V, 0 C, where the operating point
     does. The tree bench keeps the operating-point start, and the crossing
     stands in the pending list (crossed_tree_start).
   - The open-pin bench aborted at R and C wcs, ff, HBT bcs, 2.625 V, 0 C,
     0.9 ns into its transient, with "timestep too small" in the clock output
     driver's HBT (xdut.xoc.xqn).

Response at 2.42 GHz at slow
----------------------------

What failed
   At slow the front end passes only 0.86 of the input amplitude at 2.42 GHz,
   so the conversion bench's sine spans about 6.4 LSB peak and comparators 1
   and 15 are never reached (see ENOB under mismatch at slow). Its ENOB is
   3.652 bit nominal and 3.469 bit in sample 1 of the default seed, against
   the 3.5 bit of conversion_enob.

Cause
   A copy of the bandwidth bench that also prints the response at 2.42 GHz
   (``signoff sim`` of a scratch configuration naming the extracted front end,
   ``--corner slow``, 93 s of CPU) splits the 1.28 dB loss into 0.46 dB on
   the input lines and 0.84 dB at the preamplifier output. The input pairs'
   collector current follows the input lines with no further loss. The output
   loss fits one pole at 5.3 GHz, 133 ohm into about 230 fF.

   The bench's figure does not rise steadily with the amplitude. The ideal
   4-bit quantizer on the bench's record (128 samples at 31/64 fs, mean of 64
   phases) gives:

   ================ ========
   amplitude, LSB   ENOB
   ================ ========
   6.4              3.672
   6.6 and 6.8      3.882
   7.0              3.760
   7.2              3.748
   7.4              4.037
   ================ ========

   A flat response at 2.42 GHz is therefore worth nothing by itself on this
   record, and the amplitude that the thresholds see, together with their
   spacing, sets the figure.

   Emitter peaking (a capacitor across each input pair's degeneration
   resistor) restores the amplitude but bends the thresholds. At 90% of full
   scale the degeneration resistor already carries about 0.8 mA of the input
   pair's 0.9 mA split tails (an estimate from the AC emitter swing), and the
   capacitor's current at 2.42 GHz comes on top of it. Near the sine's peaks
   one side of the pair then likely runs out of current, and the output pole
   carries that into the next crossings. The outer thresholds spread out while
   the inner ones close up. With the tails 20% higher the same kind of
   capacitor bent the thresholds about half as much.

Fix
   Not fixed. No lever tried raised the lowest nominal ENOB over slow, tt and
   fast above the 3.652 bit that slow now gives. The capacitors that raise
   slow lower tt, and the one tried with wider tails lowered slow.

   Each lever was tried on a copy of the extracted front end of revision
   f4b7a66, with the previous LV unit (the netlist of ``make layout``) with the matching change in a copy of the schematic,
   through a scratch configuration that names both, as in Input bandwidth on
   the extracted front end. The response at 2.42 GHz is taken against
   100 MHz at the mid-scale preamplifier output, at slow unless named, with
   the AC analysis of the bandwidth bench (70 to 93 s of CPU a run):

   .. list-table::
      :header-rows: 1

      * - lever
        - f3db at slow
        - response at 2.42 GHz
        - largest peak
      * - none (drawn front end)
        - 4.14 GHz
        - -1.28 dB (input lines -0.46 dB)
        - none
      * - follower pull-downs 60 to 90 units a side (9 mA)
        - 4.31 GHz
        - -1.21 dB
        - none
      * - preamplifier loads 133 to 110 ohm (l 5.1 to 4.2 um)
        - 4.51 GHz
        - -1.11 dB, 1.6 dB less gain
        - none
      * - the same, tails 20% wider (w 90 to 108 um)
        - 4.67 GHz
        - -1.05 dB
        - none
      * - 100 fF across each xrei
        - 6.01 GHz
        - -0.75 dB
        - none
      * - 150 fF across each xrei
        - 7.31 GHz
        - -0.37 dB
        - none
      * - 200 fF across each xrei
        - 8.18 GHz
        - +0.05 dB (tt +0.22, fast +0.32)
        - 0.05 dB (tt 0.32, fast 0.77)

   The follower and load levers move the response by a quarter of a dB at
   most, which the bench's own scatter hides, so only the capacitors went on
   to the conversion bench. Each run below is ``signoff sim`` of the scratch
   configuration with the conversion bench at the corner named, seed 1, with
   ``--samples 2 -j 3`` where draws are given. The capacitors are ideal
   elements, which draw no mismatch, so that the other devices keep the draws
   of the default seed (a kit MIM draws a number of its own). A cap_cmim of 7.7 by 7.7 um (90 fF, 99 fF at the slow
   corner's capacitance) gave the 100 fF figures at slow exactly. The
   baseline tt and fast runs were repeated here and gave the figures of the
   user guide. The drawn front end's slow figures are those of ENOB under
   mismatch at slow.

   .. list-table::
      :header-rows: 1

      * - front end
        - slow
        - slow, samples 1 and 2
        - tt
        - fast
      * - drawn
        - 3.652
        - 3.469 and 3.578
        - 3.826
        - 3.656
      * - 60 fF
        - 3.793
        - 3.617 and 3.602
        - 3.635
        - not run
      * - 100 fF
        - 3.885, code error 0
        - 3.643 and 3.620
        - 3.534
        - 3.752
      * - 200 fF
        - 3.540
        - 3.463 and 3.554
        - not run
        - not run
      * - 150 fF, tails 20% wider
        - 3.423
        - not run
        - 3.776
        - not run

   Every run kept a code error of 1 LSB or less, no overrange error, and the
   power, vce and lv_vds of the baseline (510.5 mW at tt, 553.3 mW at fast,
   vce at most 1.353 V in the draws, lv_vds at most 0.91 V). The tails 20%
   wider took 542 mW at tt. A conversion run took 730 to 1,010 s of CPU, the
   three runs of ``--samples 2`` 2,670 to 2,786 s together.

   The comparator report (``python3 benches/comparator_report.py`` on each
   run folder) fits a straight line to the effective thresholds 2 to 14 of
   the nominal runs. Its step gives the sine's amplitude in steps, and its
   largest distance from the line gives the bend:

   .. list-table::
      :header-rows: 1

      * - front end, corner
        - step
        - amplitude
        - largest bend
        - ENOB on 128 phases (61/128 fs)
      * - drawn, tt
        - 27.28 mV
        - 6.98 steps
        - 0.10 step
        - 3.779
      * - drawn, fast
        - 25.55 mV
        - 7.16 steps
        - 0.10 step
        - 3.676
      * - 60 fF, slow
        - 29.58 mV
        - 6.67 steps
        - 0.19 step
        - 3.675
      * - 60 fF, tt
        - 26.81 mV
        - 7.10 steps
        - 0.23 step
        - 3.651
      * - 100 fF, slow
        - 28.92 mV
        - 6.82 steps
        - 0.19 step
        - 3.755
      * - 100 fF, tt
        - 26.05 mV
        - 7.31 steps
        - 0.24 step
        - 3.491
      * - 100 fF, fast
        - 24.10 mV
        - 7.60 steps
        - 0.12 step
        - 3.801
      * - 200 fF, slow
        - 25.21 mV
        - 7.83 steps
        - 0.24 step
        - 3.480
      * - 150 fF, tails 20% wider, slow
        - 25.93 mV
        - 7.61 steps
        - 0.13 step
        - 3.526
      * - 150 fF, tails 20% wider, tt
        - 24.34 mV
        - 7.82 steps
        - 0.12 step
        - 3.917

   The drawn front end's step at slow is 29.8 mV (6.6 steps), from the
   earlier runs in ENOB under mismatch at slow, and was not measured again
   here. The 100 fF capacitor puts the slow corner at 6.8 steps, the
   quantizer's best amplitude on this record, and tt at 7.3 steps with twice
   the bend, which is why slow gains 0.23 bit and tt loses 0.29 bit. Wider
   tails halve the bend. A smaller capacitor with wider tails, which keeps
   slow near 6.7 steps and the bend near 0.1 step, was not tried.

   If a capacitor is drawn, it goes between the emitter nodes eip and ein of
   each of the fifteen preamplifiers (``xcpk eip ein cap_cmim w=7.7u l=7.7u``
   beside xrei for 100 fF at slow), and never across the reference pair's
   xrer. Split in two halves with their plates crossed, it keeps the bottom
   plate's own capacitance equal on both emitters.
