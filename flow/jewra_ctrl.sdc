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
# Asynchronous reset
# ----------------------------------------------------------------------------
set asynchronous [get_ports {rst_n en}]

# rst_n and en clear the synchroniser at any phase of clk, and its two stages
# take up the release, so their paths are bounded to one period instead.
set_max_delay $clock_period -ignore_clock_latency -from $asynchronous

# A release at any phase of clk has no removal or hold time to keep.
set_false_path -hold -from $asynchronous

# ----------------------------------------------------------------------------
# Reset release
# ----------------------------------------------------------------------------
# Every register loads its own reset value in the first cycle after reset_n
# rises, because running is still low, so the reset tree has two cycles.
set_multicycle_path 2 -setup -from [get_cells {reset_n*}]
set_multicycle_path 1 -hold  -from [get_cells {reset_n*}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
