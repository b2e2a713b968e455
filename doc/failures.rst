Design failures
===============

MALVA was brought up bench by bench on the schematic and then on the drawn
front end. The notes below record what failed on the way, in the order in
which it was met: what failed, its cause, its fix and the run that showed it.
A run names its command and, where one was recorded, its revision. A run "in
a copy" was made on a scratch copy of the project with the change named, so
you can repeat it only by making that change again. CPU times were taken on
a shared machine and compare only within one note.

Operating point of the whole front end
--------------------------------------

Failed
   The DC operating point of the front end with its comparators, clock and
   bias cell did not converge. Gmin, true gmin and source stepping failed, and
   ngspice's default transient operating point ran for minutes. Each block
   alone converged.
Cause
   The self-heating HBTs start from zero current, where the model reports a
   NaN temperature, and the preamplifier cascodes start saturated, so their
   base currents pull the 280 ohm vcas divider down. With nodesets on the
   cascode emitters and preamplifier outputs the circuit converged.
Fix
   The benches carry nodesets on the bias lines, the preamplifier outputs and
   cascode emitters, the clock lines and every latch output (benches/stress.py
   writes them for the whole converter). They first started by a 200 ns
   transient from rest, which is now the last resort behind the DC operating
   point (see Operating point in place of the transient start). Its steps are
   100 ps, because 1 ns steps stalled in five of ten mismatch samples of the
   thresholds bench at tt (``signoff sim ... --samples 10``). The open-pin
   bench, whose latches all sit balanced, still starts this way, with 50 ps
   steps.

Slow start of the bias gate lines
---------------------------------

Failed
   In the thresholds bench at tt the comparators did not follow the input
   (sampler 8 moved 2 mV for a 230 mV input). After transient starts of 3 ns
   and 20 ns vbn sat at 0.16 V and vbnh at 0.41 V, and after 2 us at only
   0.49 V and 0.86 V. The run was ``signoff sim`` of the thresholds bench,
   then its deck by hand.
Cause
   About 160 pF of tail gates on vbn and 20 pF on vbnh (estimated from the
   gate areas) were charged from the 100 uA pin current through a diode of
   about 0.5 mS. A chip would start as slowly and its gate lines would be soft
   against clock kickback.
Fix
   The pin current sets a reference diode whose copy is mirrored ten times up,
   so the vbn and vbnh diodes each carry 1 mA. The unit current and every
   mirror ratio stay, and the bias cell draws 2 mA more.

Threshold sweep by DC analysis
------------------------------

A DC sweep of the input fell back to a transient operating point at every
step, because the held slave latches make the circuit bistable, and took
minutes a point. The thresholds bench ramps the input instead (+-220 mV in
40 ns) and interpolates each sampler's zero crossing. The comparator delay of
about 30 ps shifts every threshold by the same 0.3 mV, which the least-squares
line absorbs.

LV tail saturation voltage
--------------------------

Failed
   ``make sizing`` gave the first LV unit (sg13_lv_nmos, W = 10 um,
   L = 2.5 um, 100 uA) a saturation voltage of 0.336 V, against the 0.15 V
   assumed for the tails, whose drains were expected near 0.3 V.
Cause
   The rule took the drain voltage at which Id reaches 95% of Id at 0.6 V,
   which takes in the output slope as well as the knee. Because every LV tail
   shares vbn, a tail runs at the unit's current density whatever its width.
Fix
   None in the circuit at first. The thresholds bench prints the lowest
   preamplifier tail drain and its margin over the sized voltage (row
   preamp_tail_margin). At slow_cold the drain was 0.444 V at mid-scale and
   0.400 V over the ramp, a margin of 0.108 V (``signoff sim
   signoff/malva.toml thresholds --corner slow_cold``). A unit with a lower
   saturation voltage raises gm/Id of a 225 um2 tail, and with it the
   tail-ratio term of the offset from 0.26 to at most 0.41 mV, still within
   the budget's 0.9 mV. The next two notes end this history.

LV unit candidates against the saturation rule
----------------------------------------------

Under the 95% rule no unit passed. sizing/lv_units.py swept units of 24 to 800
um2 at 100 uA and 50 uA (``make sizing``). The three shorter units of about 25
um2 read 0.398 to 0.462 V, the longest channel that the model covers (10 um,
800 um2) 0.273 V, and a cascoded tail (40 by 2.5 um under 40 by 0.5 um, its
gate 0.2 V above vbn) 0.198 V, at four times the gate area and with a second
gate line. Nothing was adopted, because the rule itself was at fault.

Saturation voltage read from the output slope
---------------------------------------------

Failed
   No plain unit came within 70 mV of the 0.20 V rule (0.15 V plus 0.05 V of
   margin), and a unit in weak inversion, whose knee lies near 0.1 V, read
   0.394 V.
Cause
   The 95% point of Id at 0.6 V moves with the output slope as much as with
   the knee.
Fix
   sizing/sweep.py takes the saturation voltage at the knee, as the drain
   voltage at which Id reaches 95% of a line fitted over the top quarter of
   the output sweep. Every LV tail and the bias diode use the unit of 20 um
   by 1.25 um (ng = 2, the same 25 um2), so vbn sits at 0.40 V instead of
   0.59 V, and ``make sizing`` passes. The knees from sizing/lv_units.py:

   ============== ======= ============= ======== =====================
   unit W / L, um knee    knee, ss 0 C  gds / Id sigma(dI/I), nine
   ============== ======= ============= ======== =====================
   10 / 2.5       0.261 V 0.243 V       0.14 /V  0.16%
   16 / 1.5       0.182 V 0.171 V       0.22 /V  0.24%
   20 / 1.25      0.162 V 0.152 V       0.27 /V  0.27%
   25 / 1         0.145 V 0.137 V       0.34 /V  0.31%
   ============== ======= ============= ======== =====================

   The shorter channel has twice the output slope, so a tail runs above 100 uA
   a unit by its drain's height over the diode (106.2 uA at a 0.6 V drain and
   113.7 uA at 0.9 V under the ten-unit diode, a DC sweep at tt outside the
   benches). An eleven-unit diode centres the currents but cost INL at
   slow_cold and ENOB at slow, so the ten-unit diode stays. Each figure is one
   ``signoff sim signoff/malva.toml BENCH --corner C --samples 0 -j 1`` on the
   drawn front end. The old unit's conversion at tt ran in a worktree of
   revision f4b7a66, its other figures are from the CI run of f355753.

   ======================= ============= ========== ============
   figure                  10 / 2.5 unit ten units  eleven units
   ======================= ============= ========== ============
   power at tt             510.5 mW      531.7 mW   504.4 mW
   ENOB at tt              3.826         3.723      3.744
   ENOB at slow            3.652         3.687      3.635
   INL at slow_cold        0.057 LSB     0.083 LSB  0.113 LSB
   tail margin, slow_cold  0.108 V       0.281 V    0.283 V
   ======================= ============= ========== ============

   The cause of the INL rise at slow_cold was not isolated.

Static-clock benches stalled on held latches
--------------------------------------------

Failed
   The ripple bench stopped with "timestep too small" 0.43 ns into the run,
   first in the divider and then in a clock follower, whatever the options.
Cause
   With the clock held, the slave latches and the divider hold. A start from
   rest leaves them balanced, and they resolve together.
Fix
   The divider is a block of its own (div2), which the static-clock benches
   leave out, and those benches drive the slave latches with the inverted
   clock branch, so that they are transparent while the samplers track.

AC analysis on a transient operating point
------------------------------------------

The bandwidth bench read -37 dB at low frequency where the DC transfer gives
-3 dB, because ngspice linearizes the matrix of a transient operating point
wrongly. The bench starts with Newton iteration and gmin stepping from its
nodesets (``optran 1 1 1``), with the transient from rest as a last resort.

Input bandwidth at the slow corner
----------------------------------

Failed
   The -3 dB bandwidth from the 50 ohm source to the mid-scale preamplifier
   output was 2.56 GHz at slow, against 4 GHz (``signoff sim
   signoff/malva.toml bandwidth --corner slow``, schematic).
Cause
   The preamplifier output carries the sampler's track pair, whose
   collector-base capacitance the track gain multiplies, and the cascode's
   collector. With 300 ohm loads the pole fell near 3 GHz.
Fix
   The preamplifier runs at 3.6 mA with 133 ohm loads, 147 ohm of
   degeneration, one-emitter cascodes and split tails of nine units, so the
   gain stays and the output pole more than doubles (3.98 GHz). The input
   follower runs at 6 mA a side, which gave 4.56 GHz on the schematic with
   the same command.

Transition word after the overrange step
----------------------------------------

The first conversion run read 2 instead of 0000 in the first word after the
overrange step, so latency_cycles read 4 and overrange_errors 1. The 600 mV
step came 90 ps before a sampling edge and had not settled. It now comes just
after an edge, 180 ps before the next.

Preamplifier loads drawn upside down
------------------------------------

LVS of the drawn preamplifier alone (a scratch configuration, ``signoff run
... --only lvs``) found outp, outn and vcc shorted. The script put a
resistor's first node, vcc for the loads, on its lower pin, where the output
wire also landed. It now puts the supply end on the upper pin under the rail.

Tail wires that stopped short
-----------------------------

The next LVS found the tail gates off vbn and the tail drains off the emitter
nets. The wires from the net strip ended at the first source stripe, short of
the gate and drain bars, which start further in. Each wire now ends inside its
bar.

Input buffer over the first preamplifier
----------------------------------------

Failed
   LVS of the front end (``signoff run signoff/frontend.toml --only lvs``)
   found vbn and vss shorted through the substrate.
Cause
   The script placed the row from an estimated buffer width of 4.1 um a
   pull-down unit, but a unit takes 3.6 um plus 1 um of space, so the
   pull-down rows reached 4 um into the first preamplifier. The buffer's net
   strip was not drawn either.
Fix
   The row starts after the buffer's drawn bounding box, and the buffer draws
   its strip. A KLayout net check of every top-level label found no further
   short, and LVS matched.

Input bandwidth on the extracted front end
------------------------------------------

Failed
   With the first drawn front end the bandwidth at slow fell to 2.79 GHz,
   against 4.56 GHz on the schematic (``signoff sim signoff/malva.toml
   bandwidth --corner slow``).
Cause
   Each input line carried 2.1 pF of wiring, where the schematic assumed
   0.12 pF. The base tracks ran on Metal3 0.3 um from collector and reference
   tracks, and bufp and bufn ran side by side for 1.2 mm. On netlists edited
   from the same extraction, the wiring of bufp and bufn alone gave 2.77 GHz
   and all wiring but theirs 6.73 GHz.
Fix
   The layout was changed in steps, each extracted and run with the same
   command:

   ========================================================= =========== =========
   layout                                                    bufp wiring f3db slow
   ========================================================= =========== =========
   first cut                                                 2.12 pF     2.79 GHz
   input lines apart on the bus and in the net strips        2.19 pF     2.84 GHz
   base lines on Metal5, three tracks apart                  1.17 pF     3.76 GHz
   mirrored rows share one base channel, fixed track slots   0.86 pF     3.96 GHz
   free strip slots and double bus pitch beside the inputs   0.79 pF     4.11 GHz
   narrow input lines, pull-down drains on Metal3            0.77 pF     4.14 GHz
   ========================================================= =========== =========

Bench runs on the extracted front end
-------------------------------------

Failed
   The benches ran slowly on the extracted front end. The thresholds bench at
   tt took 337 CPU s (``signoff sim signoff/malva.toml thresholds --corner tt
   --samples 0 -j 1``).
Cause
   Magic extracts every MOS finger as a device of its own, 2,423 devices in
   all.
Fix
   layout/merge_fingers.py writes equal fingers as one device with m copies,
   which the model simulates exactly as parallel devices. The bandwidth at
   slow read 4.142 GHz in 75 CPU s, where Magic's netlist took 152 s of wall
   time for 4.136 GHz. A first merge into one device of ng fingers read 25%
   more drain capacitance (21.3 fF against 16.9 fF for six sg13_hv_nmos
   fingers at 1.5 V), because the model derives its gate-edge perimeters from
   ng, and gave 3.939 GHz. The bandwidth bench did not converge on the m-copy
   netlist while every node carried a 1 Gohm shunt, and the benches no longer
   use shunts.

Common input offset from the input follower
-------------------------------------------

Failed
   In 30 mismatch samples of the thresholds bench at tt (``signoff sim
   signoff/malva.toml thresholds --corner tt --samples 30``, CI) the fifteen
   thresholds moved together with a sigma of 8.6 mV (0.34 LSB).
Cause
   Mismatch drawn in one block at a time (copies with ``mm_ok=0`` on every
   other device, five samples each) put a sigma of 7.1 mV in the input
   followers, 0.46 mV in the rest of inbuf and 0.41 mV elsewhere. Each
   follower was one Nx = 6 instance, and the kit draws one emitter-area spread
   for each instance, which moved it by 5 to 6 mV.
Fix
   Each follower side was split into six Nx = 1 instances (sigma 3.21 mV at
   tt in 30 samples), and the row threshold_offset holds the mean and three
   sigma within 12.5 mV. With the 20 um by 1.25 um unit, ``make mismatch`` on
   revision a8e4602 put the mean less three sigma at slow_cold at -13.06 mV,
   while mismatch in the LV NMOS alone gave a sigma of only 0.12 mV. Each side
   is now twelve instances at 0.5 mA. Each figure is ``signoff sim
   signoff/malva.toml BENCH --corner C``, the mismatch with ``--samples 10``:

   =================================== ================== ====================
   figure                              six, a8e4602       twelve, 37c413a
   =================================== ================== ====================
   offset sigma, slow_cold, 10 draws   4.09 mV            2.32 mV
   offset mean and 3 sigma, slow_cold  -13.06 to 11.45 mV -6.01 to 7.90 mV
   INL at slow_cold                    0.083 LSB          0.066 LSB
   input bandwidth at slow             4.37 GHz           5.36 GHz
   conversion ENOB at tt and slow      3.723 and 3.687    3.678 and 3.885
   =================================== ================== ====================

   How the smaller instances raise the bandwidth was not analysed.

Ripple at the outer thresholds
------------------------------

Failed
   The ripple bench held the input at mid-scale only, where the nominal
   circuit is symmetric (6.6e-6 LSB at tt). A second transient that holds the
   input at thresholds 1 and 15 with a servo stopped with "timestep too small"
   on its last step, ending at 28 ns and at 28.1 ns (a copy with KLU, tt).
Cause
   Not found.
Fix
   The second transient ends at 28.0123 ns, where it finishes, and each outer
   output is measured against the line between the ends of its ripple period,
   because sampler 15 still drifts by 1.2 mV. At tt the shifts were
   2.6e-4 LSB at threshold 1 and 1.6e-3 LSB at threshold 15 (``signoff sim
   signoff/malva.toml ripple --corner tt``).

Unsettled bias line at the end of the start
-------------------------------------------

Failed
   The 200 ns transient start left vbn 0.9 mV low at tt, so every tail ran
   about 1% short. The gain to sampler 8 read 6.946 instead of 6.983
   (``signoff sim signoff/malva.toml ripple --corner tt``) and the conversion
   bench 504.25 mW.
Cause
   vbn settles with about 30 ns at 1 mA against a few hundred pF of tail
   gates, read from a 300 ns transient of the thresholds bench.
Fix
   A 4 mA vbn line (about 8 ns) settled, but the conversion bench then did not
   start at slow_cold, because the line overshot to 0.91 V and overdrove every
   tail. The bias cell keeps its 1 mA line. The DC operating point now puts
   every line at its level (see Operating point in place of the transient
   start).

Bench run time
--------------

Failed
   One CI run of every configuration took 345 CPU minutes, against the 120
   that a two-core CI machine allows. A conversion run took about 40 minutes.
Cause
   ngspice solved with SPARSE, every bench spent 200 ns settling vbn in its
   start, the thresholds and ripple sweeps stepped at 50 ps and 20 ps, and the
   conversion at 2 ps.
Fix
   The benches solve with KLU and step at up to 200 ps in the thresholds
   bench, 100 ps in the ripple bench and 5 ps in the conversion. Each lever was
   tried at one corner first, with ``signoff sim signoff/malva.toml BENCH
   --corner C --samples 0 -j 1``:

   ============== ============ =========== ================================
   bench, corner  CPU s before CPU s after figures after against before
   ============== ============ =========== ================================
   thresholds, tt 101.6        53.9        every threshold within 0.001 mV
   conversion, tt 1478.9       709.7       the same 128 codes, ENOB 3.802
   tree, tt       233.5        193.3       the same figures
   ============== ============ =========== ================================

   The bandwidth, ripple and open-pin benches took KLU from trials that also
   carried a 4 mA vbn line and an 80 ns start, which were not adopted (see
   above). Node shunts of 1 Gohm were not adopted either, because they lowered
   the tree bench's highest collector-emitter voltage from 1.2212 to 1.2078 V.
   A collector node of an off transistor carries no current, and the shunt,
   not junction leakage, then sets its level. A whole converter under mismatch
   costs about 13 CPU minutes a draw (the five runs of ``make
   conversion-mismatch`` took 4,042 s), so those draws stay outside CI.

Operating point in place of the transient start
-----------------------------------------------

Failed
   After KLU one CI run still took 172.6 CPU minutes (``JOBS=2 bash .ci/run``
   on a clean clone of 274200b). The 200 ns start was about 60% of each of
   the 44 thresholds runs and ran twice in each ripple run.
Cause
   The start waits for the 1 mA diode to charge about 140 pF of tail gates. A
   shorter start moved the thresholds at tt by 0.18 mV (120 ns), 0.74 mV
   (80 ns), 2.8 mV (50 ns) and 13.4 mV (30 ns), all together.
Fix
   Every bench but the open-pin one starts from a DC operating point (``optran
   1 1 1``, Newton iteration followed by gmin and source stepping from
   nodesets), with the 200 ns transient as the last resort. The tree bench got
   a nodeset for each latch, the ripple servo is held at zero by ``.ic
   v(hold)=0``, the thresholds sweep steps at 500 ps and the second ripple
   transient at 50 ps. The trials, each at one corner with ``signoff sim``,
   showed the following:

   - At tt and slow_cold every threshold stayed within 0.01 and 0.06 mV of the
     transient start, and 500 ps sweep steps within 0.028 mV of 200 ps.
   - The conversion at tt gave the same 128 codes, ENOB 3.826 and 510.47 mW
     against 503.99 mW, because the old start left the tails short.
   - The conversion started at every corner and in eight draws at slow, four
     of them with ``--seed 7``.
   - The ripple bench with 50 ps steps gave 6.6e-4 and 1.32e-3 LSB at
     thresholds 1 and 15, against 7.2e-4 and 1.36e-3 LSB with 20 ps.
   - The open-pin bench at fast failed its stepping and the transient aborted
     at 1.48 ns, so that bench keeps its transient start.

   A 4 mA line through 150 ohm did not start the conversion at slow and
   slow_cold, ``method=trap`` and ``trtol=14`` changed the codes, and supplies
   ramped in the start met the NaN. With these starts the CI run of f355753
   took 105.1 CPU minutes.

Start of the whole converter under mismatch
-------------------------------------------

Failed
   Under mismatch at slow the conversion bench did not start in three of four
   draws (``signoff sim signoff/malva.toml conversion --corner slow --samples
   2``, and the same with ``--seed 7``). The logs show a NaN from the HBT
   temperature limiter, a singular matrix, then "timestep too small".
Cause
   Not found for certain. Every failed start printed the NaN. Each latch on
   the holding phase starts balanced and resolves when the draw decides, and
   later failures named the clock output driver, at the end of the divider's
   path.
Fix
   The DC operating point (see Operating point in place of the transient
   start) started the nominal run at every corner and all eight draws at slow.
   Of the transient starts tried with the 4 mA line, only 50 ps steps with
   1 Gohm shunts started every run, and the shunts ease the stress readings.
   Note that the 128 coherent samples visit only 64 phases, so even an ideal
   quantizer gives 3.83 bit at a whole-LSB offset of the sine and 3.61 bit at
   half an LSB.

ENOB under mismatch at slow
---------------------------

Failed
   ``make conversion-mismatch`` (``SIM_JOBS="-j 3"``, seed 1) read 3.427,
   3.563 and 3.496 bit at slow against 3.662 nominal, and sample 3 did not
   start. With the operating-point start, the same command on revision
   f355753 read 3.469, 3.578, 3.611 and 3.527 bit against 3.652, so sample 1
   still missed the 3.5 bit of conversion_enob.
Cause
   The spread of the comparators' thresholds. benches/comparator_report.py
   fits each preamplifier's zero crossings against the pin sine, then shifts
   each threshold to explain its own latched decisions. In the first run the
   effective thresholds spread by 4.7 to 7.0 mV rms (0.16 to 0.23 of the
   29.8 mV step at 2.42 GHz), single comparators by 10 to 14 mV. Modelled on
   128 phases, the draws' thresholds and instants give 3.512, 3.536 and 3.474
   bit against 3.654 nominal (samples 1, 2 and 4), the thresholds alone 3.561
   to 3.610, the instants alone 3.603 to 3.669 and the common shift alone
   3.654 to 3.664. The bench's 64 phases scatter its own figure, and a common
   delay under 6.45 ps moves the nominal ENOB between 3.647 and 3.727.
Fix
   None in the comparators. After the LV unit change (revision a8e4602) the
   draws read 3.405 to 3.520 bit. The twelve-instance input followers raised
   the bandwidth at slow and with it the sine's amplitude at the comparators.
   ``make conversion-mismatch SIM_JOBS="-j 3"`` on revision 37c413a then read
   3.885 bit nominal and 3.572, 3.575, 3.694 and 3.695 bit in the draws. On 128
   phases sample 1 reads 3.476, so the comparators' spread is no smaller and
   the margin rests partly on where the record's samples fall. Run
   benches/comparator_report.py on a run folder to see each comparator's
   threshold and sampling instant.

Start of the thresholds bench under mismatch at slow
----------------------------------------------------

Failed
   In the CI run of revision 323b364 two of the ten draws of the thresholds
   bench at slow (samples 4 and 10) found no operating point, so
   threshold_inl_mismatch_slow has no value for them. The eight others gave
   0.248 LSB at most.
Cause
   As in the whole converter under mismatch, a NaN from the HBT temperature
   limiter in gmin stepping, and the transient fallback starts from that
   failed state. Sample 4's log names a base node of an input follower and a
   preamplifier cascode.
Fix
   ngspice's transient fallback cannot start again from rest, and signoff
   voids a run whose log holds a failed analysis. Each bench that carries the
   front end, and the tree bench, now runs its analysis first with Newton
   iteration, gmin and source stepping and the transient fallback off
   (``optran 1 1 1 0 1n 0``), with that attempt's messages redirected to
   start.log. Where it leaves no points, the circuit is reset, which keeps
   the mismatch draw, and the analysis runs again after a 200 ns transient
   from rest (``optran 0 0 0 100p 200n 0``). The run prints
   start_from_rest. ``signoff sim signoff/malva.toml thresholds --corner slow
   --samples 10 -j 4`` (before the terminations were shortened) started all
   ten draws, samples 4 and 10 from rest, with a worst INL of 0.391 LSB
   (sample 10). Sample 1 gave the same thresholds to 0.0002 mV when it was
   forced through the reset and the start from rest, so the draw stays. A
   draw that needs the start from rest takes about 110 s of CPU against 42 s.

   Tried without success at slow, on the nominal run and sample 4: gmin of
   1e-10, 1e-9 and 1e-6, rshunt of 1 Gohm and 1,000 Newton iterations (the
   matrix is singular at the first iteration, at a dummy HBT's internal base),
   the dummies taken out (singular at a latch HBT's thermal node), spice3 gmin
   stepping (NaN), and a start from rest at 500 ps or 1 ns steps (timestep too
   small in sample 4, and at 1 ns in the nominal run too).

Bench starts at the crossed corners
-----------------------------------

Failed
   ``make crossed JOBS=4`` on revision 37c413a failed in two benches. The
   tree bench did not start at R and C bcs, ss, HBT wcs, 2.375 V and 85 C, and
   the open-pin bench aborted 0.9 ns into its transient at R and C wcs, ff,
   HBT bcs, 2.625 V and 0 C, in the clock output driver.
Cause
   The same NaN in the first iteration of a self-heating HBT, which the corner
   decides. Earlier, the bandwidth bench failed at fast_hot_low in the same
   way.
Fix
   A 200 ns transient from rest alone started the tree bench at that
   crossing, but not at two others where the operating point does. The start
   of the note above serves both: ``signoff sim corners/crossed.toml tree
   --corner passives_fast_slow_devices`` (revision 55d01d5) started from rest
   and gave 0 words wrong, skew 1 ps, vce 1.146 V and a lowest tail drain of
   0.631 V. The tree bench had selected its run's plot by the name tran1,
   which the restart renames, so it now keeps the name of its own plot. The
   open-pin bench steps at 2 ps (revision 323b364), and with that it ran at
   every crossing and held its rows.

Response at 2.42 GHz at slow
----------------------------

Failed
   At slow the front end passed 0.86 of the input amplitude at 2.42 GHz, so
   the sine spanned about 6.4 LSB peak and comparators 1 and 15 were never
   reached. The ENOB was 3.652 bit nominal and 3.469 bit in sample 1.
Cause
   Of the 1.28 dB loss, 0.46 dB is on the input lines and 0.84 dB at the
   preamplifier output, one pole at 5.3 GHz (a copy of the bandwidth bench,
   ``--corner slow``, revision f4b7a66). The bench's ENOB does not rise
   steadily with the amplitude. An ideal 4-bit quantizer on its record gives
   3.672 bit at 6.4 LSB, 3.882 at 6.6 and 6.8, 3.760 at 7.0, 3.748 at 7.2
   and 4.037 at 7.4 LSB, so the amplitude that the thresholds see and their
   spacing set the figure.
Fix
   Not fixed. More follower current, lower loads and wider tails moved the
   response by a quarter of a dB at most. Emitter peaking restored the
   amplitude but bent the thresholds. At 90% of full scale the degeneration
   resistor already carries about 0.8 mA of the 0.9 mA split tails (an
   estimate from the AC emitter swing), and the capacitor's current comes on
   top of it, so one side of the pair likely runs out of current near the
   sine's peaks. Each
   ideal capacitor across the input pair's xrei was run on a copy of the
   extracted front end with ``signoff sim`` of the conversion bench, seed 1.
   The ENOB at each corner:

   ======================= ======= ======= =======
   front end               slow    tt      fast
   ======================= ======= ======= =======
   drawn                   3.652   3.826   3.656
   60 fF                   3.793   3.635   not run
   100 fF                  3.885   3.534   3.752
   200 fF                  3.540   not run not run
   150 fF, tails 20% wider 3.423   3.776   not run
   ======================= ======= ======= =======

   The capacitors that raise slow lower tt, where 100 fF puts the sine at 7.3
   steps with twice the bend. If you draw one, put it between eip and ein of
   each preamplifier (``xcpk eip ein cap_cmim w=7.7u l=7.7u`` for 100 fF at
   slow), never across the reference pair's xrer, and split it in two halves
   with crossed plates. The twelve-instance followers later lifted the
   nominal ENOB at slow to 3.885 bit without a capacitor.

Terminations above 50 ohm
-------------------------

Failed
   The input, clock and output terminations, rppd of w = 6 um and
   l = 1.02 um meant as 50 ohm, measured 55.78 ohm at tt, 60.09 at slow and
   51.50 at fast (``python3 sizing/termination.py`` with the circuits set back
   to 1.02 um). The conversion bench's sine, 0.36 V peak of differential EMF
   behind 2 × 50 ohm, reached the pins as 381.5 mVpp at tt, 95% of the
   400 mVpp full scale instead of 90%.
Cause
   A length of 1.02 um gives 50 ohm with one head resistance counted, but the
   kit's rppd has a head at each end (35 ohm um, 5.8 ohm each at 6 um). Each
   corner's library and temperature move the sheet resistance as well (260
   ohm a square at tt, 286 at slow, 234 at fast).
Fix
   The six terminations of inbuf, clkin and outdrv are now l = 0.885 um, the
   length on the kit's 5 nm grid nearest 50 ohm at tt and above the kit's
   minimum rppd length of 0.5 um. The clock loads xrlp and xrln set the clock
   swing and stay. ``make sizing`` runs sizing/termination.py, which measures
   the drawn length at tt, slow and fast and fails unless it is the nearest to
   50 ohm:

   ====== ============ ========== ==========
   corner library, C   l 1.02 um  l 0.885 um
   ====== ============ ========== ==========
   tt     res_typ, 27  55.78 ohm  49.94 ohm
   slow   res_wcs, 85  60.09 ohm  53.60 ohm
   fast   res_bcs, 0   51.50 ohm  46.26 ohm
   ====== ============ ========== ==========

   The conversion bench at tt (``signoff sim signoff/malva.toml conversion
   --corner tt --out build/conversion_tt``) ran before the change on revision
   2098c4e with the conversion checker of 85311f9, which prints pin_vpp_mv,
   and after it on 85311f9, two side by side for 13 minutes of wall time:

   ====================== ============ ============
   figure                 l = 1.02 um  l = 0.885 um
   ====================== ============ ============
   pin amplitude          381.5 mVpp   361.4 mVpp
   code error             1 LSB        1 LSB
   ENOB                   3.678        3.850
   largest distance       0.72 LSB     0.69 LSB
   power                  532.9 mW     532.5 mW
   vce_max_v              1.306 V      1.308 V
   ====================== ============ ============

   The other benches of the converter were not run again on the new
   terminations. On 85311f9 the front end configuration (``signoff run -j 1
   signoff/frontend.toml``) found no DRC violation, matched 917 devices and
   39 ports in LVS and gave a frontend_inl of 0.009, 0.048 and 0.029 LSB at
   tt, slow and fast, as before. Its planted fault still applied and LVS
   still caught it.

Model apertures from one fast ramp
----------------------------------

Failed
   The first model bench took each comparator's input delay from one rising
   fast ramp with the clock running. Comparators 11 to 15 read apertures of
   12 to 17 ps against 8 to 9 ps for the others, and with the ramp moved into
   track, comparator 1 read 12.8 ps and comparator 15 read 5.0 ps.
Cause
   The ramp crossed the upper thresholds during a hold edge, whose kickback
   moved the preamplifier outputs. In track, a rising ramp turns one side of
   each degenerated pair on and the other off, and the delay depends on the
   direction, while a sine passes every threshold both ways.
Fix
   Ramps up and down through full scale with the clock held, the two delays
   averaged, and the clock started only after them. At slow the apertures are
   8.0 to 9.0 ps (``signoff sim signoff/malva.toml model --corner slow
   --samples 0``, revision 7be6f9c with a stand-in for the Icarus part).

Regeneration time constant from the limiting region
----------------------------------------------------

Failed
   The sampler's regeneration time constant read 10.4 ps at slow, taken
   between 10 and 50% of its swing.
Cause
   Above about a quarter of the swing the latch pair limits, and its growth
   slows.
Fix
   The growth is taken between 5 and 20% of the swing, 7.4 ps at slow (same
   run as above).

Model fault that no row caught
------------------------------

Failed
   The planted model fault first put 600 fF on one wire of the samplers'
   clock branch b. Samplers 9 to 15 then held 4.4 ps late, and the model's
   ENOB at tt read 3.577 bit against its 3.4 bit row (``signoff sim
   signoff/malva.toml model --corner tt --samples 0`` on a patched copy of
   revision 54842b6).
Cause
   A load on one wire of a differential clock moves its crossing by only
   part of the delay of the loaded edge.
Fix
   The fault takes branch b's wire estimate for 3000 um on both wires. The
   samplers then hold 15 ps late and the model reads 2.583 bit, below the row
   (same command on a patched copy).

Sampler deck with a held slave latch
------------------------------------

Failed
   In ``signoff sim signoff/malva.toml model --corner slow --samples 10 -j 2``
   (revision af90cb5) the sampler deck of sample 6 found no operating point,
   and its start from rest stopped at the first time point. The nine other
   draws gave model ENOBs of 3.525 to 3.716 bit.
Cause
   The slave latch took the sampler's inverted clock, so it started held and
   balanced, as the slave latches of the held front end would.
Fix
   The slave tracks at the start, holds from 0.5 ns and tracks again from the
   sampler's hold edge, so it loads the sampler as in the converter when the
   sampler regenerates. Sample 6 then started by gmin stepping (a copy of its
   deck). Its sampler offset started the output 12 mV on the other side, so
   the time constant is taken from the last rise through 5% of the swing:
   10.2 ps in sample 6, 7.4 ps in the nominal run at slow.

Model ENOB under mismatch at slow
---------------------------------

Failed
   With its pole taken at the sampler outputs, the model read 3.358 bit, the
   lowest of its 16 phases, in mismatch draw 1 at slow, against the 3.4 bit of
   model_enob (``signoff sim signoff/malva.toml model --corner slow --samples
   2 --at clocked=1``, revision c1a9f36). The nominal run and draw 2 read
   3.472 and 3.465 bit. The whole converter read 3.458 bit at the one phase of
   the conversion bench in draw 1, and the model 3.474 bit on the same
   stimulus.
Cause
   The samplers track through their 375 ohm loads. From the pins to sampler
   8's output the chain attenuates 2.42 GHz by 0.868 at slow, as one pole of
   37.5 ps, against 0.918 (28.4 ps) to the preamplifier output. The 90% sine
   then spans 12.3 LSB at the comparators.
Fix
   The sampler loads are 300 ohm (rppd 4 um by 4.43 um, 0.24 V at 0.8 mA),
   which the slave latch still switches fully. The pole at slow falls to
   29.5 ps, and the model reads 3.672, 3.556 and 3.708 bit in the same three
   runs.

Open-pin start after the terminations and sampler loads
-------------------------------------------------------

Failed
   ``make crossed JOBS=3`` on revision e8f6852 found no operating point for
   the open-pin bench at ss, wcs, 2.625 V, 0 C and at R and C wcs, ff, HBT
   bcs, 2.625 V, 0 C, and ``signoff sim signoff/malva.toml open_inputs
   --corner fast`` failed in the same way: the 200 ns transient from rest
   stopped at its first time point (the clock output driver's HBT, or an HBT
   of the front end). The bench as it stood at revision 2098c4e failed at
   fast too, so the change came with the circuits.
Cause
   With both clock pins open every latch starts balanced, and the first time
   point of a start from rest is a large Newton step from zero. Which corners
   it fails at moved with the terminations and sampler loads.
Fix
   A start with the supplies ramped over 100 ns (``optran 0 0 0 50p 300n
   100n``) ran at fast (1.095 V) and at those two crossings but failed at the
   three crossings at 85 C, where the plain start runs. The bench tries the
   plain start and, where it fails, resets and takes the ramped one. Every
   crossing and fast then ran (``signoff sim corners/crossed.toml
   open_inputs -j 4``). A supply ramp of 20 ns failed at fast, and 20 ps
   steps without a ramp had not finished after five minutes.

CPU time with the model and the monitor
---------------------------------------

Failed
   The CI run of revision 80e82a7 (``JOBS=2 bash .ci/run`` on a clean clone)
   was on its way to about 181 CPU minutes against 180: conversion 59.8,
   thresholds 36.0 (0.82 a run), model about 27, ripple 11.6 and the monitor
   15.6, from the run folders' file times.
Cause
   About 90 runs find their operating point by gmin stepping, 30 to 40 s
   each, and every ripple run found it twice, once for each of its two
   transients.
Fix
   The ripple bench runs its mid-scale period and both servo periods in one
   transient of 42 ns at steps of up to 50 ps: 1.30 minutes at tt against 2.06
   (``signoff sim signoff/malva.toml ripple --corner tt --samples 0``), with
   the same gain to sampler 8 (6.1618) and shifts of 5.3e-5, 1.2e-3 and
   2.5e-3 LSB against 5.2e-5, 2.2e-3 and 9.6e-4 (thresholds 8, 1 and 15;
   the last two read the supply sine at another phase). A gmin stepping factor
   of 30 in place of 10 took the operating point of the thresholds bench at tt
   from 38.7 to 27.9 s, and of the conversion bench from 82 to 39 s at tt
   (96 against 99 s at slow), and it found the one of mismatch draw 5 at tt
   where 10 failed (op-only copies of the CI run's decks). The thresholds bench
   at tt gave the same thresholds to 0.001 mV in 0.59 minutes. A maximum step
   of 20 ps in the tree bench saved nothing (3.07 minutes at tt).

ENOB under mismatch at slow after the terminations
--------------------------------------------------

Failed
   ``make conversion-mismatch`` on revision 894f946 read 3.726 bit nominal
   and 3.425, 3.460, 3.627 and 3.606 bit in draws 1 to 4 at slow, against
   3.885 and 3.572 to 3.695 on revision 37c413a. Every run kept a code error
   of 1 LSB and started from its operating point.
Cause
   The 50 ohm terminations brought the sine at the pins down to 374.7 mVpp at
   slow (187 mV peak), and the LSB of 26.5 mV there puts thresholds 1 and 15
   at about ±186 mV.
   benches/comparator_report.py finds comparators 1, 2 and 15 never changing
   in draw 1, whose thresholds move by −3.95 mV on average, and the model
   with that draw's thresholds and nominal instants reads 3.439 bit against
   3.788 with nominal thresholds and the draw's instants.
Fix
   None. No limit applies to the transistors under mismatch, and the model
   row that the specification sets there holds (3.505 bit). A full scale
   that tracks the ladder at every corner would need references from a
   replica of the ladder, which the datasheet suggests to the user.

Regeneration constant read inside the clock edge
------------------------------------------------

Failed
   The model bench's sampler deck read tau_s from 6.0 to 20.2 ps over the ten
   mismatch draws at slow of the CI run of a114451 (7.9 ps nominal in
   ``signoff sim ... model --corner slow --samples 0`` on the same revision),
   and draw 7, at 20.2 ps, set the lowest model ENOB.
Cause
   tau_s was the growth between 5 and 20% of the swing right after a 20 ps
   clock edge at the typical corner's clock levels, driven with 1 mV. The
   sampler's own offset against that 1 mV set how much of the edge fell in
   the window.
Fix
   The regeneration deck (benches/regeneration.py) clocks the sampler through
   clkin and a loaded clkbuf, finds its balance point in its own deck and
   takes tau_s as the slope of decision time against ln(overdrive) on both
   sides of it. On the corner's own clock the edge at the sampler takes about
   27 ps to settle at slow, and at 8 mV of overdrive the decision came 2 ps
   after that, so the overdrives are 0.06 to 1 mV rather than several mV.
   Ten draws at slow then read 11.9 to 13.4 ps against 12.9 ps nominal, both
   sides within 2% (``signoff sim ... model --corner slow --samples 10`` in a
   working copy of the merged branch).

Regeneration deck, steps that failed on the way
-----------------------------------------------

Failed, cause and fix, each from runs of the regeneration deck at slow in a
working copy:

- ``m=7`` on a sampler instance, meant as the clock branch's other samplers,
  scaled every sampler in the deck, and the sampler under test's loads fell
  to about 43 ohm. The branch loads are now a load cell scaled by emitter
  count.
- Newton iteration failed in some bisection steps with held latches and the
  clock path in the deck (singular matrix, a NaN in the temperature limiter).
  Every step starts by a 6 ns transient from rest.
- The sampler and the latch under test read the same balance point, because
  the latch held from rest and tracked for only 100 ps with a 25 to 30 ps
  time constant. It is now clocked the other way round, so that it tracks
  from the operating point.
- Searching the balance on the output's value put it 20 uV off in a draw
  whose sampler balances at about 7 mV of differential output, and the
  +20 uV record decided the wrong way. The search now uses the output's
  growth.
- The clock source's period was shorter than its 300 ps first pulse, so the
  clock dropped 250 ps after the first edge. Fixed in the source.
- The latch's balance point lay beyond the ±16 mV searched in one draw. The
  latch is searched over ±50 mV.
- The metastability deck did not start with reltol at 1e-6 to 3e-6, so it
  runs at 1e-5 with abstol 1e-15 and vntol 1e-9.

Trials that led nowhere: load followers for the branch loads left their
emitters open when the clock turned them off; ``stop when`` with ``resume``
did not resume in batch mode.

Clocked thresholds against the model
------------------------------------

Failed
   The first ten draws at slow of the clocked-threshold row read 0.1005 LSB
   in draw 7, over the 0.1 LSB limit, while the other draws read 0.022 to
   0.033 (``signoff sim ... model --corner slow --samples 10`` in a working
   copy before the merge).
Cause
   The model's clocked thresholds were taken with the metastable band open.
   With tau_s at 20 ps a random draw inside the band flipped the memory of
   the last decision and moved a ramp's step by up to the band.
Fix
   The model's clocked thresholds run with tau_s at 0.1 ps. The same
   waveforms then read 0.0257 LSB.

A straight line between the two holds around a crossing made the clocked
thresholds zig-zag along the row, because the sampler output limits over a
10 mV step. A parabola through those two holds and the one before them fixed
it (tt nominal, working copy). Ramps of about 10 mV a cycle at the pins cost
9 to 11 CPU minutes a run, so they take 20 mV a cycle. Reading every other
hold of the 10 mV ramps moved the thresholds by 1.1 mV at most and the memory
by 0.8 mV (tt nominal and slow draw 7). Trial that led nowhere: a common
sampling delay of -2 to +6 ps on top of the memory never brought the codes
that differ from the transistors at tt below 19 of 128.

ENOB margin at slow under mismatch
----------------------------------

Failed
   The whole converter read 3.425 and 3.460 bit in draws 1 and 2 at slow
   (``make conversion-mismatch``), under a goal of 3.5 bit in every draw, and
   its sine never reached codes 0 and 15 at any corner.
Cause
   The best-fit amplitude at 31/64 fs is 91.2% of the pin amplitude at slow,
   so thresholds 1 and 15 at about ±186 mV sit at the sine's peak, and a few
   mV of common shift in a draw leaves an outer code unreached. The model's
   ENOB budget at slow (datasheet, Where the ENOB goes at slow) puts the
   input path's roll-off and the decision memory first.
Fix
   None kept. Three attempts, each on the conversion bench at slow nominal
   and in draws 1 and 2 of the default seed (working copies):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Slow nominal, draw 1, draw 2
        - Other corners
        - Outcome
      * - 0.2 pF cmim across each preamplifier's input degeneration resistor,
          drawn (DRC clean, LVS match)
        - 3.736, 3.477, 3.401 bit; amplitude at fin 107.5% of the pins,
          codes 0 and 15 reached
        - tt 3.850, slow_cold 3.499 (under the 3.5 bit row), fast 3.824
        - dropped. The zero is weaker where an input pair is steered, so
          the thresholds bend by about 0.23 LSB rms.
      * - 0.15 pF in the same place, extracted netlist edited
        - 3.515 bit, draw 2 3.156 bit; amplitude 100.6%
        - slow_cold 3.604
        - dropped, the same bend
      * - sampler loads of 200 ohm at 1.2 mA in place of 300 ohm at 0.8 mA
        - 3.689, 3.290, 3.313 bit
        - tt 3.885, slow_cold 3.760; power 549.7 mW at tt
        - dropped. The model read 3.662 bit against 3.452 for the same
          change at slow nominal, the transistors lower in both draws.

   Screens of the input path's response at the sampler outputs in track
   (AC from the 50 ohm source) gave 0.883 at 2.42 GHz at slow without the
   capacitor and 1.004, 1.031, 1.061 and 1.122 with 150, 175, 200 and 250 fF.

Apertures at the sine's slope at each threshold
-----------------------------------------------

Failed
   With each comparator's input delay interpolated from fast ramps at three
   slopes at the slope that the sine has at its threshold, the model read
   3.452 bit at slow nominal against 3.552 with the fix below, and on the
   slow record of a working copy with 200 ohm sampler loads 51 of 128 codes
   differed from the transistors, against 39 with the peak-slope ramps
   alone.
Cause
   Every comparator's delay grows as 1/slope, by a lag of 3 to 7 mV that a
   ramp carries from the level it started at beyond full scale. A sine at
   31/64 fs carries none, so the slow ramps gave the outer comparators
   apertures 6 ps too early.
Fix
   The delays are fitted as d0 + h/slope over the three slopes, and every
   aperture takes d0. The same record then had 31 codes that differ, and
   moving every aperture 3 ps later took it to 11, which leaves a common
   sampling delay unmeasured.

Regeneration search at tt
-------------------------

Failed
   The model bench stopped at tt, nominal and in draw 1, with "the sampler
   balance search did not converge" (``signoff sim ... model --corner tt
   --samples 2 --at clocked=1`` on revision 208e0c0).
Cause
   False position on the output's growth from 70 to 100 ps after the edge
   suits slow, where the sampler regenerates with 13 ps. At tt it
   regenerates with about 6 ps, so inputs 30 uV from balance saturate inside
   the window and the growth loses its sign.
Fix
   Bisection on the sign of the growth to 240 ps, where every input more than
   about a microvolt from balance has decided, in 18 runs, and overdrives from
   10 uV with those that decide inside the clock edge left out. The deck then
   read 6.34 and 6.54 ps at tt (nominal and draw 1, sides 0.2% and 1.1%
   apart) and 12.90 ps at slow (0.4%), by the bench's own regeneration
   function on those runs' netlists.
