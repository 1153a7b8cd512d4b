# Self-test logic on sky130hd, stock OpenROAD flow

export DESIGN_NAME = pudvane_selftest
export DESIGN_NICKNAME = pudvane_selftest
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/pudvane_selftest.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
# The kit has no view at 1.62 V, 1.98 V or 105 C, so we take the nearest ones,
# ss at 1.60 V and 100 C for setup and ff at 1.95 V and -40 C for hold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
