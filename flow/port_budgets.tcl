# ============================================================================
# port_budgets.tcl
# Port delays counted from the mean clock arrival
# ============================================================================

# Read after the SDC, once the tree is built. The outside budgets of the SDC
# count from the clock at the registers, so they are moved by the mean of
# its arrival there.
set registers [sta::all_registers -clock_pins]
set sum 0.0
foreach pin $registers {
    set sum [expr {$sum + ([get_property $pin arrival_max_rise] + [get_property $pin arrival_min_rise]) / 2}]
}
set mean_arrival [expr {$sum / [llength $registers]}]

set_input_delay  [expr {$::io_delay + $mean_arrival}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$::io_delay - $mean_arrival}] -clock clk [all_outputs]
puts "clock_arrival $mean_arrival"
