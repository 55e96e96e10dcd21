.. ----------------------------------------------------------------------------
.. failure-extracted-trim-search.rst    trimmed offset over limit on the extraction
.. ----------------------------------------------------------------------------

Trimmed offset over the limit on the extracted sense bank
=========================================================

1. Failure
----------

With the ``sense_bank`` layout key in ``signoff/gamsram.toml``, the ``trim``
bench at ``ss``, 1.5 V on 40 mismatch samples gave trimmed offsets of -8.48
to +4.06 mV, against the limit of 8 mV. The worst was an amplifier of sample
10034, with an untrimmed offset of -8.15 mV and code 8 (sign set, magnitude
0). The run was ``signoff sim signoff/gamsram.toml trim --corner ss --samples
40 --seed 1 -j 4`` on commit 536547f with the layout key, outside CI.

Over the 160 amplifiers the mean trimmed offset was -2.04 mV, against a mean
untrimmed offset of -0.78 mV and an untrimmed sigma of 5.21 mV. Several
amplifiers with untrimmed offsets of -5.8 to -7.5 mV ended at magnitude 0,
where one unit of about 4.4 mV would have left them within 3 mV. The search
ends as if each offset were about 3 to 4 mV more positive than the toggle
split that the bisection measures afterwards. On the schematic the 40-sample
distribution of the earlier gate-switched unit was symmetric (-5.76 to +5.85
mV, CI of commit ced81eb).

2. Cause
--------

The bench measured the toggle split at the amplifier's pins, as SA minus
SAB when SAE crosses half the supply, and the drawn bank itself leaves a
split there before SAE. In the five search reads of the diagnostic run
below, where no step is applied, SA lay 1.3 to 3.8 mV below SAB at SAE on
the extraction, the same in every read of an amplifier to within 0.25 mV.
Every bisection read carried the same deposit on top of its coupled step:
the toggle split at the pins minus the asked split was -1.3 to -3.8 mV per
amplifier, constant to 0.02 mV between code zero and the searched code.
On the sense bank's schematic (same command with ``--schematic``, two
samples) the deposit was -1.0 to +1.3 mV and changed with the sample, so
part of it comes from each amplifier's own mismatch and part, on the
extraction, from the drawing.

A data read sees the deposit as well as a search read does, because both
release EQB and raise SAE into the same bitlines. The search therefore
trims the amplifier to balance at zero bitline split, which is what a read
needs, and the bisection then reported the residual plus the deposit. The
trimmed offsets at the pins were shifted by the deposit, and the widest
of them reached -8.48 mV. The ``trim_step`` bench's judged split, 4.5 mV
below the asked split on the extraction, is the same deposit.

.. code-block:: text

   signoff sim signoff/gamsram.toml trim --corner ss --samples 4 --seed 1 -j 2

This run used a scratch copy of ``benches/trim.sp`` that also measured the
split at SAE in the search reads, on the sense bank's extraction.

3. Fix
------

The ``trim`` bench now takes the toggle split on the asked split, the split
that the coupled step puts on the bitlines with no amplifier present, and
prints the split at the pins beside it as ``offset_pin_mv``. The coupling
is calibrated as the difference of two reads, so the deposit cancels out of
it. The macro's rows simulate the bank's extraction again.

On the same four samples, the asked-split figures were -3.38 to +3.38 mV
after trim and the pin figures -6.44 to +1.07 mV, with the same codes. On
40 samples (``signoff sim signoff/gamsram.toml trim --corner ss --samples 40
--seed 1 -j 6`` on commit 06a88aa) the trimmed offsets were -4.88 to +5.63
mV on the bitline split, against the limit of 8 mV, and -8.41 to +4.09 mV at
the pins. The untrimmed sigma of amplifier 0 was 4.49 mV. The
residual after trim now lies between zero and one step on the side of the
untrimmed offset, as a successive-approximation search that ends on its
last decision leaves it.

The deposit is systematic and uses 1.3 to 3.8 mV of the 29 mV of
correction at ``ss``. Its source in the drawing (EQB, SAE or the output
latch coupling into one input more than the other) was not traced.
