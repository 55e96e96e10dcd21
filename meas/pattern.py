# ----------------------------------------------------------------------------
# pattern.py    bit errors and access time of the pattern bench
# ----------------------------------------------------------------------------

import sys

from meas.reads import judge_reads
from meas.waveform import main_guard, read_schedule, read_table, run_folder


def main(schedule_path="benches/stimulus/pattern.expect"):
    table = read_table(run_folder() / "pattern.dat")
    errors, worst = judge_reads(table, read_schedule(schedule_path), timing=True)
    print(f"bit_errors = {errors}")
    print(f"access_ns = {worst:.4f}")


if __name__ == "__main__":
    main_guard(lambda: main(*sys.argv[1:]))
