MALVA datasheet
===============

MALVA is a 4-bit, 5 GS/s flash analog-to-digital converter in IHP SG13G2
with npn13G2 HBTs. It digitizes one in-phase or quadrature lane of a coherent
QPSK optical receiver and hands the DSP a 4-bit Gray word on every clock
cycle, with a half-rate clock beside the data.

The input buffer drives fifteen preamplifiers, which compare the input with
the taps of an rsil ladder. Each preamplifier feeds a sampler and a slave
latch, and a pipelined tree of clocked CML XOR gates turns the fifteen
decisions straight into Gray code. Gray code suffers less from bubbles in
the thermometer code than binary code does, so the converter carries no
bubble correction. The input buffer, the ladder and the preamplifier row
are drawn (doc/frontend.png). The comparators, the clock, the Gray tree and
the output drivers are schematics with estimated wire loads.

.. image:: frontend.png
   :width: 100%

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vcc
     - 2.375 to 2.625 V, 2.5 V typical
   * - Temperature
     - 0 to 85 °C
   * - Sample rate
     - 5 GS/s, one sample on each rising edge of ckp
   * - Clock
     - 5 GHz, 500 mVpp differential into ckp and ckn, biased on chip to
       vcc − 0.25 V, terminated in 2 × 50 ohm
   * - Input
     - 400 mVpp differential full scale at the pins, common mode vcc − 0.2 V,
       terminated in 2 × 50 ohm
   * - Ladder references
     - 1.55 V (vrt) and 1.35 V (vrb) at the ladder, 0.5 mA, from sources
       behind 50 ohm
   * - Bias current
     - 100 uA into ibias
   * - Output load
     - 100 ohm differential and 50 fF on each pin

You set the ladder references once, at the typical corner, and hold them.
Because they are fixed sources behind 50 ohm, 1 LSB at the input pins then
follows the ladder's resistance over process and temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 LSB at the pins
     - Full scale
   * - tt
     - 25.23 mV
     - 403.7 mVpp
   * - slow (85 °C, 2.375 V)
     - 26.53 mV
     - 424.5 mVpp
   * - slow_cold (0 °C, 2.375 V)
     - 25.80 mV
     - 412.7 mVpp
   * - fast (0 °C, 2.625 V)
     - 23.85 mV
     - 381.6 mVpp

From tt to slow the full scale grows by 5.1%, most of it from the ladder's
span, because its rsil segments rise against the fixed 50 ohm sources. The tap
difference of thresholds 1 and 15 grows by 4.5% (350.8 to 366.7 mV), and the
input follower's gain falls by 0.2% (0.9946 to 0.9924), both measured by the
model bench, at tt in the CI run of 894f946 and at slow without mismatch in
``make model-compare`` of revision e8f6852, whose circuits are the same. The
LSB comes from the thresholds bench in the CI run of revision 894f946, on the
extracted front end. If your receiver needs the same full scale at every
corner, derive vrt and vrb from a replica of the ladder.

The input, clock and output terminations are rppd resistors of 49.9 ohm at tt,
53.6 ohm at slow and 46.3 ohm at fast (sizing/termination.py of ``make
sizing``, run on revision 6c2a0c4). With the conversion bench's source, 0.36 V
peak of EMF behind 2 × 50 ohm, the pins see 361.4 mVpp at tt, 374.7 at slow,
375.4 at slow_cold and 347.2 at fast in the same CI run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - vinp, vinn
     - input
     - analog input, see above
   * - vrt, vrb
     - input
     - ladder ends
   * - ckp, ckn
     - input
     - sample clock, AC coupled or driven at vcc − 0.25 V
   * - ibias
     - input
     - 100 uA into the pin
   * - g3p/n, g2p/n, g1p/n, g0p/n
     - output
     - Gray code, g3 the most significant bit, CML back-terminated in 50 ohm
       to vcc, 175 mV a side into 100 ohm differential by design (7 mA into
       25 ohm)
   * - clkoutp, clkoutn
     - output
     - half-rate clock, same driver as the data
   * - vcc, vss
     - supply
     - 2.5 V and ground

Output coding and timing
------------------------

The output word is the Gray code of the number of thresholds below the
input. g3 equals comparator 8, g2 = t4 ⊕ t12, g1 = (t2 ⊕ t6) ⊕ (t10 ⊕ t14)
and g0 is the XOR of the eight odd comparators. An input above full scale
reads 1000 (code 15) and one below reads 0000, with no wrap.

A bubble still costs codes. With t5 low and t6 high, for example, the word
reads code 7 where 4 or 5 would be right. The thresholds keep their order at
every corner and in every mismatch draw of the CI run, which keeps bubbles to
the decisions that noise or metastability leaves near the edge.

The word sampled on a rising edge of ckp appears three clock cycles later.
The four bits and clkout leave one master-slave stage together and change
after the falling edge of ckp. clkout toggles once a cycle, so it runs at
2.5 GHz and marks every word with one of its edges. Take each word on both
edges of clkout, delayed by a quarter of the clkout period, which puts the
edge at the centre of the eye. The four bits and clkout leave within 1.3 ps
of each other at slow (tree bench).

Performance
-----------

Every figure comes from the CI run of revision b6a85a7 (``make check``), with
the conditions of the specification and the locked limits, unless the run
column names another command. The source column says what the figure rests
on: the extracted front end with the rest as schematic, the schematic alone,
the routed layout, or the real-number model. A worst figure is the worst of
tt, slow, slow_cold and fast unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
     - Source
     - Run
   * - Code error, 128 codes of a 90% sine at 31/64 fs, 5 GS/s
     - at most 1 LSB
     - 1 LSB (0 at slow_cold)
     - tt, slow, fast
     - extracted front end
     - conversion bench
   * - ENOB of the same 128 codes
     - at least 3.5 bit
     - 3.681 bit (3.726 slow, 3.885 slow_cold, 3.690 fast)
     - tt
     - extracted front end
     - conversion bench
   * - ENOB of the same record, 4 mismatch draws
     - 
     - 3.425 bit (3.460, 3.627, 3.606 in the other draws)
     - slow, draw 1
     - extracted front end
     - ``make conversion-mismatch`` on the same revision
   * - Largest distance of a code from the best-fit sine
     - 
     - 0.651 LSB
     - tt
     - extracted front end
     - conversion bench
   * - Latency
     - 3 cycles
     - 3 cycles
     - every corner
     - extracted front end
     - conversion bench
   * - Power at 5 GS/s
     - at most 800 mW
     - 533.0 mW (581.3 mW at fast)
     - tt
     - extracted front end
     - conversion bench
   * - Highest HBT collector-emitter voltage
     - at most 1.5 V
     - 1.389 V
     - slow_cold
     - extracted front end
     - conversion bench
   * - Highest LV NMOS drain-source voltage
     - at most 1.2 V
     - 0.907 V
     - fast
     - extracted front end
     - conversion bench
   * - Threshold INL, DNL
     - at most 0.3 LSB
     - 0.067 LSB, 0.068 LSB
     - slow_cold
     - extracted front end
     - thresholds bench
   * - Missing codes
     - none
     - none
     - every corner
     - extracted front end
     - thresholds bench
   * - Threshold INL under mismatch, 30 draws
     - at most 0.45 LSB
     - 0.272 LSB (sample 10)
     - tt
     - extracted front end
     - thresholds bench
   * - Threshold INL under mismatch, 10 draws
     - at most 0.45 LSB
     - 0.335 LSB (sample 10)
     - slow
     - extracted front end
     - thresholds bench
   * - Input offset at mid-scale, 30 draws
     - within 12.5 mV, 3 sigma
     - −5.44 to 7.61 mV (mean 1.08, sigma 2.17 mV)
     - tt
     - extracted front end
     - thresholds bench
   * - −3 dB input bandwidth from 50 ohm, at mid-scale (preamplifier 8)
     - at least 4 GHz
     - 5.88 GHz (7.56 tt, 6.05 slow_cold, 9.93 fast)
     - slow
     - extracted front end
     - bandwidth bench, at the other corners by ``signoff sim`` on the
       same revision
   * - Mid-scale threshold shift, 20 mVpp at 100 MHz on vcc
     - at most 0.2 LSB
     - 6.1e-5 LSB
     - slow
     - extracted front end
     - ripple bench
   * - The same, 3 mismatch draws
     - at most 0.2 LSB
     - 4.0e-4 LSB (sample 1)
     - tt
     - extracted front end
     - ripple bench
   * - Highest HBT collector-emitter voltage, clock and input pins open
     - at most 1.5 V
     - 1.095 V
     - fast
     - extracted front end
     - open_inputs bench
   * - Gray tree words wrong (16 codes, overranges, 240 single bubbles)
     - none
     - none
     - every corner
     - schematic
     - tree bench
   * - Model ENOB at 5 GS/s, lowest of 16 phases, 10 mismatch draws
     - at least 3.4 bit
     - 3.378 bit (3.386 in draw 7, 3.395 in draw 5), not met and in
       signoff/pending
     - slow, draw 1
     - model
     - model bench
   * - The same at the typical corner, no mismatch
     - at least 3.4 bit
     - 3.785 bit (mean of the phases 3.817)
     - tt
     - model
     - model bench
   * - Model ENOB at 8 GS/s (stretch goal)
     - at least 3.4 bit
     - 3.106 bit (3.106 to 3.310 in the ten draws), not met
     - slow
     - model
     - model bench
   * - Model thresholds against the transistors' on the held ramp, 5 draws a
       corner
     - at most 0.1 LSB
     - 0.0078 LSB
     - 
     - model and extracted front end
     - model bench
   * - Model thresholds against the transistors' with the clock running, both
       directions, 10 draws
     - at most 0.1 LSB
     - 0.032 LSB
     - slow
     - model and extracted front end
     - model bench
   * - Sampler regeneration time constant, 10 draws, and its two sides'
       difference
     - within 20% of nominal; at most 0.1
     - 11.98 to 13.33 ps against 12.90 ps nominal; sides within 0.9%
     - slow
     - schematic
     - model bench
   * - Fall time of the Gray tree's clock branch c4, 10 to 90%
     - 
     - 66.9 ps of a 0.33 V swing (58.5 ps at fast)
     - slow
     - schematic clock on the extracted front end
     - conversion bench
   * - Comparator noise at mid-scale, referred to the pins
     - 
     - 0.39 mV rms (0.016 LSB), an estimate from .noise
     - tt
     - schematic comparator on the extracted front end
     - ``make noise``, revision e8f6852

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise figure is the comparator's .noise in track, held at
mid-scale. It says that noise is small against the threshold errors, and
nothing about the regeneration.

The INL and DNL rows measure each threshold's distance from the
least-squares line through the fifteen, in LSB of that line's own step
(25.22 mV at tt, 26.50 mV at slow and 25.80 mV at slow_cold in the worst
draws and corners above). Expressed in LSB of 25 mV, the step of a 400 mVpp
full scale, the same distances read 0.069 LSB (INL) and 0.070 LSB (DNL) at
slow_cold, and under mismatch 0.275 LSB at tt and 0.355 LSB at slow.

Where the ENOB goes at slow
---------------------------

The table gives, for the slow corner without mismatch and in draws 1 and 2,
what the model gains in its lowest ENOB of 16 phases when one term is taken
out (``make enob-budget`` run by hand on the model runs of ``make
model-compare``, revision 208e0c0), beside what the transistors show on the
same draws (benches/comparator_report.py on ``make conversion-mismatch`` of
the same revision, one phase of 128 codes). The model's ENOB with every term
is 3.552, 3.378 and 3.557 bit, and the transistors read 3.726, 3.425 and
3.460 bit at their one phase.

.. list-table::
   :header-rows: 1

   * - Term
     - Model gain without it: nominal, draw 1, draw 2
     - Transistors
   * - amplitude at fin (input path roll-off, a flat path in its place)
     - +0.220, +0.166, +0.057 bit
     - best-fit amplitude 91.2% of the pin amplitude, codes 0 and 15 never
       reached
   * - decision memory (the last decision's pull on the next)
     - +0.119, +0.146, +0.136 bit
     - hysteresis of 7.7 to 8.4 mV at the pins between ramps up and down
       with the clock running (model bench)
   * - clocked sampler offsets, beyond the memory
     - +0.015, +0.013, -0.019 bit
     - clocked thresholds 1.4 to 2.2 mV from the held ones at most (model
       bench)
   * - static offsets (buffer, taps, preamplifiers, samplers)
     - +0.010, +0.130, +0.040 bit
     - thresholds moved by -3.95 and -4.05 mV on average from nominal
       (4.6 and 5.2 mV rms)
   * - aperture spread
     - -0.001, +0.099, +0.003 bit
     - sampling instants 2.0 and 2.9 ps rms from nominal
   * - metastability
     - 0, 0, 0 bit
     - no latched code unlike the output code

The roll-off and the memory are the largest terms in every run, and a
draw's common shift of its thresholds comes next. Three circuit changes
aimed at them (a zero in the preamplifier's degeneration, and faster sampler
loads) did not raise the transistors' lowest draw and were dropped, as the
design failures record under "ENOB margin at slow under mismatch".

Curves
------

The fifteen thresholds at the pins and their INL against the least-squares
line, at each corner, from the thresholds bench:

.. image:: thresholds.png

The 128 transistor codes at tt, folded onto one period of the input and laid
over their best-fit sine, from the conversion bench:

.. image:: codes.png

The model's spectrum at 5 GS/s at the phase that gives the lowest ENOB, with
the block figures of the slow mismatch draw that gives the lowest model ENOB
of the CI run (the plot names the draw):

.. image:: spectrum.png

The model's ENOB against input frequency at 5 GS/s in the same draw, lowest
and mean of 16 phases:

.. image:: enob_frequency.png

``make curves`` draws them from the latest ``make check`` (doc/curves.py),
and each plot names the revision of its run.

Real-number model
-----------------

model/malva_model.sv converts a source EMF to Gray words as the converter
does: one input pole, fifteen thresholds composed from the input buffer's
gain and offset, each preamplifier's offset and each sampler's offset with
the clock running, a memory of each comparator's last decision, an aperture
delay a comparator, and regeneration over the sampler, the slave latch and
the first tree latch with a seeded draw for a metastable decision. The model
bench measures these on the transistors at the same corner and in the same
mismatch draw, and checks the model's thresholds against the transistors'
with the clock held and with it running. Use it for records too long for the
transistor simulation. doc/model.rst gives its equations, parameters and run
time, and the recorded runs (doc/runs.rst) compare its codes with the
transistors'.

Code monitor
------------

rtl/malva_monitor.sv sits in the DSP. It takes sixteen Gray words at once at
312.5 MHz, puts out binary codes and counts a code-density histogram that you
read through a small register port. doc/monitor.rst describes its ports,
registers and the OpenROAD flow (worst slack 0.094 ns at 3.2 ns with a 5%
derate, no routing or DRC violation, monitor_flow in the CI run).

Changes from the original design
--------------------------------

The architecture follows Adamczyk and Noé, "5-bit 12.5 Gsamples/s
Analog-to-Digital Converter for a Digital Receiver in a Synchronous Optical
QPSK Transmission System", section II.

.. list-table::
   :header-rows: 1

   * - Item
     - Original
     - MALVA
     - Reason
   * - Process
     - 0.25 um SiGe:C BiCMOS, fT 120 GHz, BVCEO 2.3 V
     - IHP SG13G2 with npn13G2, fT 343 GHz at 2.5 mA an emitter unit
       (sizing table of ``make sizing``, tt)
     - the process of this design. Its HBTs are three times faster, but their
       collector-emitter voltage must stay at or below 1.5 V.
   * - Supplies
     - −4 V and +1.8 V
     - one 2.5 V supply
     - a CML stack holds two HBT levels and an NMOS tail within 1.5 V a
       device, and the DSP side needs no negative supply
   * - Resolution and rate
     - 5 bits above 12.5 GS/s, 31 comparators
     - 4 bits at 5 GS/s, 15 comparators
     - one QPSK lane needs 4 bits at 5 GS/s
   * - Full scale
     - 500 mVpp
     - 400 mVpp
     - the degenerated preamplifiers keep their gain up to the outer
       thresholds (±175 mV) within the 2.5 V headroom
   * - Comparator
     - preamplifier and two clocked latches
     - cascoded preamplifier with split-tail degeneration, a sampler of eight
       averaged instances a side loaded in 300 ohm, and a slave latch
     - offsets are untrimmed, and every npn13G2 instance carries its own
       emitter-area draw, so averaging instances lowers the offset. The
       300 ohm loads keep 4 GHz of bandwidth at slow.
   * - Tails and bias
     - not given
     - NMOS tails and pull-downs mirrored from one 100 uA current
     - the kit's LV and HV NMOS serve as current sources under the HBT
       stacks
   * - Outputs
     - 50 ohm to +1.8 V
     - 50 ohm back-terminated to vcc
     - one supply
   * - Power
     - 4.3 W
     - 533.0 mW at tt
     - fewer comparators, one lower supply
