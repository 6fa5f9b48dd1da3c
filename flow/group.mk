# Group sequencer through the stock OpenROAD flow on sky130hd, run by flow/run.py group
include $(dir $(abspath $(lastword $(MAKEFILE_LIST))))common.mk

export DESIGN_NAME   = group_sequencer
export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/slot_core.sv $(SEQ_FLOW_DIR)/../rtl/group_sequencer.sv
export SDC_FILE      = $(SEQ_FLOW_DIR)/group_sequencer.sdc

# About 280 flops: a denser core than the channel's, to keep the clock tree and the routes to
# the select ports short.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Larger sink clusters than the default cut the select flops' clock latency by about 0.1 ns at the
# slow corner (estimated on the placed group).
export CTS_CLUSTER_SIZE     = 30
export CTS_CLUSTER_DIAMETER = 100
