.. ----------------------------------------------------------------------------
.. layout-sense-bank.rst    drawn layout of the sense bank
.. ----------------------------------------------------------------------------

Sense bank layout
=================

1. Design
---------

``sense_bank`` is drawn by ``scripts/draw_sense_bank.py`` with ``klayout.db``
on the SKY130 GDS layers, and ``make layout`` writes
``build/gds/sense_bank.gds``. The bank is four copies of one amplifier cell,
``sense_bank_amp``, placed side by side, 167.20 x 35.57 um in all. Each
amplifier holds the devices of one ``sense_bank_amp`` of the schematic, with
its 14 trim units as instances of the subcell ``sense_bank_trim_unit``.

.. image:: sense_bank_layout.png
   :width: 100 %

``make layout-png`` draws the picture above from the GDS.

2. Floorplan
------------

An amplifier cell is 41.80 um wide and is built in bands, listed below from
the bottom up.

===== ========================================= ==================================
Band  Contents                                  Wiring
===== ========================================= ==================================
1     XIS and the six NAND2 select gates        slot row, SIGN, SIGNB, MAG0 to
                                                MAG2 on metal-3 tracks
2     enable channel                            ENP0 to ENP2 left, ENN0 to ENN2
                                                right, on metal 3
3     7 trim units each side, tail device XTAIL TAIL and drain pads on metal 1
      between them
4     metal-1 lines                             TAIL, XP, XN, OUTN, OUTP
5     input pair XIN, NMOS latch pair beside it strips down to the lines of band 4
6     metal-3 lines                             OUTN and OUTP crossings, SAE
7     PMOS latch pair, resets, equalizer        gates down, drains up, VDD rail
8     EQB line, then XBN, XQ, XL2, XL1, XBP     shared poly, li1 straps, SETQ
                                                and RSTQ on metal 2, QB and QL
                                                on metal 1
===== ========================================= ==================================

The core of bands 3 to 7 is placed by hand around the pair. The input pair
and the NMOS latch pair are drawn upside down, so that their sources and
drains reach the metal-1 lines of band 4 through short li1 straps, and the
trim units under the lines reach the same lines from below. TAIL, XP and XN
therefore need no via above metal 1 between the pair, the latch pair and the
units. XP runs on one line from the left units through the pair. XN takes a
second line through the pair and steps down to the drain line of the right
units beside XLN2. XTAIL stands under the pair, between the two unit groups,
and its SAE gate reaches the SAE line through a metal-4 strap on the axis.

The PMOS band faces the NMOS band gate to gate. Each latch drain node has one
metal-2 column (OUTN left, OUTP right) from its line in band 4 through the
PMOS drains to the gate of its output buffer in band 8. A second metal-2
column, in the space between the NMOS latch pair and the input pair on the
other side, joins the latch gates of both bands, and one metal-3 crossing in
band 6 joins the two columns. The OUTN crossing runs three tracks below the
OUTP crossing, because on adjacent tracks they coupled the two outputs by
2.4 fF. A VDD metal-3 shield runs one track below SAE and another one track
below the OUTN crossing, both strapped on metal 4 to the VDD spine, so SAE
couples to neither output more than to the other (see the note "Systematic
offset of the drawn sense bank"). The XP, XN and TAIL resets get short metal-2 columns from their
lines. EQB runs above the PMOS band, away from SAE, because the two
bank-wide metal-3 lines side by side put 18 fF on SAE.

Band 1 is a slot row. Each gate is one slot, with its NMOS under its PMOS
and the row's channel between them. In a slot every net has one metal-2
column, which ends on the net's metal-3 track in the channel.

Band 8 is drawn like a standard-cell row by ``draw_latch_row()``. The NMOS
devices stand on a VSS rail and the PMOS devices hang from a VDD rail, both
rails over their own taps. Each input is one poly line through both devices,
with its contact in the middle of the gap between them, and each output
crosses the gap on a li1 strap. XL2 and XL1 stand on either side of the
axis, so QB and QL cross between them on metal 1. The output buffers stand
on the OUTN and OUTP columns, and SETQ and RSTQ run from them to the NOR
gates on metal 2. XQ sits left of XL2 and takes QB on metal 1 below the gate
contacts. The high-Vt PMOS devices (XBN, XQ, XL1 and XBP) lie under two
``hvtp`` (78/44) shapes that keep clear of the standard-Vt pull-up of XL2.

SAE, EQB and the supply rails run the full width of the cell, so they join
from one amplifier to the next, and metal-4 spines at the cell edges take
the rails. The ports are labelled in the top cell: SA and SAB on their
metal-2 columns, SAE and EQB on their metal-3 lines, the TRIM pins on the
MAG and SIGN tracks of band 1, Q on a metal-3 pad over the drain of XQ, and
VDD and VSS on metal-1 rails.

3. Matching
-----------

The input pair XIN1 and XIN2 is one diffusion of 8 fingers of 3.0/0.3 um, in
pairs of fingers ordered A B B A, so both devices have their centroid on the
amplifier's axis. A dummy finger at each end has gate, source and drain on
TAIL, its gate tied to the outer strip in li1, and LVS drops it. The NMOS
latch pair and the PMOS latch pair stand mirrored about the axis, and so do
the resets of OUTN and OUTP, of XP and XN, and the latch columns. The
crossings are mirror images in x but lie on different tracks, each with a
VDD shield as its nearest neighbour on the SAE side or below.

The trim units of the XP side stand left of the axis and those of the XN side
are their mirror images on the right. They are listed below from the axis
outwards. The weight-4, weight-2 and weight-1 units each have their centroid
in the middle of the group, so a gradient along the row moves every weight
alike.

====== ================= =================
Place  Left (XP side)    Right (XN side)
====== ================= =================
1      P2A               N2A
2      P1A               N1A
3      P2B               N2B
4      P0                N0
5      P2C               N2C
6      P1B               N1B
7      P2D               N2D
====== ================= =================

4. Trim unit
------------

The trim unit is drawn by ``draw_trim_unit()`` in
``scripts/draw_sense_bank.py`` and nowhere else. It is the subcell
``sense_bank_trim_unit``, 2.40 um wide, with its gate inverter (XP1, XN1)
drawn upside down at the bottom and its unit device XM1 at the top, next to
the VSS rail that taps it. ENB enters on metal 2 at the bottom edge. S and D
end on metal-1 pads under the TAIL and XP (or XN) lines of the amplifier.
About 0.45 um of diffusion room is left right of XM1, so a switch in series
with it can be added in that function alone, keeping the pads and the width.

5. Wiring loads
---------------

The wiring capacitance of amplifier 0, summed from the capacitors of the
extraction that ``signoff extract signoff/sense_bank.toml sense_bank``
writes, is given below for the first drawing, for the redrawn core with the
old latch row, and for the present drawing. SAE and EQB are bank-wide.

============== ============ =========== ==========
Net            First (fF)   Core (fF)   Now (fF)
============== ============ =========== ==========
TAIL           50.3         13.3        13.4
XP             29.6         7.7         7.6
XN             30.8         7.0         7.0
OUTN           15.3         8.3         6.1
OUTP           15.1         8.4         6.2
OUTN to OUTP                2.4         1.3
SETQ           3.5          3.7         1.5
RSTQ           4.2          4.5         1.3
QL             5.4          5.4         1.2
QB             6.6          6.5         2.1
Q0             2.5          2.2         0.8
SAE            48.6         30.6        30.9
EQB            25.2         22.9        23.2
All wiring     1174         732         684
============== ============ =========== ==========

TAIL, XP and XN are at about a quarter of their first load. The latch nodes
fell to about a third when the slot row gave way to the compact row, and Q0
lost its metal-3 track. OUTN and OUTP each still cross the axis once on
metal 3, and the shorter crossings three tracks apart halved their mutual
capacitance. The OUTN to OUTP row is part of both nets' totals.

6. Results
----------

The figures below come from ``signoff run signoff/sense_bank.toml -j 1`` on
the committed drawing, which ends SIGNOFF PASS.

=========================== ============================================
Check                       Result
=========================== ============================================
DRC, kit KLayout deck       pass, no violation
DRC, Magic full rules       pass, no violation
LVS, Magic and netgen       pass, 388 devices and 32 ports
Area                        5995.0 um2
Wiring capacitance          684 fF
Planted fault               trim_drain_open caught by LVS
=========================== ============================================

The sense delay, SAE rise to Q over the eight timed reads, is given below.
The extracted figures come from
``signoff sim signoff/sense_bank.toml sense --corner C --samples 0 -j 1``
and the schematic figures from the same command with ``--schematic``. The
limit is 1.4 ns at every corner.

============= ===== ============== ============== ========
Corner        VDD   Extracted (ns) Schematic (ns) Status
============= ===== ============== ============== ========
tt            1.8   0.57 to 0.61   0.42 to 0.43   met
ss            1.5   1.17 to 1.25   0.82 to 0.83   met
ff            1.95  0.44 to 0.45   0.31 to 0.33   met
fast_n_hot    1.5   0.86 to 0.95   0.64 to 0.64   met
slow_n_cold   1.5   0.94 to 1.01   0.67 to 0.68   met
============= ===== ============== ============== ========

The margin at ``ss`` is 147 ps, on the reads where Q falls, which pass
through both NOR gates of the SR latch. Before the latch row was redrawn,
the wider latch met the row with about 10 ps and raised the standby current
at ``ff`` over its limit (Standby current of the wider SR latch, section 2).
The first drawing missed the row (``doc/failure-sense-bank-extracted.rst``).
