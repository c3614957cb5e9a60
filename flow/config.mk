# lpw_control through the stock ORFS flow on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = lpw_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/lpw_control.sv) $(FLOW_DIR)/lpw_clock_gate.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree on clk alone, of the smallest buffer. Every flop sits behind a clock
# gate with at most eight loads (Liberty's fanout limit), and those gated nets stay
# unbuffered, because a tree there costs more each clock than the flops it feeds.
export CTS_ARGS = -clk_nets clk -sink_clustering_enable -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -dont_use_dummy_load -repair_clock_nets
export HOLD_SLACK_MARGIN = 0.1

# The ports meet neighbouring logic on the same die, so they get no buffers of their own.
export DONT_BUFFER_PORTS = 1

# routing grid on the cells' own pitch
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# slack of each corner, read while the final parasitics are loaded
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
