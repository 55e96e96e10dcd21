.. ----------------------------------------------------------------------------
.. failure-sense-bank-extracted.rst    drawn sense bank offset and delay
.. ----------------------------------------------------------------------------

Drawn sense bank: offset and sense delay
========================================

1. Failure
----------

The first extraction of the drawn ``sense_bank`` matched its schematic in
LVS but decided every 50 mV read as Q = 1. In the ``sense`` bench at ``tt``
the reads that should give Q = 0 found no Q edge at 50 mV and also failed at
100 mV. They passed at 200 mV, so the systematic offset was between 100 and
200 mV.

Once the offset was mended, the sense delay on the extraction stayed far above
the 1.4 ns limit. That drawing gave 1.72 to 2.19 ns at ``ss``,
against 0.74 to 0.94 ns for the schematic.

2. Cause
--------

The offset came from one-sided coupling in the routing. The SA spine ran
beside the SAE spine, which gave 1.6 fF from SAE to SA against 0.1 fF to SAB.
The OUTN track ran beside TAIL, which falls hard when SAE rises, while the
OUTP track ran beside VSS. Both push the latch towards Q = 1 at every read.

The delay comes from the wiring of the drawn bank, 1174 fF over the four
amplifiers. The schematic has minimum NOR latch gates and minimum output
inverters, so it leaves little margin for wire load. The largest loads of
amplifier 0 on the extraction are TAIL with 51 fF, XP and XN with 30 fF each,
OUTN and OUTP with 16 fF each, and QB with 8 fF. SAE carries 49 fF for the
whole bank. Each of these groups costs 0.2 to 0.4 ns at ``ss``, and none
dominates.

The table lists the delays at ``ss`` with the wiring capacitors of one group
of nets removed, or all of them scaled. These were ngspice runs of the
``ss`` deck of ``signoff run signoff/sense_bank.toml``, made outside
signoff on edited copies of its extracted netlist. They were not signoff
runs.

================================================ ======================
Extracted netlist                                Delay at ``ss`` (ns)
================================================ ======================
as extracted                                     1.72 to 2.19
SAE wiring removed                               1.48 to 1.89
SETQ, RSTQ, QL, QB and Q wiring removed          1.50 to 1.58
XP and XN wiring removed                         1.43 to 1.94
TAIL wiring removed                              1.43 to 1.97
OUTN and OUTP wiring removed                     1.33 to 1.90
all wiring at 50 %                               1.24 to 1.59
all wiring at 30 %                               1.05 to 1.35
latch and output inverters twice as wide         1.49 to 1.94
================================================ ======================

The limit is met only with about 30 % of the present wiring. Widening the
latch alone does not meet it.

3. Fix
------

The offset was fixed in ``scripts/draw_sense_bank.py``. The signal spines
now stand on the amplifier's axis, with TAIL on the axis and each right spine
the mirror of its left one. Every channel orders its tracks as a mirror image
about TAIL, with a supply or a quiet net at each end. The reads then decide
both ways at 50 mV at every corner.

The delay was fixed in two steps. First the amplifier core was redrawn
(``doc/layout-sense-bank.rst``). The trim units now stand in one row under
the input pair, and TAIL, XP and XN run on metal-1 lines between them, which
the pair, the NMOS latch pair and the units reach through li1 straps. The
metal-4 spines and the metal-3 tracks of the core are gone, and EQB was moved
away from SAE, where the two bank-wide lines side by side had put 18 fF on
SAE. TAIL fell from 50 to 13 fF, XP and XN from 30 to 7 to 8 fF, and OUTN and
OUTP from 15 to 8 fF.

With the new core alone, and the schematic's minimum SR latch, the
extracted delay at ``ss`` was 1.14 to 1.50 ns with the latch at twice
minimum, and the reads where Q falls still missed. That edge passes through
both NOR gates and rises QB through their series pull-up, into about 6 fF of
drawn wire and the Q driver. The NOR pull-ups and the output buffers XBN and
XBP were therefore widened to 2.52 um, and the NOR pull-downs and buffer
pull-downs to 0.84 um, in ``cells/sense_bank.spice``. The extracted delay
is now 1.07 to 1.39 ns at ``ss`` and below that at the other corners, and
``sense_bank:spec:sense_delay`` is met and off ``signoff/pending``. With the
wider latch, ``signoff sim signoff/gamsram.toml pattern --corner slow_n_cold
--samples 0 -j 1`` still reads the pattern with no bit error at 1.5 V (access
2.88 ns) and 1.95 V (access 1.68 ns). That run simulates the bank's
schematic, since ``gamsram.toml`` has no layout key for it yet, and its
1.4 V stretch case was stopped before it ended. The
latch nodes of the slot row (QB, QL, SETQ and RSTQ at 4 to 7 fF) were not
redrawn, and they are what a further cut would start with.
