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
       showed 2.3 to 2.7 mV. On the drawn bank's extraction the
       previous-read dependence has not been measured apart.

3. Simulation time
------------------

The first CI run took 60 min of wall time and 420 min of CPU time on 8
cores, and a rerun of that main on an idle 8-core machine about 490
CPU-minutes, two thirds of it in the 40 trim samples. The levers measured since, the figures before and after each, and
the CPU time and peak memory of every kind of run are in "Simulation cost".
A whole ``.ci/run`` of commit 57dd6fe printed 245 CPU-minutes and one of
commit ced81eb 227 against the budget of 180. Device bypass in the pattern,
checkerboard and trim-mode benches brought the sum of the measured per-run
times to about 204 CPU-minutes. Runs that go at once slow each other down
through the shared memory bus, so sign-off now runs four at once in place
of eight, which took a third off the CPU time of each run ("Simulation
cost", section 6). ``signoff/pending`` lists the budget until it is met.

4. Findings while closing the corners
-------------------------------------

The first cut met every transistor row on the schematic. The review of it,
and the work that followed, found the cases below. Each is listed with what
was run and what stands open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - D1
     - The sign-off run cost about 420 to 490 CPU-minutes, so a CI machine
       with two cores could not finish it in 120 minutes.
     - Trim bench bisecting inside one transient, once per amplifier and
       phase, with the code shift-out in a run of its own. KLU on the
       switching whole-macro decks, and a 10 mV SNM sweep step.
     - "Simulation cost", with every lever measured on one bench at one
       corner and the figures before and after. ``.ci/run`` of commit
       57dd6fe printed 245 CPU-minutes against 180. Four simulations at
       once in place of eight took about a third off the CPU time of a
       trim run, and 18 trim reads a sample in place of 21 about a
       twelfth. The budget is still listed in ``signoff/pending``.
   * - D2
     - No bench raised TM with the row decoder present, so a wordline that
       rises in trim mode would have passed every row.
     - The ``trim_mode`` bench runs eight trim-mode accesses on the whole
       macro among writes and reads.
     - Rows ``trim_mode_wordline``, ``trim_mode_data`` and
       ``trim_mode_sign`` at all five corners in CI. With TMLB of the WLEN
       gate tied high in a scratch copy, the bench at ``tt`` gave a
       wordline peak of 1833 mV and 8 sign errors ("Trim mode", section 5).
   * - D3
     - ``read_split`` holds a typed copy of the wordline-to-SAE delay, which
       could drift from the macro's.
     - Project row ``wl_to_sae``: ``pattern.wl_to_sae_ns`` at
       ``slow_n_cold``, 1.5 V, at least 1.14 ns.
     - Row ``wl_to_sae`` in CI.
   * - D4
     - The ``standby`` bench left the output latches free, and at ``tt``,
       1.8 V, the solver put them at their symmetric point (171.8 uA).
     - Each latch starts in the state of a read of 0x5.
     - ``standby`` at ``tt`` then gave 0.033 uA (note "Output latches at
       mid-rail in the standby bench").
   * - D5
     - The drawn bank missed ``sense_delay`` on its extraction (up to 2.19
       ns at ``ss``), then standby at ``ff`` rose to 3.13 uA when the latch
       was widened to make up for it.
     - Compact local wiring of the core and of the latch row, high-Vt
       pull-ups where the delay allows.
     - ``signoff run signoff/sense_bank.toml``: SIGNOFF PASS, worst delay
       1.25 ns at ``ss``. ``standby`` at ``ff`` on the extraction 2.37 uA
       (notes on the extracted sense bank and on the latch leakage).
   * - D6
     - The drawn bank had a systematic offset of about -20 mV from SAE
       coupling unequally to the two output crossovers.
     - VDD shields beside both crossovers.
     - ``trim_direction`` on the extraction: +0.25 to +3.25 mV at four
       corners. ``trim`` on the extraction at ``ss``, 4 samples, seed 1,
       at the default tolerances (D9): trimmed offsets -5.40 to -1.17 mV,
       every one negative (note "Systematic offset of the drawn sense
       bank"). After the bank was redrawn with the weighted trim devices
       (section 6), ``trim`` on that extraction at ``ss`` (``signoff sim
       signoff/gamsram.toml trim --corner ss --samples 4 --seed 1 -j 2``
       with the ``sense_bank`` layout key) gave trimmed offsets of -5.51 to
       +2.35 mV, and ``trim_direction`` at ``ss`` on the extraction a
       code-zero toggle split of -5.21 to -4.09 mV on the bank alone. On
       40 samples the extraction reached -8.48 mV as the bench then
       measured it (D11).
   * - D7
     - The trim step falls with supply and temperature. With the first unit,
       a forced 15 mV split searched at ``ff``, 1.95 V, 70 C ended at full
       scale with 6.7 mV corrected.
     - Trim devices with the gate tied high and a switch at the source,
       first seven equal units a side (section 5), then one device a weight
       with the weight set by channel length (section 6).
     - ``trim_step`` on the schematic at every corner: full scale 29.0 mV
       at ``ss`` and ``slow_n_cold`` to 50.2 mV at ``ff``, against four
       untrimmed sigma of 21.1 to 24.3 mV ("Offset trim of the sense
       amplifier", section 3). Codes searched at ``ss``, 1.5 V, 0 C and
       held on 4 samples of the extraction: -5.63 to +3.38 mV at 1.5 V up
       to 70 C, -9.38 to +4.88 mV at 1.95 V, the move being that of the
       untrimmed offset (same note, section 3.4).
   * - D8
     - The ``trim_direction`` bench judges Q 1.3 ns after SAE at ``ss``,
       before a latch with a small input has resolved, so its ``ss`` figure
       mixes the offset with the latch's speed.
     - The bench sets ``trtol=1`` and judges Q at the end of a 6 ns sense
       window. The old judge time lay 1.58 ns after SAE passed half VDD at
       ``ss``, where reads near the toggle split took up to 4.18 ns, and
       four had not resolved within the window. A copy with a 16 ns window
       resolved every read within 7.6 ns and gave the same figures. The
       old bench gave 3.5 and 3.0 mV at ``ss``, the new one 3.13 mV for
       each sign.
     - Fixed. Row ``trim_direction`` at all five corners, ``signoff sim
       signoff/gamsram.toml trim_direction --corner C --samples 0 --seed 1
       -j 1`` on the schematic: each sign corrects 3.13 mV at ``ss`` to
       21.25 mV at ``ff`` at full scale. The planted fault
       ``trim_select_swapped`` fails it at every corner ("Offset trim of
       the sense amplifier", section 3.7).
   * - D9
     - The ``trim`` bench ran at ngspice's default tolerances, at which one
       time step could span the SAE edge and the decision. On two samples
       at ``ss`` six of eight code-zero offsets moved by up to 12.3 mV at
       ``trtol=1``.
     - The ``trim`` deck sets ``trtol=1``, as ``trim_mode`` already did.
     - Rows ``offset_trimmed`` and ``offset_untrimmed`` in CI. The
       trimmed-offset, step and untrimmed-sigma figures of R1, R2, R7, C2
       and C4 were made at the default tolerances and are withdrawn (note
       "Amplifier decisions lost to the time step", section 4). A later
       check found that the ``trtol`` line changes nothing on the present
       deck (same note).
   * - D10
     - On the extraction of the drawn bank the read energy at ``tt`` was
       4.26 pJ with the gate-switched unit and 4.60 pJ with seven
       source-switched units a side, against 4 pJ, so the macro could not
       run on the extraction.
     - Weighted trim devices (section 6), the TAIL diffusion no longer
       written twice by the extraction, a bank of half the width, and WLEN
       gated into the high predecode lines instead of the 16 row gates.
     - ``checkerboard`` at ``tt`` on the extraction, outside CI: 3.968 pJ
       (note "Read energy over budget on the extracted sense bank"). The
       row in CI runs on the extraction.
   * - D11
     - On the extraction the 40-sample trimmed offset reached -8.48 mV. The
       ``trim`` bench took the toggle split at the amplifier's pins, where
       the amplifier itself leaves 1.3 to 3.8 mV before SAE, while the
       search trims the split that the bitlines carry.
     - The bench takes the toggle split on the asked bitline split and
       prints the pin split beside it. The macro's rows run on the
       extraction again.
     - Row ``offset_trimmed`` in CI. ``signoff sim signoff/gamsram.toml
       trim --corner ss --samples 40 --seed 1 -j 6`` on the extraction:
       -4.88 to +5.63 mV after trim, -8.41 to +4.09 mV at the pins (note "Trimmed offset
       over the limit on the extracted sense bank").
   * - D12
     - Reads through column positions 1 to 3 reached 10.5 mV after trim.
     - Read pass gates 1.68 um, precharge pull-ups 0.42 um.
     - Row ``offset_trimmed_positions``: -6.00 to +6.00 mV (note "Trimmed offset over
       the limit through column positions 1 to 3").

5. Review of the source-switched trim unit
------------------------------------------

The trim unit proposed for D7 has its gate tied to VDD and a minimum switch
at its source, driven by its own inverter. Before it was drawn, it was
reviewed against the specification by a reader who had no part in it, from
the netlist and notes on branch ``trim-unit`` and one ``trim_step`` run at
``ff``. The verdict was "blocking findings". The table lists each finding
and what has been run since on that branch, where the unit is now 0.42/1.6.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 50

   * - #
     - Finding
     - Severity
     - Status
   * - T1
     - No figure showed the step, the weights or the full scale of the new
       unit at any corner.
     - blocking
     - Measured on the read path with nominal devices (``trim_step``):
       step 4.75 mV at ``ss`` and 7.44 mV at ``ff``, full scale 33.1 to
       52.1 mV, against four untrimmed sigma of 21.1 to 24.3 mV. Weights
       at ``ss`` of 4.26, 8.95 and 18.26 mV for codes 1, 2 and 4.
   * - T2
     - The ``trim_step`` bench could not measure the step at ``ff``: the
       split step was still settling at SAE, and its bisection bounds were
       kept in asked volts.
     - should fix
     - Fixed on the branch: ``tstep`` 0.6 ns at 1.95 V, bounds on the
       measured split, and ``trtol=1``, because one default time step
       could span the SAE edge and the decision.
   * - T3
     - The tied-high units form a channel on every read, estimated at 0.4
       pJ, against 0.37 pJ left under the 4 pJ read energy.
     - blocking until measured
     - With the 0.42/0.9 unit, ``checkerboard`` at ``tt`` on the schematic
       gave 3.88 pJ (3.63 pJ with the first unit). With the 0.42/1.6 unit
       the ``energy`` bench at ``tt`` gave 4.07 pJ on the schematic and
       4.60 pJ on its extraction, so the finding held and led to section 6.
   * - T4
     - The units load XP and XN at every code, and a charge term remains.
     - should fix
     - Not measured. The ``sense`` bench has not run with the new unit.
   * - T5
     - A deselected unit's source floats, so a read just after a code
       change sees a state that a static code does not.
     - should fix
     - Not measured.
   * - T6
     - A code searched at 1.5 V may overcorrect at 1.95 V.
     - should fix
     - ``trim`` at ``tt``, 3 samples: searched at 1.5 V and 27 C, the
       residual stayed within -5.09 to +3.34 mV over 1.5 to 1.95 V and 0
       to 70 C. Only two of the twelve amplifiers used any unit.
   * - T7 to T11
     - Notes on sign and weights, standby with nonzero codes, the timing of
       the code before SAE, layout placement, and what the tester needs.
     - note
     - Sign and weights agree with the runs above. The others are open.

The seven-unit design was drawn (a bank of 6081 um2) but never reached the
macro, because its read energy failed (T3).
Section 6 gives the design that replaced it.

6. Review of the weighted trim devices
--------------------------------------

Each side of an amplifier now has one always-on device a weight, with the
weight set by channel length (0.42/1.6, 0.42/1.03 and 0.42/0.54, the last
with a 0.84 um switch), so that the bank carries about a quarter of the
always-on gate area of seven equal units. A reader who had no part in the
design reviewed it against the specification while the drawing was being
made, from the netlist at the first-guess lengths (0.7 and 0.3 um), three
``trim_step`` runs at ``ss``, one at ``ff``, a DC check over 45 conditions
and a model of the search. The verdict was "blocking findings", all of them
in the sizing. The table lists each finding and what has been run since.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 50

   * - #
     - Finding
     - Severity
     - Status
   * - W1
     - At 0.7 and 0.3 um the weights on the read path at ``ss`` were
       1 : 2.3 : 5.0, so code steps reached 7.85 mV and the residual after
       the search could reach about 8.6 mV.
     - blocking
     - Lengths set on the read path to 1.03 and 0.54 um. ``trim_step`` at
       ``ss`` with nominal devices: codes 1 to 4 at 4.37, 8.00, 12.54 and
       15.97 mV, so every step lies between 3.43 and 4.55 mV, and code 7 at
       29.06 mV. Trimmed offsets on the extraction at ``ss``, 40 samples,
       taken on the bitline split: -4.88 to +5.63 mV (section 4, D11).
   * - W2
     - The step grows more across corners than with equal units, and the
       ``trim_step`` window did not reach full scale at ``ff``.
     - should fix
     - At the set lengths the weight ratios are 1.84 and 3.68 at ``ss`` and
       2.26 and 4.57 at ``ff``, full scale 50.2 mV at ``ff``, and the
       widest step at ``ff`` 7.97 mV. The drift of a searched code at
       large codes over supply and temperature has not been run.
   * - W3
     - The XTAIL fingers at the ends of the pair give XIN1's outer fingers a
       shorter tail path than XIN2's, which a C-only extraction cannot see.
     - should fix
     - Not settled. The RC extraction gave resistances of up to 38 GOhm,
       and its code-zero toggle split of about -52 mV at ``ss`` was not
       taken as real. The C-only extraction shows -5.21 to -4.09 mV at
       ``ss`` and -2.84 to -0.96 mV at ``ff`` on the bank alone, against
       under 0.1 mV on the schematic ("Offset trim of the sense amplifier",
       section 4.2). The 40-sample trimmed offset on the extraction meets
       its limit (section 4, D11).
   * - W4
     - A device deselected at the edge of a judged access starts with its
       source node at another level than a device off for many cycles.
     - should fix
     - Measured on the extraction at ``ss`` with the ``trim_history`` bench:
       a code change at the judged edge moves the toggle split by -0.65 mV
       (+4 to +3) to +0.15 mV (+1 to 0), at most a sixth of the 4.06 mV
       weight-1 step ("Offset trim of the sense amplifier", section 4.1).
       No change made.
   * - W5
     - Read energy on the extraction was not measured.
     - should fix
     - ``checkerboard`` at ``tt`` on the extraction at the first-guess
       lengths gave 4.007 pJ against 4 pJ, which led to the gating of WLEN
       into the predecoder (note "Read energy over budget on the extracted
       sense bank"). With all fixes the extraction gave 3.968 pJ. The row
       in CI runs on the extraction.
   * - W6
     - The trim and review documents still described seven units.
     - should fix
     - Updated.
   * - W7
     - Weight-4 mismatch moves its current by 1.4 to 4.2 % a sigma, and the
       minimum switch of weight 2 as much as its device. The code is
       monotonic at all 45 DC conditions. The weights are placed alike on
       both sides of the axis.
     - note
     - No change.
