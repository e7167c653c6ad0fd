# ============================================================================
# post_cts.tcl
# Timing repair after the clock tree, on tree budgets
# ============================================================================

# The stock repair after the tree is skipped because it counts the port
# budgets from the ideal clock, and chases output paths that the tree's
# latency already pays for. It is run here on the budgets that are signed off.
read_sdc $::env(JEWRA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
source $::env(JEWRA_PORT_BUDGETS)

repair_timing_helper
detailed_placement
check_placement -verbose
