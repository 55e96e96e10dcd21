#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh    trim logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

command -v iverilog >/dev/null || { echo "logic: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "logic: vvp not found" >&2; exit 1; }

# The model comes first, so the controller inherits its timescale.
iverilog -g2012 -Wall -Wno-timescale -o "$out/trim_logic.vvp" \
    "$root/rtl/gamsram_model.sv" "$root/rtl/trim_controller.sv" "$root/tests/logic/trim_logic_tb.sv"
iverilog -g2012 -Wall -Wno-timescale -o "$out/trim_reset.vvp" \
    "$root/tests/logic/trim_reset_tb.sv" "$root/rtl/trim_controller.sv"

vvp -n "$out/trim_logic.vvp" > "$out/trim_logic.log"
vvp -n "$out/trim_reset.vvp" > "$out/trim_reset.log"

# ============================================================================
# Figures
# ============================================================================
# Only the two figure lines are printed. The logs keep the failed checks.

status=0
for pair in "trim_logic.log:failures" "trim_reset.log:unknown_outputs"; do
    log=${pair%%:*}
    figure=${pair#*:}
    line=$(grep -E "^$figure = [0-9]+$" "$out/$log" || true)
    if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
        echo "logic: $log has no single '$figure' line" >&2
        status=1
        continue
    fi
    grep -v -E "^$figure = |\\\$finish called" "$out/$log" >&2 || true
    echo "$line"
done
exit $status
