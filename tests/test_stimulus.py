# ----------------------------------------------------------------------------
# test_stimulus.py    coverage of the whole-macro read sequences
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gen_stimulus", ROOT / "scripts" / "gen_stimulus.py")
stimulus = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stimulus)

WORDS = 64


# ============================================================================
# Memory with slips
# ============================================================================

def read_errors(operations, address_map=lambda a: a, data_map=lambda d: d, timed_only=True):
    """Bit errors of a behavioural memory whose address decode or write data is wired wrongly."""
    memory = [0] * WORDS
    errors = 0
    for kind, address, value, timed in operations:
        if kind == "W":
            memory[address_map(address)] = data_map(value)
        elif kind == "R" and (timed or not timed_only):
            errors += bin(memory[address_map(address)] ^ value).count("1")
    return errors


def stuck_low(*bits):
    mask = sum(1 << bit for bit in bits)
    return lambda address: address & ~mask


def swap_bits(first, second):
    def mapped(value):
        a, b = (value >> first) & 1, (value >> second) & 1
        value &= ~((1 << first) | (1 << second))
        return value | (a << second) | (b << first)
    return mapped


SLIPS = {
    "address bits 1, 3, 4, 5 stuck low": dict(address_map=stuck_low(1, 3, 4, 5)),
    "address bit 0 stuck low":           dict(address_map=stuck_low(0)),
    "address bit 5 stuck low":           dict(address_map=stuck_low(5)),
    "data bits 0 and 3 swapped":         dict(data_map=swap_bits(0, 3)),
    "data bits 1 and 2 swapped":         dict(data_map=swap_bits(1, 2)),
}


def checkerboard_only():
    operations = stimulus.checkerboard_sequence()
    return operations[:len(operations) - 2 * len(stimulus.DISTINCT_WORDS)]


# ============================================================================
# Tests
# ============================================================================

def test_good_memory_reads_clean():
    assert read_errors(stimulus.pattern_sequence(), timed_only=False) == 0
    assert read_errors(stimulus.checkerboard_sequence(), timed_only=False) == 0


@pytest.mark.parametrize("slip", SLIPS)
def test_checkerboard_catches_slip(slip):
    assert read_errors(stimulus.checkerboard_sequence(), **SLIPS[slip]) > 0


@pytest.mark.parametrize("slip", ["address bits 1, 3, 4, 5 stuck low", "data bits 0 and 3 swapped"])
def test_plain_checkerboard_misses_slip(slip):
    # the case that the distinct words were added for
    assert read_errors(checkerboard_only(), **SLIPS[slip]) == 0


def test_distinct_words_are_read_after_written():
    operations = stimulus.checkerboard_sequence()
    tail = operations[-2 * len(stimulus.DISTINCT_WORDS):]
    written = [(a, v) for kind, a, v, _ in tail if kind == "W"]
    read = [(a, v) for kind, a, v, timed in tail if kind == "R" and timed]
    assert written == read == stimulus.DISTINCT_WORDS
    assert len({v for _, v in stimulus.DISTINCT_WORDS}) == len(stimulus.DISTINCT_WORDS)


def test_every_timed_pattern_read_toggles_every_bit():
    previous = None
    timed = 0
    for kind, _, value, is_timed in stimulus.pattern_sequence():
        if kind != "R":
            continue
        if previous is not None and is_timed:
            assert value ^ previous == 0xF
            timed += 1
        previous = value
    assert timed == 32


def test_pattern_uses_each_position_four_times():
    visits = stimulus.pattern_order()
    assert sorted(r for r, _ in visits) == list(range(16))
    assert [sum(1 for _, p in visits if p == k) for k in range(4)] == [4, 4, 4, 4]


def test_trim_mode_sequence_covers_rows_and_positions():
    operations = stimulus.trim_mode_sequence()
    accesses = [address for kind, address, _, _ in operations if kind == "T"]
    assert sorted({address % 4 for address in accesses}) == [0, 1, 2, 3]
    assert len({address // 4 for address in accesses}) == len(accesses)
    words = [value for kind, _, value, _ in operations if kind == "W"]
    for bit in range(4):
        assert {(value >> bit) & 1 for value in words} == {0, 1}


def test_trim_mode_reads_back_every_word_after_the_accesses():
    operations = stimulus.trim_mode_sequence()
    last_access = max(k for k, (kind, *_) in enumerate(operations) if kind == "T")
    written = {(address, value) for kind, address, value, _ in operations if kind == "W"}
    read = {(address, value) for kind, address, value, timed in operations[last_access:]
            if kind == "R" and timed}
    assert read == written
    assert read_errors(operations, timed_only=False) == 0


# ============================================================================
# Generated files
# ============================================================================

@pytest.mark.parametrize("script, folder", [("gen_stimulus.py", "benches/stimulus"),
                                            ("gen_netlist.py", "netlist")])
def test_committed_output_is_current(tmp_path, script, folder):
    subprocess.run([sys.executable, str(ROOT / "scripts" / script), "--out", str(tmp_path)], check=True)
    made = sorted(p.name for p in tmp_path.iterdir())
    assert made
    for name in made:
        assert (tmp_path / name).read_text() == (ROOT / folder / name).read_text(), name
