.. ----------------------------------------------------------------------------
.. failure-standby-latch-op.rst    output latches at mid-rail in standby
.. ----------------------------------------------------------------------------

Output latches at mid-rail in the standby bench
===============================================

1. Failure
----------

The ``standby`` bench at ``tt``, 1.8 V, gave an idle current of 171.8 uA,
flat from the first time point (``signoff sim signoff/gamsram.toml standby
--corner tt --samples 0``), against 0.043 uA at ``tt`` with 1.95 V and 2.72
uA at ``ff``. The row reads ``ff`` only, so it was met all the same.

2. Cause
--------

The bench set the array by ``.ic`` and left the four NOR output latches of
``sense_bank`` free. With both latch inputs low the latch has a symmetric
operating point, and at ``tt``, 1.8 V, the solver settled there: QL and QB
of every amplifier sat at 0.863 V and Q at 0.980 V, so the Q drivers and the
load inverters conducted. A latch in silicon leaves this point at once, so
the current was an artefact of the bench and not of the macro.

3. Fix
------

``scripts/gen_stimulus.py`` now also starts each output latch in the state
of a read of 0x5, so both Q levels are held in standby. The same command
then gave 0.0329 uA at ``tt`` and 2.62 uA at ``ff``.
