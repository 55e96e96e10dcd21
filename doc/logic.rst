.. ----------------------------------------------------------------------------
.. logic.rst    trim logic bench, reset test and model core
.. ----------------------------------------------------------------------------

Trim logic bench
================

1. Design
---------

``trim_controller`` (``rtl/trim_controller.sv``) sets the four trim codes in
one successive-approximation search. It raises TM, reads the sign of every
amplifier at code zero, then tries magnitude bits 2, 1 and 0 in turn and keeps
each bit unless Q of that amplifier differs from its sign read. After one more
access with the final code it lowers TM and shifts the 16 bits out on
SERIAL_OUT, most significant bit first, with SHIFT high for 16 clock edges.
Outside a search TRIM carries CODE. SENSE is sampled on the edge that starts
the next access, so each sample judges the code of the access before.

In the logic bench the controller runs in Icarus against ``gamsram_model``
(``rtl/gamsram_model.sv``), the core of the real-number model of the macro.
The model's TM comes from the controller, its TRIM from the controller's TRIM,
and its Q drives SENSE.

2. Model
--------

The model samples CLK, CEN, WEN, TM, A and D on the rising clock edge. A write
stores D. A read gives Q after the access time, and Q then holds through
writes and idle cycles until the next read. A trim-mode access (TM high) is a
read with no wordline, so each amplifier decides on its own trimmed offset
and the stored words are not touched, whatever WEN is. TRIM is static and is
read at SAE, because the controller changes the code just after the edge
that starts the access.

The equations are listed below. Splits and offsets are in mV, with the split
taken as SA minus SAB and a stored 1 giving a positive split.

===================== =====================================================
Quantity              Equation
===================== =====================================================
Bitline split at SAE  I_cell x t_WL-SAE / C_BL, at most VDD, signed by the
                      stored bit, zero in trim mode
Correction of a code  +magnitude x step with SIGN = 1 (units on the SAB
                      side), -magnitude x step with SIGN = 0
Toggle split          offset of the amplifier plus the correction
Q                     1 when the split lies above the toggle split
Sense delay           t_sense + tau x ln(split_ref / abs(split - toggle)),
                      with the input floored at 1 uV and the delay at zero
Access time           t_decode + t_WL-SAE + sense delay + t_output
===================== =====================================================

Each Q bit changes after its own access time, and ``access_ns`` holds the
latest of the four for the last read. Every parameter is a real module
parameter with a placeholder default, set by the bench that instantiates the
model.

============================ ======= ==========================================
Parameter                    Unit    Meaning
============================ ======= ==========================================
OFFSET0_MV to OFFSET3_MV     mV      untrimmed toggle split of amplifiers 0 to 3
STEP_MV                      mV      correction of one unit of magnitude
DECODE_NS                    ns      clock edge to wordline rise
WL_TO_SAE_NS                 ns      wordline rise to SAE
SENSE_NS                     ns      sense delay with an input of SENSE_SPLIT_MV
SENSE_SPLIT_MV               mV      input at which the sense delay is SENSE_NS
SENSE_TAU_NS                 ns      regeneration time constant of the latch
OUTPUT_NS                    ns      SR latch and Q driver
CELL_UA                      uA      read current of the cell
BITLINE_FF                   fF      bitline capacitance
VDD_V                        V       supply, the largest split
============================ ======= ==========================================

The ``model`` bench sets these parameters from block runs and compares the
model's access time with a transistor read (``doc/model.rst``).

3. Testbench
------------

``tests/logic/trim_logic_tb.sv`` runs six lanes in parallel on one 12 ns
clock (8 ns high), each a controller and a model with its own offsets. The
cases are listed below. Full scale is 7 steps.

==== ======= ======================================= =================================
Lane Step    Offsets of amplifiers 0 to 3 (mV)       Covers
==== ======= ======================================= =================================
0    4.0     -9.3, 14.1, 2.2, -25.6                  both signs, four different codes
1    4.0     0, 0, 0, 0                              zero offset
2    4.0     41.0, -37.5, 28.9, -28.4                beyond full scale, both signs
3    4.0     0.6, -0.6, 3.7, -3.9                    within one step of zero
4    4.6     13.7, -18.5, 6.1, -31.9                 another step
5    3.8     5.5, -17.0, 22.3, -1.2                  another step
==== ======= ======================================= =================================

The bench writes four words (0x5, 0xA, 0x3 and 0xC at addresses 12, 25, 38
and 51), runs a search, reads the words back with the searched codes on the
static pins, and repeats the search and the read-back once. The trim-mode
accesses walk over the written addresses. The model delays follow the
read-access budget at ``ss`` (1.3 ns decode and wordline, 1.15 ns wordline to
SAE, 0.8 ns sense at 60 mV with a 0.1 ns time constant, 0.6 ns output), not
block runs, and the split at SAE is about 770 mV, far above every offset.

The expected code of every amplifier comes from a reference function in the
bench. The sign is 1 when the offset is below zero, which is the zero-code
read. Each magnitude bit, from bit 2 down, is then kept unless the toggle
split with that bit set lies on the other side of zero from the sign read.

The checks below are counted, and each one that fails adds one to
``failures``.

================================================ =================================
Check                                            When
================================================ =================================
TRIM equals CODE                                 every falling clock edge with TM
                                                 low after reset
Searched code of each amplifier against the      end of each search, four a lane
reference
SHIFT high for exactly 16 rising edges           end of each search
Each shifted bit against the searched code on    end of each search, 16 a lane
TRIM
DONE raised within 40 cycles of START            end of each search
Read-back of each stored word through the model  after each search, four a lane
================================================ =================================

The searched code is the value of TRIM at the last falling edge with TM high,
which is the code of the final trim-mode access. After each search the lane
drives the shifted code back on CODE, as the tester does.

4. Reset test
-------------

``tests/logic/trim_reset_tb.sv`` drives START low, SENSE to 1010 and CODE to
0x3c5a, asserts RST_N between clock edges, holds it for three cycles and
releases it for eight more. Each of the 20 output bits (TM, TRIM[15:0], DONE,
SHIFT and SERIAL_OUT) is sampled in reset and at every falling edge after the
release, and ``unknown_outputs`` counts the bits that were X or Z in any
sample. ``tests/test_logic.py`` runs it against copies of the controller
that lack the reset of SERIAL_OUT, DONE or TM, which give 1, 1 and 9 (TM
unknown also leaves TRIM unknown wherever CODE holds a 1).

5. Planted fault
----------------

``tests/faults/logic_lsb_first.patch`` makes the controller try the magnitude
bits from bit 0 up. It is a ``[[fault]]`` of ``signoff/gamsram.toml`` aimed at
the ``logic_bench`` row.

6. Results
----------

``scripts/logic.sh`` compiles both benches with ``iverilog -g2012``, runs
them with ``vvp`` and prints the two figures. It exits non-zero when a
compile or run fails or a figure line is missing. The figures below come from
``signoff sim signoff/gamsram.toml logic --corner tt -j 1`` on the files of
this commit, and the fault figures from the same command in a copy with the
patch applied. The bench made 698 checks, and both runs together took 0.2 s
of CPU.

=========================== ======== ============ ================
Figure                      Limit    Design       With the fault
=========================== ======== ============ ================
``logic.failures``          0        0            14
``logic.unknown_outputs``   0        0            0
=========================== ======== ============ ================

With the fault, seven amplifiers of lanes 0, 4 and 5 ended at the wrong code
in each of the two searches. The shifted bits still matched TRIM, so every
failure was a code check.
