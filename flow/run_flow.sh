#!/usr/bin/env bash
# ============================================================================
# run_flow.sh
# Stock OpenROAD flow on the sequencer, with slack and violations
# ============================================================================
set -euo pipefail

root=$(pwd)
out="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

results="$out/results/sky130hd/jewra_ctrl/base"
logs="$out/logs/sky130hd/jewra_ctrl/base"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out" NUM_CORES="${FLOW_CORES:-2}" > "$out/flow.out" 2>&1); then
    tail -40 "$out/flow.out" >&2
    echo "run_flow: the flow stopped" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Slack at each corner, with the flow's extracted parasitics
# ----------------------------------------------------------------------------
# Each corner is timed in a session of its own, as sign-off does.
time_corner() {
    local corner=$1 library=$2
    cat > "$out/slack_$corner.tcl" <<TCL
read_liberty $library
read_db $results/6_final.odb
read_sdc $root/flow/jewra_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
source $root/flow/port_budgets.tcl

puts "corner $corner"
puts "timing_checks [expr {[check_setup -verbose] ? "clean" : "failed"}]"
puts "setup_slack [sta::worst_slack_cmd max]"
puts "hold_slack [sta::worst_slack_cmd min]"
TCL
    openroad -exit -no_init -no_splash "$out/slack_$corner.tcl" > "$out/slack_$corner.out" 2>&1
}

library_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
time_corner slow "$library_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib"
time_corner fast "$library_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
python3 "$root/flow/flow_reports.py" "$logs/5_2_route.log" "$out/slack_slow.out" "$out/slack_fast.out"
