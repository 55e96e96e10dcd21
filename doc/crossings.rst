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
only devices are the kit's nfet_01v8 and pfet_01v8, and the capacitors in
its netlists are wire estimates, so no resistor or capacitor corner is
crossed.

================ ========== ====== ======= ================================
Condition        Section    VDD    Temp    Options of ``signoff sim``
================ ========== ====== ======= ================================
ss, hot          ss         1.5 V  70 C    ``--corner ss --at temp=70 --at vdd=1.5``
ff, cold, low    ff         1.5 V  0 C     ``--corner ff --at temp=0 --at vdd=1.5``
fast_n_hot, high sf         1.95 V 70 C    ``--corner fast_n_hot --at vdd=1.95``
slow_n_cold, high fs        1.95 V 0 C     ``--corner slow_n_cold --at vdd=1.95``
================ ========== ====== ======= ================================

Every run used ``--samples 0 -j 1``. The ``bitcell`` and ``pattern`` benches
ran ``signoff/gamsram.toml`` on the schematic, and the ``sense`` bench ran
``signoff/sense_bank.toml`` on the extraction of the drawn bank. The
``pattern`` bench covers the row decoder, precharge, column mux, timing
control and the sense bank in the macro. The runs were made before the trim
devices were weighted by length, the bank redrawn at half its width and
WLEN gated into the predecoder, and they have not been repeated since.

2. Results
----------

The bitcell results are listed first.

================ ========= ============ ============ ========= =========
Condition        Read SNM  Write rise   Write fall   Flips     Split
================ ========= ============ ============ ========= =========
ss, hot          302.3 mV  0.277 ns     0.277 ns     2 of 2    0.088 ns
ff, cold, low    293.6 mV  0.198 ns     0.198 ns     2 of 2    0.056 ns
fast_n_hot, high 284.9 mV  0.145 ns     0.146 ns     2 of 2    0.017 ns
slow_n_cold, high 407.2 mV 0.146 ns     0.146 ns     2 of 2    0.029 ns
================ ========= ============ ============ ========= =========

The sense bank's delay from SAE to Q, 50 mV split of either sign, is listed
next, against the 1.4 ns of the ``sense_delay`` row.

================ ==================
Condition        SAE to Q
================ ==================
ss, hot          1.023 to 1.320 ns
ff, cold, low    0.715 to 0.922 ns
fast_n_hot, high 0.445 to 0.569 ns
slow_n_cold, high 0.473 to 0.602 ns
================ ==================

The macro's pattern bench gave the figures below.

================ =========== ============== ===========
Condition        Bit errors  Read access    WL to SAE
================ =========== ============== ===========
ss, hot          0           3.431 ns       1.447 ns
ff, cold, low    0           2.455 ns       1.061 ns
fast_n_hot, high 0           1.787 ns       0.767 ns
slow_n_cold, high 0          1.676 ns       0.684 ns
================ =========== ============== ===========

Every block worked at every crossing. ``signoff sim`` reported the
``wl_to_sae`` row as missed at three crossings, because it judges every row
that the bench prints at the condition asked for. That row holds the
wordline-to-SAE delay at ``slow_n_cold``, 1.5 V, only, where ``read_split``
uses it, and at each crossing the cell's own split time stayed below a
tenth of the delay (0.088 ns against 1.447 ns at ss, hot, and 0.056 ns
against 1.061 ns at ff, cold, low). No block was changed for the crossings,
and no row was added.
