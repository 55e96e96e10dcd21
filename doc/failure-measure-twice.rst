.. ----------------------------------------------------------------------------
.. failure-measure-twice.rst    measurements evaluated twice in batch mode
.. ----------------------------------------------------------------------------

Measurements evaluated twice in batch mode
==========================================

1. Failure
----------

The ``standby`` bench at ``ff`` printed ``idle_ua = 1.53557`` and then
``idle_ua = failed``, so the run gave no figure. The first ``checkerboard``
run at ``tt`` took twice its expected time for the same reason.

2. Cause
--------

ngspice in batch mode ran the transient of the deck again after its control
block had run it. The second pass re-evaluated every ``.meas`` line, and a
``param`` measure whose line had already been rewritten with its number then
failed. A four-line deck of a resistor and a pulse source showed the same.

3. Fix
------

Every control block that runs the transient ends with ``quit``, so the deck
is simulated once and each measure is printed once.
