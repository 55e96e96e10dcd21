.. ----------------------------------------------------------------------------
.. design_review.rst    design review findings and their coverage
.. ----------------------------------------------------------------------------

Design review
=============

1. Findings of the plan review
------------------------------

The plan was reviewed by reading it against the specification and the locked
limits, before any circuit existed. The table lists each finding with its
failing case, its severity, the fix and the run that now covers it. A run
named here was made with ``signoff sim`` on the schematic, outside CI, unless
it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - With no column connected in trim mode, the amplifier inputs float on
       about 7 fF instead of 21 fF, so kickback moves the common mode and the
       search's step differs from a read's.
     - serious
     - Trim mode is a read with no wordline. ``timing_control`` gates WLEN
       with TM, and the A[1:0] column, the precharge and both equalizers
       behave as in a read.
     - ``trim`` bench at ``ss``, 4 samples: the search runs in trim mode on
       the read path, and the trimmed offset is then found by bisection in
       read mode. In CI, 40 samples, every amplifier was within -5.14 to
       +4.89 mV, and the step in read mode was 3.74 to 5.25 mV. The step
       seen by the search itself is not printed apart.
   * - R2
     - With only ``sense_bank`` in the bench, SENSE sits precharged at every
       edge and every code ends at magnitude 7.
     - serious
     - The SR latch is part of ``sense_bank``, and the ``trim`` bench is the
       read path driven only on CLK, CEN, TM and A.
     - ``trim`` bench at ``ss``, 4 samples: codes 0, 1, 2, 8 and 9 occur.
       The same bench with a fixed 15 mV split added to every search read
       (``--at search_mv=15``, samples 0) returned code 11 on all four
       amplifiers, sign 1 and magnitude 3, which is the expected code for a
       step of 4.5 mV (13.5 mV of correction, less than one step short).
   * - R3
     - Some timed reads of the pattern had no Q edge, and the first read
       followed an unknown state.
     - serious
     - Visit order 0, 4, 1, 5, and so on, the inverse pass reversed, an
       untimed read of the opposite value first, and a measurement that fails
       unless each timed read has exactly one Q edge.
     - ``pattern`` at every corner, 1.5 and 1.95 V, and at ``ss``, 1.4 V,
       in CI, met with one edge on every bit of all 32 timed reads.
       ``tests/test_reads.py`` fails a waveform with a missing edge, and
       ``tests/test_stimulus.py`` checks that every timed read toggles every
       bit.
   * - R4
     - A write test that starts in the state of its first pulse records a
       flip that never happened.
     - serious
     - An untimed write of the opposite value comes first, and a flip counts
       only as a crossing inside the 3 ns pulse that holds after it.
     - ``bitcell`` at ``slow_n_cold``, 20 samples. Seeds 13 and 15, whose
       lobes differ by +29.5 and -27 mV, both held the opposite value before
       each pulse and flipped both ways. A copy with pull-ups of 3.0/0.15
       failed the run, never giving two flips.
   * - R5
     - An unwritten array at ``ff`` sits at its switching point, and 1 ns of
       that averages 3 uA.
     - serious (stretch row)
     - The array starts from the checkerboard with CLK low and CEN high, the
       current is averaged from 50 to 100 ns, and the run fails if a storage
       node lies within 20 % of VDD/2.
     - ``standby`` at ``ff`` in CI: 2.72 uA, and every storage node at its
       rail (margin 100 %). The first sense bank drew 1.54 uA.
   * - R6
     - The kit's ``sf`` and ``fs`` sections do the opposite of their labels,
       so the write budget sat at the easiest corner.
     - serious
     - The corners are named ``fast_n_hot`` (section sf, 70 C) and
       ``slow_n_cold`` (section fs, 0 C). Write and the split at SAE are
       judged at ``slow_n_cold``, read SNM at ``fast_n_hot``.
     - ``inverter`` bench at 1.8 V, 27 C: a minimum inverter switches at
       0.780 V in ``fast_n_hot``, 0.883 V in ``tt`` and 0.985 V in
       ``slow_n_cold``. ``bitcell`` write at ``slow_n_cold``, 200 samples in
       CI: every sample flipped both ways.
   * - R7
     - The untrimmed-offset budget named only the input pair, while a
       minimum latch pair adds 10 to 14 mV.
     - serious
     - Offset budgeted by device group, matched devices off minimum, step 4.0
       to 5.0 mV, range at least 28 mV a side.
     - ``trim`` at ``ss``, 40 samples in CI: untrimmed sigma 4.45 mV on
       amplifier 0 (4.69 mV over all 160 amplifiers), against the 6 mV
       budget. ``offset_referral`` at ``ss``, nominal, one run a group
       (see Offset referral, section 4): the groups sum to 3.36 mV, with
       the input pair at 2.44 mV, the NMOS latch pair at 2.27 mV and every
       other group under 0.4 mV. The referral needed reltol 1e-5, because
       at the default the toggle point followed the time step. The
       ``trim`` bench still runs at the default, so the CI figures above
       have not been repeated at the tighter tolerance.
   * - R8
     - DRC and LVS cannot run in a configuration of kind models.
     - serious
     - ``sense_bank`` gets its own configuration of kind analog once drawn.
     - ``signoff run signoff/sense_bank.toml`` runs drc, lvs, pex and the
       ``sense_delay`` row on the extraction of the drawn bank, and ends
       SIGNOFF PASS. The planted fault ``trim_drain_open`` is caught by lvs
       (``doc/layout-sense-bank.rst``).
   * - R9
     - A fault that both the model and the transistors carry cannot fail the
       model's agreement.
     - serious
     - The model-moving fault is a slip in a block run that feeds the model.
     - Open. The model and the faults are not built, and ``signoff/pending``
       lists them.
   * - R10
     - CI time left out the faults and the standby run, and the per-run times
       were guesses.
     - minor (aim)
     - Budget from a measured cost per time point, ``minutes = 60`` on the
       checkerboard.
     - CPU times of the CI run, see section 3.
   * - R11
     - The clock and control energy line was half of what those nets switch.
     - minor
     - Line raised to 0.8 pJ, total 3.0 of 4.0 pJ.
     - ``energy`` bench at ``tt`` (eight reads, one supply a block): timing
       control 1.14 pJ, decoder and wordline 0.18 pJ, precharge and
       bitlines 1.13 pJ, sense bank 1.15 pJ, column mux and array below
       0.01 pJ, 3.59 pJ in total. Timing control and the sense bank exceed
       their lines of 0.8 and 0.6 pJ, and the total stays under 4 pJ. The
       ``checkerboard`` row prints the total over 64 reads in CI.

2. Cases from the second review
-------------------------------

A second reading of the plan found four more cases. Each is listed with what
was run and what was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - C1
     - The checkerboard value of every bit depends only on A[2] xor A[0], so
       a macro with A[1], A[3], A[4] and A[5] dead, or with two data bits
       swapped, passed every function row.
     - After the checkerboard, the bench writes 1, 2, 4, 8, 3, 5 and 6 to
       addresses 0, 1, 2, 4, 8, 16 and 32, reads them back, and counts their
       errors in ``checkerboard.bit_errors``.
     - ``tests/test_stimulus.py`` runs both sequences on a behavioural memory
       with those slips: the plain checkerboard misses them, the bench's
       sequence catches each. ``checkerboard`` at ``tt`` in CI read all 71
       words without error.
   * - C2
     - The trim controller had no input for the stored codes, so after a
       power cycle its reset code or a fight on 16 nets reached the macro.
     - ``trim_controller`` has a static CODE[15:0] input. TRIM carries the
       search code only during a search, and CODE otherwise.
     - ``trim`` bench: after the search, the code shifted out is checked
       against TRIM, driven back on CODE, and the trimmed offset is found with
       the search finished, so TRIM carries CODE. At ``ss``, 4 samples, every
       amplifier was within -2.9 to +4.6 mV.
   * - C3
     - No bench checked that a weak cell makes enough split by SAE at
       ``slow_n_cold``.
     - The ``bitcell`` bench times a read from the wordline rise to a 60 mV
       split on the loaded bitline, both values, and the project row
       ``read_split`` fails any of 200 samples at ``slow_n_cold`` slower than
       the macro's wordline-to-SAE delay (1.14 ns, from ``pattern`` at
       ``slow_n_cold``, 1.5 V).
     - ``bitcell`` at ``slow_n_cold``, 200 samples in CI: 0.071 to 0.098
       ns.
   * - C4
     - The SR latch loads the two amplifier outputs unequally, so the trimmed
       offset depends on the previous read.
     - Each amplifier output drives a matched inverter, and the latch (NOR,
       on the inverted signals) sits behind them.
     - ``trim`` bench, until the cost was cut: the trimmed offset was
       measured after a read of 0 and after a read of 1, and the worse was
       reported. At ``ss``, 40 samples in CI, the two differed by at most
       0.75 mV, under one last bracket of the bisection, so the bench now
       bisects once with either previous Q ("Simulation cost", section 3).
       The bank alone, fed through a stiffer source in the ``sense`` bench,
       showed 2.3 to 2.7 mV. On the drawn bank's extraction the search and
       the bisection disagree by several mV (section 4, D6), and the
       previous-read dependence there has not been measured apart.

3. Simulation time
------------------

The first CI run took 60 min of wall time and 420 min of CPU time on 8
cores, and a rerun of that main on an idle 8-core machine about 490
CPU-minutes, two thirds of it in the 40 trim samples. The levers measured since, the figures before and after each, and
the CPU time and peak memory of every kind of run are in "Simulation cost".
The sum is now about 233 CPU-minutes against the budget of 180, and
``signoff/pending`` lists the budget until it is met.
