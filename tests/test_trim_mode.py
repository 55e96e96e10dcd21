# ----------------------------------------------------------------------------
# test_trim_mode.py    trim-mode wordline, SAE and read-back measurement
# ----------------------------------------------------------------------------

import pathlib

import pytest

from meas import trim_mode
from meas.waveform import MeasurementError, read_schedule

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.5
EDGE = 0.1
STEP = 0.05

# write two words, read one, two trim-mode accesses, read both back
SCHEDULE = [
    (0, 4.0, "W", 12, 0x5, False),
    (1, 16.0, "W", 25, 0xA, False),
    (2, 28.0, "R", 25, 0xA, False),
    (3, 40.0, "T", 12, 0, False),
    (4, 52.0, "T", 3, 0, False),
    (5, 64.0, "R", 12, 0x5, True),
    (6, 76.0, "R", 25, 0xA, True),
]
STOP = 90.0


# ============================================================================
# Synthetic run
# ============================================================================

def pulse(when, start, stop, height=VDD):
    """A pulse with linear edges of EDGE, high from start to stop."""
    if when <= start or when >= stop + EDGE:
        return 0.0
    if when < start + EDGE:
        return height * (when - start) / EDGE
    if when <= stop:
        return height
    return height * (1 - (when - stop) / EDGE)


def step_levels(when, changes, initial):
    """Level of a signal that moves to each level at its time, with edges."""
    level = initial
    for at, new in changes:
        if when >= at + EDGE:
            level = new
        elif when > at:
            level = level + (new - level) * (when - at) / EDGE
            break
        else:
            break
    return level


def make_run(schedule=SCHEDULE, trim_answer=(0, 1, 1, 0), bumps=(), skip_sae=(), skip_wordline=()):
    """A table like the bench's wrdata for an ideal macro.

    bumps are (row, time, height) pulses of 0.5 ns added to a wordline.
    """
    changes = [[] for _ in range(4)]
    for cycle, rise, kind, _, value, _ in schedule:
        if kind == "R":
            word = value
        elif kind == "T":
            word = sum(bit << index for index, bit in enumerate(trim_answer))
        else:
            continue
        for bit in range(4):
            changes[bit].append((rise + 3.0, VDD * ((word >> bit) & 1)))

    times = [k * STEP for k in range(int(STOP / STEP) + 1)]
    table = {"time": [t * 1e-9 for t in times], "v(vdd)": [VDD] * len(times)}
    table["v(clk)"] = [sum(pulse(t, rise, rise + 8.0) for _, rise, *_ in schedule) for t in times]
    table["v(xdut.sae)"] = [sum(pulse(t, rise + 2.0, rise + 7.0) for cycle, rise, kind, *_ in schedule
                                if kind in "RT" and cycle not in skip_sae) for t in times]
    for row in range(16):
        values = []
        for t in times:
            level = sum(pulse(t, rise + 1.0, rise + 8.0) for cycle, rise, kind, address, *_ in schedule
                        if kind in "RW" and address // 4 == row and cycle not in skip_wordline)
            level += sum(pulse(t, at, at + 0.5, height) for bump_row, at, height in bumps if bump_row == row)
            values.append(level)
        table[f"v(xdut.wl{row})"] = values
    for bit in range(4):
        table[f"v(q{bit})"] = [step_levels(t, changes[bit], 0.0) for t in times]
    return table


# ============================================================================
# Known answers
# ============================================================================

def test_clean_run():
    figures = trim_mode.judge_trim_mode(make_run(), SCHEDULE)
    assert figures["wordline_peak_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["bit_errors"] == 0
    assert figures["sign_errors"] == 0
    assert figures["accesses"] == 2
    assert figures["code_zero_ones"] == [0, 2]


def test_known_wordline_bump():
    figures = trim_mode.judge_trim_mode(make_run(bumps=[(7, 45.0, 0.042)]), SCHEDULE)
    assert figures["wordline_peak_mv"] == pytest.approx(42.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_highest_bump_taken_in_either_order(first, second):
    run = make_run(bumps=[(0, 45.0, first), (15, 57.0, second)])
    figures = trim_mode.judge_trim_mode(run, SCHEDULE)
    assert figures["wordline_peak_mv"] == pytest.approx(900.0, abs=0.01)


def test_read_wordline_is_not_counted():
    # a bump during the read of cycle 2 lies outside every trim-mode access
    figures = trim_mode.judge_trim_mode(make_run(bumps=[(9, 30.0, 0.5)]), SCHEDULE)
    assert figures["wordline_peak_mv"] == pytest.approx(0.0, abs=1e-9)


def test_wordline_risen_in_trim_mode():
    # the slip: the addressed row rises to VDD in a trim-mode access
    figures = trim_mode.judge_trim_mode(make_run(bumps=[(3, 42.0, VDD)]), SCHEDULE)
    assert figures["wordline_peak_mv"] == pytest.approx(1000 * VDD, abs=0.01)


def test_wrong_trim_sign_is_counted():
    figures = trim_mode.judge_trim_mode(make_run(trim_answer=(0, 1, 0, 1)), SCHEDULE)
    assert figures["sign_errors"] == 4


def test_read_back_error_is_counted():
    schedule = list(SCHEDULE)
    schedule[6] = (6, 76.0, "R", 25, 0xB, True)
    figures = trim_mode.judge_trim_mode(make_run(), schedule)
    assert figures["bit_errors"] == 1


# ============================================================================
# Runs that did nothing
# ============================================================================

def test_missing_sae_in_trim_mode_fails():
    with pytest.raises(MeasurementError):
        trim_mode.judge_trim_mode(make_run(skip_sae=(4,)), SCHEDULE)


def test_read_without_wordline_fails():
    with pytest.raises(MeasurementError):
        trim_mode.judge_trim_mode(make_run(skip_wordline=(5,)), SCHEDULE)


def test_missing_wordline_vector_fails():
    run = make_run()
    del run["v(xdut.wl11)"]
    with pytest.raises(MeasurementError):
        trim_mode.judge_trim_mode(run, SCHEDULE)


def test_flat_run_fails():
    run = make_run()
    for name in run:
        if name not in ("time", "v(vdd)"):
            run[name] = [0.0] * len(run[name])
    with pytest.raises(MeasurementError):
        trim_mode.judge_trim_mode(run, SCHEDULE)


def test_short_waveform_fails():
    run = make_run()
    cut = int(60.0 / STEP)
    run = {name: values[:cut] for name, values in run.items()}
    with pytest.raises(MeasurementError):
        trim_mode.judge_trim_mode(run, SCHEDULE)


def test_schedule_without_trim_mode_fails():
    schedule = [entry for entry in SCHEDULE if entry[2] != "T"]
    with pytest.raises(MeasurementError):
        trim_mode.judge_trim_mode(make_run(schedule=schedule), schedule)


def test_schedule_files():
    entries = read_schedule(CASES / "schedule_trim_mode.expect")
    assert entries[2] == (2, 28.0, "T", 3, 0, False)
    with pytest.raises(MeasurementError):
        read_schedule(CASES / "schedule_garbled.expect")


@pytest.mark.parametrize("case", [None, "reads_garbled.dat", "reads_good.dat"])
def test_main_fails_without_a_usable_table(tmp_path, monkeypatch, capsys, case):
    # reads_good.dat is a valid table without wordline or SAE columns
    if case:
        (tmp_path / "trim_mode.dat").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        trim_mode.main(str(CASES / "schedule_trim_mode.expect"))
    assert capsys.readouterr().out == ""
