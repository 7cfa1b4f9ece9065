# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for r2r_ctrl on sky130hd
# ---------------------------------------------------------------------------

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
CELL_LIBS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = r2r_ctrl
export DESIGN_NICKNAME    = r2r_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/r2r_ctrl.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/r2r_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# Both libraries lie outside the 1.71 to 1.89 V supply range, on the
# pessimistic side: slow at 1.60 V and 100 C, fast at 1.95 V and -40 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
# The core is made wide enough for one met4 and one met5 strap of the
# platform grid, whose pitch is 27 um.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 10 10 50 50
export PLACE_DENSITY      = 0.4

export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl
