Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and again from a second reading of the plan and the
specification. The first whole converter was then reviewed from its netlists,
benches and runs on clean clones (rows R), and the plan for the drawn front end
and the model was read against the budgets (rows D). Each finding below was
worked through with a concrete case. The table gives the failing case, its
severity, the fix, and the test or run that covers it. Rows C come from the
crossed corners, rows L from drawing the front end, and rows E from a reading
of the model plan against the drawn front end and a CI run of it. Rows G come
from a review of the built specification, and rows H from a review of the
plan that goes beyond it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With level-0 preamplifier outputs and the degeneration that the outer
       thresholds need, the preamplifier gain is 1.1 to 1.4 at mid-scale, not 3.
       A single sampler pair then refers 5.2 mV to the input at thresholds 1 and
       15, and the worst of 30 mismatch samples misses the 0.45 LSB limit.
     - serious
     - The sampler is the comparator's master latch with eight separate track
       instances a side, and each preamplifier side has twelve separate
       instances. Thresholds are read at the sampler outputs.
     - thresholds bench, threshold_inl_mismatch row (30 samples at tt)
   * - F2
     - The offset budget left out the loads, the tail ratio and the
       degeneration. A 300 ohm load of 4.6 um2 alone refers 4 mV at the ends.
     - serious
     - Loads and degeneration of 50 um2 or more (54 um2 each as drawn), tails
       of 100 um2 or more (225 um2 as drawn), and a budget line for each term.
     - threshold_inl_mismatch row
   * - F3
     - A clock limiting pair driven one follower lower sees 1.89 V across its
       off side at fast.
     - serious
     - clkin's pair is driven from the pins and sits on an sg13_hv_nmos tail.
     - vce row at every corner
   * - F4
     - outdrv driven through a follower sees 1.65 V, and on an LV tail its
       drain reaches 1.74 V.
     - serious
     - outdrv is driven at level 0 from the retiming latch on an HV tail.
     - vce and lv_vds rows at every corner
   * - F5
     - A missing or AC-coupled clock or input source leaves a follower base
       open, and the pull-down drags its emitter into breakdown.
     - moderate
     - The clock pins and the input centre tap are biased on chip through rppd
       dividers (vcc - 0.25 V and vcc - 0.2 V).
     - open_inputs row at fast
   * - F6
     - The claim that no bubble costs more than one code was false. Code 5 with
       comparator 4 wrong reads as code 2.
     - moderate
     - Only the boundary comparator is held to one code. The design relies on
       thresholds that never cross.
     - tree row (every single bubble against the XOR equations), threshold_dnl
       and missing_codes rows
   * - F7
     - CI had no time budget and cannot meet its 30-minute aim.
     - serious
     - A run plan of about 120 core-minutes. The benches solve with KLU, the
       clock-held sweeps and the conversion take longer steps, and the tree
       fault aims at a tree row at tt alone, one run. The thresholds bench
       ramps its input instead of solving a DC sweep point by point.
     - the design failures (Bench run time), which give the CPU time that
       each lever saved; the measured whole run took 172.6 CPU minutes
       (user guide, Run time), so the budget is still open
   * - F8
     - The conversion run overran signoff's default 30-minute limit.
     - moderate
     - The conversion bench sets minutes = 60, from runs of 21 to 24
       minutes a corner.
     - conversion rows, which fail on a time-out
   * - F9
     - The outer comparators lead mid-scale by 3 to 7 ps, which the skew
       budget did not hold.
     - moderate
     - A budget line of its own, and an aperture delay for each threshold in
       the model.
     - conversion rows; the model rows are pending with the model
   * - S1
     - Rows that the specification sets on the extracted layout (INL, DNL,
       missing codes, mismatch INL, bandwidth) are measured on the schematic
       front end with wire estimates. 65 fF more on a preamplifier output than
       estimated moves its pole from 7 GHz to 3.9 GHz.
     - serious
     - The thresholds and bandwidth benches must load the extracted frontend
       netlist, without wire estimates, once the layout exists. Until then the
       five rows are judged on the schematic and say so.
     - the front end is drawn, and the thresholds, mismatch and bandwidth
       rows simulate its extracted netlist (see D3 and L1)
   * - S2
     - Swapping outp and outn between preamplifier and sampler in every
       comparator inverts each t_k. Only g3 changes, code c reads as 15 - c,
       and a free-phase sine fit takes the inversion for one more cycle of
       latency.
     - serious
     - The conversion bench holds the input above full scale, steps it below,
       and requires 1000 followed by 0000. Latency is counted from that step.
     - overrange row at every corner
   * - R1
     - One CI run took 345 CPU minutes, so a two-core machine needs about
       three hours against CI's 120 minutes.
     - serious
     - KLU in every transient and AC bench, 500 ps steps in the thresholds
       sweep, 100 and 50 ps in the ripple transients and 5 ps in the
       conversion, a start from a DC operating point in every bench but the
       open-pin one, the tree fault aimed at a tree row at tt alone, and the
       extracted front end with its equal MOS fingers merged into m copies.
       Each lever was tried on one bench at one corner first (design
       failures, Bench run time and Operating point in place of the transient
       start). A 4 mA vbn line, with and without a series resistor, and
       shorter transient starts were tried and not adopted. The CI run of
       f355753 took 105.1 CPU minutes and 56.0 minutes of wall time with two
       jobs. The CI run of 323b364 took 127.2 CPU minutes with other
       simulations beside it for 18 of its 68 minutes, so it is not a clean
       figure and the budget stays to be measured again.
     - the CPU time of ``JOBS=2 bash .ci/run``, recorded in the user guide
   * - R2
     - The whole converter did not start under three of four mismatch draws
       at slow (NaN in the HBT temperature limiter, then "timestep too
       small").
     - serious
     - Every bench but the open-pin one finds its operating point by Newton
       iteration and gmin stepping from nodesets, with the transient from
       rest as the last resort. The conversion bench then started at every
       corner and in all eight draws tried at slow, and ``make
       conversion-mismatch`` started and converted the nominal run and all
       four draws.
     - ``make conversion-mismatch``, recorded in the design failures (ENOB
       under mismatch at slow), with the start trials in Operating point in
       place of the transient start
   * - R3
     - Under mismatch the fifteen thresholds moved together with a sigma of
       8.6 mV, so 3 sigma exceeded the 20 mV between a 90% sine's peak and
       full scale.
     - moderate
     - Runs with the draw limited to one block at a time put 7.1 mV of it in
       the input follower, one Nx = 6 instance a side. The follower is six
       separate instances a side, and the offset sigma fell to 3.2 mV.
     - threshold_offset row (30 samples at tt, 3 sigma within 12.5 mV)
   * - R4
     - The ripple figure measured nothing at nominal, because comparator 8
       takes both reference bases from one tap.
     - moderate
     - The ripple bench also prints the shift at thresholds 1 and 15, held
       there by a servo in a second transient, and a row takes three
       mismatch draws at tt.
     - supply_ripple_mismatch row
   * - R5
     - The preamplifier tails were assumed to sit near 0.3 V of drain at
       slow_cold against a sized saturation voltage of 0.336 V.
     - moderate
     - The sizing rule took the saturation voltage as the 95% point of Id
       at 0.6 V, which measures the output slope, and now takes it at the
       knee. Every LV tail, the bias diode too, is built from a unit of
       20 um by 1.25 um with the same 25 um2 of gate: 0.162 V at 100 uA
       against the rule's 0.20 V, and ``make sizing`` passes. At slow_cold
       the lowest preamplifier tail drain is 0.443 V at mid-scale, 0.281 V
       over the sized knee. The shorter channel's output slope lifts the
       clocked tails by up to 14% and raised the threshold INL at slow_cold
       from 0.057 to 0.083 LSB.
     - preamp_tail_margin row at every corner; the sizing unit test
       (design failures, Saturation voltage read from the output slope)
   * - R6
     - The code-error figure is an integer that an ideal quantizer also
       reaches, so it shows no margin.
     - moderate
     - The conversion bench prints ENOB and the largest distance of a code
       from the best-fit sine.
     - conversion_enob row at every corner
   * - R7
     - The tree bench held 741 lines of PWL from a program that was not in
       the project.
     - minor
     - benches/tree_stimulus.py writes the stimulus under build/, and the
       deck includes it.
     - tests of the generator
   * - R8
     - The mismatch INL was sampled at tt alone, while the Vbe spread is
       largest at 85 C.
     - moderate
     - A locked row with ten samples at slow, and ``make mismatch`` with ten
       samples at slow_cold and at fast.
     - threshold_inl_mismatch_slow row, and the recorded ``make mismatch``
   * - R9
     - Under mismatch at slow the conversion ENOB fell from 3.652 to 3.469,
       3.578, 3.611 and 3.527 bit (3.662 to 3.427, 3.563 and 3.496 in a
       first run whose third draw did not start). The effective thresholds
       at the sampler moved 5.0 to 7.6 mV rms from nominal (0.16 to 0.25 LSB
       at 2.42 GHz), single ones by 10 to 14 mV, and the instants by 1.0 to
       2.3 ps together.
       Modelled on 128 phases, the threshold spread costs 0.04 to 0.09 bit
       alone and 0.12 to 0.18 bit with the instants, the common offset
       nothing. A common delay under 6.45 ps moves the bench's 64-phase
       figure by up to 0.24 bit.
       After the LV unit change the nominal run reads 3.687 and four new
       draws 3.405, 3.520, 3.478 and 3.519 bit. A flat response at 2.42 GHz
       does not raise this record's figure by itself, because an ideal
       quantizer on it scores 3.67 to 4.04 bit as the amplitude moves by one
       LSB.
     - moderate
     - The input followers as twelve instances a side raised the bandwidth
       at slow to 5.36 GHz. ``make conversion-mismatch`` then reads 3.885
       nominal and 3.572, 3.575, 3.694 and 3.695 bit in four draws. More
       follower current, lower preamplifier loads, emitter peaking of 60 to
       200 fF and wider tails were tried first on the extracted front end,
       and each capacitor that raised slow lowered tt. On 128 phases the
       lowest draw reads 3.476, so the comparators' spread is unchanged.
     - ``make conversion-mismatch``, design failures (ENOB under mismatch at
       slow, Response at 2.42 GHz at slow)
   * - R10
     - Ten mismatch samples at slow_cold put the threshold offset's mean
       less three sigma at -13.06 mV (sigma 4.09 mV), past the 12.5 mV of
       threshold_offset, which is judged at tt. A run with mismatch in the
       LV NMOS alone gave a sigma of 0.12 mV, and one with every other
       device 3.73 mV.
     - moderate
     - Each follower side is twelve instances at 0.5 mA instead of six at
       1 mA. Ten samples at slow_cold then give a sigma of 2.32 mV and -6.01
       to 7.90 mV for the mean and three sigma, and the bandwidth at slow
       rose from 4.37 to 5.36 GHz.
     - threshold_offset row at tt, ``make mismatch`` (design failures,
       Common input offset from the input follower)
   * - R11
     - In the CI run of revision 323b364, two of the ten mismatch draws of
       the thresholds bench at slow found no operating point (a NaN from a
       self-heating HBT in gmin stepping), so threshold_inl_mismatch_slow
       has no value for them. The eight others gave 0.248 LSB at most.
     - serious
     - Fixed with E1. All ten draws start, samples 4 and 10 from rest, and
       the worst INL is 0.391 LSB (sample 10).
     - threshold_inl_mismatch_slow row, design failures (Start of the
       thresholds bench under mismatch at slow)
   * - D3
     - Inside the drawn front end node names become flat, and
       benches/stress.py wrote hierarchical probes, so every conversion row
       would have been voided.
     - serious
     - stress.py writes the extracted names for cells that have a layout.
     - a test that checks every written name against the extracted netlist
   * - L1
     - The first drawn front end gave 2.79 GHz at slow, because each input
       line carried 2.1 pF of wiring against the 0.12 pF estimate.
     - serious
     - Base lines on Metal5 three tracks apart, mirrored rows sharing one
       base channel, free slots beside the input lines: 0.77 pF and 4.14 GHz.
     - input_bandwidth row on the extracted netlist
   * - L2
     - Magic extracts every MOS finger as a device of its own (1,320 instead
       of 62), which doubled the run time of every front-end bench. Merging
       the fingers into one device of ng fingers read 25% more drain
       capacitance and 3.94 GHz at slow.
     - moderate
     - layout/merge_fingers.py merges equal fingers into m copies, which
       gives the extracted figures (4.14 GHz at slow) at half the run time.
       The configurations name that netlist, and signoff checks it against
       the schematic and Magic's capacitance.
     - the pex and lvs checks of frontend.toml, tests of the merge
   * - C1
     - At the crossed corners the bandwidth bench did not find its operating
       point at ff, 2.375 V, 85 C with every corner model at bcs, on the
       schematic front end and on the first drawn one, and the tree and
       open-pin benches did not start at the cold, high-supply crossings
       with the 4 mA vbn line and an 80 ns start that were tried for speed.
     - moderate
     - The 4 mA line and the short start were not adopted. The benches now
       start from a DC operating point (the open-pin bench from the 200 ns
       transient). On revision a8d67b8, with the previous LV unit, every
       bench started at all six crossings and held every row's limit. With
       the LV unit of 20 um by 1.25 um one crossing of the tree bench did not
       start (C3) until the start of E1, and every other run held its limits
       (table below).
     - ``make crossed``, recorded below
   * - C2
     - The lowest input bandwidth of any corner tried is 5.18 GHz, at the
       slow process with 2.625 V and 0 C, below the 5.36 GHz of the locked
       slow corner at 85 C (4.05 against 4.14 GHz with the six-instance
       followers).
     - minor
     - None. The specification sets the bandwidth at the slow corner at
       85 C, and the crossing holds 4 GHz.
     - ``make crossed``, recorded below
   * - C3
     - With the LV unit of 20 um by 1.25 um the tree bench does not start at
       R and C bcs, ss, HBT wcs, 2.375 V, 85 C. Its operating point meets a
       NaN in a self-heating HBT, and the transient fallback starts from that
       state. A transient start from rest works there but fails at two other
       crossings.
     - moderate
     - Fixed with E1: the operating point first, and a start from rest only
       where it fails. The crossing starts from rest and holds every tree row
       (0 words wrong, skew 1 ps, vce 1.146 V, tail drain 0.631 V).
     - ``signoff sim corners/crossed.toml tree --corner
       passives_fast_slow_devices``, table below
   * - C4
     - The open-pin bench stopped 0.9 ns into its transient at R and C wcs,
       ff, HBT bcs, 2.625 V, 0 C, with "timestep too small" in the clock
       output driver's HBT.
     - minor
     - Its steps are held to 2 ps instead of 5 ps. It then runs at every
       crossing, and at fast reads 1.161 V against 1.130 V with 5 ps steps.
     - open_inputs row at fast, ``make crossed``

   * - C5
     - With the 50 ohm terminations and the 300 ohm sampler loads the
       open-pin bench's 200 ns start from rest failed at its first time point
       at fast and at the two crossings at 0 C with 2.625 V. A start with the
       supplies ramped over 100 ns served there but failed at the three
       crossings at 85 C.
     - moderate
     - The bench starts from rest, and where that fails, starts again from
       rest with the ramped supplies (start_ramped = 1 at fast). It reads
       1.095 V at fast.
     - open_inputs row at fast, table below
   * - E1
     - The model bench carries the bias, front end, samplers and clock of the
       thresholds bench, so it meets the same failed starts. At two failures
       in ten, all ten slow draws of model_enob start with probability 0.11.
     - serious
     - Every bench that carries the front end, the model's own deck and the
       tree bench first find the operating point by Newton iteration and
       stepping with ngspice's transient fallback off, and only where that
       fails reset the circuit (same draw) and start from rest. The model's
       decks write the extracted front end's flat names.
     - threshold_inl_mismatch_slow and model rows, a test of every name in
       the model's deck against ``signoff extract``
   * - E2
     - 27 model runs by the filed recipe would cost 40 to 56 CPU minutes and
       put one CI run over 180.
     - serious
     - One transient a draw: the held ramp, the fast ramps and 1 ns of clock.
       Runs that feed only model_thresholds (tt, slow_cold and fast) stop
       after the held ramp and skip the latch deck and the model's ENOB.
     - the CPU time of the CI run in the user guide
   * - E3
     - At fin = 31/64 fs any record holds 64 phases, so an ideal quantizer
       reads 3.61 to 3.83 bit by its offset alone, and the model's ENOB would
       hang on the start phase and on the amplitude convention.
     - serious
     - model.enob is the lowest of 16 start phases across one phase step,
       with the mean and the highest printed. The model takes the conversion
       bench's 0.36 V of EMF behind 2 x 50 ohm into its corner's own
       termination.
     - model_enob, model_enob_8gsps, a test of the lowest ENOB over phases
   * - E4
     - A sampler with its clock pair crossed holds through the held ramp, so
       the model run voids, and no model figure moves.
     - serious
     - Each aperture is taken at its own sampler's clock terminals. The
       planted fault loads clock branch b with 600 fF in place of 60 fF, so
       samplers 9 to 15 hold late.
     - model_enob_tt row and its fault
   * - E5
     - Dividing the tap difference by the preamplifier's gain puts threshold
       15 at slow 1.8 LSB off.
     - moderate
     - threshold_k = [(r_k - r_16-k) + P_k + S_k/G_k - B_off]/B_gain, in the
       model's own equations.
     - model_thresholds, a test with gains of 0.8 and 1.3 in both orders
   * - E6
     - The design failures had grown to 2,160 lines of trial logs.
     - moderate
     - Each note gives what failed, its cause, its fix and its run in a few
       lines, and the user guide keeps only the latest CI run.
     - reading
   * - E7
     - The 50 ohm terminations read 55.8 ohm at tt, because the kit puts a
       head resistance at each end of an rppd, so the conversion bench's
       90% sine reached the pins as 95% of full scale.
     - moderate
     - Every 50 ohm rppd is 0.885 um long (49.94 ohm at tt), checked by
       ``make sizing``. The pins see 361.4 mVpp at tt.
     - conversion rows, pin_vpp_mv of the conversion bench, design failures
       (Terminations above 50 ohm)
   * - E8
     - With the 50 ohm terminations the sine at the pins peaks at 187 mV at
       slow, against outer thresholds at about ±186 mV, so two of four
       mismatch draws of the whole converter at slow read 3.425 and 3.460
       bit, under the 3.5 bit that conversion_enob sets for nominal runs.
     - minor
     - None. The specification judges the converter under mismatch by its
       model, which reads 3.505 bit in the lowest of ten draws at slow. The
       datasheet tells the user how to hold the full scale over corners.
     - ``make conversion-mismatch``, design failures (ENOB under mismatch at
       slow after the terminations)
   * - G1
     - The model's thresholds were checked only against the held ramp that
       its offsets come from (0.0078 LSB), so no effect of the running clock
       could reach the check. On the conversion bench's stimulus 17 to 38 of
       128 codes differed, and the model read 0.16 to 0.27 bit above the
       transistors under mismatch at slow.
     - serious
     - The model bench ramps the pins up and down with the clock running and
       reads each sampler a few ps after its own hold edge. The clocked
       effect is a memory of the last decision (a hysteresis of about 7 mV
       at the pins at slow), which the model carries as memory_v. The model
       takes each sampler's clocked offset at its own input and is checked
       against the clocked thresholds at the pins.
     - model_clocked_thresholds (slow, 10 draws) and
       model_clocked_thresholds_tt with the planted clock coupling fault,
       ``make model-compare`` (Recorded runs)
   * - G2
     - The bandwidth bench printed f3db_ghz after a start from rest, whose
       AC linearization it calls wrong.
     - serious, latent
     - A run that needed the start from rest prints its gain but no
       f3db_ghz, so the bandwidth row fails for want of its figure. A copy
       forced onto that start printed gain_low_db = -7.2 and no figure.
     - input_bandwidth row, reading of the deck
   * - G3
     - The sampler's regeneration constant read 6.0 to 20.2 ps over ten
       draws at slow, because the growth was taken inside the clock edge
       with the sampler's offset against a 1 mV input.
     - serious
     - The regeneration deck clocks the sampler through clkin and a clkbuf,
       finds its balance point by false position and fits decision time
       against ln(overdrive) on each side. The metastability criterion counts
       the sampler, the slave and the first tree latch, with the latch's own
       constant, and ``make metastability`` checks it down to 10 uV.
     - model_tau_sides (slow, 10 draws), tau_ps in every draw,
       ``make metastability`` (model user guide)
   * - G4
     - The whole converter read 3.425 and 3.460 bit in two of four draws at
       slow, codes 0 and 15 were never reached, and the apertures spread by
       3.1 to 5.7 ps.
     - serious
     - An ENOB budget at slow on the model and the transistors (datasheet),
       whose largest terms are the input path's roll-off and the decision
       memory. Three circuit changes aimed at them (a zero in the
       preamplifier's degeneration of 0.2 and 0.15 pF, sampler loads of
       200 ohm) did not raise the lowest draw and were dropped. The goals
       and model_enob stand in signoff/pending.
     - model_enob on the corrected model, ``make conversion-mismatch``
       (Recorded runs), design failures (ENOB margin at slow under mismatch)
   * - G5
     - The 8 GS/s model took the pole matched at 2.42 GHz and apertures at
       the 5 GS/s sine's peak slope.
     - moderate
     - The pole is matched at each rate's own input frequency. Ramps at
       three slopes showed every comparator's delay growing as 1/slope, a
       lag of 3 to 7 mV that a ramp carries from its start and a sine does
       not, so each aperture takes the delay of a ramp of unbounded slope,
       fitted over the three. Delays taken at the sine's slope at each
       threshold made 51 of 128 codes differ from the transistors at slow,
       against 31 with the fit.
     - model_enob_8gsps (stretch), ``make conversion-8g`` at slow beside the
       model (Recorded runs)
   * - G6
     - Smaller faults: the datasheet said the stretch was missed in every
       draw; the clocked ripple run was no make target; the vcas comment
       gave 10 mV of base-current drop; the c4 branch was unchecked at
       8 GS/s; the user guide cited five revisions; the INL rows' LSB was
       not stated.
     - minor
     - Each repaired: ``make ripple-clocked``, the measured vcas drop in the
       bias cell, the c4 fall time printed by the conversion bench, one CI
       run behind the README, the LSB stated in the datasheet.
     - reading, the conversion bench's c4_fall_ps
   * - H1
     - Clocked thresholds from decisions to 0.5 mV would need about 1,500
       cycles a draw, some 95 CPU minutes.
     - serious
     - Each sampler's analog output is read 5 ps after its hold edge on ramps
       of about 20 mV a cycle at the pins, 48 cycles in all, and each zero
       crossing is interpolated.
     - the CPU time of the model bench in the README
   * - H2
     - tau from overdrives set by another device's offset reads up to 1.63
       times the truth.
     - serious
     - The balance point is found in the regeneration deck itself, and the
       fit takes four overdrives on each side of it, both sides within 10%.
     - model_tau_sides
   * - G7
     - The bandwidth rows gave 5.88 GHz with no input level, but the bench
       holds the input at 0 V and reads preamplifier 8 alone.
     - minor
     - The datasheet's Performance table and the README's results name the
       condition: at mid-scale, preamplifier 8.
     - reading, the bandwidth bench

Crossed corners
---------------

Each block's shortest bench ran once at six crossings of the ranges
(``make crossed``, which runs ``signoff sim corners/crossed.toml`` on the
extracted front end), on revision e8f6852 with the 50 ohm terminations and
the 300 ohm sampler loads. The open-pin bench did not start at three of them
with that revision's start, and ran again with the start it now has
(``signoff sim corners/crossed.toml open_inputs``, C5). Process ff or ss
applies to both MOS kinds, and corner models that a crossing does not name
are typical.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure (limit)
     - ff, bcs, 2.375 V, 85 C
     - ss, wcs, 2.625 V, 0 C
     - HBT wcs, MOS ff, 2.375 V, 0 C
     - HBT bcs, MOS ss, 2.625 V, 85 C
     - R and C wcs, ff, HBT bcs, 2.625 V, 0 C
     - R and C bcs, ss, HBT wcs, 2.375 V, 85 C
   * - threshold INL (0.3 LSB)
     - 0.029
     - 0.005
     - 0.069
     - 0.021
     - 0.017
     - 0.055
   * - threshold DNL (0.3 LSB)
     - 0.027
     - 0.005
     - 0.070
     - 0.022
     - 0.016
     - 0.051
   * - missing codes (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - preamplifier tail margin (0.05 V)
     - 0.508
     - 0.418
     - 0.313
     - 0.528
     - 0.430
     - 0.467
   * - input bandwidth, GHz (4 at slow)
     - 9.08
     - 5.89
     - 6.34
     - 8.78
     - 8.85
     - 6.31
   * - ripple shift at thresholds 8, 1, 15 (0.2 LSB)
     - 5e-5, 2.5e-3, 1.0e-3
     - 6e-5, 1.5e-3, 1.0e-3
     - 6e-5, 3.3e-3, 1.4e-3
     - 5e-5, 1.4e-3, 1.2e-3
     - 4e-5, 1.8e-3, 1.7e-3
     - 7e-5, 2.4e-3, 8e-4
   * - tree words wrong (0), skew (10 ps)
     - 0, 0.6
     - 0, 0.8
     - 0, 0.7
     - 0, 0.7
     - 0, 0.6
     - 0, 1.0
   * - tree HBT vce (1.5 V), lowest tail drain (0.3 V)
     - 1.13, 0.69
     - 1.33, 0.74
     - 1.26, 0.48
     - 1.18, 0.90
     - 1.35, 0.79
     - 1.15, 0.63
   * - open pins: HBT vce (1.5 V), LV vds (1.2 V)
     - 1.07, 0.80
     - 1.14, 0.87 (ramped start)
     - 1.17, 0.70
     - 1.11, 1.04
     - 1.14, 0.91 (ramped start)
     - 1.07, 0.78
