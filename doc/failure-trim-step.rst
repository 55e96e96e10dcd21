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

4. Corner dependence of the gate-switched unit
----------------------------------------------

The unit of section 3 lost most of its step at the fast corner. With nominal
devices, a forced 15 mV split searched at ``ff``, 1.95 V, 70 C ended at full
scale with only 6.7 mV corrected, against 4.5 mV a unit at ``ss``. The
selected unit adds its current to its side, but its channel forms only when it
is selected and draws its charge from the drain node as the tail falls. That
charge works against the current, and at ``ff`` it nearly cancels it.

Three faults of the benches made the earlier read-path figures unreliable.
The 6.7 mV above was found with the ``trim`` bench (``search_mv = 15``),
which had the first two.

- The transient ran with ngspice's default truncation tolerance and a 0.5 ns
  largest step. A step could then span the SAE edge and the latch decision,
  and reads came out wrong (a forced 190 mV read at ``slow_n_cold`` with code
  7 read 0, and code +1 moved the toggle split the wrong way there). Both
  benches now set ``trtol=1``, which agrees within 0.01 mV with a 20 ps
  largest step at ``ss`` and costs about twice the time points.
- The split step starts 1.2 ns after the clock. At ``ff`` SAE crosses a tenth
  of VDD 1.17 ns after the clock, so the split was still ramping at the
  decision. The step now starts 0.6 ns after the clock at ``ff`` and at
  1.95 V (``--at tstep=0.6n``). The equalizer releases 0.30 ns after the
  clock at ``ff``.
- The bisection of ``trim_step`` kept its bounds in asked volts, and its
  first read asks with a guessed coupling, so a toggle split between the
  asked and the measured split of that read was never bracketed (6.6 mV wide
  at code 7, ``ss``). The bounds now take the measured split.

With these fixes the gate-switched unit (0.42/0.9) moved the toggle split by
33.03 mV at code +7 at ``ss`` (4.7 mV a unit) and by only 12.82 mV at ``ff``
(1.8 mV a unit). The collapse at ``ff`` is therefore real. It leaves the range
below four untrimmed sigma (21.1 mV) there.

5. Fix of the corner dependence
-------------------------------

The unit transistor now has its gate tied to VDD and is never switched. A
minimum switch at its source, with its own minimum inverter, follows the
code. The unit's channel and capacitance load the drain at every code, so a
code change moves only the current. The step then follows the unit current
against the transconductance of the input pair, and rises with supply and
temperature instead of falling.

The first length of 0.9 um gave 8.7 mV a unit at ``ss``, about twice the
budget, so the unit is now 0.42/1.6. The table below compares the two units
on the read path with nominal devices (``trim_step``, samples 0, all four
amplifiers at one code), as the correction at code +7 from code 0.

===============  ==========================  ==========================
Corner           Gate-switched, 0.42/0.9     Source-switched, 0.42/1.6
===============  ==========================  ==========================
``ss``           33.03 mV                    33.25 mV
``slow_n_cold``                              33.58 mV
``fast_n_hot``                               46.28 mV
``tt``                                       42.95 mV
``ff``           12.82 mV                    52.09 mV
===============  ==========================  ==========================

The new unit corrects more than four untrimmed sigma (21.1 mV at ``ss``) of
either sign at every corner. Its step is 4.4 mV at code +1 at ``ss`` and at
most 7.4 mV a unit at ``ff``. The figures, the trimmed offset at ``ss`` and
the drift of a trimmed offset with supply and temperature are in the offset
trim document, section 3.

Because the step now rises with supply while the input-pair threshold
mismatch does not, a code found at 1.5 V corrects more at 1.95 V. The
datasheet gives the residual over the supply and temperature range for a code
searched at 1.5 V.

6. Read energy of seven equal units
-----------------------------------

The source-switched unit of section 5 was first built as seven equal units
of 0.42/1.6 a side, in branches of 1, 2 and 4. It met the range at every
corner. On the read path (``trim_step``, code +-7) its step was 4.75 mV a
unit at ``ss`` and 7.44 mV at ``ff``, and its full scale was 33.25 mV at
``ss`` and 52.09 mV at ``ff``. Every always-on channel is charged on each
read, however, and the read energy at ``tt`` on the schematic rose by
0.41 pJ to 4.07 pJ (sense bank 1.61 pJ), above the 4 pJ limit. The drawn
bank adds about 0.6 pJ more.

The fix gives each weight one device, with a shorter channel for weights 2
and 4 (0.42/1.6, 0.42/1.03 and 0.42/0.54), which holds under a third of the
gate area of the seven units. The read energy, the sense-bank delay and their
commands are given in the table below, with the gate-switched unit and the
seven units for reference.

.. code-block:: text

   signoff sim signoff/gamsram.toml energy --corner tt --samples 0 -j 1 --schematic
   signoff sim signoff/sense_bank.toml sense --corner ss --samples 0 -j 1 --schematic

=========================  ===========  ===========  =================
Trim devices               Read (pJ)    Sense (pJ)   Delay at ss (ns)
=========================  ===========  ===========  =================
Gate-switched unit         3.64         1.20
Seven units, 0.42/1.6      4.07         1.61         0.89 to 0.90
One device a weight        3.68         1.28         0.83 to 0.85
=========================  ===========  ===========  =================

The first lengths (0.7 and 0.3 um) came from a DC check of each device
with its switch, which gave current ratios of about 1.8 and 3.8. On the read
path the weights at ``ss`` were 1 : 2.3 : 5.0 (independent review, design
review section 6, W1), so code steps reached 7.85 mV and the residual after
the search could exceed the limit. The step ratio on the read path lies 25
to 31 % above the DC current ratio, probably because the long weight-1
channel is slow to carry its current, and the cause was not traced
further. The lengths were therefore set on the read path with
``trim_step``.

The price is the ratio of the weights. The step of a shorter device grows
faster towards ``ff`` than that of the 1.6 um weight 1, so the ratios of
weights 2 and 4 are 1.84 and 3.68 at ``ss`` and 2.26 and 4.57 at ``ff``, in
place of binary weights at every corner. The code stays monotonic, and the
figures are in the offset trim document, section 3.1.
