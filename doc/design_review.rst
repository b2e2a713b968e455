Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and again from a second reading of the plan and the
specification. The first whole converter was then reviewed from its netlists,
benches and runs on clean clones (rows R), and the plan for the drawn front end
and the model was read against the budgets (rows D). Each finding below was
worked through with a concrete case. The table gives the failing case, its
severity, the fix, and the test or run that covers it. Rows C come from the
crossed corners, and rows L from drawing the front end.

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
     - the design failures (Bench run time), which give each bench's CPU time
       and the count of runs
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
       rows simulate its extracted netlist (see R9)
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
     - KLU in every transient and AC bench, 200 ps steps in the thresholds
       sweep, 100 ps in the ripple sweep and 5 ps in the conversion, the tree
       fault aimed at a tree row at tt alone, and the extracted front end with
       its equal MOS fingers merged into m copies. Each lever was tried on one
       bench at one corner first (design failures, Bench run time). A shorter
       start with a 4 mA vbn line was tried and not adopted, because the
       conversion then failed to start at slow_cold.
     - the CPU time of ``signoff run -j 2`` on every configuration, recorded
       in the user guide
   * - R2
     - The whole converter did not start under three of four mismatch draws
       at slow (NaN in the HBT temperature limiter, then "timestep too
       small").
     - serious
     - Not fixed. Start steps of 50 ps started all eight draws tried at slow
       but failed at tt without mismatch, and node shunts, which started every
       run, ease the stress readings and were dropped. ``make
       conversion-mismatch`` runs four draws at slow.
     - open, in the design failures (Start of the whole converter under
       mismatch) with every trial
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
     - The thresholds bench measures the lowest tail drain at mid-scale,
       0.444 V at slow_cold, which leaves 0.108 V over the sized saturation
       voltage. The sizing rule of 0.2 V still fails, because its 95% current
       point measures the output slope and every tail shares the vbn gate
       line. Not fixed in the sizes.
     - preamp_tail_margin row at every corner; ``make sizing`` still exits
       non-zero (design failures, LV tail saturation voltage)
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
