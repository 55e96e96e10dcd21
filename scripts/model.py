#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------
"""Run the model bench: block runs, the model at their figures, one transistor read."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def required(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


# ============================================================================
# ngspice
# ============================================================================

def run_deck(name, out, header, netlist):
    """Start one deck with the sign-off header and netlist after its title line."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines(keepends=True)
    deck = out / f"{name}.sp"
    deck.write_text(lines[0] + f".include {header}\n.include {netlist}\n" + "".join(lines[1:]))
    log = open(out / f"{name}.log", "w")
    env = dict(os.environ, ROOT=str(ROOT))
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=out, env=env,
                            stdout=log, stderr=subprocess.STDOUT), log


def figures(name, out, process, log, expected):
    """Wait for a deck and return its printed figures, each a list of values."""
    code = process.wait()
    log.close()
    text = (out / f"{name}.log").read_text()
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in expected:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if code != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {code}: {'; '.join(errors[:3])}")
    for figure, count in expected.items():
        values = found.get(figure, [])
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{name}: expected {count} value(s) of {figure}, found {values}")
    return found


def simulate(name, out, header, netlist, expected):
    process, log = run_deck(name, out, header, netlist)
    return figures(name, out, process, log, expected)


# ============================================================================
# Model in Icarus
# ============================================================================

def model_access(out, parameters):
    binary = out / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)]
    for name, value in parameters.items():
        command += ["-P", f"model_tb.{name}={value:.6g}"]
    command += [str(ROOT / "rtl" / "gamsram_model.sv"), str(DECKS / "model_tb.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (out / "model_tb.log").write_text(ran.stdout + ran.stderr)
    values = [float(m.group(1)) for m in re.finditer(r"^model_access_ns = (\S+)$", ran.stdout, re.M)]
    if ran.returncode != 0 or len(values) != 1:
        raise BenchError(f"model: no single access time: {ran.stdout.strip()}")
    return values[0]


# ============================================================================
# Bench
# ============================================================================

def main():
    header = required("SIGNOFF_HEADER")
    netlist = required("SIGNOFF_NETLIST")
    vdd = float(required("SIGNOFF_VDD"))
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)

    # The transistor read is the longest run, so it starts first and the
    # block runs go one at a time beside it, two simulators at most.
    read, read_log = run_deck("read", out, header, netlist)

    column = simulate("column", out, header, netlist, {"cell_ua": 1, "bitline_ff": 1})
    path = simulate("path", out, header, netlist, {"decode_ns": 1, "wl_to_sae_ns": 1})
    cell_ua = column["cell_ua"][0]
    bitline_ff = column["bitline_ff"][0]
    decode_ns = path["decode_ns"][0]
    wl_to_sae_ns = path["wl_to_sae_ns"][0]

    # split at SAE as the model computes it, limited to the supply
    split_mv = min(1000.0 * cell_ua * wl_to_sae_ns / bitline_ff, 1000.0 * vdd)
    (out / "split.spice").write_text(f".param split={split_mv / 1000.0:.6g}\n")
    sense = simulate("sense", out, header, netlist, {"sense_ns": 4, "output_ns": 4})

    # Amplifier k sees split / 2^k. The time constant is the least-squares
    # slope of the delay against ln(split / input).
    delays = sense["sense_ns"]
    steps = [k * math.log(2.0) for k in range(4)]
    mean_step = sum(steps) / 4
    mean_delay = sum(delays) / 4
    tau_ns = (sum((s - mean_step) * (d - mean_delay) for s, d in zip(steps, delays))
              / sum((s - mean_step) ** 2 for s in steps))
    sense_ns = delays[0]
    output_ns = sum(sense["output_ns"]) / 4

    parameters = {
        "DECODE_NS": decode_ns,
        "WL_TO_SAE_NS": wl_to_sae_ns,
        "SENSE_NS": sense_ns,
        "SENSE_SPLIT_MV": split_mv,
        "SENSE_TAU_NS": tau_ns,
        "OUTPUT_NS": output_ns,
        "CELL_UA": cell_ua,
        "BITLINE_FF": bitline_ff,
        "VDD_V": vdd,
    }
    model_ns = model_access(out, parameters)
    transistor_ns = figures("read", out, read, read_log, {"transistor_access_ns": 1})["transistor_access_ns"][0]
    error_pct = abs(model_ns - transistor_ns) / transistor_ns * 100.0

    print(f"decode_ns = {decode_ns:.4f}")
    print(f"wl_to_sae_ns = {wl_to_sae_ns:.4f}")
    print(f"cell_ua = {cell_ua:.2f}")
    print(f"bitline_ff = {bitline_ff:.2f}")
    print(f"split_mv = {split_mv:.1f}")
    print(f"sense_ns = {sense_ns:.4f}")
    print(f"sense_tau_ns = {tau_ns:.4f}")
    print(f"output_ns = {output_ns:.4f}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"access_error_pct = {error_pct:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
