# ----------------------------------------------------------------------------
# trim_mode.py    wordlines, sense enable and Q in trim mode
# ----------------------------------------------------------------------------

import sys

from meas.reads import BITS, PERIOD_NS, SAMPLE_BEFORE_NS, judge_reads
from meas.waveform import (MeasurementError, column, crossings, main_guard, read_schedule,
                           read_table, run_folder, value_at)

ROWS = 16
MUX = 4
# Q that a trim-mode access must give on the amplifiers the bench trims to
# full scale; the others stay at code zero and are only reported
TRIMMED_SIGNS = {2: 1, 3: 0}


def wordlines(table):
    return [column(table, f"v(xdut.wl{row})") for row in range(ROWS)]


def cycle_window(time, clock, half, cycle, rise):
    """The rising clock edge of a cycle and the end of its window, in ns."""
    edges = [t for t, rising in crossings(time, clock, half, rise - 1.0, rise + 2.0) if rising]
    if len(edges) != 1:
        raise MeasurementError(f"cycle {cycle}: {len(edges)} rising clock edges near {rise} ns")
    stop = edges[0] + PERIOD_NS - SAMPLE_BEFORE_NS
    if stop > time[-1]:
        raise MeasurementError(f"cycle {cycle}: the waveform ends before the access does")
    return edges[0], stop


def judge_trim_mode(table, schedule):
    """Figures of the trim-mode accesses and of the read-back around them.

    Every read must raise its own wordline and every access must fire SAE
    once, or the run did not access the macro and no figure is given.
    """
    time = [t * 1e9 for t in column(table, "time")]
    clock = column(table, "v(clk)")
    supply = column(table, "v(vdd)")
    sense = column(table, "v(xdut.sae)")
    outputs = [column(table, f"v(q{bit})") for bit in range(BITS)]
    lines = wordlines(table)
    vdd = value_at(time, supply, time[-1])
    half = vdd / 2
    if half <= 0.2:
        raise MeasurementError("the supply is not up")

    # reads raise their own wordline
    reads = [entry for entry in schedule if entry[2] == "R"]
    if not reads:
        raise MeasurementError("no read in the schedule")
    for cycle, rise, _, address, _, _ in reads:
        start, stop = cycle_window(time, clock, half, cycle, rise)
        row = address // MUX
        if not any(rising for _, rising in crossings(time, lines[row], half, start, stop)):
            raise MeasurementError(f"cycle {cycle}: the read raised no edge on wordline {row}")
        if not any(rising for _, rising in crossings(time, sense, half, start, stop)):
            raise MeasurementError(f"cycle {cycle}: SAE did not fire on the read")

    # trim-mode accesses
    accesses = [entry for entry in schedule if entry[2] == "T"]
    if not accesses:
        raise MeasurementError("no trim-mode access in the schedule")
    peak = None
    sign_errors = 0
    code_zero_ones = [0] * BITS
    for cycle, rise, _, _, _, _ in accesses:
        start, stop = cycle_window(time, clock, half, cycle, rise)
        inside = [k for k, t in enumerate(time) if start <= t < stop]
        if not inside:
            raise MeasurementError(f"cycle {cycle}: no time point in the access")
        for line in lines:
            highest = max(line[k] for k in inside)
            peak = highest if peak is None else max(peak, highest)
        fired = [rising for _, rising in crossings(time, sense, half, start, stop) if rising]
        if len(fired) != 1:
            raise MeasurementError(f"cycle {cycle}: SAE rose {len(fired)} times in trim mode, expected once")
        for bit in range(BITS):
            level = int(value_at(time, outputs[bit], stop) > half)
            if bit in TRIMMED_SIGNS:
                sign_errors += level != TRIMMED_SIGNS[bit]
            else:
                code_zero_ones[bit] += level

    errors, _ = judge_reads(table, schedule, timing=False)
    return {
        "wordline_peak_mv": 1e3 * peak,
        "bit_errors": errors,
        "sign_errors": sign_errors,
        "accesses": len(accesses),
        "code_zero_ones": [code_zero_ones[bit] for bit in range(BITS) if bit not in TRIMMED_SIGNS],
    }


def main(schedule_path="benches/stimulus/trim_mode.expect"):
    table = read_table(run_folder() / "trim_mode.dat")
    figures = judge_trim_mode(table, read_schedule(schedule_path))
    print(f"wordline_peak_mv = {figures['wordline_peak_mv']:.2f}")
    print(f"bit_errors = {figures['bit_errors']}")
    print(f"sign_errors = {figures['sign_errors']}")
    print(f"accesses = {figures['accesses']}")
    for bit, ones in zip((b for b in range(BITS) if b not in TRIMMED_SIGNS), figures["code_zero_ones"]):
        print(f"q{bit}_code_zero_ones = {ones}")


if __name__ == "__main__":
    main_guard(lambda: main(*sys.argv[1:]))
