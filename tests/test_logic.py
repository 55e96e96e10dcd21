# ----------------------------------------------------------------------------
# test_logic.py    reset test against controllers missing one reset
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "trim_controller.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "trim_reset_tb.sv"


def unknown_outputs(controller, folder):
    """Compile the reset test with the given controller and return its figure."""
    image = folder / "trim_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image),
                    str(RESET_BENCH), str(controller)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    assert len(found) == 1, run.stdout
    return int(found[0])


def without_reset(folder, line):
    """A copy of the controller whose reset branch lacks one assignment."""
    text = CONTROLLER.read_text()
    branch = text.index("if (!RST_N) begin")
    start = text.index(line, branch)
    copy = folder / "trim_controller.sv"
    copy.write_text(text[:start] + text[start + len(line):])
    return copy


# ============================================================================
# Tests
# ============================================================================

def test_clean_controller(tmp_path):
    assert unknown_outputs(CONTROLLER, tmp_path) == 0


# TM unknown also leaves TRIM unknown wherever CODE (0x3c5a) holds a 1,
# which is eight bits.
@pytest.mark.parametrize("line, expected", [
    ("SERIAL_OUT  <= 1'b0;", 1),
    ("DONE        <= 1'b0;", 1),
    ("TM          <= 1'b0;", 9),
])
def test_missing_reset(tmp_path, line, expected):
    assert unknown_outputs(without_reset(tmp_path, line), tmp_path) == expected
