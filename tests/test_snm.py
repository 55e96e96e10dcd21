# ----------------------------------------------------------------------------
# test_snm.py    read SNM of the butterfly and sweep tables
# ----------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from meas import snm
from meas.waveform import MeasurementError, read_table

CASES = pathlib.Path(__file__).parent / "cases"


def inverter(vin, low, high, top=1.0, bottom=0.0):
    """Piecewise-linear transfer curve, falling from top to bottom between low and high."""
    if vin <= low:
        return top
    if vin >= high:
        return bottom
    return top + (bottom - top) * (vin - low) / (high - low)


def sweep(threshold, half_width, vdd=1.0, steps=100):
    """(forced, response) points of an inverter switching at threshold."""
    inputs = [vdd * i / steps for i in range(steps + 1)]
    low, high = threshold - half_width, threshold + half_width
    return [(x, inverter(x, low, high, top=vdd)) for x in inputs]


# ============================================================================
# Known butterflies
# ============================================================================

def test_symmetric_square():
    # The square runs from (0, VIH) to (VIL, VDD), so its side is VIL.
    low, high = snm.lobe_squares(sweep(0.5, 0.1), sweep(0.5, 0.1))
    assert low == pytest.approx(0.4, abs=1e-6)
    assert high == pytest.approx(0.4, abs=1e-6)


def test_square_scales_with_supply():
    low, high = snm.lobe_squares(sweep(1.0, 0.2, vdd=2.0), sweep(1.0, 0.2, vdd=2.0))
    assert low == pytest.approx(0.8, abs=1e-6)
    assert high == pytest.approx(0.8, abs=1e-6)


# An inverter switching at 0.4 V against one at 0.5 V, 20 mV transitions.
# Each square has a corner on the steep part of one curve, which makes
# their sides 19.99/51 V and 25.09/51 V.
SMALL = 19.99 / 51
LARGE = 25.09 / 51


def test_lobes_unequal_q_side_weak():
    low, high = snm.lobe_squares(sweep(0.4, 0.01), sweep(0.5, 0.01))
    assert low == pytest.approx(SMALL, abs=1e-6)
    assert high == pytest.approx(LARGE, abs=1e-6)


def test_lobes_unequal_qb_side_weak():
    low, high = snm.lobe_squares(sweep(0.6, 0.01), sweep(0.5, 0.01))
    assert low == pytest.approx(LARGE, abs=1e-6)
    assert high == pytest.approx(SMALL, abs=1e-6)


@pytest.mark.parametrize("threshold", [0.4, 0.6])
def test_smaller_lobe_is_the_snm(threshold, tmp_path):
    for name, curve, columns in (("q", sweep(threshold, 0.01), lambda x, y: (x, x, y)),
                                 ("qb", sweep(0.5, 0.01), lambda x, y: (x, y, x))):
        rows = [" v-sweep v(q) v(qb)"] + [" ".join(f"{v:.10e}" for v in columns(x, y)) for x, y in curve]
        (tmp_path / f"force_{name}.txt").write_text("\n".join(rows) + "\n")
    result, low, high = snm.read_butterfly(tmp_path / "force_q.txt", tmp_path / "force_qb.txt", 1.0)
    assert result == pytest.approx(SMALL, abs=1e-6)
    assert result == min(low, high)


def polyline(corners, steps=100):
    """Points of a piecewise-linear curve through corners, on a grid of 1/steps."""
    points = []
    for i in range(steps + 1):
        x = i / steps
        for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
            if x0 <= x <= x1:
                points.append((x, y0 + (y1 - y0) * (x - x0) / (x1 - x0)))
                break
    return points


def test_crossings_near_the_metastable_point():
    # Both curves follow the line Q + QB = 1 around the middle, and one
    # wanders 2 mV either side of it, so they cross there three times.
    plain = [(0, 1), (0.35, 1), (0.45, 0.55), (0.55, 0.45), (0.65, 0), (1, 0)]
    wavy = plain[:3] + [(0.47, 0.528), (0.5, 0.5), (0.53, 0.472)] + plain[3:]
    for forced_q, forced_qb in ((polyline(wavy), polyline(plain)), (polyline(plain), polyline(wavy))):
        low, high = snm.lobe_squares(forced_q, forced_qb)
        assert low == pytest.approx(0.35, abs=1e-6)
        assert high == pytest.approx(0.35, abs=1e-6)


def test_single_lobe_fails():
    # the Q side never falls below 0.7 V, past the other inverter's threshold
    held_high = [(x, inverter(x, 0.4, 0.6, bottom=0.7)) for x, _ in sweep(0.5, 0.1)]
    with pytest.raises(MeasurementError, match="single lobe"):
        snm.lobe_squares(sweep(0.5, 0.1), held_high)
    with pytest.raises(MeasurementError, match="single lobe"):
        snm.lobe_squares(held_high, sweep(0.5, 0.1))


# ============================================================================
# Curve checks
# ============================================================================

def test_rising_response_fails():
    curve = sweep(0.5, 0.1)
    curve[70] = (curve[70][0], 0.2)
    table = {"v(q)": [x for x, _ in curve], "v(qb)": [y for _, y in curve]}
    with pytest.raises(MeasurementError, match="not monotonic"):
        snm.transfer_curve(table, "v(q)", "v(qb)", 1.0)


def test_short_sweep_fails():
    curve = sweep(0.5, 0.1)[:60]
    table = {"v(q)": [x for x, _ in curve], "v(qb)": [y for _, y in curve]}
    with pytest.raises(MeasurementError, match="covers"):
        snm.transfer_curve(table, "v(q)", "v(qb)", 1.0)


def test_nan_fails():
    curve = sweep(0.5, 0.1)
    table = {"v(q)": [x for x, _ in curve], "v(qb)": [y for _, y in curve]}
    table["v(qb)"][40] = float("nan")
    with pytest.raises(MeasurementError):
        snm.transfer_curve(table, "v(q)", "v(qb)", 1.0)


# ============================================================================
# Files
# ============================================================================

def test_symmetric_files():
    result, low, high = snm.read_butterfly(CASES / "snm_symmetric_force_q.txt",
                                           CASES / "snm_symmetric_force_qb.txt", 1.0)
    assert (result, low, high) == pytest.approx((0.4, 0.4, 0.4), abs=1e-6)


def test_wrong_supply_fails():
    with pytest.raises(MeasurementError, match="covers"):
        snm.read_butterfly(CASES / "snm_symmetric_force_q.txt", CASES / "snm_symmetric_force_qb.txt", 1.8)


@pytest.mark.parametrize("force_q, force_qb", [
    ("snm_symmetric_force_q.txt", "snm_flipped_force_qb.txt"),
    ("snm_truncated_force_q.txt", "snm_symmetric_force_qb.txt"),
    ("snm_garbled.txt", "snm_symmetric_force_qb.txt"),
    ("snm_short_row.txt", "snm_symmetric_force_qb.txt"),
    ("snm_symmetric_force_q.txt", "snm_no_such_file.txt"),
])
def test_bad_files_fail(force_q, force_qb):
    with pytest.raises(MeasurementError):
        snm.read_butterfly(CASES / force_q, CASES / force_qb, 1.0)


def test_sweep_scale():
    table = read_table(CASES / "snm_symmetric_force_q.txt", scale="v-sweep")
    assert table["v(qb)"][:3] == [1.0, 1.0, 1.0]
    assert table["v-sweep"][-1] == 1.0
    with pytest.raises(MeasurementError, match="no time column"):
        read_table(CASES / "snm_symmetric_force_q.txt")


def test_main_prints_millivolts(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "snm_symmetric_force_q.txt", tmp_path / "snm_force_q.txt")
    shutil.copy(CASES / "snm_symmetric_force_qb.txt", tmp_path / "snm_force_qb.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    snm.main()
    assert "read_snm_mv = 400.00" in capsys.readouterr().out.splitlines()


def test_main_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        snm.main()
