.. ----------------------------------------------------------------------------
.. failure-sae-delay.rst    SAE chain and precharge hold-off too slow
.. ----------------------------------------------------------------------------

SAE chain and precharge hold-off too slow
=========================================

1. Failure
----------

In the first assembly of the macro, SAE rose 4.7 ns after the clock edge at
``tt`` and Q followed 5.3 ns after it. The precharge hold-off kept PRE_B high
for about 2 ns after the clock fell, so at ``ss`` only about 1.4 ns of the 4 ns
low phase was left to restore the bitlines. Both came from a short
simulation of the first 21 cycles of the pattern stimulus, run outside CI at
``tt`` and ``ss``.

2. Cause
--------

Both delays were built from long-channel (L = 1 um) inverters, eight for SAE
and four for the hold-off. One such stage costs about 0.5 ns at ``tt`` and
0.65 ns at ``ss``, far more than the read needs. The bitline reaches a 60 mV
split within a few hundred picoseconds of the wordline rise, because the cell
current is tens of microamperes into about 50 fF.

3. Fix
------

The SAE chain was cut to two long-channel stages, and the hold-off to two
stages of L = 0.5 um, which still outlast the wordline fall. The same short
simulation then gave the figures below (schematic, clock edge at the bench
pin, 50 % points).

The table lists the timing after the fix.

============= ============ ============ ============ ===========================
Corner        Clock to WL  WL to SAE    Clock to Q   PRE_B fall after WL fall
============= ============ ============ ============ ===========================
tt            0.95 ns      0.81 ns      2.1 ns       0.68 ns
ss            1.66 ns      1.38 ns      3.8 ns       0.24 ns
slow_n_cold   1.29 ns      1.15 ns      2.9 ns       0.23 ns
============= ============ ============ ============ ===========================

The ``ss`` row of the hold-off was taken before its stages were shortened
to L = 0.5 um, so its last column is the old 1.3 ns less the change at
``slow_n_cold``, not a measurement. The ``pattern`` bench gives the access
times that count.
