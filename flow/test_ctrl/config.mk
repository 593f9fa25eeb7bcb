# Test controller on sky130hd

export DESIGN_NAME = test_ctrl
export PLATFORM    = sky130hd

# Paths count from this file, because the flow runs make in its own home.
CTRL_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_PROJECT_ROOT := $(abspath $(CTRL_DESIGN_DIR)/../..)

export VERILOG_FILES = $(CTRL_PROJECT_ROOT)/rtl/test_ctrl.sv
export SDC_FILE      = $(CTRL_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow hands the SDC's -period to ABC as picoseconds, and this SDC is in
# nanoseconds, so ABC would map for a 10 ps clock. We give it in ps here.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# Timing corners
ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set)
endif
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow repairs hold without derates, so we ask for 0.1 ns more to cover
# the 5% derates of the final timing.
export HOLD_SLACK_MARGIN = 0.1
