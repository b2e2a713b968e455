MALVA real-number model
=======================

The real-number model ``malva_model`` (``model/malva_model.sv``) converts a
differential source EMF to Gray words the way the converter does. The input
passes one pole, fifteen comparators sample it on each rising clock edge at
their own instants, each latch regenerates or stays metastable, and the Gray
tree's XOR equations give the word, which comes out a fixed number of cycles
later. Every figure of the model comes from a parameter file, so the same
module stands for any corner or mismatch draw whose parameters have been
measured on the transistor circuit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``clk``
     - input logic
     - sampling clock, each rising edge samples the input
   * - ``emf``
     - input real
     - differential source EMF in volts, behind 2 × 50 ohm
   * - ``gray``
     - output logic [3:0]
     - ``{g3, g2, g1, g0}``, ``latency_cycles`` rising edges after the
       sampling edge

The output reads ``xxxx`` until the first sample has passed the latency.

Equations
---------

The pins see the EMF through the source resistance and the termination::

    v_pin(t) = emf(t) * R / (R + 50 ohm)

The input pole filters the pin voltage, ``dv_f/dt = (v_pin - v_f) / pole_s``.
The model starts at rest on the first input value and takes ``emf`` as
straight between two of its changes, over which it integrates the pole
exactly. At a rising edge t_n comparator k takes ``x_k = v_f(t_n + a_k)``,
and its preamplifier and sampler give::

    y_k = G_k * (B_gain * x_k + B_off - (r_k - r_(16-k)) - P_k) - S_k + M_k * (2 * t_k' - 1)

t_k' is the comparator's previous decision (0 before the first). A decision
leaves its sampler's output and its preamplifier's output a little on its own
side when the next track phase ends, so M_k pulls the next decision the same
way. The decision is ``t_k = (y_k > 0)``, except that a decision that three
regenerating stages cannot carry to the swing before the stage after them
holds is metastable and takes a bit drawn from the seed::

    |y_k| * exp(t_r / tau_s + (t_slave + t_tree) / tau_latch_s) < swing_v

The sampler regenerates for t_r, the time from the sampling edge to the next
falling edge, on which the slave latch holds. The slave then regenerates for
t_slave, until the next rising edge, on which the first latch of the Gray
tree holds, and that latch for t_tree, until the falling edge after it. With
the testbench's clock of 50% duty each of the three is half a period. The
Gray bits are::

    g3 = t8
    g2 = t4 ^ t12
    g1 = t2 ^ t6 ^ t10 ^ t14
    g0 = t1 ^ t3 ^ t5 ^ t7 ^ t9 ^ t11 ^ t13 ^ t15

A bubble in the thermometer code therefore decodes to what the tree puts out.
The threshold of comparator k at the pins is::

    V_k = [(r_k - r_(16-k)) + P_k + S_k / G_k - B_off] / B_gain
    V_k(after 0) = V_k + M_k / (G_k * B_gain)
    V_k(after 1) = V_k - M_k / (G_k * B_gain)

and at the EMF it is ``V_k * (R + 50 ohm) / R``. A slow ramp up meets the
threshold after a 0 and a slow ramp down after a 1, so the two differ by the
hysteresis ``2 * M_k / (G_k * B_gain)``. The preamplifier's gain divides only
its sampler's offset and memory, never the tap difference.

Parameters
----------

The model reads its parameters at time zero from the file that the plusarg
``+model_params=FILE`` names. Each line holds one parameter as
``name value [value ...]``, and blank lines and lines starting with ``#`` are
skipped. Vectors hold 15 values, comparator 1 first. The model stops with
``$fatal`` on a missing, repeated or unknown name, a wrong number of values, a
value that is not a number, or a value out of range (a resistance, pole, time
constant, swing or preamplifier gain that is not positive, a buffer gain of
zero, a latency outside 1 to 63, a latency or seed that is not an integer).

.. list-table::
   :header-rows: 1

   * - Name
     - Values
     - Block
     - Meaning
   * - ``termination_ohm``
     - 1
     - input pins
     - termination R of each pin to the AC-grounded centre tap
   * - ``buffer_gain``
     - 1
     - inbuf
     - B_gain, d(bufp - bufn)/d(vinp - vinn)
   * - ``buffer_offset_v``
     - 1
     - inbuf
     - B_off, bufp - bufn at zero input
   * - ``pole_s``
     - 1
     - input pins and inbuf
     - time constant of the single input pole
   * - ``tap_difference_v``
     - 15
     - ladder
     - r_k - r_(16-k)
   * - ``preamp_offset_v``
     - 15
     - preamplifiers
     - P_k, zero crossing of preamplifier k in (bufp - bufn) - (r_k - r_(16-k))
   * - ``preamp_gain``
     - 15
     - preamplifiers
     - G_k, gain of preamplifier k at that crossing
   * - ``sampler_offset_v``
     - 15
     - samplers
     - S_k, offset of sampler k at its own input, with the clock running
       (track mode in the runs that skip the clock)
   * - ``aperture_s``
     - 15
     - samplers and clock tree
     - a_k, instant at which comparator k samples, after the rising clk edge
       (may be negative)
   * - ``tau_s``
     - 1
     - samplers
     - sampler regeneration time constant
   * - ``swing_v``
     - 1
     - samplers
     - sampler output swing
   * - ``latency_cycles``
     - 1
     - Gray tree
     - clock cycles from the sampling edge to the Gray output
   * - ``seed``
     - 1
     - model
     - seed of the draws that resolve metastable decisions
   * - ``memory_v``
     - 15
     - samplers and preamplifiers
     - M_k, pull of the previous decision at the sampler's input
   * - ``tau_latch_s``
     - 1
     - latches
     - regeneration time constant of the slave and the Gray tree's latches

``model/simulate.py`` reads and writes the same format. ``read_params(path)``
returns a dict of name to float or list of 15 floats and raises
``ValueError`` on a file that the model would refuse, and
``write_params(path, values)`` writes such a dict after the same checks.

Running the model
-----------------

The testbench ``model/model_tb.sv`` is an Icarus top. It drives ``emf`` from
plusargs, runs a clock of 50% duty, and prints one line per clock, the cycle
number and the Gray word read on the falling edge. Word n belongs to the
sample taken ``latency_cycles`` edges earlier. You compile and run it with::

   mkdir -p build
   iverilog -g2012 -o build/model.vvp model/malva_model.sv model/model_tb.sv
   vvp -n build/model.vvp +model_params=params.txt +period=200e-12 +cycles=1100 \
       +stimulus=sine +amplitude=0.36 +frequency=2.421875e9 +phase=0

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - ``+period=S``
     - clock period
   * - ``+first_edge=S``
     - time of the first rising edge, one period by default
   * - ``+cycles=N``
     - clocks to run and words to print
   * - ``+stimulus=sine``
     - ``+amplitude=V`` (EMF peak), ``+frequency=HZ``, ``+phase=RAD`` (phase
       at the first rising edge) and ``+start=S`` (before it the table of
       ``+pwl``, or zero)
   * - ``+stimulus=ramp``
     - ``+from=V``, ``+to=V`` and ``+duration=S``, from time zero, then held
   * - ``+stimulus=pwl``
     - the EMF of the table ``+pwl=FILE``, one ``time value`` line a point

The testbench updates ``emf`` at every breakpoint of the stimulus and on a
grid in between. For a ramp or a table the grid is one period, which is exact
for straight segments. For the sine it chooses the grid so that the straight
segments stay within 10 uV of the EMF, 1.385 ps at 5 GS/s and 0.865 ps at
8 GS/s for a 0.36 V peak. The update values lie a factor
2 / (1 + cos(w h / 2)) outside the sine, so that the segments of length h
miss it by at most A tan^2(w h / 4) on either side. Note that the model wakes
only on a change of ``emf``. A testbench that holds a level and then starts a
slope must write a change at the corner, and ``model_tb`` writes a repeated
value 1 fV off for that reason.

From Python, ``model/simulate.py`` compiles the model once into a work folder
that you give and runs ``vvp`` there. Each function raises ``ValueError``
when Icarus fails, the model stops, or a run prints fewer words than asked.
``params`` is the path of a parameter file or a dict as ``write_params``
takes it.

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - ``thresholds(params, work, falling=False)``
     - the fifteen thresholds at the pins in volts, from slow ramps of the EMF
       at 5 GS/s, rising or falling
   * - ``records(params, rate_hz, work, jobs=1, frequency=31/64)``
     - the 16 code records of a sine at ``frequency`` times the rate, one for
       each start phase
   * - ``enob(params, rate_hz, work, jobs=1, frequency=31/64)``
     - lowest, mean and highest ENOB of those records and the SINAD of the
       lowest, as ``EnobSpread``
   * - ``conversion_codes(params, work)``
     - the 128 codes after latency for the stimulus of the conversion bench

``thresholds`` first ramps the EMF from -0.6 to 0.6 V in steps of 1 mV a
sample. Around each comparator's step it then runs a ramp of 0.018 mV of
EMF a sample through a window 1 mV wider on each side, after a hold that lets
the pole settle. The threshold is the pin voltage in the middle of the range
from the lowest sample that reads the code or above to the highest that reads
below it (``ramp_transition`` in ``malva_measure``). A window that does not
start and end with 16 clean samples is widened fourfold and run again, up to
three times, because a metastable comparator may read clean for a few samples
inside its bouncing range. With ``falling=True`` every ramp runs down, so each
comparator meets its threshold after a 1.

``enob`` drives a sine of 0.36 V peak EMF at 31/64 of the rate from time
zero, at 16 start phases spread evenly over 1/64 of the input period (one
phase step of the record; at another coherent frequency, its own phase
step). Each
record holds 1024 codes taken after the latency and after the pole has
settled to 1 uV, and ``enob_spread`` in ``malva_measure`` takes the ENOB of
each. ``jobs`` sets how many phases run at once.

``conversion_codes`` plays the EMF of ``benches/conversion.sp``: 0.6 V until
1.95 ns, -0.6 V from 1.97 to 2.98 ns, zero at 3.0 ns, then a sine of 0.36 V
peak at 2.421875 GHz, with rising edges at 110 ps and every 200 ps after. It
picks the 128 codes with the conversion check's own ``analyse``, so they
compare code by code with the transistor run, and it refuses a run whose
overrange step shows another latency than the parameter.

Parameters from the transistors
-------------------------------

The model bench (``benches/model_bench.py``, bench ``model`` of
``signoff/malva.toml``) measures every parameter on the transistor circuit at
the corner and in the mismatch draw of its run, and then runs the model. The
front end (extracted), the samplers, the clock and the bias cell of the
thresholds bench run one transient, so every block carries the draw of that
sample. Its decks write the names inside the drawn front end as its
extracted netlist has them (``xfe.xp1_cp``), because signoff renames nothing
in a command bench's own decks.

.. list-table::
   :header-rows: 1

   * - Time
     - Stimulus, EMF behind 2 × 50 ohm
     - Parameters
   * - 0.3 ns
     - step of 20 mV from mid-scale, clock held, samplers in track
     - ``pole_s``, the single pole that attenuates 2.42 GHz as much as the
       step response of sampler 8's output does (the sampler holds and
       regenerates its own output, so its tracking bandwidth counts), and
       the same at 3.875 GHz for the 8 GS/s parameters
   * - 2 to 42 ns
     - ramp from -0.44 to 0.44 V, clock held
     - ``termination_ohm`` (pins against EMF), ``buffer_gain`` and
       ``buffer_offset_v`` (least-squares line of bufp - bufn against the
       pins), and for each comparator the tap difference, the preamplifier's
       offset and gain where its output crosses zero, the sampler's offset
       (the preamplifier output where the sampler output crosses zero), and
       the transistor threshold (the pins at that crossing)
   * - 42.3 to 46.7 ns
     - ramps up and down between -0.7 and 0.7 V at 1.10, 5.48 and 8.77 V/ns
       (0.55, 2.74 and 4.38 mV/ps at the pins at tt: a fifth of the 90%
       sine's peak slope at 5 GS/s, that peak, and the peak at 8 GS/s),
       clock held
     - each comparator's input delay at each slope, from the pins crossing
       its threshold to its sampler's output crossing zero, the mean of both
       directions
   * - 47.0 to 47.4 ns
     - clock running at 5 GHz
     - each sampler's clock delay, from the second rising clock edge at the
       pins to the crossing of that sampler's own clock terminals
   * - 47.9 to 57.9 ns
     - clock running, ramps up and then down between -0.48 and 0.48 V at
       40 mV a cycle (about 20 mV at the pins), 24 cycles each
     - the clocked thresholds at the pins in each direction, ``sampler_offset_v``
       and ``memory_v``

The aperture of comparator k is its clock delay less its input delay, plus
``pole_s``, which the model's pole adds back. The input delays of every
comparator grow as 1/slope: a ramp that starts from a level held beyond full
scale carries a threshold lag of 3 to 5 mV into its crossing, which a sine at
31/64 fs does not. The bench therefore fits ``delay = d0 + h / s`` over the
three slopes (``fit_ramp_delays`` in ``malva_measure.slopes``) and takes d0,
the delay of a ramp of unbounded slope, for every rate. It prints the largest
lag h as ramp_lag_max_mv. On a conversion record at slow, 31 of 128 codes
differed from the transistors with d0, 39 with the delays of the peak-slope
ramps alone, and 51 with each comparator's delay interpolated at the slope
that the sine has at its threshold (the slow run of a working copy with
200 ohm sampler loads, model and conversion benches of the same circuit).
``model.params`` holds the 5 GS/s pole and apertures and
``model8.params`` the 8 GS/s ones, and each ENOB row runs its own file.

In the clocked ramps each sampler's output is read 5 ps after its own hold
edge, where it still grows in proportion to the overdrive, and set against a
reference read at the instant that the hold takes. The threshold of each
direction is the reference at the zero of the readings, through the two holds
around it and the one before them, which all follow the same previous decision
(``clocked_thresholds`` in ``malva_measure.blocks``). Three references give
three figures:

.. list-table::
   :header-rows: 1

   * - Reference
     - Read before the hold by
     - Figure
   * - the pins
     - the input delay to the sampler output
     - the clocked thresholds at the pins, which check the model
   * - the preamplifier output
     - the sampler's own delay (input delay to the sampler output less
       that to the preamplifier output)
     - ``sampler_offset_v``, the mean of both directions
   * - the preamplifier's line, G_k * (bufp - bufn - (r_k - r_(16-k)) - P_k)
     - the delay from the buffer output to the sampler output
     - ``memory_v``, half the difference of the directions

The memory is taken against the preamplifier's line, because the sampler's
regenerated output kicks back into the preamplifier output, and that part of
the memory is on the preamplifier output itself. The model's thresholds, found
by slow ramps up and down through the model, are then compared with the
clocked thresholds at the pins (model.clocked_threshold_error_lsb, the
largest difference over both directions, in LSB of the least-squares line of
the clocked thresholds). Those ramps run with ``tau_s`` set to 0.1 ps, which
closes the metastable band, because the transistor thresholds are zero
crossings of sampler outputs read before they resolve. With the band open, a
random draw inside it flips the memory and moves the step of a ramp by up to
the band (1.9 mV at the sampler input for a tau of 20 ps). The bench also prints each clocked threshold, the
largest hysteresis (hysteresis_max_mv, hysteresis_max_lsb) and the largest
move of a clocked threshold from the held one (clocked_shift_max_mv). The
held-ramp check (model.threshold_error_lsb) runs the model with the track-mode
sampler offsets and no memory, so it compares like with like. The ENOB runs
and ``model.params`` take the clocked sampler offsets and the memory.

A second deck (benches/regeneration.py) gives ``tau_s``, ``tau_latch_s`` and
``swing_v``. The clock comes from a 1 Vpp source behind 50 ohm with 20 ps
edges through clkin and the five clock buffers, each loaded with the wire
estimate and the clock pairs of its branch. A sampler fed through 133 ohm
drives its slave latch and the first tree latch, and a latch fed from a
slave's level through 375 ohm, with a slave's load, is clocked the other way
round, so that it tracks from the operating point as the sampler does. The
first high phase of the clock lasts 300 ps, so both cells hold for 250 ps
after their hold edge with nothing left from an earlier cycle. The deck
first finds each cell's balance point by bisection in 18 runs over ±16 mV
for the sampler and ±50 mV for the latch, on the sign of the output's growth
from 70 to 240 ps after the first edge at the pins. The growth is taken
rather than the output because a cell with offsets balances at a
differential output of several mV, and by 240 ps every input further than
about a microvolt from balance has decided. The bracket left must be under
1 uV. It then records each cell at 0.01, 0.025, 0.06, 0.15, 0.4 and 1 mV
above and below its balance point. A decision time runs from the crossing of
the cell's own clock to the last crossing of a quarter of the swing that the
largest overdrive reaches on that side. An overdrive whose output has passed
that level before the clock edge has reached 90% of its level is left out,
which drops the larger ones at tt, where the sampler regenerates with about
6 ps, and three or more must remain on each side. The time constant of each side is the slope of the
decision time against ln(overdrive), fitted by least squares, and the
parameter is the mean of both sides. The model bench prints the sides
(tau_above_ps, tau_below_ps), their relative difference
(tau_side_difference, which the model_tau_sides row holds) and the balance
points. ``swing_v`` is the sampler's output at the end of the record at the
largest overdrive, the mean of both sides. Every run of the deck starts from
rest by a 6 ns transient, because Newton iteration failed on its held
latches in some runs.

The latency is the three cycles that the
tree bench measures and its tree_latency row holds. The model's fifteen
thresholds, found by the slow ramp through the model, are compared with the
transistor thresholds of the same run (model.threshold_error_lsb, in LSB of
the transistor thresholds' least-squares line).

Runs at tt, slow_cold and fast with a seed feed only model_thresholds, so
they stop after the held ramp and skip the fast ramps, the clock, the clocked
ramps, the regeneration deck and the model's ENOB. Their parameter files hold round
values for the pole, apertures and regeneration, which the slow ramp through
the model does not depend on, the track-mode sampler offsets and no memory. Every deck finds its operating point as the other benches do:
Newton iteration and stepping first, and a 200 ns start from rest in the same
draw only where that fails (start_from_rest prints which).

Metastability against the transistors
-------------------------------------

``make metastability`` runs benches/metastability.py at slow without
mismatch. It first runs the regeneration deck for ``tau_s``,
``tau_latch_s`` and ``swing_v``, then the same circuit on a clock of 50%
duty with reltol=1e-5, abstol=1e-15 and vntol=1e-9, in which the sampler
feeds its slave and the slave the first tree latch. It finds the sampler's
balance point by bisection in 26 runs, on the growth within the 100 ps hold,
and records the chain at 10 uV to 2 mV above and below it. A stage has decided when its output has passed a quarter of its
swing at the largest overdrive by the hold edge of the next stage. The
script writes each stage's decision time against ln(overdrive) to
decisions.txt and prints, for each stage, the band that the equation gives
up to that stage beside the overdrives at which the transistors missed and
met that stage's deadline. The transient from rest failed on its first time
point with reltol at 1e-6, 2e-6 and 3e-6, so reltol stays at 1e-5.

The recorded runs (doc/runs.rst, Metastability) give the figures of the
latest run.

Run time
--------

Icarus spends about 14,000 host instructions on each update of ``emf``, and a
sine within 10 uV needs about 144 updates a clock cycle at any rate, because
the input is at 31/64 of it. An ENOB run therefore costs 16 phases of about
1030 cycles each. On the project's 8-core machine, shared with other runs,
the parameters of ``tests/cases/model_composition.txt`` took these CPU
times, and the same parameters with an aperture of 12 ps on every
comparator took the second column.

.. list-table::
   :header-rows: 1

   * - Call
     - CPU time
     - without negative apertures
   * - ``thresholds``
     - 0.7 s
     - 0.7 s
   * - ``enob`` at 5 GS/s
     - 9.6 s
     - 7.5 s
   * - ``enob`` at 8 GS/s
     - 10.6 s
     - 7.9 s

The clocked ramps are the longest part of the model bench. With ramps of
about 10 mV a cycle at the pins, the ten draws and the nominal run at slow
took 11.7 to 13.1 CPU minutes a run by the bench's own cpu_minutes (a working
copy of 81aa214, three runs side by side). With 20 mV a cycle the five runs
of ``make model-compare`` at slow took 9.2 to 10.6 CPU minutes a run
(revision 208e0c0, about twelve runs side by side on eight cores), of which
the front-end deck took about 7 minutes, the regeneration deck 1 to 2 and the
model's own runs about 1.5. Runs that stop after the held ramp take about
1 minute.

Special cases
-------------

A negative aperture needs the input before the clock edge. The model keeps
the input from a tenth of a period before the next edge is due, less the
earliest aperture, and it stops with ``$fatal`` when an edge comes earlier
than that. Until the second edge it keeps the whole input.

Metastable draws come from ``$random`` on one state seeded by ``seed``, in
the order of samples and comparators, so a run repeats exactly with the same
seed and stimulus.

The model reads its parameters and may stop at time zero. In Icarus a
``$finish`` later in the same time step leaves an exit code of 0, so a
testbench should start its own processes only after its set-up, as
``model_tb`` does, and never finish at time zero.

Tests
-----

``tests/test_model.py`` runs the model in Icarus, and fails when ``iverilog``
or ``vvp`` is missing. It checks that the slow-ramp thresholds of two
parameter files with preamplifier gains of 0.8 and 1.3 on comparators 4 and
11, in both orders, match the static threshold above within 0.05 mV, and
that the planted fault ``tests/faults/model_gain_divides_taps.patch``, which
lets the gain divide the tap difference, misses it by more than 10 mV. It
compares the ENOB over phases of an ideal model with that of an ideal
quantizer of the same sine, computed in the test, and does the same with
comparators 9 to 15 sampling 20 ps late, which must lower the lowest ENOB by
more than 0.1 bit. It also checks the conversion codes of an ideal model
with early and late apertures, the seeded draws, the middle of a 4 mV
bouncing range, and that the model stops with a non-zero exit on a missing
parameter, a value that is not a number and a short vector. With a memory of
0.3 to 2.1 mV along the row, in both orders, the thresholds of ramps up and
down must lie within 0.05 mV of ``V_k + M_k / (G_k * B_gain)`` and
``V_k - M_k / (G_k * B_gain)``.

``tests/test_blocks.py`` checks ``clocked_thresholds`` on records of ramps of
10 mV a cycle up and down, with samplers that hold the pins a known lag before
their own hold edges and read +1 V in track. Known thresholds with a
hysteresis of -1 to 2 mV along the row, in both orders, must come back within
0.02 mV, and within 0.35 mV from samplers that limit at 0.12 V. A reference
read without its lag, a reading in track, an inverted sampler, a threshold
beyond the ramp, a record cut short, a missing direction and a non-finite
point must fail.
