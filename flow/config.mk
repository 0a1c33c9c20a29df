# Calibration logic on sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pulse_calibration
export PLATFORM = sky130hd

# Yosys reads the SystemVerilog with its own read_verilog -sv, so read_slang is not used.
export VERILOG_FILES = $(FLOW_PROJECT_DIR)/rtl/pulse_calibration.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/pulse_calibration.sdc
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl

# Repair and time at both library corners
# The slow corner is the kit's 1.60 V at -40 C, below the converter's least VIN of 1.62 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
export NUM_CORES ?= 2
