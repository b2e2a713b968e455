Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and again from a second reading of the plan and the
specification. Each finding below was worked through with a concrete case. The
table gives the failing case, its severity, the fix, and the test or run that
covers it.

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
     - not built yet: listed as frontend_layout in signoff/pending
   * - S2
     - Swapping outp and outn between preamplifier and sampler in every
       comparator inverts each t_k. Only g3 changes, code c reads as 15 - c,
       and a free-phase sine fit takes the inversion for one more cycle of
       latency.
     - serious
     - The conversion bench holds the input above full scale, steps it below,
       and requires 1000 followed by 0000. Latency is counted from that step.
     - overrange row at every corner
