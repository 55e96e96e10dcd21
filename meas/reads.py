# ----------------------------------------------------------------------------
# reads.py    read errors and access times of a whole-macro run
# ----------------------------------------------------------------------------

from meas.waveform import MeasurementError, column, crossings, value_at

BITS = 4
PERIOD_NS = 12.0
# Q is sampled this long before the next rising edge
SAMPLE_BEFORE_NS = 0.5


def judge_reads(table, schedule, timing):
    """Bit errors over the timed reads and, if timing, the worst clock-to-Q time in ns.

    Each timed read must give exactly one Q edge on every bit when timing is
    asked for, because successive reads alternate; anything else fails.
    """
    time = [t * 1e9 for t in column(table, "time")]
    clock = column(table, "v(clk)")
    supply = column(table, "v(vdd)")
    outputs = [column(table, f"v(q{bit})") for bit in range(BITS)]
    half = value_at(time, supply, time[-1]) / 2
    if half <= 0.2:
        raise MeasurementError("the supply is not up")

    reads = [entry for entry in schedule if entry[2] == "R" and entry[5]]
    if not reads:
        raise MeasurementError("no timed read in the schedule")
    errors = 0
    worst = None
    for cycle, rise, _, address, expected, _ in reads:
        edges = [t for t, rising in crossings(time, clock, half, rise - 1.0, rise + 2.0) if rising]
        if len(edges) != 1:
            raise MeasurementError(f"cycle {cycle}: {len(edges)} rising clock edges near {rise} ns")
        edge = edges[0]
        stop = edge + PERIOD_NS - SAMPLE_BEFORE_NS
        if stop > time[-1]:
            raise MeasurementError(f"cycle {cycle}: the waveform ends before the read does")
        for bit in range(BITS):
            level = value_at(time, outputs[bit], stop) > half
            if level != bool((expected >> bit) & 1):
                errors += 1
            if not timing:
                continue
            q_edges = crossings(time, outputs[bit], half, edge, stop)
            if len(q_edges) != 1:
                raise MeasurementError(
                    f"cycle {cycle} address {address} Q{bit}: {len(q_edges)} edges, expected one")
            delay = q_edges[0][0] - edge
            worst = delay if worst is None else max(worst, delay)
    return errors, worst
