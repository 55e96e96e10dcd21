.. ----------------------------------------------------------------------------
.. simulation-cost.rst    CPU time and memory of the sign-off runs
.. ----------------------------------------------------------------------------

Simulation cost
===============

1. Where the time goes
----------------------

Every sign-off row runs on transistors, and ngspice costs about the number
of devices times the number of time points. The whole-macro benches
(``pattern``, ``checkerboard``, ``trim_mode`` and ``standby``) hold about
2,000 transistors, the ``trim`` bench the read path of four column groups
with the sense bank and timing control, and the ``bitcell`` bench one cell
with its loaded bitlines. The ``bitcell`` bench is cheap a run but runs
1,000 times (200 samples at five corners), and the ``trim`` bench runs 40
mismatch samples at ``ss``.

A whole-macro run holds about 2.1 GB, and the peak grows by 1.0 MB for
every kit transistor: a deck of 200 minimum nfets at ``tt`` held 0.22 GB and
one of 800 held 0.82 GB. The kit's transistor is a subcircuit of 48 binned
model cards whose sheet resistance follows the instance's width and fingers
and whose threshold shift follows the instance's own mismatch draw, so the
cards cannot be shared between instances. Setting ``ngbehavior`` to ``hs``
in place of the ``hsa`` that signoff sets left the peak at 2.08 GB
(``standby`` at ``tt``). A cut would need model cards of the project's own,
which is not cheap, so the memory is left as it is. Two runs at once fit a
2-core machine with 8 GB.

2. Levers
---------

Each lever was measured on one bench at one corner before it was taken. The
CPU times are user time of ``/usr/bin/time`` around ``signoff sim`` with
``-j 1`` (or of ngspice alone where the table says so), on the 8-core
machine with six to eight other runs going, so times within about 10 % of
each other are not told apart.

================================= ======================= ========= ========= ========
Lever                             Bench and corner        Before    After     Taken
================================= ======================= ========= ========= ========
Bisection inside one transient,   ``trim``, ``ss``, 2     935 s     734 s     yes
stopped and resumed               samples, seed 1
One bisection per amplifier and   ``trim``, ``ss``, 2     734 s     360 s     yes
phase, not one after Q = 0 and    samples, seed 1
one after Q = 1
Code shift-out in a run of its    ``trim``, ``ss``,       178 s     134 s     yes
own (``trim_shift``)              nominal
SNM sweep step 5 mV to 10 mV      ``bitcell``, ``ss``, 8  37.2 s    23.6 s    yes
                                  samples, seed 1
KLU solver                        ``pattern``, ``tt``,    513 s     279 to    yes
                                  1.4, 1.5 and 1.95 V     a run     332 s
KLU solver                        ``trim``, ``ss``, one   468 s     505 s     no
                                  sample, ngspice alone
KLU solver                        ``bitcell``, ``ss``, 8  27.4 s    26.1 s    no
                                  samples
KLU solver                        ``standby``, ``ff``     49 s      59 s      no
                                                          (wall)    (wall)
Maximum time step 2 ns            ``trim``, ``ss``,       134 s     139 s     no
                                  nominal
Maximum time step 2 ns            ``pattern``, ``tt``,    369 s     351 s     no
                                  1.5 V
Maximum time step 0.4 ns          ``bitcell``, ``ss``, 8  26.1 s    22.5 s    no
                                  samples
Device bypass in the two          ``bitcell``, ``ss``, 8  24.1 s    21.0 s    yes
butterfly sweeps only             samples, seed 1
Device bypass in every analysis   ``bitcell``, ``ss``, 8  24.1 s    20.8 s    no
                                  samples, seed 1
SNM sweep step 10 mV to 20 mV     ``bitcell``, ``ss``, 8  24.1 s    19.8 s    no
                                  samples, seed 1
Default ``trtol`` in place of     ``trim``, ``ss``,       142 s     131 s     no
``trtol=1``                       sample 10001, ngspice
                                  alone
``itl4=40``                       ``trim``, ``ss``,       132 s     134 s     no
                                  sample 10001, ngspice
                                  alone
Device bypass                     ``trim``, ``ss``, 2     392 s     284 s     no
                                  samples, seed 1
Device bypass                     ``pattern``, ``ss``,    295 s     236 s     yes
                                  1.5 V
Device bypass                     ``trim``, ``ss``, 4     648 s     549 s     no
                                  samples and shift-out,
                                  seed 1
Device bypass                     ``pattern``,            248 s     206 s     yes
                                  ``slow_n_cold``, 1.5 V
Device bypass                     ``checkerboard``,       660 s     471 s     yes
                                  ``tt``
Device bypass                     ``trim_mode``, ``ss``   227 s     184 s     yes
Coupling from the first two       ``trim``, ``ss``,       164 s     151 s     yes
bisection reads in place of two   sample 10001,
forced reads, and the trimmed     extracted, ngspice
split bisected over 12 mV in 5    alone
steps in place of 24 mV in 6
Four simulations at once in       ``trim``, ``ss``,       245 to    182 to    yes
place of eight, CPU of each run   sample 10001,           303 s     193 s
                                  schematic, ngspice
                                  alone
================================= ======================= ========= ========= ========

KLU was taken on the whole-macro decks that switch (``pattern``,
``checkerboard``, ``energy``, ``trim_mode``) and left off the smaller ones.
The larger time steps were left off because they gained less than the
spread of the machine or moved a figure (the bitcell's split time by 2 ps).

The last eleven rows were measured with ``/usr/bin/time`` (user and system
time) around ``signoff sim ... -j 1``, or around ngspice alone on the deck
that signoff wrote, with one to four other runs going on the machine. In
ngspice, device bypass reuses a transistor's last evaluation while its
terminal voltages move by less than the tolerances. It is off by default.
The bitcell bench turns it on for the two DC sweeps of the butterfly and off
again before the transient, which leaves every printed figure unchanged
(section 3). The ``pattern``, ``checkerboard`` and ``trim_mode`` benches run
with bypass in the transient, which saved 17 to 29 % and moved every figure
by less than its resolution. The ``bitcell`` and ``trim`` benches leave it
off in the transient, because there it moved a figure by more than its
resolution (section 3). The ``trim`` rows on ``trtol`` and ``itl4`` changed
nothing, because the trim controller's event-driven instances already hold
``trtol`` at 1 (section 5).

The trim bench's idle stretch, 4 to 7.75 ns after each clock edge, holds 22
of the 182 accepted time points of a cycle (sample 10001 at ``ss``), so a
shorter clock high phase could save at most about a tenth of a sample. It
was not built, because that is near the spread of the machine and the clock
would leave the architecture's 12 ns. Every node that the trim bench saves
is read by its control block, so no saved node can be dropped.

The trim bench's clock period stays at the architecture's 12 ns, because
the step pause and the shift timing are tied to it, and its bisection depth
stays at 7 and 6 steps, because their last brackets (0.63 and 0.75 mV) are
what the 8 mV limit needs.

3. Figures before and after
---------------------------

The levers that were taken must leave every figure within its resolution.
For device bypass that was 2 ps on a delay, 0.005 pJ on the read energy,
one last bracket on a toggle split, and the same count of errors. A trim
code could change only between the two codes of magnitude zero.
The pattern bench gave the same figures with and without KLU at ``tt``:
read access 2.9602 ns at 1.5 V, wordline-to-SAE delay 1.2266 ns at 1.5 V
and 0.7082 ns at 1.95 V, and no bit error at 1.4, 1.5 and 1.95 V. The
``trim_mode`` bench with KLU at ``tt`` gave 2.31 mV of wordline peak and no
bit or sign error, as before. The checkerboard read energy at ``tt`` was
3.6267 pJ with KLU, against 3.63 pJ from the CI run without it. The bitcell
read SNM at ``ss`` (mean minus 3 sigma of 8 samples) was 292.82 mV with the
5 mV sweep step and 292.77 mV with 10 mV, and both write flips and the
split times were unchanged.

The trim bench was compared on the same two samples (``signoff sim
signoff/gamsram.toml trim --corner ss --samples 2 --seed 1``), on the
sense bank's schematic. The table lists the searched code and the trimmed
offset of each amplifier in the three versions. The resolution is the last
bracket of the bisection, 0.63 mV at code zero and 0.75 mV at the searched
code.

======== ===== ====== ================ ================ ================
Sample   Amp   Code   Trimmed, first   One transient    One bisection
======== ===== ====== ================ ================ ================
10001    0     8      -0.406 mV        -0.417 mV        -0.460 mV
10001    1     8      -0.763 mV        -0.039 mV        -0.135 mV
10001    2     1      +2.471 mV        +2.472 mV        +2.471 mV
10001    3     8      -2.847 mV        -2.847 mV        -2.847 mV
10002    0     2      +0.946 mV        +0.936 mV        +0.941 mV
10002    1     1      +0.264 mV        +0.260 mV        +0.270 mV
10002    2     10     -1.915 mV        -1.867 mV        -1.136 mV
10002    3     8      -5.312 mV        -4.607 mV        -4.565 mV
======== ===== ====== ================ ================ ================

Every code was the same, and the largest change of a trimmed offset was
0.73 mV, inside one last bracket. The untrimmed offsets moved by at most
0.63 mV (amplifier 0 of sample 10002, from 9.61 to 10.23 mV), one bracket
at code zero. The first two versions bisected after a read of 0 and after a
read of 1 and reported the worse; the two toggle splits differed by 0.05 mV
or less on seven of the eight amplifiers and by 0.72 mV on the eighth, which
is under one last bracket, so a single bisection loses no resolution.

The levers of the last eleven rows of section 2 were compared on the runs
below, all with ``-j 1`` and nominal devices except for the mismatch
samples. The first three were made on commit 62f6221 and the others on
commit bdad3e8.

.. code-block:: text

   signoff sim signoff/gamsram.toml bitcell --corner ss --samples 8 --seed 1
   signoff sim signoff/gamsram.toml trim --corner ss --samples 2 --seed 1
   signoff sim signoff/gamsram.toml pattern --corner ss --at vdd=1.5
   signoff sim signoff/gamsram.toml trim --corner ss --samples 4 --seed 1 --schematic
   signoff sim signoff/gamsram.toml pattern --corner slow_n_cold --at vdd=1.5 --schematic
   signoff sim signoff/gamsram.toml checkerboard --corner tt --schematic
   signoff sim signoff/gamsram.toml trim_mode --corner ss --schematic

With bypass in the butterfly sweeps only, every figure that the bitcell runs
printed was the same as before in all eight samples, to the last digit
(read SNM 292.77 mV as mean minus 3 sigma, both lobes, both write flips,
flip and split times). The butterfly points themselves moved by 0.11 uV at
most (sample 10006, ngspice alone). With bypass in every analysis, the read
SNM stayed the same, but the split time of sample 10004 moved from 100.37 to
101.88 ps and the flip time of sample 10006 by 2.5 ps. With a 20 mV sweep
step, the read SNM of sample 10002 fell from 305.19 to 302.67 mV and the
mean minus 3 sigma from 292.77 to 292.50 mV.

On the pattern bench, bypass left the bit errors at zero. At ``ss``, 1.5 V,
it moved the read access from 3.5787 to 3.5798 ns and the wordline-to-SAE
delay from 1.39094 to 1.39154 ns. At ``slow_n_cold``, 1.5 V, the read access
stayed at 2.9304 ns and the wordline-to-SAE delay moved from 1.14922 to
1.14941 ns. Every move is under 2 ps, so bypass was taken. The other nine
pattern runs of the CI were not compared.

The checkerboard at ``tt`` gave a read energy of 4.14265 pJ without bypass
and 4.14680 pJ with it, and no bit error in either, so bypass was taken.
Note that both runs are over the 4 pJ limit. The 3.63 pJ given above was
made before the source-switched trim unit was merged into this branch.

The ``trim_mode`` bench at ``ss`` gave a wordline peak of 1.3052 mV without
bypass and 1.3032 mV with it (printed as 1.31 and 1.30 mV), and no bit or
sign error in either, so bypass was taken. Amplifiers 0 and 1 sit at code
zero, where the trim-mode answer is the simulator's rounding (note "Trim
mode", section 4). Q0 answered 1 in 3 of the 8 accesses with bypass against
1 without, and Q1 in 4 against 2. These counts are reported only. Neither
run agrees with the 8 of 8 that the note gives for ``ss``, which was made on
an earlier commit.

On the trim bench, bypass kept the code of every mismatch sample, as the
table below shows. Samples 10001 and 10002 gave the same figures on both
commits, to the last digit. In the nominal run with the shift-out, the
searched word changed from 0 to 34952 on both commits, which is code 8
(sign 1, magnitude 0) in place of code 0 on every amplifier. Both codes
switch no unit, the toggle split at code zero moved from +0.31 to -0.19 mV,
and the shift-out had no error in either run.

======== ===== ====== ====== ============ ============ ============ ============
Sample   Amp   Code   Code   Zero,        Zero,        Trimmed,     Trimmed,
               before after  before       after        before       after
======== ===== ====== ====== ============ ============ ============ ============
10001    0     0      0      +0.277 mV    +0.616 mV    +0.331 mV    +0.759 mV
10001    1     0      0      +0.889 mV    +0.608 mV    +0.342 mV    +0.755 mV
10001    2     0      0      +2.842 mV    +2.431 mV    +2.655 mV    +3.087 mV
10001    3     8      8      -4.269 mV    -4.437 mV    -4.332 mV    -4.610 mV
10002    0     2      2      +10.859 mV   +11.037 mV   +3.189 mV    +2.875 mV
10002    1     0      0      +1.495 mV    +1.015 mV    +0.918 mV    +1.133 mV
10002    2     0      0      -0.373 mV    +0.199 mV    -0.312 mV    -0.200 mV
10002    3     8      8      -2.613 mV    -2.518 mV    -2.300 mV    -2.280 mV
10003    0     0      0      +1.153 mV    +1.816 mV    +1.465 mV    +1.658 mV
10003    1     0      0      +3.178 mV    +2.781 mV    +3.116 mV    +2.726 mV
10003    2     2      2      +10.286 mV   +10.320 mV   +0.985 mV    +1.435 mV
10003    3     8      8      -0.153 mV    -0.391 mV    -0.340 mV    +0.014 mV
10004    0     1      1      +5.759 mV    +5.753 mV    +0.986 mV    +1.512 mV
10004    1     8      8      -3.207 mV    -3.579 mV    -3.790 mV    -3.345 mV
10004    2     9      9      -5.637 mV    -5.617 mV    -1.452 mV    -1.368 mV
10004    3     1      1      +7.303 mV    +7.683 mV    +2.676 mV    +2.444 mV
======== ===== ====== ====== ============ ============ ============ ============

The trimmed offsets moved by 0.53 mV at most, inside the last bracket of
0.75 mV. The toggle split at code zero of amplifier 0 of sample 10003,
however, moved by 0.66 mV, more than its last bracket of 0.63 mV, so bypass
was not taken on this bench. A transistor is bypassed while each terminal
voltage stays within ``reltol`` times its level of the last evaluation,
about 1.5 mV at 1.5 V, which is coarser than the split that the bench
resolves. The measured last brackets show the effect. Without bypass they
were 0.62 to 0.63 mV wide at code zero and 0.69 to 0.94 mV at the searched
code, close to the asked widths. With bypass they were 0.41 to 1.05 mV and
0.52 to 1.12 mV, so the split at SAE strayed from the asked one by a few
tenths of a millivolt.

The trim bench's reads of section 2 (coupling from the first two
bisection reads, and the trimmed split over 12 mV in 5 steps) were compared
on the same four samples on the sense bank's extraction (``signoff sim
signoff/gamsram.toml trim --corner ss --samples 4 --seed 1``). The earlier
version is the bench with the two forced reads and 24 mV in 6 steps, with
the toggle split taken on the asked split as in the present bench. The
table gives the searched code and the toggle split at code zero and after
trim.

======== ===== ====== ====== ============ ============ ============ ============
Sample   Amp   Code   Code   Zero,        Zero,        Trimmed,     Trimmed,
               before after  before       after        before       after
======== ===== ====== ====== ============ ============ ============ ============
10001    0     0      0      +0.313 mV    +0.313 mV    +0.375 mV    +0.375 mV
10001    1     1      1      +7.813 mV    +7.200 mV    +3.375 mV    +2.625 mV
10001    2     1      1      +5.938 mV    +5.323 mV    +1.875 mV    +1.875 mV
10001    3     1      1      +4.688 mV    +4.696 mV    +1.875 mV    +1.125 mV
10002    0     0      0      +0.313 mV    +0.314 mV    +0.375 mV    +0.375 mV
10002    1     8      8      -0.938 mV    -0.940 mV    -1.125 mV    -1.125 mV
10002    2     0      0      +3.438 mV    +3.457 mV    +3.375 mV    +3.375 mV
10002    3     9      9      -6.563 mV    -6.588 mV    -3.375 mV    -3.375 mV
10003    0     1      1      +4.688 mV    +4.703 mV    +1.875 mV    +1.125 mV
10003    1     10     10     -7.188 mV    -7.223 mV    -1.875 mV    -1.875 mV
10003    2     9      9      -4.688 mV    -4.714 mV    -1.125 mV    -1.125 mV
10003    3     1      1      +6.563 mV    +6.579 mV    +1.875 mV    +1.875 mV
10004    0     0      0      +2.188 mV    +1.569 mV    +1.875 mV    +1.875 mV
10004    1     0      0      +0.313 mV    +0.314 mV    +0.375 mV    +0.375 mV
10004    2     8      8      -2.813 mV    -2.826 mV    -2.625 mV    -2.625 mV
10004    3     8      8      -0.313 mV    -0.314 mV    -0.375 mV    -0.375 mV
======== ===== ====== ====== ============ ============ ============ ============

Every code was the same. The largest change was 0.75 mV after trim, one
last bracket, and 0.62 mV at code zero, one last bracket of 0.625 mV.

4. Time of the runs
-------------------

The table gives the CPU time and peak memory of each kind of run, measured
as in section 2, and the count of runs that ``.ci/run`` makes.

================================= ====== =========== ======== ============
Run                               Count  CPU each    Peak     CPU in all
================================= ====== =========== ======== ============
Bitcell, one sample               1,000  2.6 s       0.21 GB  44 min
Pattern, 66 cycles                11     206-300 s   2.16 GB  49 min
Checkerboard, 144 cycles          1      471 s       2.12 GB  8 min
Trim, one mismatch sample         40     110-136 s   1.14 GB  82 min
Trim with code shift-out          1      152-155 s   1.14 GB  3 min
Trim mode, 19 cycles              5      175-235 s   2.13 GB  16 min
Standby                           1      37-49 s     2.08 GB  1 min
Sense bank drc, lvs, pex, sense   1      37 s        0.41 GB  1 min
================================= ====== =========== ======== ============

The pattern, checkerboard and trim mode rows are with device bypass. The
bitcell row was measured on commit 62f6221 with its sweep bypass, and took
24.1 s for eight samples before the bypass and 21.0 s after it. On commit
bdad3e8 the four trim samples took 112 to 136 s each (109 to 133 s of
analysis) and the shift-out run 155 s (152 s of analysis). With bypass, the
pattern runs at ``ss`` and ``slow_n_cold``, 1.5 V, took 236 and 206 s, the
checkerboard at ``tt`` 471 s and the trim mode run at ``ss`` 184 s. The
other nine pattern runs and four trim mode runs were not timed with bypass,
so their rows take a fifth off the earlier 280 to 370 s and 216 to 290 s,
which is about the cut measured at ``ss`` and ``slow_n_cold``. These runs
shared the machine with one to four others, fewer than the six to eight of
the earlier figures, so the rows may read low against a CI run. The standby
and sense bank rows were not run again and keep their earlier figures.

The sum is about 204 CPU-minutes against the budget of 180. Bypass took
about 18 CPU-minutes off the pattern, checkerboard and trim mode rows, and
the trim row came out 2 minutes higher than before. A whole ``.ci/run`` of
commit 57dd6fe in a clean clone, on the 8-core machine with other
simulations going, printed 245 CPU-minutes and 38 minutes of wall time, and
one of commit ced81eb printed 227 CPU-minutes. No whole ``.ci/run`` has been
made with bypass. On two cores (``signoff run -j 2``) the wall time would be
about half of the sum, 102 minutes, inside the 120 minutes in which a CI run
lands. Bypass in the trim bench would save about 12 CPU-minutes more (15 %
of the 40 mismatch samples, section 2), if the moved toggle split of section
3 were accepted, and the budget is listed in ``signoff/pending`` until it is
met.

5. Time-step tolerance of the trim bench
----------------------------------------

The trim levers of sections 2 and 3 were compared at ngspice's default
tolerances. The ``trim`` bench was then found to lose amplifier decisions at
those tolerances (note "Amplifier decisions lost to the time step"), and it
now sets ``trtol=1``. The comparison of one bisection against the two
bisections after Q = 0 and Q = 1 was repeated at ``trtol=1`` on the same two
samples and is given below.

======== ===== ====== ============= ============= ============= =============
Sample   Amp   Code   Zero, two     Zero, one     Trimmed, two  Trimmed, one
======== ===== ====== ============= ============= ============= =============
10001    0     8      -0.347 mV     -0.344 mV     +0.311 mV     +0.328 mV
10001    1     1      +4.803 mV     +4.803 mV     +0.481 mV     +0.485 mV
10001    2     9      -5.259 mV     -5.259 mV     -1.125 mV     -1.090 mV
10001    3     0      +3.875 mV     +3.872 mV     +3.941 mV     +3.933 mV
10002    0     2      +10.230 mV    +10.234 mV    +0.941 mV     +1.678 mV
10002    1     1      +6.791 mV     +6.481 mV     +2.431 mV     +2.283 mV
10002    2     9      -8.665 mV     -8.673 mV     -4.245 mV     -4.280 mV
10002    3     8      -1.986 mV     -1.992 mV     -1.551 mV     -1.573 mV
======== ===== ====== ============= ============= ============= =============

Every code was the same. The two bisections after Q = 0 and Q = 1 differed
by 0.033 mV at most, and the largest change from two bisections to one was
0.74 mV (trimmed offset of amplifier 0 of sample 10002), inside one last
bracket of 0.75 mV. The two-bisection runs were made on the bench of commit
0eb7c6a with the present cells and ``trtol=1`` in a scratch copy.

On the present deck the ``trtol=1`` line changes nothing. The trim
controller runs as event-driven instances (``adc_bridge``, ``d_cosim``,
``dac_bridge``), and with such instances in a circuit ngspice holds
``trtol`` at 1 or below whatever the deck sets. Sample 10001 at ``ss`` gave
3,836 accepted and 1,315 rejected time points and 21,109 iterations with
``trtol=1``, with ``trtol=7`` and with ``itl4=40``, and the same figures,
and sample 10002 gave the same figures with ``trtol=7`` as with ``trtol=1``.
A deck of one resistor, one capacitor and a sine source took 88 time points
at ``trtol=7`` and 179 at ``trtol=1``, and with one ``adc_bridge`` added it
took 179 at both. The steps of this bench are therefore already the ones of
``trtol=1`` everywhere, and breakpoints or a short step limit around SAE
cannot save time here, because the tolerance outside such a window cannot
be loosened. These runs were made with ngspice alone on the decks that
``signoff sim`` wrote, on commit 62f6221.

6. Runs at once
---------------

A simulation of the macro or of the trim bench is bound by memory rather
than by arithmetic. Each kit transistor carries its own model cards, so a
trim-bench run holds 1.3 GB and walks most of it at every time point, and
the 8 MB cache shared by the eight cores holds little of it. Runs that go
at once therefore slow each other down, and each costs more CPU time. The
table gives the CPU time of one ``trim`` run (sample 10001 at ``ss``, the
sense bank's schematic, ngspice alone with one thread) with copies of
itself going at once on the 8-core machine.

=========== ============== ================= ====================
Runs        CPU time of    Of which set-up   Of which transient
at once     each run       (expansion)       analysis
=========== ============== ================= ====================
1           150 s          33 s              118 s
4           182 to 193 s   38 to 43 s        146 to 157 s
8           245 to 303 s   40 to 53 s        205 to 260 s
=========== ============== ================= ====================

Eight at once finished the eight runs in 310 s and four at once the four
in 195 s, so going from four to eight saves a fifth of the wall time and
costs half as much CPU again. ``make signoff`` therefore runs ``signoff
run -j 4``, or with every core where there are fewer than four. A 2-core
machine runs two at once, where each run costs little more than alone, so
its wall time is about half of the CPU time that a 4-job run prints.

The trim bench's change of section 2 took its 21 reads a sample to 18.
On the same extracted sample, run alone and next to its earlier version,
it took 151 s of CPU against 164 s (115 s of analysis against 128 s). The
sense bank's extraction costs about a tenth more than its schematic in
this bench (128 s of analysis against 118 s for the earlier version).

The runs of this section were made on a machine that ran the same decks
about 1.4 times slower than the one of sections 2 to 4: eight bitcell
samples at ``ss`` (``signoff sim ... bitcell --corner ss --samples 8 --seed
1 -j 1``) took 29.2 s of CPU against 21.0 s there. The CPU time that a
``.ci/run`` prints therefore depends on the machine, and the figures of
section 4 are not comparable with it one to one.

The trim controller's OpenROAD flow (``flow`` bench) adds one run of 287 s
of CPU to every CI ("Trim controller flow"), and the logic bench in Icarus
well under a second (``logic`` bench, "Trim logic bench").

7. Column positions in the trim bench
-------------------------------------

The ``trim`` bench bisects the toggle split at the searched code through
column positions 1 to 3 as well as through position 0, 15 more reads a
sample, 33 in all. Every column is loaded by the access devices of its 16
cells, two instances of eight to a stored 0 and to a stored 1 on each
bitline, since the bench raises no wordline. The analysis time of one
sample at ``ss`` on the extraction (``signoff sim signoff/gamsram.toml trim
--corner ss --samples 2 --seed 1 -j 2``, with four to seven other runs on
the machine) was:

===========================================  ===================
Bench                                        Analysis, a sample
===========================================  ===================
Position 0 only, column 0 with its cells     184 to 186 s
Four positions, 16 cells in every column     738 to 781 s
Four positions, cells of columns 1 to 3 as   324 to 340 s
their access devices
Four positions, every column as its access   226 to 251 s
devices (the bench)
===========================================  ===================

The runs of the second to fourth lines drew other mismatch samples, since
their device count differs, and they ran under different loads. Forty
samples of the bench at ``-j 6`` took 145 to 261 s of analysis each (run
O1 of the note "Trimmed offset over the limit through column positions 1
to 3"), the six longest while the machine carried two to three more runs
than the others. The extra cost of the bench is therefore known only to
within that spread, up to about a third of a sample; the ``.ci/run`` of
each commit prints the total.
