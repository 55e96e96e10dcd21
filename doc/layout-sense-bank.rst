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
``sense_bank_amp``, placed side by side, 120.40 x 78.08 um in all. Each
amplifier holds the devices of one ``sense_bank_amp`` of the schematic, with
its 14 trim units as instances of the subcell ``sense_bank_trim_unit``.

.. image:: sense_bank_layout.png
   :width: 100 %

``make layout-png`` draws the picture above from the GDS.

2. Floorplan
------------

An amplifier cell is 30.10 um wide and is built in rows. The rows are listed
below, bottom up.

===== ======================== ==============================================
Row   Contents                 Nets in its channel
===== ======================== ==============================================
1     XBN, XL2, XQ, XL1, XBP   QB, QL, SETQ, RSTQ, Q, OUTN, OUTP
2     XEQ, tail, latch pairs,  SAE, SA, OUTN, XP, TAIL, XN, OUTP, SAB, EQB,
      input pair, resets      with VSS and VDD shields
3     6 trim units             ENP0 to ENP2, XP, TAIL, XN, ENN0 to ENN2
4     4 trim units             ENP1, ENP2, XP, TAIL, XN, ENN1, ENN2
5     4 trim units             ENP2, XP, TAIL, XN, ENN2
6     XIS and the six NAND2    SIGN, SIGNB, MAG0 to MAG2, ENP0 to ENP2,
      select gates             ENN0 to ENN2
===== ======================== ==============================================

In rows 1, 2 and 6 each gate of the schematic is one slot, with its NMOS under
its PMOS and the row's channel between them. The NMOS are drawn mirrored, so
that the gate contacts of both devices face the channel. Every device has its
own body tap, and VSS and VDD run on metal-1 rails at the bottom and top of
the row. In a slot every other net has one metal-2 column, which joins its
metal-1 buses in both devices and ends on the net's metal-3 track. Metal-4
spines on the amplifier's axis join the tracks of XP, XN, TAIL, OUTN, OUTP,
ENP0 to ENP2 and ENN0 to ENN2 in different rows. The supply spines at the
edges take the rails and the supply tracks.

SAE, EQB, VDD and VSS have tracks that run the full width of the cell, so
they join from one amplifier to the next. The ports are labelled in the top
cell on metal 3 (the TRIM pins on the MAG and SIGN tracks of row 6, Q on row
1, the others on row 2).

3. Matching
-----------

The input pair XIN1 and XIN2 is one diffusion of 16 fingers of 1.5/0.3 um, in
pairs of fingers ordered ABBA BAAB, so both devices have their centroid on
the amplifier's axis. A dummy finger at each end has gate, source and drain
on TAIL, and LVS drops it. The NMOS latch pair, the PMOS latch pair and the
two halves of the tail stand mirrored about the pair.

The trim units of the XP side stand left of the axis and those of the XN side
are their mirror images on the right, as listed below. The weight-4 units are
spread over all three rows.

===== ==================== ====================
Row   Left, from the axis  Right, from the axis
===== ==================== ====================
3     P0, P2A, P1A         N0, N2A, N1A
4     P2B, P1B             N2B, N1B
5     P2C, P2D             N2C, N2D
===== ==================== ====================

The spines and the track orders are mirror images about TAIL, so that SA and
SAB, XP and XN, OUTN and OUTP see the same neighbours. A first drawing
without this read every 50 mV split as Q = 1
(``doc/failure-sense-bank-extracted.rst``).

4. Trim unit
------------

The trim unit is drawn by ``draw_trim_unit()`` in
``scripts/draw_sense_bank.py`` and nowhere else. It is the subcell
``sense_bank_trim_unit``, 3.50 um wide, with its gate inverter (XP1, XN1) and
its unit device XM1, and the inverter output wired to the unit gate inside
the cell. Its pins D, ENB and S leave on metal 2 at the top edge, and its
VSS and VDD rails join those of the next unit. A change to the unit's
circuit, such as a switch in series with XM1, is made in that function
alone, as long as it keeps the three pins and the width.

5. Results
----------

The figures below come from one ``signoff run signoff/sense_bank.toml``
on this machine, on the committed drawing (54 s of wall time, 100 s of
CPU). The sense delay is simulated on the capacitance-only extraction at
each corner, with no mismatch.

=========================== ============================================
Check                       Result
=========================== ============================================
DRC, kit KLayout deck       pass, no violation
DRC, Magic full rules       pass, no violation
LVS, Magic and netgen       pass, 388 devices and 32 ports match
Area                        9400.8 um2
Wiring capacitance          1174 fF
Planted fault               trim_drain_open caught by LVS
=========================== ============================================

The sense delay, SAE rise to Q over the eight timed reads, is given below
for the extraction and for the schematic. The limit is 1.4 ns at every
corner.

============= ===== ============== ============== ========
Corner        VDD   Extracted      Schematic      Status
============= ===== ============== ============== ========
tt            1.8   0.81 to 1.04   0.38 to 0.47   met
ss            1.5   1.72 to 2.19   0.74 to 0.94   missed
ff            1.95  0.58 to 0.75   0.28 to 0.35   met
fast_n_hot    1.5   1.24 to 1.60   0.56 to 0.71   missed
slow_n_cold   1.5   1.39 to 1.70   0.61 to 0.74   missed
============= ===== ============== ============== ========

The schematic figures are from ``signoff sim signoff/sense_bank.toml sense
--schematic`` at each corner. The row stays in ``signoff/pending`` until the
wiring is cut to about a third of its present load
(``doc/failure-sense-bank-extracted.rst``).
