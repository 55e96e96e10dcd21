# ----------------------------------------------------------------------------
# checkerboard.py    bit errors of the checkerboard bench
# ----------------------------------------------------------------------------

import sys

from meas.reads import judge_reads
from meas.waveform import main_guard, read_schedule, read_table, run_folder


def main(schedule_path="benches/stimulus/checkerboard.expect"):
    table = read_table(run_folder() / "checkerboard.dat")
    errors, _ = judge_reads(table, read_schedule(schedule_path), timing=False)
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    main_guard(lambda: main(*sys.argv[1:]))
