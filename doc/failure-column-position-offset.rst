.. ----------------------------------------------------------------------------
.. failure-column-position-offset.rst    trimmed offset through column positions 1 to 3
.. ----------------------------------------------------------------------------

Trimmed offset over the limit through column positions 1 to 3
=============================================================

1. Failure
----------

The tester sequence searches each amplifier's code with A = 0, through
column position 0, and the ``trim`` bench measured the trimmed offset
through that position only. Its columns 1 to 3 had a precharge and wire but
no cell load, and were never selected. Reads through positions 1 to 3 with
the searched codes miss the 8 mV limit: ten mismatch samples at ``ss``,
1.5 V, 0 C gave -8.65 to +8.66 mV through position 2, with +4.28 and
-4.46 mV through position 0 for the same two amplifiers (the issue on the
trimmed offset through column positions 1 to 3).

The bench now loads every column as the array does and bisects the toggle
split at the searched code through each of the four positions, and row
``offset_trimmed_positions`` judges all of them. On the design of commit
252926d it gave -4.13 to +4.88 mV through position 0 but -9.75 to +10.50 mV
over all four positions, 13 of the 640 figures outside 8 mV (run O1,
section 5).

2. Cause
--------

Each column has its own read pass gates (PMOS, 0.84/0.15 in that design)
and its own precharge and equalizer, and the amplifier decides while its
inputs are still joined to the bitlines through the selected pair of pass
gates. When SAE rises, the amplifier's tail falls from VDD and kicks both
inputs down through the input pair's gate capacitance. That common-mode
charge flows back through the two pass gates, and the difference of their
resistances turns part of it into a differential input during the
decision. Their threshold mismatch (sigma about 16 mV for 0.84/0.15 in the
kit's mismatch model) sets that difference, so each column position adds
an offset of its own, which one code cannot cancel. The runs below bear
this out: the difference falls with the pass gates' width as that term
predicts, and nearly vanishes when the inputs are cut off from the pass
gates before SAE (attempt 3).

In run O1 the offset through positions 1 to 3 minus that through position
0 had an RMS of 3.22 mV over the 480 pairs. On two samples at ``ss``, with
columns 1 to 3 loaded by their access devices and column 0 by its 16 cells,
that difference had an RMS of 3.2 mV and reached 6.4 mV. With the pass
gates doubled to 1.68 um and nothing else changed, the same two samples
(same mismatch draws) gave 1.3 mV and 2.6 mV, the reduction that a
resistance-mismatch term scaling as W^-1.5 predicts (2.8 times).

3. Attempts
-----------

Each attempt was run on two samples with the bench above; attempts 2 and
3 add devices, so they draw other samples than the design before them. An
attempt that moved another row out of its limit was left out. Each was run
with ``signoff sim signoff/gamsram.toml trim --corner ss
--samples 2 --seed 1 -j 2`` and, where energy could move, ``signoff sim
signoff/gamsram.toml checkerboard --corner tt -j 1``, outside CI.

1. Read pass gates 1.68 um, nothing else changed. The position difference
   fell from 3.2 to 1.3 mV RMS, but the read energy at ``tt`` rose from
   3.968 to 4.032 pJ, over the 4 pJ limit: each read switches the gates of
   eight pass gates and the channel charge they draw from the bitlines.
   Left out. A width of 1.26 um gave 2.1 mV RMS, which was judged too
   little to keep 640 figures inside 8 mV, and its energy was not run.
2. Read selects ended by the SAE delay (RSB taken through a NAND3 with the
   inverted delay output), so that the amplifier would decide with its
   inputs cut off from the bitlines. The position difference stayed at
   3.1 mV RMS: the selects rise through a NAND3 pull-up into the gates of
   eight pass gates, after the tail has already kicked. Left out.
3. The same cut-off, with SAE moved two long-channel delay stages later so
   the selects are off before the tail falls. The position difference fell
   to 0.37 mV RMS, but the floating inputs fall in common mode when the
   tail kicks them, the input pair loses gain, and the trim step grows: the
   search left amplifiers with 7.5 mV of untrimmed offset at code zero, and
   the trimmed offset through position 0 reached -5.63 to +7.13 mV on the
   two samples. The access at ``ss`` rose to 6.05 ns and the wordline to
   SAE delay to 3.52 ns. Left out, as it worsens ``offset_trimmed``.

4. Fix
------

The read pass gates of ``column_mux`` are 1.68 um wide, twice the width of
before, which cuts the resistance mismatch term by about 2.8 times. Each
read switches the gates of the eight selected pass gates, so the precharge
pull-ups go from 0.84 to 0.42 um, which halves most of the PRE_B load that
every cycle switches; the equalizer stays at 0.42 um. The read energy at
``tt`` is 3.967 pJ (run C2), against 3.968 pJ before. The pull-ups still
restore a fully discharged bitline within the 1.25 ns low phase that the
``cycle`` bench passed before (run X6).

On 40 samples (run T2) the trimmed offset is -4.13 to +4.88 mV through
position 0 and -6.00 to +6.00 mV over all four positions, and the
difference between positions has an RMS of 1.39 mV, at most 4.88 mV. The
datasheet gives the design's other figures, with their runs.

5. Runs
-------

All runs were made outside CI. O1 and T2 run a copy of
``signoff/gamsram.toml`` cut to the ``trim`` bench and the rows
``offset_trimmed`` and ``offset_trimmed_positions``, with ``signoff run
CONFIG --only spec``, which draws samples 1 to 40 as the whole ``signoff
run`` does.

=====  =========  ====================================================================
Run    Commit     What
=====  =========  ====================================================================
O1     4acfe6f    the cut configuration, ``-j 6``, on the design of 252926d
T2     f0e2bd9    the cut configuration, ``-j 5``
C2     f0e2bd9    ``signoff sim signoff/gamsram.toml checkerboard --corner tt -j 1``
X6     f0e2bd9    ``signoff sim signoff/gamsram.toml cycle --corner ss --samples 0 -j 2 --at tlow=1n,1.25n,1.5n,2n``
=====  =========  ====================================================================

The two-sample comparisons of sections 2 and 3 were made on worktrees of
commit 252926d with the bench of 4acfe6f, or with its earlier form that
kept the 16 cells of column 0, as section 2 says; they were not committed.
Run C2 was made on the working tree of f0e2bd9 before its comment lines
were written, with the same device lines.
