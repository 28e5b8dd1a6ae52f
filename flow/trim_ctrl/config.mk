# Trim controller through the stock flow on sky130hd, timed at the slow and fast corners

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../../rtl/trim_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

export SYNTH_ARGS = -noabc

KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
