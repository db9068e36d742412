# ---------------------------------------------------------------------------
# config.mk  Stock-flow settings for st_controller on sky130hd
# ---------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = st_controller
export DESIGN_NICKNAME    = st_controller
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)../rtl/st_controller.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------

# The sensor runs from 1.60 to 1.98 V over -40 to 125 C. At 1.60 V the
# -40 C slow view is slower than the 100 C one, by temperature inversion.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree runs in post_cts.tcl, which reads the SDC again
# with the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export ST_CONTROLLER_SDC      = $(SDC_FILE)
