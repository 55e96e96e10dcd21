.. ----------------------------------------------------------------------------
.. failure-sense-bank-offset.rst    systematic offset of the drawn sense bank
.. ----------------------------------------------------------------------------

Systematic offset of the drawn sense bank
=========================================

1. Failure
----------

With the macro's benches pointed at the bank's extraction, the
``trim_direction`` bench (bank alone, nominal devices, code zero) found the
toggle split at -21.25 mV at ``tt``, -19 mV at ``ff``, -21.75 mV at
``fast_n_hot`` and -19.5 mV at ``slow_n_cold``, against -0.25 mV on the
schematic. On the read path at ``ss`` the ``trim`` bench (4 samples, seed
1, at the default time-step tolerance that was later found to lose
decisions) gave code-zero offsets of -2.8 to -15.0 mV and trimmed offsets
down to -8.84 mV, outside the 8 mV of ``offset_trimmed``.

2. Cause
--------

The OUTP crossover of each amplifier ran on the metal-3 track two pitches
below the bank-wide SAE line, and shielded the OUTN crossover below it.
SAE coupled 0.93 fF to OUTP and 0.35 fF to OUTN, so a rising SAE lifted
OUTP more, OUTN fell first and Q leaned to 1. On copies of the extraction
at ``tt``, equalising every mirrored capacitor pair brought the toggle
split back to -0.25 mV, equalising only the SAE couplings gave +3.25 mV,
and equalising everything but them gave -25.25 mV. The redrawn latch row
moved the crossings apart (0.86 and 0.42 fF) without removing the
difference.

3. Fix
------

``draw_amplifier`` now draws a VDD metal-3 shield one pitch below SAE and
one below the OUTN crossover, strapped on metal 4 to the VDD spine, so both
crossovers see a grounded neighbour and no SAE edge. DRC and LVS pass
(``signoff run signoff/sense_bank.toml``). With the shields the
``trim_direction`` bench on the extraction found the toggle split at
+0.25 to +0.75 mV at ``tt``, +1.75 to +2.25 mV at ``ff``, +1.25 mV at
``fast_n_hot`` and +3.25 mV at ``slow_n_cold``. At ``ss`` it reported
+22.25 mV, which is a fault of that bench: it judges Q 1.3 ns after SAE,
before a latch with a small input has resolved, so it also measures the
latch's speed. The remaining few mV come from smaller asymmetries (the
TAIL-tied dummies beside the outer SA fingers, the SETQ and RSTQ
couplings).
