# ======================================================================
# config.mk  ORFS design settings for the conversion logic
# ======================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

export DESIGN_NAME   = sar_logic
export PLATFORM      = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_logic.sv
export SDC_FILE      = $(FLOW_DIR)/sar_logic.sdc

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# The kit has no views at 1.62 and 1.98 V, so the nearest are used. At
# these supplies both extremes of -40 to 105 C are the cold views. The
# hot ones left 0.3 ns more setup and 0.03 ns more hold slack.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/unrouted.tcl
