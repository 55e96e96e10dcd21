#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py    datasheet curves from bench run folders
# ----------------------------------------------------------------------------
"""Draw the datasheet's butterfly, trim and access plots from run folders.

The folders are the --out folders of signoff sim runs. Each plot is written
only from the figures that its run printed, and a missing or unparsed figure
stops the script.
"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SIZE = (4.2, 3.2)
DPI = 90


class PlotError(Exception):
    pass


# ============================================================================
# Run folders
# ============================================================================

def printed(log, names):
    """Values printed under each name in a run log, in order."""
    values = {name: [] for name in names}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in values:
            values[match.group(1)].append(float(match.group(2)))
    return values


def sweep(path):
    """Forced node and response columns of a wrdata file with vector names."""
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    if len(rows) < 10:
        raise PlotError(f"{path}: {len(rows)} points")
    return [[float(value) for value in row] for row in rows]


# ============================================================================
# Plots
# ============================================================================

def butterfly(folder, out):
    runs = sorted(folder.glob("spec/bitcell/*/snm_force_q.txt"))
    if len(runs) != 1:
        raise PlotError(f"{folder}: expected one bitcell run, found {len(runs)}")
    force_q = sweep(runs[0])
    force_qb = sweep(runs[0].with_name("snm_force_qb.txt"))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([row[1] for row in force_q], [row[2] for row in force_q], label="Q forced")
    axes.plot([row[1] for row in force_qb], [row[2] for row in force_qb], label="QB forced")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterfly, {runs[0].parent.name}, nominal", fontsize=9)
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    save(figure, out / "datasheet_butterfly.png")


def trim_offsets(folder, out):
    logs = sorted(folder.glob("spec/trim/*_sample_*/run.log"))
    if len(logs) != 40:
        raise PlotError(f"{folder}: expected 40 trim samples, found {len(logs)}")
    before, after = [], []
    for log in logs:
        values = printed(log, ["offset_zero_code_mv", "offset_position_mv"])
        if len(values["offset_zero_code_mv"]) != 4 or len(values["offset_position_mv"]) != 16:
            raise PlotError(f"{log}: expected four amplifiers at four column positions")
        before += values["offset_zero_code_mv"]
        after += values["offset_position_mv"]

    figure, axes = plt.subplots(figsize=SIZE)
    bins = [edge - 16.5 for edge in range(0, 34, 1)]
    axes.hist(before, bins=bins, alpha=0.6, label="code zero, 160 amplifiers")
    axes.hist(after, bins=bins, alpha=0.6, label="searched code, 4 positions, 640 reads")
    for limit in (-8, 8):
        axes.axvline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Toggle split on the bitlines (mV)")
    axes.set_ylabel("Count")
    axes.set_title("Offset before and after trim, ss, 1.5 V", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, out / "datasheet_offset.png")


def access(folder, out):
    logs = sorted(folder.glob("spec/model/*/command.log"))
    points = []
    for log in logs:
        supply = re.search(r"vdd_([0-9.]+)$", log.parent.name)
        values = printed(log, ["model_access_ns", "transistor_access_ns"])
        if supply and len(values["model_access_ns"]) == 1 and len(values["transistor_access_ns"]) == 1:
            points.append((float(supply.group(1)), values["model_access_ns"][0],
                           values["transistor_access_ns"][0]))
    if len(points) < 2:
        raise PlotError(f"{folder}: fewer than two supplies with both access times")
    points.sort()

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", label="model")
    axes.plot([p[0] for p in points], [p[2] for p in points], linestyle="none", marker="o",
              fillstyle="none", label="transistors")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Clock edge to Q (ns)")
    axes.set_title("Read access against supply, ss, 0 C", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, out / "datasheet_access.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: written")


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bitcell", type=pathlib.Path, required=True, help="bitcell run, one corner, no samples")
    parser.add_argument("--trim", type=pathlib.Path, required=True, help="trim run, 40 samples")
    parser.add_argument("--model", type=pathlib.Path, required=True, help="model run over supply")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    arguments = parser.parse_args()
    try:
        butterfly(arguments.bitcell, arguments.out)
        trim_offsets(arguments.trim, arguments.out)
        access(arguments.model, arguments.out)
    except (PlotError, OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
