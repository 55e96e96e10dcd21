# ----------------------------------------------------------------------------
# snm.py    read SNM from the forced butterfly sweeps
# ----------------------------------------------------------------------------

import math
import os

from meas.waveform import MeasurementError, column, main_guard, read_table, run_folder

SWEEP = "v-sweep"
MIN_POINTS = 10
# shortfall allowed at either end of a sweep, as a share of VDD
RANGE_SHARE = 0.01
# rise of the response between two steps that still counts as flat
RIPPLE_V = 1e-3


def transfer_curve(table, forced, response, vdd):
    """(forced, response) points of one sweep, checked for range and monotonic fall."""
    inputs = column(table, forced)
    outputs = column(table, response)
    if len(inputs) < MIN_POINTS:
        raise MeasurementError(f"{forced}: {len(inputs)} points, expected at least {MIN_POINTS}")
    if not all(math.isfinite(value) for value in inputs + outputs):
        raise MeasurementError(f"{forced}: a value is not finite")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MeasurementError(f"{forced}: the forced node does not increase")
    if inputs[0] > RANGE_SHARE * vdd or inputs[-1] < (1 - RANGE_SHARE) * vdd:
        raise MeasurementError(f"{forced}: the sweep covers {inputs[0]:g} to {inputs[-1]:g} V, not 0 to {vdd:g} V")
    for earlier, later, where in zip(outputs, outputs[1:], inputs[1:]):
        if later > earlier + RIPPLE_V:
            raise MeasurementError(f"{response} rises at {forced} = {where:g} V, so the curve is not monotonic")
    return list(zip(inputs, outputs))


def _along_diagonal(points):
    """(w, p) with w = QB - Q and p = Q + QB, sorted by w, from (Q, QB) points."""
    rotated = [(qb - q, q + qb) for q, qb in points]
    steps = [later[0] - earlier[0] for earlier, later in zip(rotated, rotated[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasurementError("a curve folds back across a line of slope 1")
    return sorted(rotated)


def _interpolate(rotated, w):
    low, high = 0, len(rotated) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rotated[middle][0] <= w:
            low = middle
        else:
            high = middle
    (w0, p0), (w1, p1) = rotated[low], rotated[high]
    return p0 + (p1 - p0) * (w - w0) / (w1 - w0)


def lobe_squares(forced_q, forced_qb):
    """Sides in volts of the largest squares in the lobe with Q low and the lobe with Q high.

    forced_q holds (Q, QB) points of the sweep that forces Q, forced_qb holds
    (QB, Q) points of the sweep that forces QB. Both curves fall, so a square
    in a lobe has one corner on each curve on a line of slope 1, and its side
    is half the distance in Q + QB between the curves along that line.
    """
    curve_q = _along_diagonal(forced_q)
    curve_qb = _along_diagonal([(q, qb) for qb, q in forced_qb])
    start = max(curve_q[0][0], curve_qb[0][0])
    stop = min(curve_q[-1][0], curve_qb[-1][0])
    grid = sorted({w for w, _ in curve_q + curve_qb if start <= w <= stop})
    if len(grid) < 3:
        raise MeasurementError("the two curves barely overlap")

    # gap > 0 in the lobe with Q low (w > 0) and < 0 in the lobe with Q high
    gap = [_interpolate(curve_q, w) - _interpolate(curve_qb, w) for w in grid]
    segments = []
    for index, value in enumerate(gap):
        if value == 0:
            continue
        if segments and (value > 0) == (segments[-1][1] > 0):
            segments[-1][1] = max(segments[-1][1], value, key=abs)
        else:
            segments.append([index, value])

    # Near the metastable point the curves can run within a millivolt of each
    # other and cross several times, so each lobe is the segment of its sign
    # with the largest gap. The tails beyond the stable points have the other
    # sign, so a cell that holds only one state shows its lobes the wrong way
    # round or not at all.
    low = max((segment for segment in segments if segment[1] > 0), key=lambda segment: segment[1], default=None)
    high = min((segment for segment in segments if segment[1] < 0), key=lambda segment: segment[1], default=None)
    if low is None or high is None or high[0] > low[0]:
        raise MeasurementError("the butterfly has a single lobe, so the cell flips on a read")
    return low[1] / 2, -high[1] / 2


def read_butterfly(path_q, path_qb, vdd):
    """Read SNM and both lobes in volts from the two sweep files."""
    forced_q = transfer_curve(read_table(path_q, scale=SWEEP), "v(q)", "v(qb)", vdd)
    forced_qb = transfer_curve(read_table(path_qb, scale=SWEEP), "v(qb)", "v(q)", vdd)
    lobe_low, lobe_high = lobe_squares(forced_q, forced_qb)
    return min(lobe_low, lobe_high), lobe_low, lobe_high


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasurementError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not vdd > 0:
        raise MeasurementError(f"SIGNOFF_VDD is {vdd:g}")
    return vdd


def main():
    folder = run_folder()
    snm, lobe_low, lobe_high = read_butterfly(folder / "snm_force_q.txt", folder / "snm_force_qb.txt", supply())
    print(f"snm_lobe_low_mv = {1e3 * lobe_low:.2f}")
    print(f"snm_lobe_high_mv = {1e3 * lobe_high:.2f}")
    print(f"read_snm_mv = {1e3 * snm:.2f}")


if __name__ == "__main__":
    main_guard(main)
