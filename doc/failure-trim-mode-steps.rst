.. ----------------------------------------------------------------------------
.. failure-trim-mode-steps.rst    amplifier decisions lost to the time step
.. ----------------------------------------------------------------------------

Amplifier decisions lost to the time step
=========================================

1. Failure
----------

The first run of the ``trim_mode`` bench (``tt``, 1.8 V, samples 0) gave
``sign_errors = 3``. Amplifier 2 carries a full-scale code on the SA side
and must answer 1 in trim mode, and amplifier 3 a full-scale code on the SAB
side and must answer 0. In the first trim-mode access after each read, both
kept the value of that read. The accesses that followed another trim-mode
access were all correct.

2. Cause
--------

The deck ran with the default transient tolerances and a 0.5 ns print step.
ngspice took the amplifier's decision in two steps of about 0.15 ns. In the
failing access, OUTN of amplifier 2 led OUTP by 90 mV at the first step, as
the trim requires, and OUTP had fallen to 0.72 V at the next, so the latch
resolved the other way. The error depends on the step history, which is why
only the accesses after a read failed. A read is decided on a split of
several hundred millivolts and is not affected.

3. Fix
------

The ``trim_mode`` deck sets ``trtol=1``. A run over the first nine cycles at
``tt`` then gave the expected answer in every trim-mode access, as did a run
with a 50 ps maximum step, which cost 8 % more CPU. The ``trim`` bench also
resolves millivolt splits at the default tolerances and was not rerun here.

4. The trim bench
-----------------

The ``trim`` bench had the same fault. With the default tolerances it
found, at ``ss`` (samples 10001 and 10002, seed 1), code-zero offsets that
a run with ``trtol=1`` did not confirm on six of the eight amplifiers, by up
to 12.3 mV (amplifier 2 of sample 10001, +7.03 against -5.26 mV). The
default-tolerance results were repeatable from one bench version to the
next, so comparing versions did not show it. On the ``trim_step`` bench of
branch ``trim-unit``, ``trtol=1`` agreed with a 20 ps largest step within
0.005 mV, and the ``trim`` deck now sets ``trtol=1`` too. It costs
about half as much time again a sample (550 s against 404 s for the same
two samples and the shift-out run). Every trimmed-offset and
untrimmed-sigma figure from before this change, the CI's included, was
made at the default tolerances and is withdrawn.

A later check on the deck of commit 62f6221 found that the ``trtol=1`` line
changes neither the time points nor the figures there, because the
event-driven instances of the trim controller already hold the tolerance
at 1 (note "Simulation cost", section 5). The comparison above was made on
an earlier version of the bench, and what made its two runs differ was not
traced again. The withdrawn figures stay withdrawn, and every trim figure
quoted since comes from a run of the present deck.
