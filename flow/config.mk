# ----------------------------------------------------------------------------
# config.mk    ORFS design settings of the trim controller
# ----------------------------------------------------------------------------

# ============================================================================
# Design
# ============================================================================
export DESIGN_NAME     = trim_controller
export DESIGN_NICKNAME = trim_controller
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/trim_controller.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Corners
# ============================================================================
# The macro runs from 1.5 to 1.95 V over 0 to 70 C. The slow library is the
# nearest below 1.5 V and the fast one the coldest at 1.95 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ============================================================================
# Floorplan and repair
# ============================================================================
# The die is fixed, not set by utilisation, so that it spans at least two of
# the power grid's met4 and met5 straps (27 um apart) and has room for the
# 43 pins on its edge.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8

export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Timing is repaired after the port budgets move onto the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export TRIM_FLOW_SDC          = $(DESIGN_DIR)/constraint.sdc
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

# ============================================================================
# Run
# ============================================================================
export NUM_CORES = 1
export OR_SEED   = 1
