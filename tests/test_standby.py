# ----------------------------------------------------------------------------
# test_standby.py    storage-node check and raw reader
# ----------------------------------------------------------------------------

import pathlib

import pytest

from meas.standby import storage_margin
from meas.waveform import MeasurementError, read_ascii_raw

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.95


def held_array(level_of):
    vectors = {"v(vdd)": [VDD, VDD]}
    for row in range(16):
        for column in range(16):
            q = level_of(row, column)
            vectors[f"v(xdut.xarray.q_{row}_{column})"] = [0.9, q]
            vectors[f"v(xdut.xarray.qb_{row}_{column})"] = [0.9, VDD - q]
    return vectors


def test_settled_checkerboard_has_full_margin():
    vectors = held_array(lambda r, c: VDD * ((r + c) % 2))
    assert storage_margin(vectors) == pytest.approx(1.0)


@pytest.mark.parametrize("cell", [(0, 0), (15, 15)])
def test_one_node_near_half_supply_is_found(cell):
    vectors = held_array(lambda r, c: VDD * ((r + c) % 2))
    vectors[f"v(xdut.xarray.q_{cell[0]}_{cell[1]})"][-1] = VDD / 2 + 0.05 * VDD
    assert storage_margin(vectors) == pytest.approx(0.1)


def test_last_point_is_judged():
    vectors = held_array(lambda r, c: 0.0)
    assert storage_margin(vectors) == pytest.approx(1.0)


def test_missing_nodes_fail():
    vectors = held_array(lambda r, c: 0.0)
    del vectors["v(xdut.xarray.qb_3_4)"]
    with pytest.raises(MeasurementError):
        storage_margin(vectors)


# ngspice ASCII raw file of three vectors and two points, written by the test
RAW_HEADER = """Title: standby test case
Date: not used
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\ti(vmacro)\tcurrent
Values:
 0\t0.000000000000000e+00
"""
RAW_REST = """\t1.950000000000000e+00
\t-1.000000000000000e-06
 1\t1.000000000000000e-07
\t1.950000000000000e+00
\t-2.000000000000000e-06
"""


def test_raw_reader(tmp_path):
    small = tmp_path / "small.raw"
    small.write_text(RAW_HEADER + RAW_REST)
    vectors = read_ascii_raw(small)
    assert vectors["i(vmacro)"] == [-1e-6, -2e-6]
    assert vectors["time"] == [0.0, 1e-7]

    truncated = tmp_path / "truncated.raw"
    truncated.write_text(RAW_HEADER)
    for path in (truncated, tmp_path / "no_such.raw", CASES / "reads_good.dat"):
        with pytest.raises(MeasurementError):
            read_ascii_raw(path)
