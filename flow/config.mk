# ============================================================================
# config.mk           ORFS design settings of calib on sky130hd
# ============================================================================

PDK_ROOT     ?= /opt/pdk
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
HD_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = calib
export DESIGN_NICKNAME = calib
export PLATFORM        = sky130hd

# Design
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/calib.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/calib.sdc

# Corners, enclosing 1.62 to 1.98 V and 0 to 70 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Hooks
export PRE_DETAIL_PLACE_TCL             = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(PROJECT_ROOT)/flow/padding.tcl
export POST_FINAL_REPORT_TCL            = $(PROJECT_ROOT)/flow/corner_slack.tcl
