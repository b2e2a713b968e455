Recorded runs
=============

CI judges every row of the specification on each landing. The runs below are
longer, or look at the design from another side, so they are make targets
that you start by hand. Each section names the command and the revision that
made its figures. Runs of one revision give the same figures run for run,
because every mismatch draw has a fixed seed.

Model against the transistors
-----------------------------

``make model-compare`` runs the whole converter and the model bench with its
clocked part (``clocked=1``) on the same corner and draws, and plays the
conversion bench's stimulus through the model with each run's parameters. At
slow it takes the five runs of ``make conversion-mismatch``. The benches
instantiate the bias cell, front end, comparators and clock in the same order,
so a draw number gives those devices the same draw in both. The ENOB of one
record of 128 codes hangs on its phase and offset, so the table compares the
same codes, and the model rows of CI take the lowest of 16 phases instead.

The table gives the runs of revision 208e0c0 (slow conversion and model runs,
tt conversion runs) and 50a4ce1 (tt model runs), whose decks differ only in
the regeneration deck's search. The regeneration deck of
the slow model runs still searched its balance points by false position,
which gave the same time constants to 0.4% as the bisection of later
revisions and leaves the model's ENOB at 5 GS/s unchanged.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes that differ, of 128
     - Transistor ENOB
     - Model ENOB
   * - tt
     - 27
     - 3.681 bit
     - 3.798 bit
   * - tt, draw 1
     - 16
     - 3.632 bit
     - 3.734 bit
   * - tt, draw 2
     - 10
     - 3.773 bit
     - 3.777 bit
   * - slow
     - 7
     - 3.726 bit
     - 3.719 bit
   * - slow, draw 1
     - 24
     - 3.425 bit
     - 3.493 bit
   * - slow, draw 2
     - 18
     - 3.460 bit
     - 3.594 bit
   * - slow, draw 3
     - 24
     - 3.627 bit
     - 3.632 bit
   * - slow, draw 4
     - 21
     - 3.606 bit
     - 3.545 bit

The model reads within 0.01 bit of the transistors at slow without mismatch,
with 7 codes that differ, where revision e8f6852 read 19 codes and 0.03 bit.
Under mismatch at slow it reads from 0.06 bit below to 0.13 bit above the
transistors (draws 4 and 2), where e8f6852 read 0.16 and 0.27 bit above in
draws 1 and 2. At tt without mismatch it still reads 0.12 bit above them.
Every code that differs does so by one. The aim of 0.05 bit and 8 codes is
met at slow without mismatch only.

Three attempts brought the model this far, each on the same records:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt nominal: codes that differ, model against transistors
     - slow nominal: the same
   * - thresholds from the held ramp, regeneration from the edge (e8f6852)
     - 23, 3.861 against 3.681 bit
     - 19, 3.697 against 3.726 bit
   * - clocked sampler offsets and the memory of the last decision (a
       working copy of 81aa214)
     - 19, 3.771 against 3.681 bit
     - not run
   * - the same, with the regeneration deck and apertures without the ramps'
       lag (208e0c0 and 50a4ce1)
     - 27, 3.798 against 3.681 bit
     - 7, 3.719 against 3.726 bit

What remains is mostly timing. On the slow record of a working copy with
200 ohm sampler loads, moving every aperture 3 ps later took the codes that
differ from 31 to 11. The effective instant at which a sampler holds, against
the crossing of its clock terminals, is not measured yet.

The whole converter under mismatch at slow
------------------------------------------

``make conversion-mismatch`` on revision 208e0c0 started every run from its
operating point and gave:

.. list-table::
   :header-rows: 1

   * - Run at slow
     - Code error
     - ENOB
     - Model ENOB, lowest and mean of 16 phases
   * - nominal
     - 1 LSB
     - 3.726 bit
     - 3.552, 3.617 bit
   * - draw 1
     - 1 LSB
     - 3.425 bit
     - 3.378, 3.498 bit
   * - draw 2
     - 1 LSB
     - 3.460 bit
     - 3.557, 3.642 bit
   * - draw 3
     - 1 LSB
     - 3.627 bit
     - 3.502, 3.568 bit
   * - draw 4
     - 1 LSB
     - 3.606 bit
     - 3.433, 3.513 bit

The goal of 3.5 bit in every draw is not met (design failures, ENOB margin at
slow under mismatch), and the corrected model misses model_enob in draw 1.
At slow the sine at the pins peaks at 187 mV and thresholds 1 and 15 sit at
about ±186 mV, while the input path passes 91.2% of the amplitude at 2.42 GHz
to the samplers, so codes 0 and 15 are never reached and a few mV of common
shift in a draw moves the quantization pattern of the whole record.

8 GS/s at slow
--------------

The model at 8 GS/s takes its pole matched at 3.875 GHz (34.1 ps at slow
nominal, against 29.5 ps at 2.42 GHz) and the same apertures without the
ramps' lag. In the CI run of revision b6a85a7 its lowest ENOB of 16 phases
at slow read 3.106 to 3.310 bit over the ten draws, under the stretch goal
of 3.4 bit in every draw, and 3.518 bit at tt without mismatch. With the
apertures of the peak-slope ramps and the 5 GS/s pole, revision a114451 had
read 2.481 bit in draw 7, where tau was mismeasured at 20 ps.

The transistor counterpart, ``signoff sim signoff/malva.toml conversion
--corner slow --samples 2 --at period=125p`` on revision b6a85a7, was still
running when these figures were recorded, so no transistor figure at 8 GS/s
stands beside the model's here. Another seed of the model at slow
(``signoff sim signoff/malva.toml model --corner slow --samples 2 --seed 2``,
revision b6a85a7) read 3.439 and 3.319 bit at 5 GS/s, so the miss of
model_enob holds on a second seed, with its clocked thresholds within
0.034 LSB and tau's sides within 0.9%.

The conversion bench at 8 GS/s also gives the fall time of the Gray tree's
clock branch c4, which carries 27 latches and 150 fF on one clkbuf: at 5 GS/s
at slow it falls in 66.9 ps (10 to 90% of its 0.33 V swing), more than half
the 62.5 ps half period at 8 GS/s.

Metastability
-------------

``make metastability`` (``signoff sim signoff/malva.toml metastability
--corner slow``, revision b6a85a7) checks the model's criterion on a sampler
that feeds its slave and the first tree latch on a clock of 50% duty, with
reltol=1e-5, from 10 uV to 2 mV beyond the sampler's balance point
(-1.922 mV in that deck, -1.925 mV in the regeneration deck). The regeneration
deck gave tau_s = 12.90 ps, tau_latch_s = 18.00 ps and swing_v = 0.231 V.

.. list-table::
   :header-rows: 1

   * - Stage
     - Hold until the next stage holds
     - Band by the equation, up to this stage
     - Transistors, both sides
   * - sampler
     - 101.5 ps
     - 88 uV
     - missed at 20 uV and met at 50 uV; decision time against
       ln(overdrive) with slopes of 13.0 and 12.9 ps, which reach the hold
       at 11 uV
   * - slave
     - 104.6 ps
     - 0.26 uV
     - met at every overdrive from 10 uV
   * - first tree latch
     - 100.4 ps
     - 1.0 nV
     - met at every overdrive from 10 uV

The sampler's own slope agrees with tau_s within 1%, and the equation's band
for the sampler alone lies a factor of eight above the transistors' limit,
because it counts the whole swing rather than a quarter of it and leaves out
the sampler's gain in track. The chain resolves every overdrive that the
simulator can hold apart, so at 5 GS/s metastability costs the converter
nothing that the model or the transistors can show.

Clocked supply ripple
---------------------

``make ripple-clocked`` (revision d429d9d) puts the ripple bench's 20 mVpp at
100 MHz on vcc while the clock runs at 5 GHz. A first deck with the clock
held finds the threshold of comparator 8 and takes 1 LSB from the ladder taps
of thresholds 1 and 15 and the input buffer's gain. The second deck holds the
input 10 mV and then 6 mV above that threshold for eight cycles each, so that
every decision has the same sign and the sampler's memory of its last
decision does not change, and the two levels give the gain from the pins to
the sampler's output 5 ps after its hold. The ripple then runs for one period
at the lower level, and the figure is the peak movement of the threshold less
a straight drift through the first and last holds of the period.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 LSB (ladder)
     - Threshold 8
     - Thresholds 1 and 15 (``--at outer=1``)
     - CPU a run
   * - tt
     - 25.15 mV
     - 0.0042 LSB
     - 0.0031 and 0.0102 LSB
     - 7.8 min (20.3 with the outer thresholds)
   * - slow
     - 26.36 mV
     - 0.0017 LSB
     - 0.0021 and 0.0029 LSB
     - 8.6 min (22.4)

The readings scatter from hold to hold by 40 to 100 uV at the pins at tt, and
the tt figure comes from one hold about 0.15 mV off its neighbours, so it is
an upper bound. At slow the movement follows the ripple, lowest when vcc is
highest. A change of the sampler's gain with the supply counts as movement
too, scaled by the 6 mV of overdrive.

Other recorded runs
-------------------

.. list-table::
   :header-rows: 1

   * - Command, revision
     - Result
   * - ``signoff sim signoff/malva.toml bandwidth --corner C`` for tt,
       slow_cold and fast, 894f946
     - -3 dB input bandwidth from 50 ohm of 7.56 GHz at tt, 6.05 GHz at
       slow_cold and 9.93 GHz at fast
   * - ``make mismatch``, e8f6852
     - 10 draws of the thresholds bench: worst INL 0.266 LSB at slow_cold and
       0.240 LSB at fast, offset mean 0.89 and 0.91 mV, sigma 2.38 and
       1.98 mV
   * - ``make noise``, e8f6852
     - the comparator at mid-scale in track at tt, an estimate from .noise:
       2.38 mV rms at sampler 8's output, 0.39 mV rms (0.016 LSB) referred to
       the pins
   * - ``make crossed``, e8f6852
     - every bench at six crossed corners of the ranges, all rows held (the
       design review gives the table)

The circuits of these revisions are those of today's, apart from comments.

``make sizing`` sweeps the device tables again, compares LV tail unit
candidates, prints the sizes and measures the 50 ohm terminations, and it
passes. The saturation voltage of a unit is taken at the knee of its output
curve, 95% of the line fitted to the saturated part, so the output slope is
kept apart. Every LV tail is built from a unit of 20 um by 1.25 um (0.162 V
at 100 uA, against the 0.20 V rule of 0.15 V and a 0.05 V margin), and the
thresholds bench measures the preamplifier tails' margin over it
(preamp_tail_margin). The design failures give the history under "LV tail
saturation voltage" and the two sections after it.

Run time
--------

The CI run of revision e77e7ec (``bash .ci/run`` on a clean clone, empty
HOME, default jobs, nothing else running) took 30.9 minutes of wall time and
180.1 CPU minutes for ``make check``. The benches of the malva configuration
took, from the first and last file times of each run folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run, mean
     - Longest
   * - conversion
     - 4
     - 11.8
     - 12.6
   * - model (11 with the clocked ramps)
     - 26
     - 2.3
     - 5.2
   * - thresholds
     - 44
     - 0.6
     - 1.1
   * - tree
     - 4
     - 2.3
     - 2.9
   * - open_inputs
     - 1
     - 4.7
     - 4.7
   * - ripple
     - 7
     - 1.0
     - 1.1
   * - bandwidth
     - 1
     - 0.3
     - 0.3
   * - monitor_flow
     - 1
     - 6.7
     - 6.7

The model runs with the clocked ramps took 4.05 to 5.15 minutes each by their
own cpu_minutes, and 3.76 and 3.86 in the two planted faults that rerun a tt
model row (under faults, not in the table), against 0.15 to 1.04 for the runs
without them, so the ramps add about 50 CPU minutes to a run.
