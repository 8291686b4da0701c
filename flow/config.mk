# cal_fsm through the stock OpenROAD flow on ihp-sg13g2
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/cal_fsm.sv
export SDC_FILE = $(flow_dir)/cal_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The platform supplies SLOW_LIB_FILES and FAST_LIB_FILES. With both corners named, every
# repair step sees the slow Liberty for setup and the fast one for hold.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(flow_dir)/tracks.tcl

# Clock tree
# The Liberty's fanout limit of 8 holds on the clock nets too, so no leaf cluster may be larger.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Filler cells only. The platform's list adds decap cells, which leak about 0.8 nW each at
# typical (sg13g2_decap_8). Filling this block with them added some 0.4 uW, against a filter
# budget of 3.6 uW.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
