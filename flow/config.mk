# Sequencer through the stock OpenROAD flow on sky130hd, run by flow/run.py
export SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/slot_core.sv $(SEQ_FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(SEQ_FLOW_DIR)/sequencer.sdc
# SDC_FILE is erased before the hooks of the clock tree stage run, so they read this name.
export SEQ_SDC_FILE  = $(SDC_FILE)

# The stock read_verilog -sv front end: the wake flop has an asynchronous set and clear, which
# slang does not take.

# Both corners of the sign-off set are timed and repaired in every session.
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 140 cells after synthesis: a small core, with room for hold buffers and the tie
# cells' padding.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# Repair to a margin, so that routed parasitics leave the slack positive.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.15

# Timing repair after the tree runs in POST_CTS_TCL with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl

# The tie cell's padding, before each legalisation.
export PRE_DETAIL_PLACE_TCL             = $(SEQ_FLOW_DIR)/pad_ties.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQ_FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL                      = $(SEQ_FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(SEQ_FLOW_DIR)/pad_ties.tcl

# Each corner's worst slack and the unrouted nets, for flow/run.py, once the final report is done.
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/post_final.tcl
