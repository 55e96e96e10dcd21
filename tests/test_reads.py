# ----------------------------------------------------------------------------
# test_reads.py    read errors and access time measurement
# ----------------------------------------------------------------------------

import pathlib

import pytest

from meas import reads
from meas.waveform import MeasurementError, read_schedule, read_table

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.5
EDGE = 0.1


def ramp_points(start_level, changes, stop):
    """PWL (time ns, volts) of a rail-to-rail signal with 0.1 ns edges."""
    points = [(0.0, start_level)]
    level = start_level
    for when, new_level in changes:
        if new_level != level:
            points += [(when, level), (when + EDGE, new_level)]
            level = new_level
    points.append((stop, level))
    return points


def sample(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def make_table(rises, q_changes, stop, clock_fall_ns=8.0):
    """A table like the bench's wrdata: clock rising at rises, Q bits as given."""
    clock = []
    for rise in rises:
        clock += [(rise, VDD), (rise + clock_fall_ns, 0.0)]
    clock_points = ramp_points(0.0, clock, stop)
    q_points = [ramp_points(0.0, changes, stop) for changes in q_changes]
    times = sorted({round(t * 100) / 100 for t in [i * 0.05 for i in range(int(stop / 0.05))]})
    table = {"time": [t * 1e-9 for t in times], "v(clk)": [], "v(vdd)": [VDD] * len(times)}
    for bit in range(4):
        table[f"v(q{bit})"] = []
    for t in times:
        table["v(clk)"].append(sample(clock_points, t))
        for bit in range(4):
            table[f"v(q{bit})"].append(sample(q_points[bit], t) * VDD)
    return table


def schedule(rises, values):
    return [(k, rise, "R", k, value, True) for k, (rise, value) in enumerate(zip(rises, values))]


def q_changes_for(rises, values, delays):
    """Each bit moves to the read value at rise + delay of that read and bit."""
    changes = [[] for _ in range(4)]
    for rise, value, read_delays in zip(rises, values, delays):
        for bit in range(4):
            changes[bit].append((rise + read_delays[bit], float((value >> bit) & 1)))
    return changes


RISES = [4.0, 16.0, 28.0]
VALUES = [0xF, 0x0, 0xF]


def test_known_access_time():
    delays = [[2.0, 2.5, 2.2, 2.1], [1.9, 2.0, 2.3, 2.05], [2.0, 2.0, 2.0, 2.0]]
    table = make_table(RISES, q_changes_for(RISES, VALUES, delays), 40.0)
    errors, worst = reads.judge_reads(table, schedule(RISES, VALUES), timing=True)
    assert errors == 0
    # the 50 % point lies half an edge after the change starts, and the clock's too
    assert worst == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("slow_read", [0, 2])
def test_worst_taken_in_either_order(slow_read):
    delays = [[1.0, 1.0, 1.0, 1.0] for _ in RISES]
    delays[slow_read][3] = 4.0
    table = make_table(RISES, q_changes_for(RISES, VALUES, delays), 40.0)
    _, worst = reads.judge_reads(table, schedule(RISES, VALUES), timing=True)
    assert worst == pytest.approx(4.0, abs=0.01)


def test_falling_clock_edge_is_not_the_reference():
    delays = [[2.0] * 4 for _ in RISES]
    table = make_table(RISES, q_changes_for(RISES, VALUES, delays), 40.0, clock_fall_ns=1.0)
    _, worst = reads.judge_reads(table, schedule(RISES, VALUES), timing=True)
    assert worst == pytest.approx(2.0, abs=0.01)


def test_wrong_bit_is_counted_without_timing():
    delays = [[2.0] * 4 for _ in RISES]
    changes = q_changes_for(RISES, VALUES, delays)
    changes[1] = [(RISES[0] + 2.0, 1.0)]
    table = make_table(RISES, changes, 40.0)
    errors, _ = reads.judge_reads(table, schedule(RISES, VALUES), timing=False)
    assert errors == 1


def test_read_without_q_edge_fails_when_timed():
    delays = [[2.0] * 4 for _ in RISES]
    changes = q_changes_for(RISES, VALUES, delays)
    changes[2] = [(RISES[0] + 2.0, 1.0)]
    table = make_table(RISES, changes, 40.0)
    with pytest.raises(MeasurementError):
        reads.judge_reads(table, schedule(RISES, VALUES), timing=True)


def test_glitch_fails_when_timed():
    delays = [[2.0] * 4 for _ in RISES]
    changes = q_changes_for(RISES, VALUES, delays)
    changes[0] = sorted(changes[0] + [(RISES[1] + 3.0, 1.0), (RISES[1] + 4.0, 0.0)])
    table = make_table(RISES, changes, 40.0)
    with pytest.raises(MeasurementError):
        reads.judge_reads(table, schedule(RISES, VALUES), timing=True)


def test_missing_clock_edge_fails():
    delays = [[2.0] * 4 for _ in RISES]
    table = make_table(RISES[:2], q_changes_for(RISES, VALUES, delays), 40.0)
    with pytest.raises(MeasurementError):
        reads.judge_reads(table, schedule(RISES, VALUES), timing=False)


def test_waveform_too_short_fails():
    delays = [[2.0] * 4 for _ in RISES]
    table = make_table(RISES, q_changes_for(RISES, VALUES, delays), 34.0)
    with pytest.raises(MeasurementError):
        reads.judge_reads(table, schedule(RISES, VALUES), timing=False)


def test_table_files():
    table = read_table(CASES / "reads_good.dat")
    assert table["v(q0)"] == [0.0, 0.0, 1.5]
    for name in ("reads_garbled.dat", "reads_short_row.dat", "reads_no_such_file.dat"):
        with pytest.raises(MeasurementError):
            read_table(CASES / name)


def test_schedule_files():
    entries = read_schedule(CASES / "schedule_good.expect")
    assert entries[1] == (1, 16.0, "R", 17, 15, True)
    for name in ("schedule_garbled.expect", "schedule_empty.expect"):
        with pytest.raises(MeasurementError):
            read_schedule(CASES / name)
