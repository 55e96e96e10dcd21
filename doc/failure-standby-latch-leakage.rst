.. ----------------------------------------------------------------------------
.. failure-standby-latch-leakage.rst    standby current of the wider SR latch
.. ----------------------------------------------------------------------------

Standby current of the wider SR latch
=====================================

1. Failure
----------

The NOR pull-ups of the SR latch and the new output buffers XBN and XBP were
widened to 2.52 um, and the pull-downs to 0.84 um, so that the extracted
sense delay met its 1.4 ns limit at ``ss``. With the macro benches on the
bank's extraction, ``signoff sim signoff/gamsram.toml standby --corner ff
--samples 0 -j 1`` then gave 3.13 uA against the 3 uA limit of
``standby_current``, where it had given 2.62 uA before the change.

2. Cause
--------

At ``ff``, 1.95 V and 70 C the idle current of the bank is subthreshold
leakage of PMOS devices that are off. In standby the amplifiers are reset,
so OUTN and OUTP are high and both buffer pull-ups are off, and in the NOR
gate whose output is low the pull-up next to the output is off. Each
amplifier therefore had 7.56 um of off PMOS in its buffers and NOR gates
after the change, against 2.52 um before.

The split was found with an ngspice deck run outside signoff on the
extracted bank alone, held in the standby state at ``ff``. It is listed
below. The bank drew 1.98 uA of the macro's 3.13 uA. Giving the latch row
back its earlier sizes lowered that by 0.52 uA, which is the whole rise,
while 2 um more NMOS width in each latch changed it by less than 1 nA.

=================================================== ==============
Latch row of the extracted bank                     Bank (uA)
=================================================== ==============
as drawn, 2.52 um pull-ups                          1.98
earlier sizes, 0.84 um pull-ups                     1.46
every pull-up of the row high-Vt                    1.11
=================================================== ==============

3. Fix
------

The latch row was redrawn in ``scripts/draw_sense_bank.py`` like a
standard-cell row, with shared poly and li1 straps, so that QB, QL, SETQ and
RSTQ carry 1.2 to 2.1 fF of wiring instead of 3.7 to 6.5 fF. The OUTN and
OUTP crossings were shortened and set three tracks apart, which cut their
mutual capacitance from 2.40 to 1.25 fF. The sizes were then brought down in
``cells/sense_bank.spice``, and the PMOS devices that are off in standby
or away from the slowest edge became ``sky130_fd_pr__pfet_01v8_hvt``. The
table gives the sizes before and after.

========== ============================== ==================================
Gate       Before (P / N, um)             After (P / N, um)
========== ============================== ==================================
XBN, XBP   2.52 / 0.84                    1.68 high-Vt / 0.42
XL2        2.52 / 0.84                    1.68 / 0.42
XL1        2.52 / 0.84                    0.84 high-Vt / 0.84
XQ         2.00 / 1.00                    2.00 high-Vt / 1.00
========== ============================== ==================================

XL2 keeps the standard threshold because its series pull-up raises QB on the
Q fall, the slowest edge at ``ss``. ``signoff run signoff/sense_bank.toml
-j 1`` ends SIGNOFF PASS with a worst sense delay of 1.25 ns at ``ss``.

The macro benches were then run on the new extraction with
``signoff sim signoff/gamsram.toml BENCH --corner C --samples 0 -j 1``, with
the results below. The read energy misses its limit. It missed it by more with
the drawing before this change (4.55 pJ from the same command), and its
cause is not found yet.

=============== ============ ============================== ============
Bench           Corner       Result                         Limit
=============== ============ ============================== ============
standby         ``ff``       2.37 uA                        3 uA
pattern         slow_n_cold  0 bit errors at 1.5, 1.95 and  0
                             1.4 V, access 3.09 ns at 1.5 V
checkerboard    ``tt``       0 bit errors, 4.25 pJ a read   4 pJ
=============== ============ ============================== ============
