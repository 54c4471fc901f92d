# ==========================================================================
# config.mk: OpenROAD flow settings for the digital side
# ==========================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# --------------------------------------------------------------- design
export DESIGN_NAME        = lulpipe_logic
export DESIGN_NICKNAME    = lulpipe_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/correction.sv \
                            $(PROJECT_ROOT)/rtl/calibration.sv \
                            $(PROJECT_ROOT)/rtl/lulpipe_logic.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -------------------------------------------------------------- corners
# The kit has no 125 C library. Its slow one at 100 C, 1.60 V and its fast
# one at -40 C, 1.95 V bracket the 1.71 V to 1.89 V supply.
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------ floorplan
export CORE_UTILIZATION   = 60
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.75

# --------------------------------------------------------------- timing
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
