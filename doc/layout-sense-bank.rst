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
``sense_bank_amp``, placed side by side, 84.00 x 32.91 um in all. Each
amplifier holds the devices of one ``sense_bank_amp`` of the schematic. Its
six trim devices stand in two rows, one on each side of the amplifier's
axis, drawn in the amplifier cell itself.

.. image:: sense_bank_layout.png
   :width: 100 %

``make layout-png`` draws the picture above from the GDS.

2. Floorplan
------------

An amplifier cell is 21.00 um wide, the width of its select row with 1 um
to each edge, rounded up to 0.2 um. It is built in the bands listed below
from the bottom up.

===== ========================================= ==================================
Band  Contents                                  Wiring
===== ========================================= ==================================
1     XIS and the six NAND2 select gates        slot row, SIGN, SIGNB, MAG0 to
                                                MAG2 on metal-3 tracks
2     enable channel                            ENP0 to ENP2 left, ENN0 to ENN2
                                                right, on metal 3
3     trim rows, 3 devices each side, with      VSS and VDD rails, G and ENB on
      their switch drivers under them           metal 2
4     metal-1 lines                             TAIL, XP, XN, OUTN, OUTP
5     input pair XIN with XTAIL at its ends,    strips down to the lines of band 4
      NMOS latch pair beside it
6     metal-3 lines                             OUTN and OUTP crossings, SAE
7     PMOS latch pair, resets, equalizer        gates down, drains up, VDD rail
8     EQB line, then XBN, XQ, XL2, XL1, XBP     shared poly, li1 straps, SETQ
                                                and RSTQ on metal 2, QB and QL
                                                on metal 1
===== ========================================= ==================================

The core of bands 3 to 7 is placed by hand around the pair. The input pair
and the NMOS latch pair are drawn upside down, so that their sources and
drains reach the metal-1 lines of band 4 through short li1 straps, and the
trim devices under the lines reach the same lines from below. TAIL, XP and
XN therefore need no via above metal 1 between the pair, the latch pair and
the trim devices. XP runs on one line from the left trim row through the
pair. XN takes a second line through the pair and steps down to the drain
line of the right trim row just outside the pair, so beyond the pair XN
lies exactly where XP lies on the left. TAIL runs one pitch lower under the
pair than under the trim rows, so that XP does not run over it there.

The inner S strip of each trim row lies exactly under the outer TAIL strip
of the pair, and both reach the TAIL line through one li strap and contact.
The outer drain strip of XLN1 (XLN2) stands on the drain strip shared by
trim weights 1 and 2 of its side, so the two share their contact to the XP
(XN) line, and the latch pair keeps its place when the lengths of weights 2
and 4 change.

The PMOS band faces the NMOS band gate to gate. Each latch drain node has one
metal-2 column (OUTN left, OUTP right) from its line in band 4 through the
PMOS drains to the gate of its output buffer in band 8. A second metal-2
column, in the space between the NMOS latch pair and the input pair on the
other side, joins the latch gates of both bands, and one metal-3 crossing in
band 6 joins the two columns. The OUTN crossing runs three tracks below the
OUTP crossing, because on adjacent tracks they coupled the two outputs by
2.4 fF. A VDD metal-3 shield runs two tracks below SAE, one track above the
OUTP crossing, and another one track below the OUTN crossing, both strapped
on metal 4 to the VDD spine, so SAE couples to neither output more than to
the other (Systematic offset of the drawn sense bank, section 3). On the
track next to SAE the shield put 5.3 fF on SAE across the bank. SAE and EQB
are drawn at the minimum metal-3 width of 0.30 um. The five resets are
minimum PMOS (0.42/0.15 um), and the XP, XN and TAIL resets get short
metal-2 columns from their lines. The TAIL reset stands beside the XP reset at the
left end of the PMOS band, 1.6 um from the OUTN column, because beside XLP1
its column put 0.75 fF between TAIL and OUTN alone. EQB runs above the PMOS
band, away from SAE, because the two bank-wide metal-3 lines side by side
put 18 fF on SAE.

Band 1 is a slot row. Each gate is one slot, with its NMOS under its PMOS
and the row's channel between them. In a slot every net has one metal-2
column, which ends on the net's metal-3 track in the channel. The enable
columns of the select gates rise to their tracks in band 2, and the ENB
columns of the trim drivers come down to the same tracks. Where a driver
column and a select column would overlap between two tracks, the drawing
places them at least 420 nm apart or, for the same net, on one x, and the
script checks this as it draws.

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
amplifier's axis. The two fingers of XTAIL (2.0/0.15 um each) stand at the
ends of the same diffusion, where dummies stood before, with a VSS strip
outside each. Each outer XIN1 finger therefore still has a gate beside it at
the finger pitch, and the diffusion runs on past it, at both ends alike.
The diffusion narrows from 3.0 to 2.0 um within the outer TAIL strips,
0.25 um from the XIN1 gate. XTAIL takes its SAE contacts on the bus level
of SAB, outside the SAB bus, and reaches the SAE vias of XRS1 and XRS2 on
short metal-2 columns. Its sources reach the VSS rail of band 3 through a
metal-1 strap down each VSS strip and a metal-2 column.

The NMOS latch pair and the PMOS latch pair stand mirrored about the axis,
and so do the resets of OUTN and OUTP, of XP and XN, and the latch columns.
The crossings are mirror images in x but lie on different tracks, each with
a VDD shield as its nearest neighbour on the SAE side or below.

The trim row of the XN side is the mirror image of that of the XP side about
the axis, so each weight stands at the same distance from the axis on both
sides. The devices are listed below from the axis outwards.

====== ========================= =========================
Place  Left (XP side)            Right (XN side)
====== ========================= =========================
1      XTP0, weight 1            XTN0, weight 1
2      XTP1, weight 2            XTN1, weight 2
3      XTP2, weight 4            XTN2, weight 4
====== ========================= =========================

4. Trim rows
------------

Each trim row is drawn by ``draw_trim_side()`` in
``scripts/draw_sense_bank.py``, once for the XP side and once, reflected
about the axis, for the XN side. The three devices of a side and their
source switches share one diffusion, in the order given below from the
axis outwards. Weight 2 is turned round, so that it shares its D strip with
weight 1 and its S strip with weight 4.

==== =========================================================
Part Strips and gates
==== =========================================================
1    S (TAIL), XM2 of weight 1, MID, XM1 of weight 1, D (XP)
2    XM1 of weight 2, MID, XM2 of weight 2, S (TAIL)
3    XM2 of weight 4, MID, XM1 of weight 4, D (XP)
==== =========================================================

The sizes of every XM1 and XM2 are the constants ``TRIM1_W`` to
``TRIM4_SWITCH_L`` at the top of the script, and every other length of the
row follows from them. An uncontacted MID strip is 0.31 um wide, or 0.34 um
where the switch and the device differ in width. Where two gates of one
strip differ in width, as at the 0.84 um switch of weight 4, the wider
diffusion reaches 0.25 um into the strip and the strip's contacts stay
within the narrower one. The script was run at L2 = 0.9 um with L4 =
0.45 um, and at L2 = 0.6 um with L4 = 0.25 um, each against a copy of the
schematic with the same lengths, and both drawings passed DRC in both decks
and LVS (``signoff run signoff/sense_bank.toml --only drc,lvs -j 1``). The
weight-4 switch was also drawn at 0.42, 0.63 and 1.0 um with the same
result.

The gate contacts are below the diffusion. The three XM1 gates drop on li
into a VDD rail under the row. Each switch gate takes G on metal 1 from a
metal-2 column of its driver. The drivers (XP1 0.84/0.15, XN1 0.42/0.15)
stand between that VDD rail and a VSS rail below, at fixed places, so a
change of L2 or L4 moves only the metal-1 jogs of G. ENB leaves each driver
on metal 2 down to its enable track. S and D reach the TAIL and XP (XN)
lines on li.

5. Wiring and junction loads
----------------------------

The loads of amplifier 0 are summed from the extraction that
``signoff extract signoff/sense_bank.toml sense_bank`` writes, with
``python3 scripts/net_loads.py build/extracted/sense_bank.spice`` and the
net names of amplifier 0 (``xa0_tail`` and so on), ``SAE`` and ``EQB``.
SAE and EQB are bank-wide. The wiring capacitance is given below for the
drawing with 1 um resets (commit 6c6e596) and for the present drawing
(commit 8877509).

============== ================ ================
Net            1 um resets (fF) Now (fF)
============== ================ ================
TAIL           7.12             7.16
XP             5.32             5.21
XN             4.74             4.65
OUTN           6.81             6.94
OUTP           6.58             6.63
SAE            23.01            20.30
EQB            14.96            14.75
All wiring     435.1            432.0
============== ================ ================

SAE lost 2.7 fF, almost all of it the VDD shield that moved from the next
track to the one after it. The coupling of SAE over the whole bank is split
by neighbour below, from the same extractions. The VSS figure includes the
substrate, which the extraction joins to VSS. The two metal-4 spines that
SAE crosses in each amplifier overlap it by 0.22 um2 in all and are a small
part of the VDD figure.

============== ================ ================
Neighbour      1 um resets (fF) Now (fF)
============== ================ ================
VDD            8.57             5.78
VSS            6.26             6.34
EQB            2.13             2.08
SA and SAB     1.35             1.49
OUTN           1.27             1.27
OUTP           1.30             1.29
XP, XN, TAIL   2.08             2.00
============== ================ ================

SAE still couples to OUTN and OUTP alike. The two outputs now differ by
0.31 fF, against 0.23 fF before. With the resets shrunk and the crossings
in their old places they differed by 0.22 fF, so the rest comes from the
OUTN crossing, which now runs one track lower. XP and XN differ by 0.56 fF,
as before. Most of the EQB coupling to SAE is the EQB gate line of
the equalizer, which lies under SAE, and the EQB column that rises through
it on the axis. Both were left in place, because moving the column off the
axis would couple EQB more to one input than to the other.

Besides the wiring, SAE drives the XTAIL gate (4/0.15 um) and the five
reset gates in each amplifier, 2.10 um of PMOS gate width against 4.42 um
with 1 um resets. The diffusion of the nodes that swing on every read is
given below as the sums of ``ad`` and ``as`` (area) and of ``pd`` and
``ps`` (perimeter) over the devices of amplifier 0, from the same script.

======= ================== ================== ==================
Net     n-diffusion        p-diffusion,       p-diffusion,
        (um2, um)          1 um resets        now (um2, um)
                           (um2, um)
======= ================== ================== ==================
TAIL    5.70, 41.2         0.14, 1.5          0.14, 1.5
XP      3.69, 25.8         0.34, 2.7          0.14, 1.5
XN      3.69, 25.8         0.34, 2.7          0.14, 1.5
OUTN    0.68, 4.7          1.36, 10.0         1.16, 8.9
OUTP    0.68, 4.7          1.36, 10.0         1.16, 8.9
======= ================== ================== ==================

The n-diffusion did not change. With seven trim units a side, TAIL carried
16.39 um2 and 117.2 um of n-diffusion, because Magic wrote the whole TAIL
diffusion a second time as the source of one of the two shorted TAIL
dummies at the ends of the input pair, worth 9 to 14 fF on TAIL at the
kit's junction capacitance. No shorted device has touched TAIL since XTAIL
took the place of those dummies (commit 2ae3955). Each reset is 0.42 um wide because it
restores a node of 20 to 30 fF within the 4 ns low phase, where a minimum
PMOS has a time constant of 0.25 to 0.35 ns at ``ss``, 1.5 V.

6. Results
----------

The figures below come from ``signoff run signoff/sense_bank.toml -j 1`` on
commit 8877509, which ends SIGNOFF PASS.

=========================== ============================================
Check                       Result
=========================== ============================================
DRC, kit KLayout deck       pass, no violation
DRC, Magic full rules       pass, no violation
LVS, Magic and netgen       pass, 316 devices and 32 ports
Area                        2788.4 um2
Wiring capacitance          432 fF
Planted fault               trim_drain_open caught by LVS
=========================== ============================================

The sense delay, SAE rise to Q over the eight timed reads, is given below.
The extracted figures are the values of that run at each corner, and the
1 um column comes from the same command on commit 6c6e596. The schematic
figures come from
``signoff sim signoff/sense_bank.toml sense --corner tt,ss,ff,fast_n_hot,slow_n_cold --samples 0 -j 1 --schematic``
on commit 8877509. The limit is 1.4 ns at every corner.

============= ===== ============== ============== ============== ========
Corner        VDD   Extracted (ns) 1 um resets,   Schematic (ns) Status
                                   extracted (ns)
============= ===== ============== ============== ============== ========
tt            1.8   0.53 to 0.54   0.54 to 0.54   0.41 to 0.42   met
ss            1.5   1.05 to 1.06   1.08 to 1.10   0.78 to 0.79   met
ff            1.95  0.40 to 0.41   0.41 to 0.42   0.32 to 0.33   met
fast_n_hot    1.5   0.79 to 0.83   0.81 to 0.84   0.63 to 0.63   met
slow_n_cold   1.5   0.85 to 0.86   0.87 to 0.88   0.64 to 0.66   met
============= ===== ============== ============== ============== ========

The margin at ``ss`` is 336 ps, against 303 ps with 1 um resets. The
worst read is 6 to 33 ps faster at every corner, as expected from the
smaller reset drains on OUTN, OUTP, XP and XN.

The ``trim_direction`` bench was run once on this extraction, with
``signoff sim signoff/gamsram.toml trim_direction --corner ss --samples 0 --seed 1 -j 1``
and a ``[[cell]]`` entry for ``sense_bank`` (``layout =
"build/gds/sense_bank.gds"``, ``parasitics = "c"``) added to
``signoff/gamsram.toml`` for that run only. Its figures are listed below.

================================== ===================
Figure                             ``ss``, extracted
================================== ===================
Toggle split at code zero          -4.46 and -3.46 mV
Full-scale correction, up          10.88 mV
Full-scale correction, down        11.00 mV
Slowest decision after SAE         5.41 ns
Undecided reads                    6
================================== ===================

Both signs move the toggle split the right way, well above the 1 mV limit
of the ``trim_direction`` row. The bench was not run on commit 6c6e596, so
the code-zero split has no figure from the 1 um drawing to compare with.
The read energy, the trimmed offset and the ``trim_direction`` bench at the
other corners have not been run on this extraction. The offset referral
(Offset referral, section 4) was measured with 1 um resets, and the
``offset_referral`` bench still carries its own copy of the amplifier with
them.
