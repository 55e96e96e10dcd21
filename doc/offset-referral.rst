.. ----------------------------------------------------------------------------
.. offset-referral.rst    sense-amplifier offset referred by device group
.. ----------------------------------------------------------------------------

Offset referral
===============

1. Design
---------

The untrimmed offset of each StrongARM amplifier in ``sense_bank`` is the
sum of the threshold mismatches of its devices, each weighted by how far a
shift of that device's gate moves the toggle split at the input. The
architecture budgets it by device group at ``ss``, 1.5 V, as listed below.

=========================================== ================
Group                                       Budget (sigma)
=========================================== ================
Input pair                                  3.5 mV
NMOS latch pair, referred                   4.0 mV
PMOS latch and reset devices, referred      2.0 mV
Untrimmed offset, all groups                6.0 mV
=========================================== ================

The referral gain of a device is the change of the toggle split over a DC
shift of its gate. A device of one side and its partner on the other side
have gains of opposite sign and equal size, so a pair contributes the gain
times the device's threshold sigma times the square root of 2.

2. Testbench
------------

The ``offset_referral`` bench is the read path of the ``trim_step`` bench
with a copy of the bank in which one gate of every amplifier has a DC source
in series (``group`` picks the device, ``shift`` sets the source). The copy
was checked device for device against ``cells/sense_bank.spice``. It had
kept the NOR latch at 0.84/0.42 um and the old minimum output inverters, so
it was brought to the widened cell (NOR pull-ups 2.52 um, pull-downs
0.84 um, output inverters 2.52/0.84 um). With ``group`` at zero the copy
gave the same toggle split as ``trim_step`` with the cell (``signoff sim
signoff/gamsram.toml trim_step --corner ss --samples 0 -j 1``), -11.5261 mV,
both at the default tolerance.

The decision turns on a few millivolts on nodes at 1.5 V. At the default
reltol of 1e-3 the answer near the toggle point followed the time-step
sequence. At ``ss`` a read at -8 mV of split gave 1 inside the bench and 0
when the same deck was run directly by ngspice with a 26 ns stop time. One
read at each split of the unshifted bank (``--at steps=1`` with centre0 to
centre3 at the split) gave Q = 1 at -8, -1, +1, +3, +5 and +12 mV but 0 at
-5, -3 and +8 mV. The bench therefore sets reltol to 1e-5, and the
unshifted toggle split moved from -11.53 mV to -0.13 mV (run g0). Tighter
settings were not tried.

Every run is at ``ss`` (1.5 V, 0 C), nominal devices, all four amplifiers
shifted alike, and each bisection ends in a bracket of 0.31 mV. The gate
shift was 10 mV for the input and latch pairs and 30 mV for the others, so
one bracket is a gain of 0.03 or 0.01 respectively. Each run was made as
``signoff sim signoff/gamsram.toml offset_referral --corner ss --samples 0
-j 1`` with the options below.

======= ===========================================================================
Run     Options
======= ===========================================================================
gN      ``--at group=N --at shift=S --at centre0=-0.0006`` (and centre1 to
        centre3 alike) ``--at window=0.02 --at steps=7 --out /tmp/referral/gN``,
        with N from 0 to 9 and S of 0.01 or 0.03
======= ===========================================================================

The SR latch and output inverters of ``cells/sense_bank.spice`` were
resized again after these runs, when the latch row was redrawn (high-Vt
pull-ups and smaller devices), and the copy in the bench still holds the
widened sizes. Since then the trim has become one always-on device a
weight and the reset devices 0.42 um wide (notes "Offset trim of the sense
amplifier" and "Sense bank layout"). The copy in the bench carries seven
source-switched units a side and 1 um resets, and the referral has not been
rerun with the present bank.

3. Threshold mismatch of the kit
--------------------------------

The kit's mismatch for ``nfet_01v8`` and ``pfet_01v8`` is a threshold term
only (``delvto``). The oxide and mobility terms are commented out, so the
kit has no current-factor mismatch for these devices. For ``nfet_01v8`` the
sigma is 3.356 mV·um / sqrt(WL) times the factor (0.064/L + 0.992)(0.245/W +
0.965)(0.056/(WL) + 0.999), and for ``pfet_01v8`` it is 5.856 mV·um /
sqrt(WL), with W and L in um and one finger.

4. Results
----------

The table lists each group's referral gain from its run against g0
(toggle split -0.131 mV), and its contribution to the input-referred sigma.
The sign is that of the toggle split for a positive shift of the device on
the SA side.

.. list-table::
   :header-rows: 1
   :widths: 4 16 18 12 10 10 10 10

   * - Group
     - Devices
     - Instances
     - W/L (um)
     - Sigma Vth (mV)
     - Gain
     - Contribution (mV)
     - Run
   * - 1
     - Input pair
     - XIN1, XIN2
     - 12/0.3
     - 2.13
     - -0.811
     - 2.44
     - g1
   * - 2
     - NMOS latch pair
     - XLN1, XLN2
     - 4/0.3
     - 3.96
     - -0.406
     - 2.27
     - g2
   * - 3
     - PMOS latch pair
     - XLP1, XLP2
     - 3/0.3
     - 6.17
     - -0.037
     - 0.32
     - g3
   * - 4
     - Output reset pair
     - XRS1, XRS2
     - 1/0.15
     - 15.12
     - -0.012
     - 0.26
     - g4
   * - 5
     - Internal node reset pair
     - XRS3, XRS4
     - 1/0.15
     - 15.12
     - 0.000
     - 0.00
     - g5
   * - 6
     - Equalizer pair
     - XEQ1, XEQ2
     - 1/0.15
     - 15.12
     - -0.003
     - 0.07
     - g6
   * - 7
     - Tail, one device
     - XTAIL
     - 4/0.15
     - 6.89
     - 0.000
     - 0.00
     - g7
   * - 8
     - Trim units, 14 devices off at code zero
     - XTP0 to XTN2D
     - 0.42/0.9
     - 10.31
     - 0.000
     - 0.00
     - g8
   * - 9
     - Output inverters, input of each
     - XBN, XBP
     - 0.84/0.15 N, 2.52/0.15 P
     - 26.13
     - 0.000
     - 0.00
     - g9
   * - 
     - All groups, root sum of squares
     -
     -
     -
     -
     - 3.36
     -

The tail is common to both sides and the trim units carry no current at
code zero, so their gains are within one bracket of zero, as expected. For
the trim units one unit was shifted and the contribution counts all 14. The
output inverter's input was shifted, which moves the switching point of both
of its devices, and its sigma is taken as the root sum of squares of the
two thresholds, so its row is an upper bound. The gains of groups 3 to 9
are within one or two brackets of zero, so their contributions are set by
the resolution of the bisection rather than measured precisely.

5. Comparison
-------------

The groups sum to 3.36 mV sigma, against the 6 mV budget. The input pair
gives 2.44 mV against its 3.5 mV, the NMOS latch pair 2.27 mV against its
4.0 mV, and the PMOS latch with the resets 0.41 mV against their
2.0 mV.

The ``trim`` bench in CI measured an untrimmed sigma of 4.45 mV on amplifier
0 and 4.69 mV over all 160 amplifiers (``ss``, 40 samples, schematic). The
referral accounts for 3.36 mV of this, which leaves 2.9 mV in root sum of
squares against amplifier 0. Because the kit has threshold mismatch only,
the remainder is not a current-factor term. It can come from
the linear referral at one shift, from the bitline, precharge and column
multiplexer devices that the referral leaves out, or from the time-step
effect of section 2, since the ``trim`` bench runs at the default reltol.

A gate source captures threshold mismatch only. A current-factor mismatch
would change the gain of the device rather than its gate voltage, and the
referral would miss it, but this kit does not model one for these devices.

The input gain is 0.81 rather than 1. The split is taken at a tenth of SAE,
before the input pair kicks back onto SA and SAB, which have only the 3 fF
wire and the multiplexed bitline behind them. That kickback is the likely
cause, but it was not separated.

Not run are the single devices XEQ3 and XRS5, the NOR latch, the trim select
gates and the Q driver. All of them act on both sides alike or after the
decision.
