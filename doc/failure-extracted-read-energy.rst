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
schematic gave 3.68 pJ (CI of commit ced81eb). Each figure came from
``signoff sim signoff/gamsram.toml checkerboard --corner tt --samples 0``
with a ``sense_bank`` layout key in a scratch copy of the configuration.
The source-switched trim unit then made it worse (table below).

2. Cause
--------

The ``energy`` bench splits the read energy by supply. The table gives it at
``tt`` for each step of the design, all from ``signoff sim
signoff/gamsram.toml energy --corner tt --samples 0 -j 1``, in pJ a read.

========================================== ========= ====== ========= ===== ======= =====
Design                                      Netlist   Timing Precharge Sense Decoder Total
========================================== ========= ====== ========= ===== ======= =====
Gate-switched unit, commit f4bf360          schematic 1.13   1.13      1.20  0.18    3.64
Gate-switched unit, commit f4bf360          extracted 1.32   1.12      1.64  0.17    4.26
Seven 0.42/1.6 units a side, commit a40027f extracted 1.31   1.14      1.99  0.17    4.60
Three weighted devices, commit 877c4d3      schematic 1.10   1.12      1.25  0.18    3.66
Three weighted devices, commit 7431faa      extracted 1.26   1.13      1.41  0.19    3.98
========================================== ========= ====== ========= ===== ======= =====

Three causes add up:

- The extracted wiring of the nodes that swing on every read. In the first
  drawing each amplifier's TAIL carried 13.5 fF of wire, XP and XN 7.5 and
  7.1 fF, OUTP and OUTN 6.8 fF each, and SAE and EQB 34.7 and 23.2 fF across
  the bank. The timing supply drives SAE and EQB, so it gained 0.19 pJ.
- TAIL's diffusion was written twice. Magic gave the whole TAIL diffusion a
  second time to one of the shorted TAIL dummies at the ends of the input
  pair, 9 to 14 fF a TAIL (Sense bank layout, section 5).
- The source-switched trim unit. Its always-on channel is charged on every
  read, and seven 0.42/1.6 units a side added 0.41 pJ on the schematic.

A wordline that ends when SAE rises was tried and saved nothing (4.264 pJ
with it and without it, gate-switched unit, extracted). At ``tt`` the
bitlines reach 0 V about 0.8 ns after the wordline rises, before SAE, because
the SAE delay is set for the weakest cell at ``slow_n_cold``, 1.5 V. So
the precharge energy is that of full-swing bitlines at every corner but the
slowest, as the budget of the architecture assumes.

3. Fix
------

- One trim device a weight, with the weight set by channel length, in
  place of seven equal units a side (note "Trim step too large and not
  binary", section 6). The bank carries about a quarter of the always-on gate area.
- The two XTAIL fingers stand at the ends of the input pair in place of the
  shorted dummies (commit 2ae3955), so no shorted device carries TAIL. TAIL
  of amplifier 0 carries 5.70 um2 of n-diffusion in the extraction, against
  16.39 um2 before.
- The bank is half as wide (84.00 um), so SAE and EQB carry 23.0 and 15.0 fF.
- WLEN is gated into the four high predecode lines instead of the WLEN
  inputs of the 16 row gates.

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

The "before" wordline-to-SAE delay of 1.135 ns missed the 1.14 ns of the
``wl_to_sae`` row. Commit c07b48d had dropped the 8 fF SAE wire estimate from
the macro netlist for the extraction, so SAE fired earlier on the schematic.
The estimate is back in the netlist since the macro runs the schematic
again, and the row reads 1.147 ns with the gated enable.

The precharge, array and mux energies moved by less than 0.01 pJ. The
saving in ``timing_control`` and ``row_decoder`` together is 0.017 pJ,
because the enable gates need wide series PMOS to raise the gated line in
time, and WLENB still carries 13.5 fF of their gates at ``tt``. The read
access at ``ss`` is 0.14 ns later. In a scratch deck at ``slow_n_cold``,
1.5 V, PRE_B rose 30 ps later under the wider XWLG, which delays both the
wordline and SAE. That cause has not been checked at ``ss``. The extraction
has not been simulated with the change.

With every fix, ``signoff sim signoff/gamsram.toml checkerboard --corner tt
--samples 0 -j 1`` on the extraction (commit 331e9f9 with the layout key)
gave 3.968 pJ and no bit error. The macro's rows still simulate the bank's
schematic, for the reason in note "Trimmed offset over the limit on the
extracted sense bank".
