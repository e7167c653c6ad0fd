#!/usr/bin/env bash
# ============================================================================
# run_reset.sh
# Runs the sequencer reset test
# ============================================================================
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -o "$out/jewra_ctrl_reset_tb.vvp" -s jewra_ctrl_reset_tb \
    rtl/jewra_ctrl.sv benches/logic/jewra_ctrl_reset_tb.sv

result=$(vvp -n "$out/jewra_ctrl_reset_tb.vvp")
echo "$result"

grep -Eq '^unknown_outputs = [0-9]+$' <<< "$result" || { echo "run_reset: no unknown count" >&2; exit 1; }
grep -Eq '^enable_violations = [0-9]+$' <<< "$result" || { echo "run_reset: no enable count" >&2; exit 1; }
