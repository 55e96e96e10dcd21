.. ----------------------------------------------------------------------------
.. trim-scheme.rst    offset trim of the sense amplifier
.. ----------------------------------------------------------------------------

Offset trim of the sense amplifier
==================================

1. Circuit
----------

Each amplifier of ``sense_bank`` carries seven trim units beside each input
transistor, in branches of 1, 2 and 4 units. Every unit is a transistor pair
in series from the input transistor's drain (XP or XN) to the tail. The upper
transistor is the unit itself. Its gate is tied to VDD, so it is never
switched. The lower transistor is the source switch, and its gate is driven
by its own minimum inverter from the NAND2 select of its bit. The sign bit
picks the side as before: SIGN = 1 switches the selected units in on the XN
side, which moves the toggle split towards positive splits.

The device sizes are listed in the table below.

=========  ==============  ==========  =============================================
Device     Type            W/L (um)    Reason
=========  ==============  ==========  =============================================
XM1        nfet_01v8       0.42/0.9    unit, W/L about 1/85 of the input device
XM2        nfet_01v8       0.42/0.15   source switch, six times the unit's W/L
XP1, XN1   pfet, nfet      0.84, 0.42  switch driver, one minimum gate of load
=========  ==============  ==========  =============================================

The number of devices on the TRIM path is unchanged (one inverter a unit,
one NAND2 a bit and side), so the standby leakage of the select logic is the
same as before. The unit adds no static path, because the drain, the source
and the gate of every unit sit at VDD while SAE is low.

2. Why the switch sits at the source
------------------------------------

The first unit was switched at its gate. A selected unit added its current
to its side, and it also drew its channel charge from the drain node as the
tail fell, which works against the current. The step was the difference of
the two, so it fell steeply with the unit length and nearly vanished at
``ff``.

With the gate tied high, a deselected unit still loads its drain node with
its gate capacitance and its floating source node, and the code only decides
whether the source follows the tail. The switched charge is therefore
smaller. It is not zero, because a unit's channel is empty while SAE is low
(drain, source and gate all at VDD) and forms either as the tail falls
(switch on) or only once the drain has fallen by a threshold (switch off).
Section 3 gives the figures.

3. Figures
----------

TBD
