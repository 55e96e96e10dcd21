.. ----------------------------------------------------------------------------
.. crossings.rst    blocks at supply and temperature crossings
.. ----------------------------------------------------------------------------

Crossings of supply and temperature
===================================

1. Conditions
-------------

The sign-off corners tie each process section to one supply and one
temperature. The runs below cross them, outside CI, with nominal devices, so
that a block that works only where its corner puts it is found. Each block
was run once on its shortest bench. The macro has no passive components. Its
only devices are the kit's nfet_01v8, pfet_01v8 and pfet_01v8_hvt, and the
capacitors in its netlists are wire estimates or the wiring capacitance that
Magic extracts, so no resistor or capacitor corner is crossed.

================= ========== ====== ======= =========================================
Condition         Section    VDD    Temp    Options of ``signoff sim``
================= ========== ====== ======= =========================================
ss, hot           ss         1.5 V  70 C    ``--corner ss --at temp=70 --at vdd=1.5``
ff, cold, low     ff         1.5 V  0 C     ``--corner ff --at temp=0 --at vdd=1.5``
fast_n_hot, high  sf         1.95 V 70 C    ``--corner fast_n_hot --at vdd=1.95``
slow_n_cold, high fs         1.95 V 0 C     ``--corner slow_n_cold --at vdd=1.95``
================= ========== ====== ======= =========================================

Every run used ``--samples 0 -j 1``. The ``pattern`` bench ran
``signoff/gamsram.toml``, which simulates the macro with the extraction of
the drawn sense bank and the schematics of the other blocks, and covers the
row decoder, precharge, column mux, timing control and the sense bank. The
``sense`` bench ran ``signoff/sense_bank.toml`` on the same extraction. Both
were made on commit 532910a, with the trim devices at one always-on device a
weight, the resets at 0.42 um and WLEN gated into the high predecode lines.
``signoff`` labels the pattern rows "on the schematic" because five of the
six cells have no layout, while the sense bank in those runs is the one that
Magic extracted. None of these runs has been made again since the column
mux's read pass gates were widened to 1.68 um and the precharge pull-ups
narrowed to 0.42 um (note "Trimmed offset over the limit through column
positions 1 to 3").

The ``bitcell`` bench ran ``signoff/gamsram.toml`` on the schematic, and its
figures were recorded with commit 98bc065. The bitcell is unchanged since
that run. Its bench has since turned on device bypass for the two butterfly
sweeps only, which the bench records as moving no butterfly point by more
than 1 uV, and it has not been rerun at the crossings.

2. Results
----------

The bitcell results are listed first.

================= ========= ============ ============ ========= =========
Condition         Read SNM  Write rise   Write fall   Flips     Split
================= ========= ============ ============ ========= =========
ss, hot           302.3 mV  0.277 ns     0.277 ns     2 of 2    0.088 ns
ff, cold, low     293.6 mV  0.198 ns     0.198 ns     2 of 2    0.056 ns
fast_n_hot, high  284.9 mV  0.145 ns     0.146 ns     2 of 2    0.017 ns
slow_n_cold, high 407.2 mV  0.146 ns     0.146 ns     2 of 2    0.029 ns
================= ========= ============ ============ ========= =========

The sense bank's delay from SAE to Q, 50 mV split of either sign, is listed
next, against the 1.4 ns of the ``sense_delay`` row. Each range covers the
eight timed edges of the four amplifiers.

================= ==================
Condition         SAE to Q
================= ==================
ss, hot           1.010 to 1.018 ns
ff, cold, low     0.694 to 0.722 ns
fast_n_hot, high  0.441 to 0.446 ns
slow_n_cold, high 0.453 to 0.458 ns
================= ==================

The macro's pattern bench gave the figures below, against the 8 ns of the
``read_access`` row and no bit error.

================= =========== ============== ===========
Condition         Bit errors  Read access    WL to SAE
================= =========== ============== ===========
ss, hot           0           3.694 ns       1.466 ns
ff, cold, low     0           2.626 ns       1.103 ns
fast_n_hot, high  0           1.908 ns       0.787 ns
slow_n_cold, high 0           1.764 ns       0.677 ns
================= =========== ============== ===========

Every block worked at every crossing. No pattern run had a bit error or an
access above 8 ns, and no sense delay exceeded 1.4 ns. ``signoff sim``
reported the ``wl_to_sae`` row as missed at ff, cold, low and at both
1.95 V crossings, because it judges every row that the bench prints at the
condition asked for. That row holds the wordline-to-SAE delay at
``slow_n_cold``, 1.5 V, only, where ``read_split`` uses it, and at each
crossing the cell's own split time stayed below a tenth of the delay
(0.088 ns against 1.466 ns at ss, hot, and 0.056 ns against 1.103 ns at ff,
cold, low). For the same reason it printed the ``pattern_1v4`` stretch row
as met at every crossing, which says nothing about 1.4 V. No block was
changed for the crossings, and no row was added.
