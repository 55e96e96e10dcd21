.. ----------------------------------------------------------------------------
.. model.rst    model parameters from block runs and model access time
.. ----------------------------------------------------------------------------

Model bench
===========

1. Design
---------

``gamsram_model`` (``rtl/gamsram_model.sv``) computes the access time of a
read as the decode and wordline delay, plus the wordline-to-SAE delay, plus
the sense delay at the bitline split, plus the output delay. The split at
SAE is the cell read current times the wordline-to-SAE delay over the
bitline capacitance, limited to VDD. ``doc/logic.rst`` gives the equations.

The ``model`` bench (``scripts/model.py``) takes every parameter that
enters the access time from block runs at the corner of its own run, sets
the model to them in Icarus, and compares the model's access time with one
transistor read of the whole macro. Each deck includes the sign-off header
and the sign-off netlist, which holds the extraction of the drawn sense
bank and the schematics of the other blocks. No figure is carried over from
an earlier run.

2. Block runs
-------------

The decks in ``benches/model/`` are listed below.

============ ================================================ =====================================
Deck         Circuit                                          Figures
============ ================================================ =====================================
``path``     ``timing_control`` and ``row_decoder`` with one  ``decode_ns`` (CLK to WL4),
             row of 16 cells, 16 precharges, four             ``wl_to_sae_ns`` (WL4 to SAE), on
             multiplexers and the sense bank, inputs through  the second of two reads
             kit buffers
``column``   one column group: 4 x 16 cells with wire,        ``cell_ua`` (operating point, WL on
             precharge off, column 0 selected, amplifier 0    less WL off), ``bitline_ff`` (AC at
             of the bank                                      10 MHz, every wordline off)
``sense``    the sense bank alone with its Q load, inputs     ``sense_ns`` (SAE to SETQ) and
             through the bitline impedance of the sense       ``output_ns`` (SETQ to Q) at the
             bank's own bench                                 split and at 1/2, 1/4 and 1/8 of it
``read``     whole macro, idle, write 1111 to address 16,     ``transistor_access_ns``, CLK at
             untimed read of 0000 at address 21, timed read   50 % to the latest Q bit at 50 %
             of address 16
============ ================================================ =====================================

The split given to the sense deck is the model's own split from the
``path`` and ``column`` figures. SENSE_NS is the delay at that split, the
time constant is the least-squares slope of the delay against the logarithm
of the split ratio over the four amplifiers, and OUTPUT_NS is the mean of
the four output delays. The model test bench (``benches/model/model_tb.sv``)
runs the same sequence as the ``read`` deck, with address 21 written first
because the model's words start unknown.

The ``read`` deck starts from initial conditions (``uic``), because at
``tt`` the operating point of the whole macro did not leave gmin stepping
within 200 s of CPU. Every cell carries an initial condition, and an idle
cycle comes before the write.

3. Results
----------

The figures below come from
``signoff sim signoff/gamsram.toml model --corner tt -j 1 --out /tmp/model/sim``
on the design of this commit (``tt``, 1.8 V, 27 C, nominal devices).

==================================== ============ ===============
Figure                               Value        Model parameter
==================================== ============ ===============
Decode and wordline, CLK to WL       0.7261 ns    DECODE_NS
Wordline to SAE                      0.8248 ns    WL_TO_SAE_NS
Cell read current                    141.75 uA    CELL_UA
Bitline capacitance                  43.25 fF     BITLINE_FF
Split at SAE (limited to VDD)        1800 mV      SENSE_SPLIT_MV
Sense delay at the split             0.2717 ns    SENSE_NS
Regeneration time constant           0.016 ns     SENSE_TAU_NS
Output delay, SETQ to Q              0.1765 ns    OUTPUT_NS
==================================== ============ ===============

The access times and the row's figure are given in the next table.

==================================== ============ ============
Figure                               Limit        Value
==================================== ============ ============
Model access time                                 1.999 ns
Transistor access time                            2.0197 ns
``model.access_error_pct``           10 %         1.03 %
==================================== ============ ============

One bench run took 40.9 s of CPU (32.2 s user, 8.6 s system, measured with
the shell's ``time`` around the ``signoff sim`` command above) and 31 s of
wall time, with the ``read`` deck running beside the block runs.

The split that the equation gives at ``tt`` is far above VDD (about 3 V),
so the model limits it to VDD and the sense deck drives the full rail.
The sense delay then changes little with the split, which is why the time
constant is small.

4. Parameters not taken from block runs
---------------------------------------

The trim step (STEP_MV) and the untrimmed offsets (OFFSET0_MV to
OFFSET3_MV) do not enter the access time of a read with zero offset, and
this bench does not run them yet. The untrimmed sigma has no parameter in
the model core, and no Monte Carlo run is made here. Both stand in
``signoff/pending``.

5. Planted fault
----------------

``tests/faults/model_no_latch_load.patch`` leaves the Q outputs of the bank
in the ``sense`` deck without their load, so the SR latch and Q driver are
characterised unloaded while the transistor read is unchanged. It was run
with the same command on a copy with the patch applied, and the row does
not catch it, as shown below.

==================================== ============ ================
Figure                               Design       With the fault
==================================== ============ ================
OUTPUT_NS                            0.1765 ns    0.1347 ns
Model access time                    1.999 ns     1.957 ns
``model.access_error_pct``           1.03 %       3.10 %
==================================== ============ ================

The whole sense and output delay is about 0.45 ns of the 2.02 ns access at
``tt``, so a fault in this block run must cut it by more than a third for
the row to see 10 %. Without the Q load it fell by 0.04 ns. The
specification's fault takes the amplifier's own latch load away, which the
flat extraction of the bank does not allow a deck to do, so the patch
removes the nearest load that the deck holds. The patch is therefore not listed as a ``[[fault]]``
of ``signoff/gamsram.toml``, and ``fault_model_load`` stays in
``signoff/pending``.
