.. ----------------------------------------------------------------------------
.. trim-mode.rst    trim-mode accesses on the whole macro
.. ----------------------------------------------------------------------------

Trim mode
=========

1. Design
---------

A trim-mode access is a read in which no wordline rises. TM is latched with
the other inputs on the rising clock edge. In ``timing_control`` the latched
TMLB is the third input of the NAND3 that makes WLENB, so WLENB stays high
for the whole access and holds every gated predecode line of the row decoder
low. The latched TM also holds the write flag low, so no write select
opens. The column of A[1:0] is still selected, PRE_B and EQB release and
SAE fires as in a read. Each amplifier therefore decides on
equal inputs, and Q[i] gives the sign of amplifier i's offset with its
present code.

A slip that lets a wordline rise in trim mode passes every other bench,
because they all hold TM low and the ``trim`` bench has no row decoder. In
silicon each search read would then return the stored bit, and every code
would end at full scale.

2. Testbench
------------

The ``trim_mode`` bench runs the whole macro as the ``pattern`` bench does,
with a kit buffer on every input (TM included), an inv_2 and 5 fF on each Q,
and a 12 ns clock. The cells start at zero. Its 19 cycles are listed below
(cycle 0 is idle).

========= ========== =============== ==========================================
Cycles    Access     Addresses       Purpose
========= ========== =============== ==========================================
1 to 4    write      12, 25, 38, 51  words 0x5, 0xA, 0x3 and 0xC in rows 3, 6,
                                     9 and 12 at positions 0 to 3, so every
                                     amplifier's group holds both values
5         read       25              sets Q to 0xA
6 to 9    trim mode  12, 25, 38, 51  the written words
10        read       38              sets Q to 0x3, first read-back
11 to 14  trim mode  3, 22, 41, 60   rows 0, 5, 10 and 15 at positions 3 to 0
15 to 18  read       12, 25, 38, 51  read-back of every word
========= ========== =============== ==========================================

The static trim pins give each trim-mode access a known answer on two
amplifiers. Amplifiers 0 and 1 stay at code zero. Amplifier 2 has full scale
on the SA side (TRIM[11:8] = 0111), so Q2 must be 1 after a trim-mode access,
and amplifier 3 full scale on the SAB side (TRIM[15:12] = 1111), so Q3 must
be 0. The first access of each group starts from a read that left Q2 at 0
and thus shows the change.

``meas/trim_mode.py`` prints the figures below.

=================== ============================================== ===========================
Figure              Meaning                                        Row and limit
=================== ============================================== ===========================
wordline_peak_mv    highest level of WL0 to WL15 in any trim-mode  ``trim_mode_wordline``,
                    access, from its clock edge to 0.5 ns before   at most 150 mV (10 % of
                    the next                                       1.5 V)
bit_errors          Q against the stored word, five timed reads    ``trim_mode_data``, 0
sign_errors         Q2 and Q3 against the sign of their codes,     ``trim_mode_sign``, 0
                    sampled 0.5 ns before the next edge
accesses            trim-mode accesses judged                      none
q0_code_zero_ones   trim-mode accesses after which Q0 (or Q1) is   none
q1_code_zero_ones   high
=================== ============================================== ===========================

The measurement fails and prints no figure when the table or a column is
missing or garbled, when a read does not raise its own wordline above VDD/2
or fire SAE, or when SAE does not rise exactly once in a trim-mode access.
The deck sets ``trtol=1``, because the default tolerances resolved the
amplifier decision in two steps and lost a full-scale trim (see the note
"Amplifier decisions lost to the time step").

3. Results
----------

The table gives the bench at the five corners, each at its own supply, with
nominal devices (``signoff sim signoff/gamsram.toml trim_mode --corner NAME
--samples 0 -j 1``). Every figure comes from the schematic with the
estimated wire loads.

============= ======= ====== ============== ========== =========== ========
Corner        VDD     Temp   Wordline peak  Bit errors Sign errors CPU
============= ======= ====== ============== ========== =========== ========
tt            1.8 V   27 C   2.31 mV        0          0           406 s
ss            1.5 V   0 C    1.31 mV        0          0           431 s
ff            1.95 V  70 C   2.95 mV        0          0           544 s
fast_n_hot    1.5 V   70 C   1.71 mV        0          0           574 s
slow_n_cold   1.5 V   0 C    1.62 mV        0          0           529 s
============= ======= ====== ============== ========== =========== ========

SAE fired once in each of the eight trim-mode accesses at every corner, and
every read raised its wordline to VDD. One run held 2.12 GB at its peak. The
CPU times were taken on a shared machine with other simulations running.

4. Q after a trim-mode access
-----------------------------

With nominal devices at code zero an amplifier has no offset, so its
trim-mode answer is set by rounding in the simulator and not by the design.
Both outputs of the amplifier then fall together, both inputs of the NOR
latch rise, and Q goes high until the amplifier resolves or SAE falls. The
table lists what Q0 and Q1 showed in the eight accesses, with the times
taken from the clock edge.

============= ================== ==============================================
Corner        Q0 and Q1 settled  Pulse on Q
============= ================== ==============================================
tt            low, 8 of 8        2.08 to 2.84 ns
ss            high, 8 of 8       none; Q0 rose at 4.66 ns in the first access
ff            low, 8 of 8        1.64 to 2.01 ns
fast_n_hot    low, 8 of 8        3.22 to 5.04 ns
slow_n_cold   low, 8 of 8        3.28 to 9.27 ns, ended when SAE fell
============= ================== ==============================================

The table was made with the gate-switched trim unit, before the trim
devices were changed. A later run at ``ss`` on the schematic with seven
source-switched units a side (``signoff sim signoff/gamsram.toml trim_mode
--corner ss --samples 0 --schematic`` on commit bdad3e8) showed Q0 and Q1
answering 1 in only one and two of the eight accesses. At code zero the
answer is set by rounding, so these counts are not design figures, and the
present bank was not run for this table.

Q2 and Q3 changed on the first access of each group (Q2 from 0 to 1, and Q3
from 1 to 0 after the read of 0xA) and held on the others, with a single
edge each. The trim controller samples Q on the next rising edge, 12 ns
after the access starts, so the pulse is harmless at this cycle. In silicon
an amplifier comes this close to zero offset only within a fraction of a
step of its toggle point, which is where the search ends.

5. Slip caught
--------------

On a scratch copy of the project, the TMLB input of the WLEN gate
(``XWLG`` in ``cells/timing_control.spice``) was tied to VDD, so that the
wordline rises in trim mode. The ``trim_mode`` bench at ``tt``, 1.8 V,
samples 0, then gave the figures below.

================== ============ ================
Figure             Slip         Limit
================== ============ ================
wordline_peak_mv   1833.1       at most 150
bit_errors         0            0
sign_errors        8            0
================== ============ ================

Each trim-mode access then read the stored bit, so Q2 and Q3 followed the
data and not the codes, and both ``trim_mode_wordline`` and
``trim_mode_sign`` were missed. The stored words survived, because a
trim-mode access makes no write. The slip is not a planted fault of the
configuration, because a fault reruns its rows at all five corners and the
bench takes about 5 CPU-minutes a corner.
