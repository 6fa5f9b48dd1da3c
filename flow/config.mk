# Channel sequencer through the stock OpenROAD flow on sky130hd, run by flow/run.py
include $(dir $(abspath $(lastword $(MAKEFILE_LIST))))common.mk

export DESIGN_NAME   = sequencer
export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/slot_core.sv $(SEQ_FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(SEQ_FLOW_DIR)/sequencer.sdc

# About 380 cells after the flow: a small core, with room for hold buffers and the tie
# cells' padding.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5
