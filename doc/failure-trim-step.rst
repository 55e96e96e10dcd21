.. ----------------------------------------------------------------------------
.. failure-trim-step.rst    trim step too large and not binary
.. ----------------------------------------------------------------------------

Trim step too large and not binary
==================================

1. Failure
----------

The first ``sense_bank`` had a trim step of 9.7 to 11.6 mV in the ``trim``
bench at ``ss`` (4 samples), against the budget of 4.0 to 5.0 mV, so an
amplifier whose offset lies under one step could end above 8 mV. The weights
were not binary either. With the bank alone at ``ss`` (toggle split found by
bisection after a read of 0), one unit moved the toggle point by 17.6 mV, two
units by 23.2 mV and four units by 21.4 mV. A first unit length of 1.5 um
made the trim act backwards (-2.8 mV a step).

2. Causes
---------

The three magnitude bits of one side each had a single NOR select gate, with
two 0.84 um PMOS in series, driving one, two or four unit gates. When SAE
pulls the tail down, the unit channels couple their gates down, and the
shared gate of the 4-unit bit dipped furthest, so that bit lost most of its
current. Giving each unit its own gate inverter made the weights linear at
21 mV a unit.

The step itself was large because the input pair (5/0.5, W/L = 10) carried
only 24 times the current of one unit (0.42/1.0). The unit also adds channel
charge and capacitance to its drain, which works against its current. With
an input pair of 12/0.3 the step at ss fell steeply with the unit length: 6.0
mV at 1.0 um, 4.1 mV at 1.1 um, 2.5 mV at 1.2 um and 1.0 mV at 1.3 um.

3. Fix
------

The input pair is now 12/0.3 (W/L = 40, 2.1 mV sigma each), and each trim
unit has its own gate inverter behind a NAND2 select. With the bank alone at
``ss`` and a unit of 0.42/1.08, the toggle point then moved by 4.45, 8.90 and
17.9 mV for one, two and four units after a read of 0, so the weights are
binary.

The bank alone is fed through 3 kOhm, 30 fF and 1 kOhm, which holds its
inputs harder than the read path does. On the read path of the ``trim``
bench at ``ss`` (samples 0), the same unit gave a step of only 1.5 mV, and
the step fell steeply with the unit length: 8.2 mV at 0.7 um, 6.4 mV at 0.8
um, 4.5 mV at 0.9 um and 3.0 mV at 1.0 um. The unit is now 0.42/0.9.

The steep dependence on the unit length means that the step also depends on
the unit's own mismatch and on the corner, and that the bank alone does not
predict it. The ``trim`` bench prints each amplifier's step on the read path,
which is the step that a read sees. A later revision should find a unit whose
step follows its current alone.
