#!/usr/bin/env bash
# ============================================================================
# run_logic.sh
# Runs the sequencer testbench against its model
# ============================================================================
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -o "$out/jewra_ctrl_tb.vvp" -s jewra_ctrl_tb \
    rtl/jewra_ctrl.sv benches/logic/jewra_ctrl_model.sv benches/logic/jewra_ctrl_tb.sv

result=$(vvp -n "$out/jewra_ctrl_tb.vvp")
echo "$result"

# A run that ends without its count has not checked anything
grep -Eq '^failures = [0-9]+$' <<< "$result" || { echo "run_logic: no failure count" >&2; exit 1; }
