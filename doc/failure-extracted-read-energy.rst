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
