.. ----------------------------------------------------------------------------
.. failure-extracted-read-energy.rst    read energy over budget on the extraction
.. ----------------------------------------------------------------------------

Read energy over budget on the extracted sense bank
===================================================

1. Failure
----------

With the macro's benches pointed at the extraction of the drawn sense bank,
``checkerboard`` at ``tt`` gave a read energy of 4.55 pJ with the first
drawing, 4.25 pJ after the latch row was redrawn, and 4.31 pJ with the
crossover shields, against the limit of 4 pJ. The same bench on the
schematic gives 3.68 pJ (CI of commit ced81eb). Each figure came from
``signoff sim signoff/gamsram.toml checkerboard --corner tt --samples 0``
with a ``sense_bank`` layout key in a scratch copy of the configuration.

2. Cause
--------

Not found yet. The bank's extracted wiring is 705 fF in all, of which SAE
carries about 35 fF across the bank, and the difference of 0.6 pJ a read
is more than its switched wiring alone accounts for at 1.8 V. The
``energy`` bench, which splits the energy by block, has not been run on the
extraction.

The junction areas were compared with ``scripts/net_loads.py``. TAIL of
each amplifier carries 16.4 um2 of n-diffusion in the extraction of the
source-switched unit (18.1 um2 with the old unit) against 9.8 um2 in the
schematic, because Magic writes the whole net's diffusion a second time on
one of the shorted TAIL dummies of the input pair. The copy is worth 9 to
14 fF a TAIL, on a node that swings on every read (Sense bank layout,
section 5). Its share of the 0.6 pJ has not been simulated.

3. Fix
------

Open. ``gamsram.toml`` gets no layout key for ``sense_bank`` until the
extracted read energy meets 4 pJ, and ``signoff/pending`` says so. The next
step is the ``energy`` bench on the extraction, then the device areas.

The TAIL copy is removed in commit 2ae3955, where the two XTAIL fingers stand
at the ends of the input pair in place of the shorted dummies. TAIL of
amplifier 0 now carries 5.70 um2 of n-diffusion in the extraction, against
16.39 um2 before (Sense bank layout, section 5). The read energy has not
been simulated on the new extraction.

The wordline enable now gates the four high predecode lines instead of the
16 row gates (commit e9938eb), so WLENB reaches four NOR2 inputs and one
predecode line rises in each access. The figures below are on the
schematic, before at commit 14c840d and after at commit e9938eb, each from
one ``signoff sim signoff/gamsram.toml BENCH --samples 0 -j 1`` run at the
corner shown. Every run gave 0 bit errors, and ``trim_mode`` gave 0 sign
errors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Before
     - After
   * - Read energy, whole macro
     - ``energy``, ``tt``
     - 3.663 pJ
     - 3.612 pJ
   * - Read energy, ``timing_control``
     - ``energy``, ``tt``
     - 1.104 pJ
     - 1.028 pJ
   * - Read energy, ``row_decoder``
     - ``energy``, ``tt``
     - 0.184 pJ
     - 0.243 pJ
   * - Read energy, ``sense_bank``
     - ``energy``, ``tt``
     - 1.252 pJ
     - 1.212 pJ
   * - Read energy
     - ``checkerboard``, ``tt``
     - 3.705 pJ
     - 3.692 pJ
   * - Wordline to SAE
     - ``pattern``, ``slow_n_cold``, 1.5 V
     - 1.135 ns
     - 1.150 ns
   * - Read access
     - ``pattern``, ``slow_n_cold``, 1.5 V
     - 2.872 ns
     - 2.863 ns
   * - Read access
     - ``pattern``, ``ss``, 1.5 V
     - 3.494 ns
     - 3.638 ns
   * - Wordline peak in trim mode
     - ``trim_mode``, ``ff``
     - not run
     - 2.96 mV

The precharge, array and mux energies moved by less than 0.01 pJ. The
saving in ``timing_control`` and ``row_decoder`` together is 0.017 pJ,
because the enable gates need wide series PMOS to raise the gated line in
time, and WLENB still carries 13.5 fF of their gates at ``tt``. The read
access at ``ss`` is 0.14 ns later. In a scratch deck at ``slow_n_cold``,
1.5 V, PRE_B rose 30 ps later under the wider XWLG, which delays both the
wordline and SAE. That cause has not been checked at ``ss``. The extraction
has not been simulated with the change.
