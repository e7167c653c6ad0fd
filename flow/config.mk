# ============================================================================
# config.mk
# Stock OpenROAD flow settings for the sequencer
# ============================================================================

export PROJECT_DIR     := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = jewra_ctrl
export DESIGN_NICKNAME = jewra_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/jewra_ctrl.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/jewra_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# Repair after the tree runs on port budgets that follow the tree. The SDC
# path goes under a name of its own, because SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export JEWRA_SDC              = $(PROJECT_DIR)/flow/jewra_ctrl.sdc
export JEWRA_PORT_BUDGETS     = $(PROJECT_DIR)/flow/port_budgets.tcl

# Pins on the right edge met the last power stripe's vias on met3 and left
# ten spacing violations after routing, so that edge is kept free of pins.
export PLACE_PINS_ARGS   = -exclude right:*
