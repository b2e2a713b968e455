MALVA datasheet
===============

MALVA is a 4-bit, 5 GS/s flash analog-to-digital converter in IHP SG13G2. It
converts one differential lane to a 4-bit Gray code, and gives a half-rate
clock with the data. The figures below are simulated in the CI run of
``signoff run signoff/malva.toml``, with the front end (input buffer, ladder
and preamplifiers) from its extracted layout and the rest from schematics
with estimated wire loads.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vcc
     - 2.375 to 2.625 V (2.5 V typical)
   * - Temperature
     - 0 to 85 °C
   * - Sample rate
     - 5 GS/s (clock at 5 GHz, 500 mVpp differential at the pins)
   * - Full scale
     - 400 mVpp differential, 1 LSB = 25 mV, common mode vcc - 0.2 V
   * - Ladder references
     - 1.55 V (vrt) and 1.35 V (vrb) at the ladder, 0.5 mA, set at tt and held
       at every corner
   * - Bias current
     - 100 uA into ibias
   * - Output load
     - 100 ohm differential and 50 fF on each pin

The ladder references are fixed EMFs behind 50 ohm, so 1 LSB at the input
pins follows the ladder's resistance. The nominal thresholds runs of the CI
run give:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 LSB at the pins
   * - tt
     - 25.23 mV
   * - slow
     - 26.53 mV
   * - slow_cold
     - 25.80 mV
   * - fast
     - 23.85 mV

From tt to slow the LSB grows by 5.1% (4.9% with the six-instance followers
below). The ladder's span grows from 200.8 to
210.5 mV (4.8%), because its rsil segments rise against the fixed 50 ohm
sources, and the input follower's gain falls from 0.988 to 0.985 (0.3%). The
preamplifier's gain does not set the thresholds, which are the zero crossings
of its two like pairs, and the remaining 0.2% the other way comes from the
preamplifier and sampler. The span and the follower gain were read from probes
on the ladder ends and the follower outputs, added to a copy of the bench and
run on the schematic front end before it was drawn, with six follower
instances a side, which gave the same LSB at every corner to 0.01 mV. The
twelve instances of today carry the same current a side, so the split was not
measured again.

Performance
-----------

The front end is simulated from its extracted layout, and the rest of the
converter from its schematics with estimated wire loads. Every figure comes
from the CI run of revision 323b364 (``make check``), unless a note says
otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst of tt, slow, slow_cold and fast
   * - Code error, 90% sine at 31/64 fs, 128 samples
     - 1 LSB
   * - ENOB, 90% sine at 31/64 fs, 128 samples
     - 3.67 bit (slow_cold), 3.68 bit at tt
   * - Latency
     - 3 clock cycles, from the sampling edge to the output word
   * - Threshold INL, DNL
     - 0.066 LSB, 0.066 LSB (slow_cold), no missing code
   * - Threshold INL, 30 mismatch samples at tt
     - 0.326 LSB
   * - Threshold INL, 10 mismatch samples at slow
     - 0.248 LSB in the 8 draws that started (2 found no operating point)
   * - Input offset, 30 mismatch samples at tt
     - mean 1.1 mV, sigma 2.1 mV, common to all fifteen thresholds
   * - -3 dB bandwidth from a 50 ohm source
     - 5.36 GHz (slow)
   * - Mid-scale threshold shift, 20 mVpp at 100 MHz on vcc
     - 6.5e-5 LSB (slow), 6.7e-4 LSB in 3 mismatch samples at tt
   * - Power
     - 533 mW (tt), 581 mW (fast)
   * - Highest HBT collector-emitter voltage
     - 1.387 V (slow_cold), 1.161 V with the clock and input pins open (fast)

Output coding and timing
------------------------

The outputs carry the Gray code of the number of thresholds below the input.
g3 is the most significant bit and equals comparator 8. An input above full
scale reads 1000 and one below reads 0000. The four bits and clkout change
together, once a period, after the falling edge of the clock. clkout toggles
once a period, so the DSP can take a word on each of its edges after a delay
of a quarter of its period.

A bubble at the edge of the thermometer code, where a metastable comparator
can leave it, costs at most one code. A bubble deeper in the code costs more,
which is why the thresholds must never cross.

Changes from the original design
--------------------------------

The architecture follows Adamczyk and Noé, "5-bit 12.5 Gsamples/s
Analog-to-Digital Converter for a Digital Receiver in a Synchronous Optical
QPSK Transmission System", section II. The table lists what changed.

.. list-table::
   :header-rows: 1

   * - Item
     - Original
     - MALVA
     - Reason
   * - Process
     - 0.25 um SiGe:C BiCMOS, fT 120 GHz, BVCEO 2.3 V
     - IHP SG13G2 with npn13G2, fT 343 GHz at 2.5 mA a unit
     - the kit on which this design is built
   * - Supplies
     - -4 V and +1.8 V
     - one 2.5 V supply
     - every HBT must stay at or below 1.5 V of collector-emitter voltage, so
       stacks hold two HBT levels and fit in 2.5 V
   * - Resolution and rate
     - 5 bits, above 12.5 GS/s, 31 comparators
     - 4 bits, 5 GS/s, 15 comparators
     - the specification sets 4 bits at 5 GS/s for one receiver lane
   * - Full scale
     - 500 mVpp
     - 400 mVpp
     - the specification sets 400 mVpp, and the degenerated preamplifiers
       keep half their centre gain at the outer thresholds (+-175 mV)
   * - Comparator
     - preamplifier and two clocked latches
     - cascoded preamplifier with split-tail degeneration, an averaged sampler
       (eight instances a side) and a slave latch
     - offsets are untrimmed, and the npn13G2 mismatch model draws one
       emitter-area spread for each instance
   * - Tails and bias
     - not given
     - NMOS tails and pull-downs mirrored from one 100 uA current
     - the kit's LV and HV NMOS serve as current sources under the HBT stacks
   * - Power
     - 4.3 W
     - 533 mW
     - fewer comparators, one lower supply and 2.5 V CML
