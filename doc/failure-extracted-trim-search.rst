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

Not found. The search and the bisection run on the same read path, where
no wordline rises, and TM changes nothing there but the WLENB load. What
differs is the split: the search reads at zero split, and each bisection
read steps a 4 fF capacitor on one bitline, after which the split is
measured at SAE. Three facts point at the drawn input nodes, and none has
been proven to be the cause:

- On the extraction the ``trim_step`` bench's judged split sat about 4.5 mV
  below the split the coupling step should give ("Offset trim of the sense
  amplifier", section 4.1).
- EQB couples more to SA than to SAB across the drawn equalizer (Sense bank
  layout).
- A code change at the judged edge moves the toggle split by at most
  0.65 mV, too little to explain it (same note, section 4.1).

3. Fix
------

Open. The macro's rows simulate the bank's schematic again, and
``signoff/pending`` lists the layout key. The other rows met on the
extraction in single runs: read energy 3.968 pJ (``checkerboard``, ``tt``),
read access 3.76 ns (``pattern``, ``ss``, 1.5 V), wordline to SAE 1.192 ns
(``pattern``, ``slow_n_cold``, 1.5 V), wordline peak 2.87 mV (``trim_mode``,
``ff``) and standby 1.64 uA (``standby``, ``ff``). The next step is to
measure the split at the amplifier's input at SAE with and without the
coupling step on one extracted amplifier, and the EQB release kick on SA
and SAB.
