# Settings shared by the channel's and the group's sequencer flows
export SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM = sky130hd

# SDC_FILE is erased before the hooks of the clock tree stage run, so they read this name.
export SEQ_SDC_FILE = $(SDC_FILE)

# The stock read_verilog -sv front end: the wake flop has an asynchronous set and clear, which
# slang does not take.

# Both corners of the sign-off set are timed and repaired in every session.
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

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

# Each corner's worst slack, the unrouted nets and the select and sdo paths, for flow/run.py,
# once the final report is done.
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/post_final.tcl

# Port buffers of a real drive. Left to itself, buffer_ports picks clkdlybuf4s15_1, a delay
# cell that costs up to 0.9 ns on a select at the slow corner.
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_4

# The last met4 stripe of the grid can fall next to the die edge, and its met3 via pads then
# break the spacing to the pins there. A wider margin keeps the pins clear of the grid.
export CORE_MARGIN = 4
