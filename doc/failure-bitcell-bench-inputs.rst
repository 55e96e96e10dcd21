.. ----------------------------------------------------------------------------
.. failure-bitcell-bench-inputs.rst    floating amplifier inputs in the bitcell bench
.. ----------------------------------------------------------------------------

Floating amplifier inputs in the bitcell bench
==============================================

1. Failure
----------

In the first version of the ``bitcell`` bench at ``tt``, the read of 0 took
208 ps to reach a 60 mV split, against 32 ps for the read of 1. BLB fell by
0.55 V as soon as the read pass gate opened.

2. Cause
--------

The stand-in for the amplifier input had its equalizer gates tied to VDD, so
SA and SAB floated between reads. SAB kept the 0.82 V left by the read of 1
and pulled BLB down through the pass gate when the next read started. The
split time of the second read then measured charge sharing, not cell
current.

3. Fix
------

The input equalizer of the stand-in now runs on PRE_B, as in the macro, and
has its SA to SAB device. Both reads then took 32 ps at ``tt``. The same run
showed that ``.meas`` in ngspice 45 does not take ``v(a,b)``, so the split is
measured with ``par('v(a)-v(b)')``.
