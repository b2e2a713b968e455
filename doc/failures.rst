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
   tt, slow, slow_cold and fast. So the bias cell keeps its 1 mA line and the
   benches their 200 ns start, and the tails start about 1% short. A faster
   line that does not overshoot is the open candidate.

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

   A whole-converter run under mismatch costs about 13 CPU minutes a draw (the
   five runs of ``make conversion-mismatch`` took 4,042 s together), so the
   four draws at slow stay outside CI.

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
   100 ps steps and no shunts, and its start under mismatch stays open.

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
   and sampling instants, which these runs did not measure one by one.
