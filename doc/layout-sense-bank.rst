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
``sense_bank_amp``, placed side by side, 169.60 x 35.57 um in all. Each
amplifier holds the devices of one ``sense_bank_amp`` of the schematic, with
its 14 trim units as instances of the subcell ``sense_bank_trim_unit``.

.. image:: sense_bank_layout.png
   :width: 100 %

``make layout-png`` draws the picture above from the GDS.

2. Floorplan
------------

An amplifier cell is 42.40 um wide and is built in bands, listed below from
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

The two unit groups are 6.40 um apart, so the S strip of the innermost unit
on each side lies exactly under the outer TAIL strip of the pair, and both
reach the TAIL line through the same contact. Any other place within the
pair's strip pitch leaves the two li straps closer than the li spacing. The
NMOS latch pair stands 0.42 um from the input pair, so that the outer XP
(XN) strip of XLN1 (XLN2) clears the nearest unit drain strip by the mcon
spacing.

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

Every second unit is mirrored, so that neighbours share their S or D strip.
The units at places 1, 3, 5 and 7 (weight 4) therefore conduct towards the
axis and those at places 2, 4 and 6 (weights 2 and 1) away from it. Each
unit on the right is the mirror image of its partner on the left, so the
two sides stay alike in orientation as well as in place.

4. Trim unit
------------

The trim unit is drawn by ``draw_trim_unit()`` in
``scripts/draw_sense_bank.py`` and nowhere else. It is the subcell
``sense_bank_trim_unit``, 2.40 um wide from the middle of its S strip to the
middle of its D strip. Its switch driver (XP1, XN1) is drawn upside down at
the bottom. Above the VSS rail that taps them, the unit XM1 (0.42/1.6) and
its source switch XM2 (0.42/0.15) share one diffusion, in the order S, XM2,
an uncontacted MID strip of 0.31 um, XM1 and D. The gate contacts are below
the diffusion. G reaches XM2 on metal 1 from the driver's metal-2 column,
and a second metal-2 column carries VDD from the driver's supply bus to the
gate of XM1. The contact of XM2 sits 20 nm off its gate towards MID, so that
it clears the contact of the mirrored neighbour across the shared S strip.
ENB enters on metal 2 at the bottom edge. S and D end on metal-1 pads under
the TAIL and XP (or XN) lines of the amplifier.

5. Wiring and junction loads
----------------------------

The wiring capacitance of amplifier 0, summed from the capacitors of the
extraction that ``signoff extract signoff/sense_bank.toml sense_bank``
writes, is given below for the first drawing, for the redrawn core with the
old latch row, for the drawing with the old trim unit and the crossover
shields (commit 62f6221, extracted against the schematic of its unit), and
for the present drawing. SAE and EQB are bank-wide. The last two columns
come from ``python3 scripts/net_loads.py build/extracted/sense_bank.spice``
with the net names of amplifier 0 (``xa0_tail`` and so on).

============== ============ =========== ============ ==========
Net            First (fF)   Core (fF)   Old unit     Now (fF)
                                        (fF)
============== ============ =========== ============ ==========
TAIL           50.3         13.3        13.5         12.5
XP             29.6         7.7         7.8          7.5
XN             30.8         7.0         7.1          6.8
OUTN           15.3         8.3         6.8          6.8
OUTP           15.1         8.4         6.8          6.8
OUTN to OUTP                2.4         1.2          1.2
SETQ           3.5          3.7         1.5          1.5
RSTQ           4.2          4.5         1.3          1.3
QL             5.4          5.4         1.2          1.2
QB             6.6          6.5         2.1          2.1
Q0             2.5          2.2         0.8          0.8
SAE            48.6         30.6        34.7         34.9
EQB            25.2         22.9        23.2         23.4
All wiring     1174         732         705          750
============== ============ =========== ============ ==========

TAIL, XP and XN are at about a quarter of their first load. The latch nodes
fell to about a third when the slot row gave way to the compact row, and Q0
lost its metal-3 track. OUTN and OUTP each still cross the axis once on
metal 3, and the shorter crossings three tracks apart halved their mutual
capacitance. The OUTN to OUTP row is part of both nets' totals. The new
unit added 45 fF of wiring in all, but 59 fF of it is on VDD and 14 fF on
VSS (the VDD columns to the unit gates and the wider cell), which do not
swing. TAIL, XP and XN lost 0.2 to 1.0 fF each, since the shared strips
shorten their lines and pads.

The n-diffusion of the nodes that swing on every read is given below, as
the sums of ``ad`` and ``as`` (area) and of ``pd`` and ``ps`` (perimeter)
over the devices of amplifier 0, from the same script. The schematic column
sums the values written beside its devices. The p-diffusion did not change
(0.14 um2 on TAIL, 0.34 um2 on XP and XN, 1.36 um2 on OUTN and OUTP).

======= ================== ================== ==================
Net     Schematic          Old unit           Now
        (um2, um)          (um2, um)          (um2, um)
======= ================== ================== ==================
TAIL    9.83, 77.6         18.11, 135.4       16.39, 117.2
XP      5.49, 43.1         4.40, 33.4         3.97, 28.8
XN      5.49, 43.1         4.40, 33.4         3.97, 28.8
OUTN    1.16, 8.6          0.68, 4.7          0.68, 4.7
OUTP    1.16, 8.6          0.68, 4.7          0.68, 4.7
======= ================== ================== ==================

The shared strips took 0.43 um2 from XP and from XN, and 0.86 um2 from
TAIL, where the units of both sides meet. The drawn
TAIL diffusion is 8.96 um2 (7.14 on the pair, 0.68 on XTAIL and 1.14 on the
unit S strips), but the extraction carries it twice. Magic writes the whole
net's diffusion, 8.96 um2 and 63.6 um, once more as the source of one of
the two shorted dummies at the ends of the input pair, on top of the share
that each device gets. LVS drops the dummies, but they stay in the netlist
that the benches simulate. At the kit's junction capacitance this copy is
worth about 14 fF with TAIL at ground and 9 fF at 1.8 V, on a node that
swings on every read. Dummies whose diffusion is off TAIL would remove it, but the
diffusion must still run on past the outer fingers, which are both XIN1
fingers, or XIN1 loses the diffusion length that XIN2 keeps. One way is to
draw the two fingers of XTAIL at the ends of the pair in place of the
dummies, with a VSS path to the ends of the pair. This has not been drawn.

6. Results
----------

The figures below come from ``signoff run signoff/sense_bank.toml -j 1`` on
the committed drawing, which ends SIGNOFF PASS.

=========================== ============================================
Check                       Result
=========================== ============================================
DRC, kit KLayout deck       pass, no violation
DRC, Magic full rules       pass, no violation
LVS, Magic and netgen       pass, 444 devices and 32 ports
Area                        6081.0 um2
Wiring capacitance          750 fF
Planted fault               trim_drain_open caught by LVS
=========================== ============================================

The sense delay, SAE rise to Q over the timed reads, is given below. The
extracted figures are the values of that run at each corner, and the
schematic figures come from
``signoff sim signoff/sense_bank.toml sense --corner C --samples 0 -j 1 --schematic``.
The limit is 1.4 ns at every corner.

============= ===== ============== ============== ========
Corner        VDD   Extracted (ns) Schematic (ns) Status
============= ===== ============== ============== ========
tt            1.8   0.63 to 0.64   0.46 to 0.47   met
ss            1.5   1.29 to 1.30   0.89 to 0.90   met
ff            1.95  0.48 to 0.49   0.35 to 0.36   met
fast_n_hot    1.5   0.97 to 0.98   0.70 to 0.70   met
slow_n_cold   1.5   1.03 to 1.04   0.72 to 0.74   met
============= ===== ============== ============== ========

The margin at ``ss`` is 104 ps. The drawing with the old unit (commit
62f6221, against the schematic of its unit) gave 1.21 to 1.22 ns extracted
and 0.82 to 0.83 ns on the schematic at ``ss`` with the same commands, a
margin of 185 ps. The new unit loads XP and XN with the channel of XM1 at
every code (Offset trim of the sense amplifier, section 2), so 70 ps of the
81 ps lost are in the schematic, and the extraction adds 0.39 ns to the
schematic against 0.38 ns before. Before the latch row was redrawn, the wider
latch met the row with about 10 ps and raised the standby current at ``ff``
over its limit (Standby current of the wider SR latch, section 2). The first
drawing missed the row (``doc/failure-sense-bank-extracted.rst``).
