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
Device bypass                     ``pattern``, ``ss``,    295 s     236 s     no
                                  1.5 V
================================= ======================= ========= ========= ========

KLU was taken on the whole-macro decks that switch (``pattern``,
``checkerboard``, ``energy``, ``trim_mode``) and left off the smaller ones.
The larger time steps were left off because they gained less than the
spread of the machine or moved a figure (the bitcell's split time by 2 ps).

The last seven rows were measured with ``/usr/bin/time`` (user and system
time) around ``signoff sim ... -j 1``, or around ngspice alone on the deck
that signoff wrote, with two to four other runs going on the machine. In
ngspice, device bypass reuses a transistor's last evaluation while its
terminal voltages move by less than the tolerances. It is off by default.
The bitcell bench now turns it on for the two DC sweeps of the butterfly and
off again before the transient, which leaves every printed figure unchanged
(section 3). Bypass in the transients of the ``bitcell``, ``trim`` and
``pattern`` benches gained 14 to 28 % but moved figures, so it was not
taken. The ``trim`` rows on ``trtol`` and ``itl4`` changed nothing, because
the trim controller's event-driven instances already hold ``trtol`` at 1
(section 5).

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

The levers of the last seven rows of section 2 were compared on the runs
below, all with ``-j 1``.

.. code-block:: text

   signoff sim signoff/gamsram.toml bitcell --corner ss --samples 8 --seed 1
   signoff sim signoff/gamsram.toml trim --corner ss --samples 2 --seed 1
   signoff sim signoff/gamsram.toml pattern --corner ss --at vdd=1.5

With bypass in the butterfly sweeps only, every figure that the bitcell runs
printed was the same as before in all eight samples, to the last digit
(read SNM 292.77 mV as mean minus 3 sigma, both lobes, both write flips,
flip and split times). The butterfly points themselves moved by 0.11 uV at
most (sample 10006, ngspice alone). With bypass in every analysis, the read
SNM stayed the same, but the split time of sample 10004 moved from 100.37 to
101.88 ps and the flip time of sample 10006 by 2.5 ps. With a 20 mV sweep
step, the read SNM of sample 10002 fell from 305.19 to 302.67 mV and the
mean minus 3 sigma from 292.77 to 292.50 mV.

On the trim bench, bypass kept the code of every mismatch sample, as the
table below shows, and moved the toggle splits by 0.57 mV at most, inside
one last bracket. In the nominal run with the shift-out, however, the
searched word changed from 0 to 34952, which is code 8 (sign 1, magnitude 0)
in place of code 0 on every amplifier. Its toggle split at code zero moved
from +0.31 to -0.20 mV. Both codes switch no unit, and the shift-out had no
error in either run, but a figure moved, so bypass was not taken. It is the
largest lever left on the trim bench.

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
======== ===== ====== ====== ============ ============ ============ ============

On the pattern bench at ``ss``, 1.5 V, bypass left the bit errors at zero
but moved the read access from 3.5787 to 3.5798 ns and the wordline-to-SAE
delay from 1.39094 to 1.39154 ns, so it was not taken either.

4. Time of the runs
-------------------

The table gives the CPU time and peak memory of each kind of run, measured
as in section 2, and the count of runs that ``.ci/run`` makes.

================================= ====== =========== ======== ============
Run                               Count  CPU each    Peak     CPU in all
================================= ====== =========== ======== ============
Bitcell, one sample               1,000  2.6 s       0.21 GB  44 min
Pattern, 66 cycles                11     280-370 s   2.16 GB  60 min
Checkerboard, 144 cycles          1      675 s       2.12 GB  11 min
Trim, one mismatch sample         40     110-129 s   1.14 GB  80 min
Trim with code shift-out          1      152 s       1.14 GB  3 min
Trim mode, 19 cycles              5      216-290 s   2.13 GB  20 min
Standby                           1      37-49 s     2.08 GB  1 min
Sense bank drc, lvs, pex, sense   1      37 s        0.41 GB  1 min
================================= ====== =========== ======== ============

The bitcell, trim and pattern rows were measured again on commit 62f6221,
and the bitcell row with its sweep bypass, by the three commands of section
3. The bitcell runs took 24.1 s for eight samples before the bypass and 21.0
s after it. The two trim samples took 110 and 129 s each (106 and 125 s of
analysis) and the shift-out run 152 s, and the pattern run at ``ss``, 1.5 V
took 295 s, inside its earlier range. These runs shared the machine with two
to four others, fewer than the six to eight of the earlier figures, and the
trim samples had taken 165 and 187 s of analysis before the merge of the
source-switched trim unit. How much of that drop is the lighter load and how
much the new unit was not separated, so the trim row may read low against a
CI run. The checkerboard, trim mode, standby and sense bank rows were not
run again and keep their earlier figures.

The sum is about 220 CPU-minutes against the budget of 180. A whole
``.ci/run`` of commit 57dd6fe in a clean clone, on the 8-core machine with
other simulations going, printed 245 CPU-minutes and 38 minutes of wall
time, and one of commit ced81eb printed 227 CPU-minutes. On two cores
(``signoff run -j 2``) the wall time would be about half of the sum, 110
minutes, close to the 120 minutes in which a CI run lands. Device bypass in
the trim and pattern transients would save about 22 and 12 CPU-minutes
(section 3) if its moved figures were accepted, and the budget is listed in
``signoff/pending`` until it is met.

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
