.. ----------------------------------------------------------------------------
.. flow.rst    trim controller through the stock OpenROAD flow
.. ----------------------------------------------------------------------------

Trim controller flow
====================

1. Design
---------

``trim_controller`` is taken from RTL to a routed layout by the kit's stock
OpenROAD-flow-scripts on the ``sky130hd`` platform. ``scripts/flow.sh`` runs
the flow with the settings in ``flow/``, times the routed block at each
corner in a session of its own, and prints the three figures that the rows
``flow_violations``, ``slack_slow`` and ``slack_fast`` read. It is the
``flow`` bench of ``signoff/gamsram.toml``. The RTL is read by the slang
frontend with ``trim_controller`` as the top, so the co-simulation wrapper
is never elaborated.

Every flow output goes under ``$SIGNOFF_DIR`` when signoff runs the script,
and under ``build/flow/`` otherwise. The flow runs on one thread with
detailed-routing seed 1.

2. Corners and constraints
--------------------------

The flow repairs against both corners at once and the figures are timed
with one Liberty loaded at a time. The libraries are listed below.

======== ================================ ==========================================
Corner   Liberty (``sky130_fd_sc_hd__``)  Reason
======== ================================ ==========================================
slow     ``ss_100C_1v40``                 the nearest library below the 1.5 V supply
fast     ``ff_n40C_1v95``                 the coldest library at the 1.95 V supply
======== ================================ ==========================================

The constraints of ``flow/constraint.sdc`` are listed below. The clock is
the macro's clock, and a derate of 5 % (early 0.95, late 1.05) applies to
every cell and net delay, both in the flow's repair and in the reported
figures.

======================== ============================= ==========================
Item                     Value                         Reference
======================== ============================= ==========================
CLK                      12 ns, 8 ns high              port CLK
SENSE[3:0] input, max    8.0 ns                        read access limit of Q
Other inputs, max        3.6 ns (30 % of the period)   mean clock arrival
Outputs, max             3.6 ns (30 % of the period)   mean clock arrival
Inputs and outputs, min  0 ns                          mean clock arrival
Input driver             ``buf_2``
Output load              10 fF
Hold margin of repair    0.1 ns
======================== ============================= ==========================

Port budgets count from the mean clock arrival at the registers
(``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``). For this to hold, the
clock-tree stage skips its own repair (``SKIP_CTS_REPAIR_TIMING``), and
``flow/post_cts.tcl`` reads the SDC again on the built tree before it
repairs setup and hold. An earlier run in a scratch folder, with the
budgets counted from the ideal clock edge, padded the inputs with delay
cells against the 1 ns tree latency at the slow corner and left 0.27 ns of
setup slack on SENSE.

The stock global-route stage redefines the clock without its waveform, so
6_final.sdc carries a 50 % duty cycle. The timing report reads the committed
SDC instead. Every register takes the rising edge, so the waveform moves no
path.

3. Results
----------

The results below come from
``signoff sim signoff/gamsram.toml flow --corner tt -j 1 --out /tmp/flow/sim``
on commit 92a522b. The same command on the two commits before it printed
the same three figures. The slacks are with
extracted parasitics of the routed block (``6_final.spef``, one typical RC
set for both corners).

=================================== ============ ============
Figure                              Limit        Value
=================================== ============ ============
Routing and antenna violations      0            0
Worst slack, slow corner            0 ns min     0.843 ns
Worst slack, fast corner            0 ns min     0.204 ns
Setup slack, slow corner                         1.034 ns
Hold slack, slow corner                          0.843 ns
Setup slack, fast corner                         3.328 ns
Hold slack, fast corner                          0.204 ns
Standard cells, taps included                    344
Registers                                        52
Cell area, taps included                         3077 um2
Die                                              80 x 80 um
=================================== ============ ============

The violation count is the sum of the detailed router's last DRC count and
its antenna nets and pins. The slow setup path runs from SENSE through the
magnitude decision into ``search_code``, and the fast hold path from SENSE
into ``search_code``. The repair added one hold buffer, on RST_N. Neither
corner has a slew, capacitance or fanout violator, and ``check_setup``
reports no unconstrained endpoint. No KLayout DRC and no LVS of the block
were run.

4. Cost
-------

The run of section 3 took the CPU time below, measured with
``/usr/bin/time`` around ``signoff sim``.

================ ============ ============
Run              CPU time     Wall time
================ ============ ============
``flow`` bench   287 s        287 s
================ ============ ============

About 80 s of it is the detailed router's pin access, which the global
and detailed routing stages each run once (40 s each).
