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
   the latch, XOR, sampler and preamplifier tails. Meeting it needs a unit of
   16 um by 1.5 um (same gate area, knee 0.185 V) or 20 um by 2.5 um in the
   bias diode and in every tail, with the saturation voltage taken at the knee
   of the output curve.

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
