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
# Routing violations
# ----------------------------------------------------------------------------
count() {
    grep -h "$1" "$logs/5_2_route.log" | tail -1 | sed -E "s/.*$1[^0-9]*([0-9]+).*/\1/"
}

violations=$(count 'Number of violations')
antenna_nets=$(count 'ANT-0002\] Found')
antenna_pins=$(count 'ANT-0001\] Found')
[ -n "$violations" ] && [ -n "$antenna_nets" ] && [ -n "$antenna_pins" ] \
    || { echo "run_flow: no violation counts in the route log" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Slack at each corner, with the flow's extracted parasitics
# ----------------------------------------------------------------------------
# Each corner is timed in a session of its own, as sign-off does.
worst() {
    local corner=$1 library=$2
    cat > "$out/slack_$corner.tcl" <<TCL
read_liberty $library
read_db $results/6_final.odb
read_sdc $root/flow/jewra_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Port budgets count from the mean clock arrival at the registers
set sum 0.0
set registers [sta::all_registers -clock_pins]
foreach pin \$registers {
    set sum [expr {\$sum + ([get_property \$pin arrival_max_rise] + [get_property \$pin arrival_min_rise]) / 2}]
}
set mean [expr {\$sum / [llength \$registers]}]
set_input_delay  [expr {\$io_delay + \$mean}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {\$io_delay - \$mean}] -clock clk [all_outputs]

puts "clock_arrival \$mean"
puts "setup [sta::worst_slack_cmd max]"
puts "hold [sta::worst_slack_cmd min]"
TCL
    openroad -exit -no_init -no_splash "$out/slack_$corner.tcl" > "$out/slack_$corner.out" 2>&1
}

library_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
worst slow "$library_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib"
worst fast "$library_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib"

setup=$(awk '/^setup / {print $2}' "$out/slack_slow.out" "$out/slack_fast.out" | sort -g | head -1)
hold=$(awk '/^hold / {print $2}' "$out/slack_slow.out" "$out/slack_fast.out" | sort -g | head -1)
[ -n "$setup" ] && [ -n "$hold" ] || { echo "run_flow: no slack from OpenSTA" >&2; exit 1; }

echo "route_violations = $((violations + antenna_nets + antenna_pins))"
awk -v s="$setup" -v h="$hold" 'BEGIN { printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\n", s * 1e9, h * 1e9 }'
