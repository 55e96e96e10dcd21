#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh    trim controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool: $tool" >&2; exit 1; }
done

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v40.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
work=$run/orfs
results=$work/results/sky130hd/trim_controller/base
logs=$work/logs/sky130hd/trim_controller/base

# ============================================================================
# Flow
# ============================================================================
# make runs from the run folder, so nothing is written under FLOW_HOME.
rm -rf "$work"
mkdir -p "$work"

if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 OR_SEED=1) > "$run/flow.log" 2>&1; then
    echo "flow: ORFS failed, see $run/flow.log" >&2
    tail -n 30 "$run/flow.log" >&2
    exit 1
fi

for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# ============================================================================
# Timing, one Liberty a session
# ============================================================================
for corner in slow fast; do
    lib_var=${corner}_lib
    if ! FLOW_LIBERTY=${!lib_var} FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
            openroad -no_init -threads 1 -exit "$root/flow/report.tcl" \
            > "$run/timing_$corner.log" 2>&1; then
        echo "flow: timing at the $corner corner failed, see $run/timing_$corner.log" >&2
        tail -n 20 "$run/timing_$corner.log" >&2
        exit 1
    fi
done

# ============================================================================
# Figures
# ============================================================================
python3 - "$logs" "$run" <<'PYTHON'
import json
import re
import sys
from pathlib import Path

logs, run = Path(sys.argv[1]), Path(sys.argv[2])


def fail(message):
    sys.exit(f"flow: {message}")


def metric(stage, key):
    path = logs / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError):
        fail(f"no {key} in {path}")
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


def slack(corner, kind):
    text = (run / f"timing_{corner}.log").read_text()
    found = re.findall(rf"^figure {kind}_slack_ns = (-?\d+\.\d+)$", text, re.M)
    if len(found) != 1:
        fail(f"no single {kind} slack in timing_{corner}.log")
    return float(found[0])


violations = (metric("5_2_route", "detailedroute__route__drc_errors")
              + metric("5_2_route", "detailedroute__antenna__violating__nets")
              + metric("5_2_route", "detailedroute__antenna__violating__pins"))
cells = metric("6_report", "finish__design__instance__count__stdcell")
area = metric("6_report", "finish__design__instance__area__stdcell")

print(f"violations = {violations}")
for corner in ("slow", "fast"):
    setup, hold = slack(corner, "setup"), slack(corner, "hold")
    print(f"worst_slack_{corner}_ns = {min(setup, hold):.4f}", flush=True)
    print(f"flow: {corner} setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
print(f"flow: {cells} cells, {area:.1f} um2 of cells", file=sys.stderr)
PYTHON
