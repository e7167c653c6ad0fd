# ============================================================================
# jewra_ctrl.sdc
# Sequencer timing at 400 MHz with a 5% derate
# ============================================================================

current_design jewra_ctrl

set clock_period 2.5
set io_delay     0.5

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set inputs [all_inputs -no_clocks]

set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.015 [all_outputs]

# ----------------------------------------------------------------------------
# Reset release
# ----------------------------------------------------------------------------
# The sequencer waits one cycle after reset_n rises, so the reset tree has
# two cycles to settle.
set_multicycle_path 2 -setup -from [get_cells {reset_n*}]
set_multicycle_path 1 -hold  -from [get_cells {reset_n*}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
