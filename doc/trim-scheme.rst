.. ----------------------------------------------------------------------------
.. trim-scheme.rst    offset trim of the sense amplifier
.. ----------------------------------------------------------------------------

Offset trim of the sense amplifier
==================================

1. Circuit
----------

Each amplifier of ``sense_bank`` carries three trim devices beside each input
transistor, one for each magnitude bit, with weights 1, 2 and 4. Every trim
device is a transistor pair in series from the input transistor's drain (XP
or XN) to the tail. The upper transistor sets the current. Its gate is tied
to VDD, so it is never switched. The lower transistor is the source switch,
and its gate is driven by its own minimum inverter from the NAND2 select of
its bit. The sign bit picks the side: SIGN = 1 switches the selected devices
in on the XN side, which moves the toggle split towards positive splits.

The weights come from the channel length of one device each, not from
parallel units. Every always-on channel is charged on each read, and seven
equal units a side raised the read energy above its limit (note "Trim step
too large and not binary", section 6).

The device sizes are listed in the table below. The ratios are those of the
step of each weight to the step of weight 1 on the read path (section 3.1).

==================  ======  ==========  ==========================================
Subcircuit          Device  W/L (um)    Reason
==================  ======  ==========  ==========================================
sense_bank_trim1    XM1     0.42/1.6    weight 1, 4.3 mV at ``ss``
sense_bank_trim2    XM1     0.42/1.03   weight 2, 1.84 (``ss``) to 2.26 (``ff``)
sense_bank_trim4    XM1     0.42/0.54   weight 4, 3.68 (``ss``) to 4.57 (``ff``)
sense_bank_trim1    XM2     0.42/0.15   source switch, ten times the W/L of XM1
sense_bank_trim2    XM2     0.42/0.15   source switch, seven times the W/L of XM1
sense_bank_trim4    XM2     0.84/0.15   source switch, seven times the W/L of XM1
every weight        XP1     0.84/0.15   switch driver, one switch gate of load
every weight        XN1     0.42/0.15   switch driver
==================  ======  ==========  ==========================================

The first weight-1 length of 0.9 um gave 8.7 mV at ``ss``, about twice the
budget (section 3.2).

Every trim device has its own inverter, and every bit and side has one NAND2.
The trim devices add no static path, because the drain, the source and the
gate of each sit at VDD while SAE is low.

2. Why the switch sits at the source
------------------------------------

The first unit was switched at its gate. A selected unit added its current
to its side, and it also drew its channel charge from the drain node as the
tail fell, which works against the current. The step was the difference of
the two, so it fell steeply with the unit length, and at ``ff`` it was only
1.8 mV a unit against 4.7 mV at ``ss`` (``trim_step``, code +7).

With the gate tied high, a deselected device still loads its drain node with
its gate capacitance and its floating source node, and the code only decides
whether the source follows the tail. The switched charge is therefore
smaller. It is not zero, because a device's channel is empty while SAE is low
(drain, source and gate all at VDD) and forms either as the tail falls
(switch on) or only once the drain has fallen by a threshold (switch off).
Section 3 gives the figures.

3. Figures
----------

Every figure in this section comes from the schematic, simulated with
``signoff sim signoff/gamsram.toml`` on one thread per run. The toggle split is
the split between SA and SAB at which a read changes its result. It is taken
as SAE passes a tenth of VDD in the ``trim_step`` bench and half of VDD in the
``trim`` bench, and it is the mean of the toggle splits after a read of 0 and
after a read of 1. It is positive when SA must lie above SAB for a read of 1.
A positive code has the sign bit set and moves the toggle split up.

Sections 3.1 and 3.2 were simulated with the present trim devices. Sections
3.3, 3.4 and 3.7 were simulated with earlier devices (seven equal units a
side, or the gate-switched unit) and have not been repeated. Every section of
this note was simulated with the read pass gates and the precharge pull-ups
at 0.84 um, before the pass gates were widened to 1.68 um and the pull-ups
narrowed to 0.42 um (note "Trimmed offset over the limit through column
positions 1 to 3"), and none has been repeated since.

3.1 Step and range by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the toggle split of the ``trim_step`` bench with
nominal devices and all four amplifiers at the same code. Each entry is one
run of the command below, with K the code and C the corner. At ``ff`` the run
adds ``--at tstep=0.6n`` (section 3.5). With ten bisection steps the bracket
is at most 0.16 mV at ``ss``, ``tt`` and ``slow_n_cold``. It is 0.33 mV at
``fast_n_hot`` and up to 0.65 mV at ``ff``, both with codes of 7.

.. code-block:: text

   signoff sim signoff/gamsram.toml trim_step --corner C --samples 0 --seed 1 -j 1
       --schematic --at steps=10 --at code0=K --at code1=K --at code2=K --at code3=K

===============  ======  ======  ======  ======  ======  ======  =======
Corner           Code 0  +1      +2      +3      +4      +7      -7
===============  ======  ======  ======  ======  ======  ======  =======
``ss``           0.04    4.37    8.00    12.54   15.97   29.06   -29.02
``tt``           -0.04   5.33    11.26   16.89   23.03   40.28   -40.36
``ff``           -0.11   6.21    14.18   20.84   28.73   50.21   -50.55
``fast_n_hot``   -0.04                                   39.40   -39.41
``slow_n_cold``  -0.04                                   29.18   -29.22
===============  ======  ======  ======  ======  ======  ======  =======

All figures are in mV. At ``ss``, ``tt`` and ``ff`` every code moves the
toggle split further than the code below it. Codes +5 and +6 were not run.

The next table gives the step of each weight, as the toggle split at codes
+1, +2 and +4 less that at code 0, and its ratio to the step of weight 1.

===============  ==========  ==========  =====  ==========  =====
Corner           Weight 1    Weight 2    Ratio  Weight 4    Ratio
===============  ==========  ==========  =====  ==========  =====
``ss``           4.33 mV     7.96 mV     1.84   15.93 mV    3.68
``tt``           5.36 mV     11.30 mV    2.11   23.06 mV    4.30
``ff``           6.31 mV     14.29 mV    2.26   28.84 mV    4.57
===============  ==========  ==========  =====  ==========  =====

Each ratio lies within 10 % of 2 or 4 at ``ss`` and within 15 % at ``tt`` and
``ff``. The ratios grow from ``ss`` to ``ff`` by 23 to 31 % at every length
tried (section 3.2), against the 1.6 um channel of weight 1. A length that puts
the ratios on 2 and 4 at ``ss`` therefore puts them near 2.5 and 5 at ``ff``,
and the lengths above split the error between the two corners. The widest
gap between neighbouring codes is 4.55 mV at ``ss`` (codes +2 to +3) and
7.97 mV at ``ff`` (codes +1 to +2), and the narrowest is 3.43 mV at ``ss``
(codes +3 to +4).

The next table gives the correction at full scale of each sign from code 0,
held against four times the untrimmed sigma. The sigma is 5.28 mV at ``ss``
(``trim`` bench, section 3.3) and 6.07 mV at ``ff`` (``trim_step`` bench at
code 0, 4 samples, seed 1, 16 amplifiers, command below). The other three
corners were not sampled, and are held against the larger of the two. Both
sigmas were found with the seven equal units of the earlier revision.

.. code-block:: text

   signoff sim signoff/gamsram.toml trim_step --corner ff --samples 4 --seed 1 -j 1
       --at tstep=0.6n

===============  ==============  ==============  ==============  ====
Corner           At +7 (mV)      At -7 (mV)      4 sigma (mV)    Met
===============  ==============  ==============  ==============  ====
``ss``           29.02           -29.06          21.1            yes
``slow_n_cold``  29.22           -29.19          24.3            yes
``fast_n_hot``   39.44           -39.37          24.3            yes
``tt``           40.32           -40.32          24.3            yes
``ff``           50.31           -50.44          24.3            yes
===============  ==============  ==============  ==============  ====

The least margin is 4.9 mV at ``slow_n_cold``, where the range is held
against the ``ff`` sigma.

3.2 Trim device lengths
~~~~~~~~~~~~~~~~~~~~~~~

The weight-1 length was chosen at ``ss`` with the same bench and the
default eight bisection steps, which resolve 0.3 mV. The runs used seven
equal units a side. The table gives the toggle split in mV. The code 0
figure of 0.9 um and 1.5 um is taken from 1.6 um, since the deselected
units barely load the drain nodes (1.6 um and 1.8 um both gave -0.15 mV).

=========  ======  ======  ======  ==========================
XM1 (um)   Code 0  +1      +7      Step at +1 (mV)
=========  ======  ======  ======  ==========================
0.42/0.9           8.53            8.7
0.42/1.5           4.90    36.35   5.1 (5.2 a unit at +7)
0.42/1.6   -0.15   4.26    33.10   4.4 (4.8 a unit at +7)
0.42/1.8   -0.15   3.31            3.5
=========  ======  ======  ======  ==========================

The lengths of weights 2 and 4 were then set at ``ss`` and ``ff`` with eight
bisection steps, so each ratio below is good to about 5 %. The step of
weight 1 is taken from code +1, at 0.7 and 0.3 um for ``ss`` and at 0.85 and
0.41 um for ``ff``. The table gives the ratio of each step to the step of
weight 1.

=========  =====  =====  =========  =====  =====
Weight 2   ss     ff     Weight 4   ss     ff
=========  =====  =====  =========  =====  =====
0.42/0.7   2.43          0.42/0.3   5.27
0.42/0.85  2.13   2.78   0.42/0.41  4.32   5.67
0.42/1.0   1.84   2.35   0.42/0.5   3.78   4.87
0.42/1.02  1.84   2.31   0.42/0.53  3.63   4.65
=========  =====  =====  =========  =====  =====

At ``ss`` the ratio falls by about 2.0 per um for weight 2 and 6.0 per um for
weight 4, and at ``ff`` by about 2.9 and 9.0. The final lengths of 1.03 and
0.54 um are one step further, measured with ten bisection steps in section
3.1.

3.3 Trimmed offset at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the ``trim`` bench at ``ss``, 1.5 V, 0 C, on 4 mismatch
samples, from the command below. The search runs through the trim logic in
trim mode, and each offset is found afterwards by bisection in read mode. The
trimmed offset is the worse of the toggle splits after a read of 0 and after
a read of 1. This run, and the drift runs of section 3.4, used the trim
bench of commit 5127b3c, before it was merged with the bench that bisects
once inside one transient (note "Simulation cost", section 2).

.. code-block:: text

   signoff sim signoff/gamsram.toml trim --corner ss --samples 4 --seed 1 -j 2

======  =========  ====  ===============  ==============
Seed    Amplifier  Code  Untrimmed (mV)   Trimmed (mV)
======  =========  ====  ===============  ==============
10001   0          0     0.27             0.34
10001   1          8     -1.37            -1.70
10001   2          8     -3.01            -2.81
10001   3          8     -2.80            -2.63
10002   0          2     10.85            3.19
10002   1          0     3.47             3.28
10002   2          8     -3.57            -4.14
10002   3          10    -8.34            -0.92
10003   0          0     1.15             1.46
10003   1          8     -0.55            -0.63
10003   2          0     0.96             1.02
10003   3          8     -0.79            -1.11
10004   0          1     5.77             0.97
10004   1          9     -7.00            -3.08
10004   2          10    -10.52           -3.52
10004   3          0     1.63             1.82
======  =========  ====  ===============  ==============

Every trimmed offset lies within -4.14 to +3.28 mV, inside the +-8 mV of the
specification on these 4 samples. The 16 untrimmed offsets have a mean of
-0.87 mV and a sigma of 5.28 mV (sample standard deviation), which is the
``ss`` sigma of section 3.1. The ``offset_untrimmed`` row of the same run takes
amplifier 0 alone and printed 4.87 mV over its 4 samples. Codes 8 and 0 both
select no unit, and the sign bit is 8. A sample took 330 to 375 s.

3.4 Drift of a trimmed offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code is searched once at 1.5 V and then held on the pins while the
supply and temperature move. This was simulated at ``tt`` on 3 mismatch
samples (seed 1, sample seeds 10001 to 10003) with the ``trim`` bench. The
first run searches at 1.5 V, 27 C and prints each sample's code word. The
other runs read the same samples with those words given in place of the
search, at 1.5 and 1.95 V and at 0, 27 and 70 C. The runs at 1.95 V start
the split step at 0.6 ns (section 3.5). The given words were parameters of
the bench of commit 5127b3c and are not part of the present ``trim`` bench.
The commands were as follows.

.. code-block:: text

   signoff sim signoff/gamsram.toml trim --corner tt --samples 3 --seed 1 -j 1
       --at vdd=1.5
   signoff sim signoff/gamsram.toml trim --corner tt --samples 3 --seed 1 -j 1
       --at vdd=1.5 --at temp=0,70 GIVEN
   signoff sim signoff/gamsram.toml trim --corner tt --samples 3 --seed 1 -j 2
       --at vdd=1.95 --at temp=0,27,70 --at tstep=0.6n GIVEN

   GIVEN = --at given_seed1=10001 --at given_word1=34944
           --at given_seed2=10002 --at given_word2=38914
           --at given_seed3=10003 --at given_word3=34816

The table gives the offset at code zero at 1.5 V, 27 C, and the trimmed
offset under each condition, all in mV. The code is the 4-bit word with the
sign bit as 8.

=====  ===  ====  =========  ======  ======  ======  ======  ======  ======
                  Untrimmed  1.5 V                   1.95 V
-----  ---  ----  ---------  ----------------------  ----------------------
Seed   Amp  Code  27 C       0 C     27 C    70 C    0 C     27 C    70 C
=====  ===  ====  =========  ======  ======  ======  ======  ======  ======
10001  0    0     0.91       0.35    1.09    1.07    1.08    1.16    1.13
10001  1    8     -2.03      -1.75   -2.49   -2.57   -3.53   -3.42   -3.39
10001  2    8     -2.97      -2.86   -2.78   -2.78   -2.87   -2.86   -2.84
10001  3    8     -2.87      -2.71   -2.70   -2.79   -3.66   -3.67   -3.60
10002  0    2     10.85      -0.57   0.93    1.68    0.96    1.72    2.46
10002  1    0     2.86       3.34    2.59    2.51    3.28    3.24    3.21
10002  2    8     -2.30      -3.47   -2.61   -1.85   -1.91   -1.89   -1.08
10002  3    9     -8.40      -2.53   -2.53   -3.24   -3.29   -3.98   -3.99
10003  0    0     1.91       1.63    2.29    2.36    2.44    2.41    2.42
10003  1    0     0.02       0.10    0.09    0.85    0.92    0.90    0.90
10003  2    8     -0.36      0.21    -0.55   -1.34   -1.41   -1.40   -2.18
10003  3    8     -2.71      -1.96   -2.65   -3.44   -3.56   -4.28   -5.09
=====  ===  ====  =========  ======  ======  ======  ======  ======  ======

Every trimmed offset stays within -5.09 to +3.34 mV over 1.5 to 1.95 V and
0 to 70 C, against -3.47 to +3.34 mV at 1.5 V alone. The largest move from
the search condition is 2.44 mV (seed 10003, amplifier 3, 1.95 V, 70 C),
and it is an amplifier with no unit selected, so it is the drift of the
untrimmed offset itself. Only two of the twelve amplifiers needed units, with
magnitudes 2 and 1, so these samples do not exercise large codes. For a
large code the move grows with the step, which at ``tt`` is 5.91 mV a unit
at 1.5 V and 6.25 mV at 1.95 V (``trim_step``, codes +-7, 27 C). A code of
7 would then move by about 2.4 mV more from 1.5 to 1.95 V, less whatever
the untrimmed offset moves the same way.

The table above predates the weighted trim devices. The drift was run again
with the present devices on the extraction of the drawn bank, at ``ss``, on
4 mismatch samples (seed 1, sample seeds 10001 to 10004). The codes are the
ones that the 40-sample run at ``ss``, 1.5 V, 0 C searched (note "Trimmed
offset over the limit on the extracted sense bank", section 3), given to the ``trim`` bench of commit 19678bd in place of its search.
The runs at 1.95 V start the split step at 0.6 ns. The offsets are taken on
the bitline split. The commands were as follows.

.. code-block:: text

   signoff sim signoff/gamsram.toml trim --corner ss --samples 4 --seed 1 -j 4
       --at vdd=1.5 --at temp=0,70 GIVEN
   signoff sim signoff/gamsram.toml trim --corner ss --samples 4 --seed 1 -j 4
       --at vdd=1.95 --at temp=0,70 --at tstep=0.6n GIVEN

   GIVEN = --at given_seed1=10001 --at given_word1=4368
           --at given_seed2=10002 --at given_word2=36992
           --at given_seed3=10003 --at given_word3=6561
           --at given_seed4=10004 --at given_word4=34816

The table gives the offset at code zero at 1.5 V, 0 C, and the trimmed
offset under each condition, all in mV.

=====  ===  ====  =========  ======  ======  ======  ======
                  Untrimmed  1.5 V           1.95 V
-----  ---  ----  ---------  --------------  --------------
Seed   Amp  Code  0 C        0 C     70 C    0 C     70 C
=====  ===  ====  =========  ======  ======  ======  ======
10001  0    0     0.31       0.38    -2.63   -3.38   -5.63
10001  1    1     7.20       2.63    3.38    4.13    4.88
10001  2    1     5.32       1.88    1.88    1.13    1.13
10001  3    1     4.70       1.13    1.13    0.38    0.38
10002  0    0     0.31       0.38    0.38    -0.38   -0.38
10002  1    8     -0.94      -1.13   -1.88   -2.63   -3.38
10002  2    0     3.46       3.38    1.13    0.38    -1.13
10002  3    9     -6.59      -3.38   -5.63   -7.13   -9.38
10003  0    1     4.70       1.13    3.38    3.38    4.13
10003  1    10    -7.22      -1.88   -3.38   -2.63   -4.13
10003  2    9     -4.71      -1.13   -3.38   -4.13   -6.38
10003  3    1     6.58       1.88    0.38    0.38    -0.38
10004  0    0     1.57       1.88    0.38    -0.38   -1.88
10004  1    0     0.31       0.38    -0.38   -1.13   -1.88
10004  2    8     -2.83      -2.63   -5.63   -6.38   -8.63
10004  3    8     -0.31      -0.38   -2.63   -3.38   -5.63
=====  ===  ====  =========  ======  ======  ======  ======

At the search condition the given codes gave the trimmed offsets of the
40-sample run to the last digit. Over 1.5 to 1.95 V and 0 to 70 C the
trimmed offsets lie within -9.38 to +4.88 mV, and two of the sixteen pass
-8 mV at 1.95 V, 70 C. Both have one unit or none selected, and their
offsets at code zero moved by the same amount (-5.2 and -5.7 mV), so the
drift is that of the untrimmed offset. Most offsets move negative with
supply and temperature, by up to 6 mV. The split at the pins moved the same
way, so the move is not in the coupling step. At 1.5 V the trimmed offsets
stay within -5.63 to +3.38 mV at 70 C. At 1.95 V a read's split at SAE is
far larger than these offsets: the model bench at ``ss``, 1.95 V, puts it at
the full supply (datasheet, section 4.3).
A search at 1.95 V or at 70 C, or a search repeated over the range, was not
run.

3.5 Bench settings
~~~~~~~~~~~~~~~~~~

Both trim benches set ``trtol=1``. With the default truncation tolerance a
time step could span the SAE edge and the latch decision, and reads came out
wrong. With ``trtol=1`` the toggle split at ``ss``, code +1, was 8.533 mV
against 8.529 mV with a 20 ps largest step (0.42/0.9 unit), at about twice
the time points of the default. A ``trim_step`` run took 100 to 160 s with
the default eight bisection steps, and 104 to 154 s of CPU with ten
(``--at steps=10``, section 3.1).

The split step of both benches starts at ``tstep`` after the clock, 1.2 ns
by default. At ``ff`` SAE passes a tenth of VDD 1.17 ns after the clock, and
the input equalizer releases at 0.30 ns, so runs there use
``--at tstep=0.6n``. At ``tt`` SAE passes a tenth of VDD 1.46 ns after the
clock, after the step has settled. At ``tt``, 1.95 V it comes early
enough to catch the step. There the default gave a 1.7 mV bracket and 5.58 mV
a unit at code +-7, against 0.33 mV and 6.25 mV with ``--at tstep=0.6n``, so
every run at 1.95 V uses 0.6 ns.

3.6 Trim conditions for the datasheet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet gives the trim conditions in the table below. The residual is
the simulated range of section 3.4, which covers 3 samples at ``tt`` only.
The trimmed offset and the residual were found with earlier trim devices
and must be repeated with the present ones before the datasheet is
released.

==========================================  ==========================================
Condition                                   Value
==========================================  ==========================================
Supply during the search                    1.5 V
Temperature during the search               27 C
Trimmed offset at 1.5 V, 0 C (``ss``)       -4.2 to +3.3 mV (4 samples)
Residual over 1.5 to 1.95 V, 0 to 70 C      -5.1 to +3.4 mV (``tt``, 3 samples)
Step of weight 1                            4.3 mV (``ss``), 6.3 mV (``ff``)
Widest gap between neighbouring codes       4.55 mV (``ss``), 7.97 mV (``ff``)
Correction at full scale                    29.0 mV (``ss``) to 50.4 mV (``ff``)
==========================================  ==========================================

A search at another temperature was not simulated. In section 3.4 the
residual moves by at most 2.25 mV between 0 and 70 C at a fixed supply, and
by at most 1.78 mV between 1.5 and 1.95 V at a fixed temperature.

3.7 Direction on the bank alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project row ``trim_direction`` requires a full-scale code of either sign
to move the toggle split the expected way by at least 1 mV at every corner.
Its bench drives ``sense_bank`` alone with nominal devices, each input
through 3 kOhm, 30 fF and 1 kOhm. Amplifiers 0 and 3 carry code 0, amplifier 1 code
+7 and amplifier 2 code -7. The toggle split after a read of 0 is found by
bisection to a 0.125 mV bracket, and Q is judged at the end of a 6 ns sense
window. The correction is the toggle split of a full-scale amplifier less the
mean of the two code-zero amplifiers, positive when the sign acts the right
way. The limit lies above the bracket and below the least correction
measured.

The table below gives one run a corner on the schematic with seven equal
units a side, from the command below with C the corner, before the devices
were weighted by length. The slowest decision is the longest time from SAE
passing half VDD to the two amplifier outputs lying half VDD apart, among
the reads that resolved in the window.

.. code-block:: text

   signoff sim signoff/gamsram.toml trim_direction --corner C --samples 0 --seed 1 -j 1

===============  ======  =======  =======  ==============  =========
Corner           Code 0  +7       -7       Slowest (ns)    Undecided
===============  ======  =======  =======  ==============  =========
``tt``           0.04    14.00    14.13    1.10            0
``ss``           0.04    3.13     3.13     4.18            4
``ff``           -0.09   21.25    21.13    0.63            0
``fast_n_hot``   0.04    13.88    14.00    2.84            0
``slow_n_cold``  0.04    5.00     5.00     4.77            0
===============  ======  =======  =======  ==============  =========

The toggle split at code 0 and both corrections are in mV. A run took 28
to 35 s of CPU. At ``ss`` four reads had not resolved at the end of the
window. A copy of the bench with a 16 ns window, run at ``ss`` with the same
command and not committed, resolved every read within 7.6 ns and gave the
same figures.

On the bank alone the trim corrects much less than on the read path at the
same corner (3.13 mV against 33.10 mV at ``ss`` with seven equal units).
The two benches disagreed for the earlier units as well, the other way round
("Trim step too large and not binary", section 3), and the cause has not
been traced for this unit. The row therefore checks only the direction, and
section 3.1 gives the range.

With the weighted devices the same command gave 9.25 mV for each sign at
``ss`` and 26.63 mV at ``ff`` on the schematic, and on the extraction of the
drawn bank (with the ``sense_bank`` layout key) 9.94 and 10.19 mV at ``ss``
and 27.44 and 26.81 mV at ``ff`` (section 4.2). After the reset devices were
made 0.42 um wide, the extraction gave 10.88 and 11.00 mV at ``ss``, with
code-zero toggle splits of -4.46 and -3.46 mV. The other corners run in CI.

The planted fault ``trim_select_swapped`` exchanges the SIGN and SIGNB inputs
of the two trim selects in every amplifier. The table below gives the
corrections with the patch applied to a copy of the project, from the same
command.

===============  =======  =======
Corner           +7       -7
===============  =======  =======
``tt``           -14.13   -14.00
``ss``           -3.13    -3.13
``ff``           -21.13   -21.25
``fast_n_hot``   -14.00   -13.88
``slow_n_cold``  -5.00    -5.00
===============  =======  =======

Every correction is negative, so the row fails at every corner.

4. Figures on the extraction
----------------------------

The figures of this section come from the drawn bank as ``signoff``
extracts it from ``build/gds/sense_bank.gds``. The runs used a working copy
of ``signoff/gamsram.toml`` with a ``[[cell]]`` entry for ``sense_bank``
(that layout, with ``parasitics = "c"`` unless stated), which the committed
configuration did not hold then and holds now. Every run used seed 1 and no samples, and
``ss`` is 1.5 V, 0 C.

4.1 Source node history
~~~~~~~~~~~~~~~~~~~~~~~

The search changes the code at the clock edge of the access that judges it.
A trim device deselected at that edge leaves its MID node floating at the
level of the read before, whereas in a static read the device has been off
for many cycles. The ``trim_history`` bench is the ``trim_step`` bench with
trim pins that hold a code ``prev`` through each forced read and step to
``code`` with the clock source at the edges of the judged reads A and B, as
the search register does. With ``prev`` equal to ``code`` it reads a static
code.

On the extraction at ``ss`` the judged split of ``trim_step`` lay 4.5 mV
below the split that the coupled step gives, at every step of the
bisection. Because the bounds take the measured split, the bisection drifted
down and ended with a 9.0 mV bracket at codes +3 and +4 (first command
below). ``trim_history`` therefore asks each step less the bias that the
last judged read showed, and its bracket was at most 0.09 mV.

The bench is not listed in the configuration. It was run with ngspice
alone on a copy of the ``run.sp`` that the first command below wrote, with
the body replaced by ``benches/trim_history.sp`` and the ``code`` and
``prev`` parameters and ``steps`` set to 10 in it.

.. code-block:: text

   signoff sim signoff/gamsram.toml trim_step --corner ss --samples 0 --seed 1 -j 1
       --at steps=10 --at code0=3 --at code1=3 --at code2=3 --at code3=3
   ngspice -b run.sp

The table below gives the toggle split, as the mean over the four
amplifiers, for each change of code and for the static code it ends at.
All four amplifiers carry the same codes.

==========  ===========  ============  ===============  ==========================
Change      Static (mV)  Changed (mV)  Difference (mV)  Device deselected at edge
==========  ===========  ============  ===============  ==========================
+4 to +3    10.30        9.65          -0.65            weight 4
+3 to +4    13.96        13.80         -0.15            weights 1 and 2
+2 to +1    2.41         2.19          -0.22            weight 2
+1 to 0     -1.65        -1.50         +0.15            weight 1
==========  ===========  ============  ===============  ==========================

The difference of each amplifier lies within 0.09 mV of the mean. The
largest, -0.65 mV when weight 4 is deselected, is a sixth of the 4.06 mV
step of weight 1 on this extraction (static codes 0 and +1). The hysteresis
was -0.66 to -0.80 mV in every run. Other changes, other corners and the
schematic were not run. A run took 330 to 415 s of CPU and 240 to 335 s of
wall time, because ngspice kept a second thread busy.

4.2 Resistance of the tail path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The outer XIN1 fingers share their diffusion with XTAIL, and the diffusion
narrows from 3.0 to 2.0 um beside them, while XIN2 reaches XTAIL through
straps and metal. The C-only extraction holds no resistance, so the
``trim_direction`` bench was run on the schematic, on the C-only extraction
and on an RC extraction. The RC runs were made in a scratch worktree of
commit 8b44aa2 with ``parasitics = "rc"`` in the same entry, after
``make all``. The commands were as follows, with C the corner.

.. code-block:: text

   signoff sim signoff/gamsram.toml trim_direction --corner C --samples 0 --seed 1 -j 1
   signoff sim signoff/gamsram.toml trim_direction --corner C --samples 0 --seed 1 -j 1
       --schematic

The table below gives the toggle split at code 0 of amplifiers 0 and 3 and
the corrections at full scale. Both RC runs stopped with the bench's error
that no toggle lay within 64 mV, so their entries are the last bisection
bounds read from the log.

=========  ===========  ==============  ===============  =======  =======
Corner     Netlist      Code 0, amp 0   Code 0, amp 3    +7       -7
=========  ===========  ==============  ===============  =======  =======
``ss``     schematic    0.04            0.04             9.25     9.25
``ss``     C only       -5.21           -4.09            9.94     10.19
``ss``     RC           -52.1           -51.1
``ff``     schematic    -0.09           -0.09            26.63    26.63
``ff``     C only       -2.84           -0.96            27.44    26.81
``ff``     RC           below -63.9     below -63.9
=========  ===========  ==============  ===============  =======  =======

All figures are in mV. On the C-only extraction the bank has an offset of
-4.1 to -5.2 mV at ``ss`` and -1.0 to -2.8 mV at ``ff`` at code 0, with no
resistance in the netlist, against under 0.1 mV on the schematic. Its
corrections are 9.9 to 10.2 mV at ``ss`` and 26.8 to 27.4 mV at ``ff``.
At ``ss`` six judged reads had not resolved by the end of the window, and
the slowest decision took 4.36 ns. A C-only or schematic run took 22 to 27 s
of CPU, and an RC run 825 s.

In the RC runs amplifiers 0 and 3 toggled at -52.1 and -51.1 mV at ``ss``,
and at ``ff`` every amplifier still read 1 at -63.9 mV, the bottom of the
window. The RC netlist holds 4125 resistors with a median of 1.36 kOhm,
and 846 of them lie above 100 kOhm, up to 38 GOhm. They include 1.68 MOhm in
each SA net and up to 2.3 MOhm in SAE, far above what any layer gives
over the lengths of this cell. The RC result is therefore not taken as the
resistance of the tail path, and the difference between XIN1 and XIN2
remains unmeasured.
