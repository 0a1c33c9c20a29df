# Calibration logic through the stock OpenROAD flow

FLOW_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: flow

# Run the flow into build/flow and print its slack and violations
flow:
	cd $(FLOW_ROOT) && tclsh flow/flow.tcl
