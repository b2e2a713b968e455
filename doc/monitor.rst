MALVA code monitor
==================

The code monitor ``malva_monitor`` (``rtl/malva_monitor.sv``) sits in the
receiver's CMOS DSP beside the converter. It takes the converter's Gray words
sixteen at a time from the DSP's deserializer, puts out their binary codes,
and counts a code-density histogram that you read through a small register
port. It runs on one clock at fs/16 (312.5 MHz, 3.2 ns at 5 GS/s) with a
reset that is synchronous to it, and every output is registered and defined
after reset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - ``clk``
     - input
     - 1
     - clock at fs/16, rising edge
   * - ``reset``
     - input
     - 1
     - synchronous reset, active high
   * - ``gray_words``
     - input
     - 64
     - sixteen Gray words, word i in bits 4i+3 to 4i with g3 the MSB; word 0
       (bits 3 to 0) is the earliest sample
   * - ``codes``
     - output
     - 64
     - binary codes of the same words in the same order, one clock after the
       edge that took them
   * - ``address``
     - input
     - 5
     - register address
   * - ``write_enable``
     - input
     - 1
     - writes ``write_data`` to ``address`` at the rising edge
   * - ``write_data``
     - input
     - 24
     - data to write
   * - ``read_data``
     - output
     - 24
     - the register at the address of the previous rising edge

Each word is decoded as b3 = g3, b2 = b3 ^ g2, b1 = b2 ^ g1 and
b0 = b1 ^ g0. This inverts the converter's reflected Gray code
(g3 = t8, g2 = t4 ^ t12, g1 = t2 ^ t6 ^ t10 ^ t14, g0 the XOR of the odd
thermometer bits), so code k is the number of comparators that are set.

Registers
---------

Reads are registered, so ``read_data`` shows the register one clock after
you put its address on ``address``. Addresses that the table does not list
read zero, and every register reads zero after reset.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Bits
   * - 0x00
     - control
     - write
     - bit 0 start, bit 1 clear (both act in the write cycle only, and the
       register reads zero)
   * - 0x01
     - length
     - read and write
     - bits 23 to 0, the number of 16-word groups that a run counts
   * - 0x02
     - status
     - read
     - bit 0 done, bit 1 busy
   * - 0x10 to 0x1F
     - bin 0 to bin 15
     - read
     - bits 23 to 0, the number of words of code k counted, at address
       0x10 + k

Counting a histogram
--------------------

A normal run goes as follows:

1. Write the number of groups to length.
2. Write 0x3 to control (clear and start). The bins go to zero, busy is set
   and done is cleared.
3. Poll status until done reads 1. Busy then reads 0.
4. Read the sixteen bins at 0x10 to 0x1F.

A run counts exactly the groups on ``gray_words`` at the ``length`` rising
edges that follow the edge that writes start, so a run of n groups holds
16 n words. Done is set four clocks after the last of them, once its counts
have reached the bins. Each bin saturates at 16,777,215 and stays there
until the next clear.

With a slow ramp through full scale, every bin but the two end codes counts
in proportion to the width of its code, so the bins give the converter's DNL.
With a sine, the bins follow the sine's arcsine density, and the first and
last bins tell you whether the sine reaches the end codes.

Special cases:

* Start without clear adds the new run to the bins.
* Clear alone stops a run, drops the groups not yet counted and zeroes the
  bins. Busy and done read 0 afterwards.
* A run with length 0 sets done at once and leaves the bins as they are.
* Start during a busy run begins a new window at once. Groups that the old
  window took are still added.

Testbench
---------

The testbench ``tb/monitor_tb.sv`` drives the monitor from the real-number
model ``malva_model`` (``model/malva_model.sv``, described in the model guide)
at 5 GS/s, with the typical parameters of ``tests/cases/monitor_model.txt``.
It groups the model's Gray words sixteen at a time as the deserializer does,
with the earliest word in word 0, and checks the monitor against a reference
of its own. The reference decodes each word by a table that it builds from
the thermometer code and the Gray tree's XOR equations, and it counts the
bins by the window rule above, with saturation. Run it with::

    bash tb/run.sh

It prints its progress and two figures, ``failures`` and
``unknown_outputs``, and exits non-zero only when it cannot run (a missing
tool or file, a model that stops, or no result within 4 us of simulated
time). It takes a few seconds. The testbench runs these checks:

.. list-table::
   :header-rows: 1

   * - Step
     - Checks
   * - reset
     - three clocks of reset with every other input unknown, after which no
       output bit may be unknown for the rest of the run
   * - registers
     - all 32 addresses read zero after reset, and length reads back
   * - sine
     - 64 groups of a 90% full-scale sine (0.36 V peak EMF) at
       31/64 fs, every decoded word and every bin, busy during the run
   * - ramp
     - 256 groups of a ramp from -0.44 to 0.44 V EMF, every word and bin, and
       every code reached
   * - second run
     - start without clear adds 5 groups to the bins
   * - empty run
     - length 0 sets done and leaves the bins
   * - clear
     - clear during a run stops it and zeroes the bins
   * - saturation
     - two bins loaded close to full through the hierarchy, then four groups
       that carry bin 9 past full scale and leave bin 3 below it

Every decoded word of every clock after reset is compared, and each
mismatch counts as one failure. ``unknown_outputs`` counts the output bits
that were unknown at any clock after the first reset edge.

The planted fault ``tests/faults/monitor_gray_order.patch`` swaps g1 and g0
in the decoder, so codes 1 and 3, 4 and 6, 9 and 11, and 12 and 14 are
decoded as each other. On a copy of the project with the patch applied
(``patch -p1``), the testbench reports 4266 failures.

Sign-off runs the testbench as the command bench ``monitor_bench`` and the
flow below as ``monitor_flow``::

    signoff sim signoff/malva.toml monitor_bench monitor_flow

``make monitor`` runs both scripts in turn.

Place and route
---------------

``flow/run.sh`` takes the monitor through the stock OpenROAD-flow-scripts
flow for ihp-sg13g2 (``$FLOW_HOME``), with the configuration
``flow/config.mk`` and the constraints ``flow/constraint.sdc``. It starts
from an empty ``build/monitor_flow``, runs the flow to the final GDS, runs the
kit's KLayout DRC deck (``sg13g2_minimal.lydrc``) on it and times the routed design with its extracted
parasitics at both corners. It prints each corner's setup and hold slack,
each kind of violation, and the two figures ``worst_slack_ns`` and
``violations``, which ``flow/figures.py`` reads from the reports.

The flow's main settings are:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - clock
     - 3.2 ns, 50 ps uncertainty
   * - derate
     - 5% (late paths 1.05, early paths 0.95)
   * - corners
     - slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) standard-cell
       Liberty, repaired and timed together
   * - port budget
     - 20% of the period on every input and output, driven by
       ``sg13g2_buf_2`` and loaded with 10 fF
   * - floorplan
     - 40% utilization, placement density 0.6, one free site beside every cell
   * - clock tree
     - clusters of 8 sinks, buffers every 100 um
   * - routing
     - Metal2 to Metal5, tracks at 0.48 um (x) and 0.42 um (y), Metal2 reduced
       by 50% and the others by 30% in global routing
   * - antennas
     - diodes with a 30% margin after global routing, and the flow's own
       repair after the detailed route
   * - parallel runs
     - ``NUM_CORES`` = 2

The tracks follow the cells' 0.48 um site and 3.78 um row. With the
platform's own tracks, pin access alone took six times as long. The free
site beside each cell cut pin access in global routing from 47 s to 11 s.
The antenna diodes go in before the detailed route because a fault found
after it costs a second routing pass.

The DRC deck runs without its density rules. The block carries no fill, so
its Activ and metal densities are met by the chip's fill at the top level.

Results
-------

A run of ``bash flow/run.sh`` on revision 099dedc gave the figures below.
``signoff sim signoff/malva.toml monitor_bench monitor_flow`` on the same
revision printed the same slacks and counts, and judged all four logic rows
met.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - setup slack
     - 0.094 ns
     - 1.719 ns
   * - hold slack
     - 0.128 ns
     - 0.125 ns

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst slack, ``worst_slack_ns``
     - 0.094 ns (setup at slow)
   * - router DRC violations
     - 0
   * - KLayout DRC violations
     - 0
   * - antenna nets
     - 0
   * - unrouted nets
     - 0
   * - ``violations``
     - 0
   * - cells after synthesis
     - 6,097 (94,560 um²)
   * - placed area
     - 109,372 um², 47% of the core
   * - run time
     - 8.9 min wall, 14.4 CPU min (13.6 user, 0.7 system)

The slowest path at the slow corner is the saturating addition within one
bin. The count of each code in a group is split into four quarters of four
words, registered, and added in the next clock, because an earlier version
that counted two halves of eight words missed setup by 0.18 ns after global
routing. The detailed route takes about 60% of the run time.
