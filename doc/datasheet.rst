.. ----------------------------------------------------------------------------
.. datasheet.rst    gamsram datasheet, first cut
.. ----------------------------------------------------------------------------

gamsram datasheet
=================

1. Description
--------------

gamsram is a 256-bit synchronous single-port SRAM hard macro in SKY130 1.8 V
devices. It holds 64 words of 4 bits in 16 rows of 16 columns, with a 4:1
column multiplexer in front of each of four StrongARM sense amplifiers. Bit b
of the word at column position c of a row sits in physical column 4b + c, so
each amplifier serves four adjacent columns. The macro is the sample buffer
of a wearable biopotential-monitor SoC on a battery rail that sags from
1.95 V to 1.5 V.

Each sense amplifier carries a signed 4-bit offset trim. A sign bit picks
the side, and three devices weighted 1, 2 and 4 switch in beside that side's
input transistor. The four codes are set once in production by a
successive-approximation search in trim mode, shifted out to the tester and
then held on the static TRIM pins, so the macro itself holds no trim state.
This lets the macro read across mismatch at 1.5 V.

This is a first cut. Every figure names the run that made it (section 6.1).
Figures that only the full sign-off run of a commit makes are not copied
here, and section 11 lists them with the parts not yet measured.

2. Ports
--------

The ports are listed in the table below. Every input except TRIM is captured
on the rising edge of CLK.

========  =========  =====  =====================================================
Port      Direction  Width  Function
========  =========  =====  =====================================================
CLK       input      1      Clock. The high phase is the access, the low phase
                            precharges
CEN       input      1      Chip enable, active low. High raises no wordline and
                            fires no SAE
WEN       input      1      Write enable, active low
TM        input      1      Trim mode, a read with no wordline raised
A         input      6      Address. A[5:2] selects the row, A[1:0] the column
                            of each group
D         input      4      Write data
TRIM      input      16     Static trim. TRIM[4i+3] is the sign of amplifier i,
                            TRIM[4i+2:4i] its magnitude
Q         output     4      Read data, held until the next read
VDD, VSS  supply            1.5 to 1.95 V
========  =========  =====  =====================================================

3. Operating conditions
-----------------------

The macro is specified over the range below. The binding figures are taken
at 1.5 V (the pattern also at 1.95 V), and read energy at typical, 1.8 V,
27 C.

=====================  ===============
Parameter              Range
=====================  ===============
Supply VDD             1.5 to 1.95 V
Temperature            0 to 70 C
Devices                nfet_01v8, pfet_01v8, pfet_01v8_hvt
=====================  ===============

The sign-off corners are listed in the next table. The kit's skewed sections
act the other way round from their labels, so the skewed corners are named
for what they do.

===============  ============  ======  ======  ================================
Corner           Kit section   VDD     Temp    Bounds
===============  ============  ======  ======  ================================
``tt``           tt            1.8 V   27 C    function, read energy, model
``ss``           ss, high RC   1.5 V   0 C     access, trimmed offset
``ff``           ff, low RC    1.95 V  70 C    standby, leakage
``fast_n_hot``   sf            1.5 V   70 C    read stability
``slow_n_cold``  fs            1.5 V   0 C     write, bitline split at SAE
===============  ============  ======  ======  ================================

4. Timing
---------

4.1 Read and write cycle
~~~~~~~~~~~~~~~~~~~~~~~~

While CLK is low the bitlines and the amplifier inputs are precharged, every
wordline is low and the input latches are transparent, so the predecoders
settle before the edge. The rising edge closes the latches, releases
precharge and both equalizers, and raises the addressed wordline. On a read
SAE fires after an inverter-chain delay, the amplifier resolves, an SR latch
captures the result and Q changes. On a write the write driver pulls one
bitline of the selected column low and no SAE fires. The falling edge ends
the access. Q holds through precharge, writes and idle cycles.

The diagram shows one read as the whole-macro testbenches drive it. It is
not to scale.

.. code-block:: text

                         |<-------------- t_high --------------->|<-- t_low -->|
   CLK       ____________/"""""""""""""""""""""""""""""""""""""""\_____________/"""
   A, D,     ===X===================================================X==============
   CEN,         |< t_su >|<----------------- t_h ------------------>|
   WEN, TM

   WL        __________________/"""""""""""""""""""""""""""""""""\_________________
                               |< t_wl_sae ->|
   SAE       ________________________________/"""""""""""""""""""\_________________

   Q         ========================================X=============================
                         |<--------- t_acc --------->|

The whole-macro testbenches of section 6 apply a 12 ns clock, 8 ns high and
4 ns low, with 100 ps edges through a kit buffer, and change every other
input 0.5 ns after the falling edge, which gives 3.5 ns of setup and 8.5 ns
of hold at the input latches. Each Q drives an inv_2 input and 5 fF in every
figure of this datasheet. Read energy includes the charge of that load and
grows with a heavier one. The figures of those runs are given below.

==================================  ========  =========  ======
Parameter                           Symbol    Value      Run
==================================  ========  =========  ======
Read access, ``ss``, 1.5 V          t_acc     3.720 ns   P1
Read access, ``slow_n_cold``        t_acc     2.989 ns   P1
Wordline to SAE, ``ss``             t_wl_sae  1.454 ns   P1
Wordline to SAE, ``slow_n_cold``    t_wl_sae  1.179 ns   P1
==================================  ========  =========  ======

The limits of the cycle were found with the ``cycle`` bench at ``ss``,
1.5 V, 0 C, with nominal devices and the extracted sense bank. It idles one
cycle, writes 1111 to address 16, reads addresses 20 and 16 twice in turn,
and passes when all 16 bits read back right 50 ps before the next rising
edge. Both words sit in the same column position, so every read follows a
full discharge of the other bitline of each pair. Each clock phase was
moved alone from the conditions above. Setup and hold add up to the cycle
in this bench, so each was moved with the other near 12 ns. Both are taken
between the 50 % points of the clock and the inputs at the bench's buffer
inputs. The table gives the least value that passed and the largest that
failed.

==================================  ========  =========  =========  ======
Parameter                           Symbol    Passed     Failed     Run
==================================  ========  =========  =========  ======
Clock high, low phase 4 ns          t_high    2.0 ns     1.9 ns     X1
Clock low, high phase 8 ns          t_low     1.25 ns    1.0 ns     X2
Setup at the input latches          t_su      0 ns       -0.1 ns    X3
Hold at the input latches           t_h       0.2 ns     0.1 ns     X4
Cycle, 2.25 ns high, 1.5 ns low     t_cyc     3.75 ns               X5
==================================  ========  =========  =========  ======

With 2.0 ns high, Q changes after the falling edge (access 3.81 ns), and the
read-back is still right. The least high and low phases add up to 3.25 ns,
which is shorter than the access, so the cycle is bound by the access
instead. At 3.75 ns Q had reached only 1.30 V 50 ps before the next edge,
and at 4.0 ns (2.5 ns high, 1.5 ns low) it was at the rail. A shorter cycle
was not run. These limits hold for this pattern at ``ss`` alone. Other
corners, mismatch and other addresses were not run.

4.2 Read access by stage
~~~~~~~~~~~~~~~~~~~~~~~~

The model bench splits the access into the stages below, each from a block
run on the sign-off netlist, with the extracted sense bank and the other
blocks on their schematics. The ``tt`` column is run Mo1 and the ``ss``
column run Mo2. The transistor access is one read of the whole macro in
the same run.

================================  ==============  ==============
Stage                             ``tt``, 1.8 V   ``ss``, 1.5 V
================================  ==============  ==============
Clock edge to wordline            0.726 ns        1.378 ns
Wordline to SAE                   0.825 ns        1.466 ns
SAE to SETQ                       0.272 ns        0.593 ns
SR latch and Q driver             0.177 ns        0.326 ns
Model access time                 1.999 ns        3.763 ns
Transistor access time            2.020 ns        3.670 ns
================================  ==============  ==============

4.3 Access time against supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model was run at ``ss``, 0 C, over the supply (run Mo2). At each supply
its parameters come from block runs at that supply, and the transistor
access is one read of the whole macro. The table gives both.

========  ============  ================  ==========
VDD       Model         Transistors       Difference
========  ============  ================  ==========
1.3 V     no figure     no figure
1.4 V     4.774 ns      4.668 ns          2.27 %
1.5 V     3.763 ns      3.670 ns          2.52 %
1.65 V    2.849 ns      2.843 ns          0.20 %
1.8 V     2.302 ns      2.309 ns          0.32 %
1.95 V    1.989 ns      2.007 ns          0.87 %
========  ============  ================  ==========

At 1.3 V the wordline rose 2.27 ns after the clock edge of the block run
that times the path, 1.46 ns before that deck ends, and SAE had not risen
by then, so the run stopped with no wordline-to-SAE figure. This is the
length of the deck and not a failed read, but the access at 1.3 V has no
figure. The transistor read at 1.5 V gave 3.670 ns, against 3.720 ns in the
pattern bench (run P1).

5. Trim in production
---------------------

5.1 Conditions
~~~~~~~~~~~~~~

The search runs at the supply where offset is judged. The conditions are
listed below. The step, gap and correction figures come from the schematic
with the present trim devices (Offset trim of the sense amplifier, section
3.1), on the read path before the read pass gates were widened to 1.68 um,
and were not run again. The trimmed offset comes from run T1 on the
extracted bank, through each of the four column positions with the code
that the search found through position 0. The residual over the range
comes from the codes of an earlier 40-sample run held on 4 samples at
``ss`` over 1.5 to 1.95 V and 0 to 70 C, on the extracted bank and the
read path of before the widening (same note, section 3.4); it was not run
again.

=============================================  ===================================
Condition                                      Value
=============================================  ===================================
Supply during the search                       1.5 V
Temperature during the search                  0 C (run T1, ``ss``)
Clock during the search                        12 ns, 8 ns high, as in section 4
Trimmed offset, ``ss``, 1.5 V, 0 C             -6.00 to 6.00 mV, 160 amplifiers, 4 positions
Residual at 1.5 V, 0 to 70 C                   -5.63 to +3.38 mV (``ss``, 4 samples)
Residual at 1.95 V, 0 to 70 C                  -9.38 to +4.88 mV (``ss``, 4 samples)
Step of weight 1                               4.3 mV (``ss``) to 6.3 mV (``ff``)
Widest gap between neighbouring codes          4.55 mV (``ss``), 7.97 mV (``ff``)
Correction at full scale                       29.0 mV (``ss``) to 50.4 mV (``ff``)
=============================================  ===================================

A search at another supply or temperature was not simulated. With the code
held, the offsets move mostly negative with supply and temperature, by up
to 6 mV, and the move is that of the untrimmed offset. Two of the sixteen
amplifiers pass -8 mV at 1.95 V, 70 C, where a read's split is far larger
(section 4.3). At 1.5 V the residual stays inside the 8 mV of the
specification on these samples.

5.2 Trim controller
~~~~~~~~~~~~~~~~~~~

The search is made by ``trim_controller`` (``rtl/trim_controller.sv``),
whose ports are listed below. The tester drives the macro's CLK, CEN, WEN
and A, and the controller drives TM and TRIM.

==========  =========  =====  =====================================================
Port        Direction  Width  Function
==========  =========  =====  =====================================================
CLK         input      1      the macro's clock
RST_N       input      1      asynchronous reset, active low
START       input      1      starts a search at the next rising edge
SENSE       input      4      Q of the macro, sampled on the edge after each access
CODE        input      16     the tester's static code, passed to TRIM while TM is
                              low
TM          output     1      trim mode to the macro
TRIM        output     16     code to the macro, the searched code while TM is high
DONE        output     1      high after the last shifted bit
SHIFT       output     1      high while SERIAL_OUT carries the code
SERIAL_OUT  output     1      searched code, most significant bit first
==========  =========  =====  =====================================================

5.3 Tester sequence
~~~~~~~~~~~~~~~~~~~

The sequence below is the one that run T1 simulates, with the controller in
ngspice through ``d_cosim`` against the transistor read path. Edge 0 is the
rising edge at which START is sampled high. The controller's outputs change
just after each edge, so the macro latches the TM of the edge before.

==========  =====================  =============================================
Edge        Tester                 Controller and macro
==========  =====================  =============================================
before 0    RST_N pulsed low, CEN  idle, TRIM = CODE
            low, WEN high, A = 0,
            START high
0           START low after it     TM rises
1           none                   trim-mode access at code zero (sign read)
2           none                   samples the sign into each SIGN bit, tries
                                   magnitude bit 2
3, 4        none                   keeps or clears bits 2 and 1, tries the next
5           CEN high after it      keeps or clears bit 0, final code on TRIM
6           none                   TM falls, SHIFT rises, SERIAL_OUT = bit 15
7 to 21     reads SERIAL_OUT       SERIAL_OUT = bits 14 to 0
22          reads the last bit,    SHIFT falls, DONE rises
            then drives CODE
==========  =====================  =============================================

A bit is kept unless Q of its amplifier differs from that amplifier's sign
read, which leaves each code at its toggle point with a residual of less
than one step on the original side. The search takes five trim-mode
accesses, the last of them with the final code, and DONE rises 22 cycles
after the START edge (264 ns at 12 ns). The search reads through column
position 0 alone, and run T1 then judges reads through all four positions
with the codes held on TRIM.

5.4 Shift-out and return on TRIM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

SERIAL_OUT carries the 16 bits of TRIM, TRIM[15] first, and each bit is valid
at the rising edge after the one that set it, while SHIFT is high. SHIFT is
high at exactly 16 rising edges. The tester rebuilds the word in that order
and drives it back on CODE, and the controller passes CODE to TRIM whenever
TM is low. The nibble of amplifier i is {SIGN, M2, M1, M0} on TRIM[4i+3:4i].
SIGN = 1 switches the selected devices in on the SAB side, which moves the
toggle split up. Codes 0 and 8 both select no device.

The shift-out was run once at the tester's corner with the searched code
taken from SERIAL_OUT (run T3, ``with_shift=1``), and gave no shift error.
The logic bench checks every shifted bit against TRIM in Icarus (Trim logic
bench, section 3).

5.5 Offset before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below summarises run T1, 40 mismatch samples at ``ss``, 1.5 V,
0 C, on the extracted bank. The offset is the toggle split of the bitlines,
the split that the cells must put on them for Q to change. The untrimmed
figure is the toggle split at code zero through position 0, and the sigma
is the sample standard deviation. The trimmed figures are taken with the
code that the search found through position 0, through that position and
through all four.

==========  =========  =========  ==================  ==================  ==================
Amplifier   Mean       Sigma      Untrimmed range     Trimmed, position   Trimmed, all four
                                                      0                   positions
==========  =========  =========  ==================  ==================  ==================
0           1.48 mV    4.82 mV    -10.14 to 11.30 mV  -4.12 to 2.62 mV    -6.00 to 3.75 mV
1           1.87 mV    5.31 mV    -8.87 to 15.42 mV   -3.38 to 4.88 mV    -4.50 to 6.00 mV
2           1.12 mV    3.80 mV    -7.29 to 13.65 mV   -2.62 to 1.88 mV    -5.25 to 5.25 mV
3           0.03 mV    4.99 mV    -10.18 to 9.60 mV   -3.38 to 2.62 mV    -4.50 to 5.25 mV
All 160     1.13 mV    4.77 mV    -10.18 to 15.42 mV  -4.12 to 4.88 mV    -6.00 to 6.00 mV
==========  =========  =========  ==================  ==================  ==================

The ``offset_untrimmed`` row takes amplifier 0 alone and prints 4.82 mV.
Between positions, the trimmed offset through positions 1 to 3 differs from
that through position 0 by 1.39 mV RMS, at most 4.88 mV. The codes that
the search chose are counted below.

=========================  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
Code                       0     1     2     3     4     5     8     9     10    11
=========================  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
Amplifiers                 29    42    14    9     2     1     32    17    7     7
=========================  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

No code beyond a magnitude of 5 was needed, against 7 available on each
side.

6. Specification
----------------

6.1 Runs
~~~~~~~~

Every figure of this datasheet names one of the runs below. Each is a single
``signoff sim`` run of one bench, except S1, which is a whole ``signoff
run`` of the sense bank, and T1, which is ``signoff run`` of a copy of
``signoff/gamsram.toml`` cut to the ``trim`` bench and its two offset rows,
so that it draws samples 1 to 40 as the whole ``signoff run`` does (run T2
of the note "Trimmed offset over the limit through column positions 1 to
3"). Runs D1 and N1 simulate the sense bank alone, whose cells and benches
have not changed since their commit. Run C1 was made on the working tree
of commit f0e2bd9 before its comment lines were written, with the same
device lines. Every macro run simulates the
extraction of the drawn sense bank with the other blocks on their
schematics and estimated wire loads, which ``signoff`` labels "on the
schematic" because five of the six cells have no layout.

=====  =========  ==========================================================================
Run    Commit     Command
=====  =========  ==========================================================================
P1     f0e2bd9    ``signoff sim signoff/gamsram.toml pattern --corner ss,slow_n_cold --at vdd=1.5 -j 2``
T1     f0e2bd9    ``signoff run CONFIG --only spec -j 5``, CONFIG the cut copy above
T3     f0e2bd9    ``signoff sim signoff/gamsram.toml trim --corner ss --samples 0 -j 2``
D1     06a88aa    ``signoff sim signoff/gamsram.toml trim_direction --corner ss -j 1``
C1     f0e2bd9    ``signoff sim signoff/gamsram.toml checkerboard --corner tt -j 1``
M1     f0e2bd9    ``signoff sim signoff/gamsram.toml trim_mode standby --corner ff -j 2``
B1     f0e2bd9    ``signoff sim signoff/gamsram.toml bitcell --corner fast_n_hot --samples 0 -j 1``
B2     f0e2bd9    ``signoff sim signoff/gamsram.toml bitcell --corner tt,ss,ff,fast_n_hot,slow_n_cold --samples 200 --seed 1 -j 2``
E1     f0e2bd9    ``signoff sim signoff/gamsram.toml energy --corner tt --samples 0 -j 1``
N1     321be25    ``signoff sim signoff/gamsram.toml sense_noise --corner ss --samples 0 -j 1``
Mo2    f0e2bd9    ``signoff sim signoff/gamsram.toml model --corner ss --at vdd=1.3,1.4,1.5,1.65,1.8,1.95 -j 2``
X1     f0e2bd9    ``signoff sim signoff/gamsram.toml cycle --corner ss --samples 0 -j 2 --at thigh=2n,2.1n,2.25n``
                  and the same with ``--at thigh=1.7n,1.8n,1.9n``
X2     f0e2bd9    ``signoff sim signoff/gamsram.toml cycle --corner ss --samples 0 -j 2 --at tlow=1n,1.25n,1.5n,2n``
X3     f0e2bd9    ``signoff sim signoff/gamsram.toml cycle --corner ss --samples 0 -j 2 --at tchange=11.4n,11.6n,11.8n,11.9n,12n,12.1n,12.2n``
X4     f0e2bd9    ``signoff sim signoff/gamsram.toml cycle --corner ss --samples 0 -j 2 --at tchange=-0.1n,0n,0.1n,0.2n,0.3n,0.5n``
X5     f0e2bd9    ``signoff sim signoff/gamsram.toml cycle --corner ss --samples 0 -j 2 --at thigh=2.25n,2.5n --at tlow=1.5n,2n``
Mo1    f0e2bd9    ``signoff sim signoff/gamsram.toml model --corner tt -j 1`` (Model bench,
                  section 3)
L1     note       ``signoff sim signoff/gamsram.toml logic --corner tt -j 1`` (Trim logic
                  bench, section 6)
F1     92a522b    ``signoff sim signoff/gamsram.toml flow --corner tt -j 1``
S1     8877509    ``signoff run signoff/sense_bank.toml -j 1`` (Sense bank layout, section 6)
=====  =========  ==========================================================================

6.2 Binding rows
~~~~~~~~~~~~~~~~

The binding rows of the specification are given below with every corner at
which a figure exists here. Read access and the pattern are taken at 1.5 V,
and the trimmed offset over 40 mismatch samples. "CI only" marks corners
whose figure only the full sign-off run of a commit makes, which are not
copied here. The margin is taken from the worst figure of the line.

===================  ============  ===============  ==================  =========  ==========  ====
Row                  Limit         Corner           Figure              Margin     Netlist     Run
===================  ============  ===============  ==================  =========  ==========  ====
read_access          8 ns max      ``ss``           3.720 ns            4.28 ns    extracted   P1
read_access          8 ns max      ``slow_n_cold``  2.989 ns            5.01 ns    extracted   P1
read_access          8 ns max      other three      CI only
offset_trimmed       -8 to 8 mV    ``ss``           -4.13 to 4.88 mV    3.12 mV    extracted   T1
offset_trimmed_pos   -8 to 8 mV    ``ss``           -6.00 to 6.00 mV    2.00 mV    extracted   T1
read_snm             60 mV min     ``fast_n_hot``   227 mV              167 mV     schematic   B2
read_snm             60 mV min     other four       CI only
write_flip           2 min         every corner     2                              schematic   B2
pattern              0 max         ``ss``           0                              extracted   P1
pattern              0 max         ``slow_n_cold``  0                              extracted   P1
pattern              0 max         other three      CI only
pattern              0 max         all, 1.95 V      CI only
read_energy          4 pJ max      ``tt``           3.967 pJ            0.033 pJ   extracted   C1
model_access         10 % max      ``tt``           1.03 %              8.97 %     model       Mo1
===================  ============  ===============  ==================  =========  ==========  ====

``offset_trimmed_pos`` is the project's row ``offset_trimmed_positions``,
which holds the same limit through all four column positions with the code
searched through position 0. The read SNM and write rows are statistics
over 200 samples (mean minus 3 sigma, and every sample flipped both ways). The read energy is the mean over
the 64 reads of the checkerboard in address order. Single reads, and streams
in which every read turns all four Q bits over in another row, cost more. ``fast_n_hot`` is the corner
that bounds read stability (strong access, weak pull-up).

6.3 Function, logic and project rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows below cover function at typical, the trim logic and the project's
own rows on trim mode, the trim direction and the timing of SAE.

===================  ============  ===============  ==================  =========  ==========  ====
Row                  Limit         Corner           Figure              Margin     Netlist     Run
===================  ============  ===============  ==================  =========  ==========  ====
checkerboard         0 max         ``tt``           0                              extracted   C1
logic_bench          0 max         none             0                              RTL, model  L1
logic_reset          0 max         none             0                              RTL         L1
flow_violations      0 max         none             0                              routed      F1
slack_slow           0 ns min      slow, 5 %        0.843 ns            0.843 ns   routed      F1
slack_fast           0 ns min      fast, 5 %        0.204 ns            0.204 ns   routed      F1
read_split           1.14 ns max   ``slow_n_cold``  0.111 ns            1.03 ns    schematic   B2
wl_to_sae            1.14 ns min   ``slow_n_cold``  1.179 ns            0.039 ns   extracted   P1
trim_mode_wordline   150 mV max    ``ff``           1.92 mV             148 mV     extracted   M1
trim_mode_wordline   150 mV max    other four       CI only
trim_mode_data       0 max         ``ff``           0                              extracted   M1
trim_mode_data       0 max         other four       CI only
trim_mode_sign       0 max         ``ff``           0                              extracted   M1
trim_mode_sign       0 max         other four       CI only
trim_direction       1 mV min      ``ss``           10.88 mV            9.88 mV    extracted   D1
trim_direction       1 mV min      other four       CI only
trim_shift           0 max         ``ss``           0                              extracted   T3
sense_delay          1.4 ns max    ``tt``           0.53 to 0.54 ns     0.86 ns    extracted   S1
sense_delay          1.4 ns max    ``ss``           1.05 to 1.06 ns     0.34 ns    extracted   S1
sense_delay          1.4 ns max    ``ff``           0.40 to 0.41 ns     0.99 ns    extracted   S1
sense_delay          1.4 ns max    ``fast_n_hot``   0.79 to 0.83 ns     0.57 ns    extracted   S1
sense_delay          1.4 ns max    ``slow_n_cold``  0.85 to 0.86 ns     0.54 ns    extracted   S1
===================  ============  ===============  ==================  =========  ==========  ====

The sense bank of run S1 also passed DRC on the kit's KLayout deck and on
Magic's full rules, and LVS with Magic and netgen (316 devices, 32 ports).

6.4 Reported and stretch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows below are printed and gate nothing.

===================  ============  ===============  ==================  =========  ==========  ====
Row                  Limit         Corner           Figure              Margin     Netlist     Run
===================  ============  ===============  ==================  =========  ==========  ====
offset_untrimmed     reported      ``ss``           4.82 mV sigma                  extracted   T1
standby_current      3 uA max      ``ff``           1.643 uA            1.36 uA    extracted   M1
pattern_1v4          0 max         ``ss``, 1.4 V    not run
===================  ============  ===============  ==================  =========  ==========  ====

Run P1 prints ``pattern_1v4`` as met, because ``signoff sim`` judges every
row that the bench prints at the supply asked for. Its figure was taken at
1.5 V and says nothing about 1.4 V.

7. Energy, standby and area
---------------------------

7.1 Read energy by block
~~~~~~~~~~~~~~~~~~~~~~~~

The ``energy`` bench gives each block its own supply and integrates each
current over eight timed reads. The table gives run E1, ``tt``, 1.8 V,
27 C, in pJ a read.

====================  ==================  ===========  =========
Block                 Feeds               Run E1       Budget
====================  ==================  ===========  =========
``timing_control``    clock, latches,     1.125 pJ     0.8 pJ
                      PRE_B, EQB, SAE
``row_decoder``       decode, wordline    0.243 pJ     0.4 pJ
``precharge``         16 bitline pairs    1.124 pJ     1.0 pJ
``sense_bank``        amplifiers, SR      1.460 pJ     0.6 pJ
                      latches, Q
``column_mux``        multiplexer         0.005 pJ     0.2 pJ
bitcell array         cells               -0.005 pJ
Total                                     3.953 pJ     3.0 pJ
====================  ==================  ===========  =========

The budget is the read-energy budget of the architecture (gamsram
architecture, section 5.5), which keeps 1 pJ under the limit of 4 pJ. The
timing control and the sense bank are over their shares, the sense bank
because every read charges the always-on trim channels and the extracted
wiring of its nodes (Read energy over budget on the extracted sense bank,
section 2). The array and the multiplexer draw almost nothing from their own
supplies, because the precharge devices restore the bitlines, and their
small figures are charge that coupled into or out of those supplies.

The ``read_energy`` row is judged on the checkerboard bench and gave
3.967 pJ (run C1). That figure is the mean over the 64 reads of the
checkerboard in address order. Single reads, and streams in which every read
turns all four Q bits over in another row, cost more. Each Q drives an inv_2
input and 5 fF in every figure of this datasheet. Read energy includes the
charge of that load and grows with a heavier one.

7.2 Standby current
~~~~~~~~~~~~~~~~~~~

With CLK low and CEN high the array holds its data with the bitlines
precharged, and only leakage flows. Run M1 gave 1.643 uA at ``ff``, 1.95 V,
70 C, averaged from 50 to 100 ns into the run, with every storage node at
its rail, against the 3 uA of the stretch row. The architecture splits that
limit into 1.8 uA for the array and 1.2 uA for the periphery.

7.3 Area
~~~~~~~~

Only the sense bank is drawn. Its figures come from run S1.

================================  ==================
Figure                            Sense bank
================================  ==================
Outline                           84.00 x 32.91 um
Area                              2788.4 um2
Extracted wiring capacitance      432 fF
Devices                           316
================================  ==================

.. image:: sense_bank_layout.png
   :width: 100 %

The picture is made by ``make layout-png`` from the GDS that ``make
layout`` draws. The array, row decoder, precharge, column multiplexer and
timing control are not drawn, so the macro has no area figure yet.

8. Bitcell
----------

The read SNM is the side of the largest square in the smaller lobe of the
butterfly curve, taken from two DC sweeps that force Q and then QB of one
cell with both bitlines at VDD and the wordline high. Run B1 made the
butterfly at ``fast_n_hot``, 1.5 V, 70 C, the corner that bounds read
stability, with nominal devices. It gave the figures below, beside the
mismatch statistic of run B2.

=============================================  =========  =========
Figure                                         Value      Run
=============================================  =========  =========
Read SNM, lower lobe, nominal devices          248.2 mV   B1
Read SNM, upper lobe, nominal devices          248.2 mV   B1
Write flip time, both directions, nominal      0.223 ns   B1
Read split to 60 mV, nominal                   0.072 ns   B1
Read SNM, mean minus 3 sigma, 200 samples      227 mV     B2
=============================================  =========  =========

9. Sense-amplifier noise
------------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the clocked amplifier can only be an estimate
from ``.noise``. The ``sense_noise`` bench (run N1) holds SAE and EQB high,
finds the static balance of amplifier 0 of the extracted bank, and runs
``.noise`` there from the input split to the latch outputs, with the
bitline stand-in made noiseless. It gave the figures below at ``ss``.

==============================================  ==============
Figure                                          ``ss``, 1.5 V
==============================================  ==============
Latch outputs at the balance                    0.598 V
Drain-source voltage of the input pair          0.054 mV
Gain, input split to latch outputs, 1 MHz       -87.5 dB
Input-referred density, 100 MHz                 21.7 uV/rtHz
==============================================  ==============

At the static balance the tail has pulled both drains of the input pair to
within a fraction of a millivolt of its source, so the pair sits in triode
and passes almost nothing of the input to the latch. The input-referred
density there is the latch's own noise divided by that gain, and not the
noise that a read sees, which is set while the pair still integrates in
saturation before the latch takes over. A scratch copy of the run's deck,
not committed, drove SAE through 1 kOhm from a DC level swept from 0.40 to
1.58 V in 20 mV steps, and the gain peaked at -32 dB (0.66 V), where the
reset devices still hold the drains. Neither point puts the pair in the
state of a read, so ``.noise`` at a fixed point has not given the
estimate, and the noise and its share of the offset budget are open
(section 11).

10. Figures
-----------

The plots below are drawn by ``scripts/plot_datasheet.py`` from the run
folders of runs B1, T1 and Mo2 (``make datasheet-plots`` with the folders
named by BITCELL_RUN, TRIM_RUN and MODEL_RUN), with matplotlib 3.11 in a
Python of its own, since neither ``python3`` nor ``$PYTHON_EXE`` on this
machine has a plotting library. The script reads only what each run
printed or wrote and stops on a missing figure. The layout picture of
section 7.3 is drawn by KLayout.

.. figure:: datasheet_butterfly.png

   Read butterfly of the bitcell at ``fast_n_hot``, 1.5 V, nominal devices
   (run B1).

.. figure:: datasheet_offset.png

   Toggle split on the bitlines of the 160 amplifiers of run T1 at code zero
   through position 0, and at the searched code through each of the four
   column positions (640 reads), with the limits of 8 mV.

.. figure:: datasheet_access.png

   Read access of the model and of one transistor read against supply at
   ``ss``, 0 C (run Mo2).

11. Open items
--------------

The items below are not measured or not copied yet, each with its reason.

===========================================  ========================================================
Item                                         Reason
===========================================  ========================================================
Timing at other corners and with mismatch    measured at ``ss``, 1.5 V only, on one pattern with
                                             nominal devices (section 4.1)
Corners marked "CI only" in section 6        made by the full ``.ci/run`` of a commit, which has not
                                             been run on this design
Read SNM at the other four corners           run B2 made them, not copied here
Residual trim over supply and temperature    4 samples at ``ss`` only, on the read path before the
                                             pass gates were widened, and no search at another
                                             supply or temperature
``pattern_1v4`` at 1.4 V                     not run
Sense-amplifier noise and its share          the static points tried leave the input pair in triode
                                             or held by the resets (section 9), so another estimate
                                             is needed
Access time at 1.3 V                         the model bench's path deck ends before SAE at ``ss``,
                                             1.3 V (section 4.3)
Macro area                                   only the sense bank is drawn
===========================================  ========================================================
