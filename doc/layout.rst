Front end layout
================

The front end (cell frontend: inbuf, the sixteen-segment rsil ladder and the
fifteen preamplifiers) is drawn by ``layout/frontend.py`` with gdstk. The
script reads the leaf netlists (``circuits/inbuf.sp``, ``ladder.sp``,
``preamp.sp``) and the instance list of ``circuits/frontend.sp``, so device
sizes, finger counts and instance counts follow the schematic. It places and
wires every device by fixed rules and has no general router. You build it with
``make layout``, which writes ``build/layout/frontend.gds``, and ``make
signoff`` builds it first.

.. image:: frontend.png

The picture is drawn from the GDS by ``layout/plot.py`` (``make plot``), which
runs KLayout in batch.

Devices
-------

The npn13G2 with one emitter is the kit's fixed cell from ``sg13g2_pr.gds``.
Every other device (rsil, rppd, sg13_lv_nmos, sg13_hv_nmos, cap_cmim and the
npn13G2 with six emitters of the input followers) is a variant of the kit's
KLayout PCell, made one at a time by ``layout/pcells.py`` in the Python that
carries the klayout module (``$PYTHON_EXE``). The variants go to
``build/layout/pcells.gds`` and are copied into the front end as flat cells.
Each NMOS gets a poly gate bar with contacts below its fingers, a source bar
and a row of ptap1 substrate ties above, and a Metal2 drain bar across. A
device with m copies is drawn as m separate devices, which LVS merges again.

Floorplan
---------

The input buffer sits at the left end of the row. The fifteen preamplifiers
follow at one pitch, in the order in which the comparators will sit above
them, so output k leaves preamplifier k at its top edge. Under the row, a bus
of Metal5 tracks carries bufp and bufn (each between the quiet vcas and vbn
lines), vcas, vbn and the fifteen ladder taps along the row. The ladder lies
under the bus at the centre of the row.

Each block has a strip of vertical Metal4 lines, one a net, on its left side.
Every device terminal reaches the line of its net by a horizontal wire and a
via stack, so wires of different nets never cross on one layer. The supply
rails are Metal3 bars along the top (vcc) and bottom (vss) of the row, joined
through all the blocks.

Matching
--------

Ladder
   The sixteen segments are folded into two rows of eight. Tap k and tap
   16 - k lie one above the other, so a linear gradient along the ladder moves
   every reference difference r_k - r_16-k equally.

Preamplifier pairs
   The 48 npn13G2 of the input pair and the reference pair (twelve separate
   instances a side) fill an array of eight rows by six columns, point
   symmetric about its centre, so the four sides have one common centroid.
   Every row has a dummy at each end, with collector, base and emitter tied to
   ground. The two cascodes sit in a ninth row between dummies.

Input buffer
   The sixty pull-down units of each side are drawn in rows of twenty, the
   rows of the two sides in turn. The two followers lie in rows above them.

Resistors and tails
   The two loads lie side by side under the supply rail, and the two
   degeneration resistors side by side under the array. The four tails are
   stacked in the order input, reference, reference, input, so each pair is
   centred on the stack.

Wiring in the array
   Between two rows of npn13G2, a channel holds one track a net. Metal2 stubs
   run from each device's pins to the track of its net. The even rows are
   mirrored, so each pair of rows sends its bases and emitters into the one
   channel between them and its collectors into the channels outside. The emitter, collector and ground tracks are Metal3.
   The four base lines run on Metal5 three tracks apart, because on Metal3
   beside their neighbours they gave each input line 2.2 pF of wiring
   (see the failures list, "Input bandwidth on the extracted front end").

Ports
-----

Every port of frontend is labelled on metal in the top cell.

======================= ======== ===========================================
port                    layer    where
======================= ======== ===========================================
vinp, vinn, vbnh        Metal4   bottom end of the input buffer's lines
vrt, vrb                Metal1   left end of the ladder's upper and lower row
o1p ... o15n            Metal4   top edge of each preamplifier
vbn, vcas               Metal5   left end of their bus tracks
vcc, vss                Metal3   left end of the supply rails
======================= ======== ===========================================

Sign-off
--------

``signoff/frontend.toml`` (kind analog) judges the cell with the kit's KLayout
DRC deck, LVS by Magic and netgen, and extraction (capacitance only). Its one
row is the INL of the fifteen preamplifier outputs' zero crossings, from
``benches/frontend_inl.sp`` on the extracted netlist, at tt, slow and fast.
The planted fault ``tests/faults/frontend_taps_crossed.patch`` crosses two
ladder taps and must fail LVS. The converter's configuration
``signoff/malva.toml`` gives frontend its layout, so every bench that includes
the front end simulates the extracted netlist. Magic extracts every MOS finger as a
device of its own, so ``make layout`` extracts the cell (``signoff extract
layout/extract.toml frontend``) and ``layout/merge_fingers.py`` writes equal
fingers as one device with m copies to ``build/layout/frontend.spice``. Both
configurations name that netlist as the cell's extraction, and signoff checks
it against the schematic and against Magic's capacitance.

Results
-------

The figures below come from the CI run of revision 323b364 (``make check``
with ``JOBS=2`` on a clean clone), whose front end configuration ran with
``signoff run -j 2 signoff/frontend.toml``, and from its converter benches,
which simulate the extracted front end.

========================================== ======================= ==============================
figure                                     value                   run
========================================== ======================= ==============================
cell size (bounding box)                   1367 um x 205 um        ``make layout``
area of the layout's extent                0.280 mm2               frontend.area_um2, lvs
DRC, kit's KLayout deck with extra rules   no violation, 31 s      drc
LVS                                        match                   lvs, 55 s with the extraction
extracted wiring capacitance               11.5 pF                 frontend.wiring_fF, pex
preamplifier-output INL                    0.009, 0.048, 0.029 LSB frontend_inl at tt, slow, fast
planted fault (taps r7 and r9 crossed)     caught by LVS, 49 s     faults
threshold INL, DNL, LSB at tt              0.013 LSB, 0.011 LSB,   thresholds bench, tt
                                           25.23 mV
input bandwidth at slow                    5.36 GHz                bandwidth bench, slow
========================================== ======================= ==============================

The extracted wiring is mostly the two supply nets and the bias line vbn,
which runs under every tail gate. The preamplifier tails (180 um by 1.25 um,
18 fingers) make the cell 20 um taller than with the earlier 90 um by 2.5 um
tails.
