DECODER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DECODER_DIR)/../rtl/decoder.sv
export SDC_FILE = $(DECODER_DIR)/decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Hold repair picks the delay cell of best delay for its area. At slow that is
# sg13g2_dlygate4sd3_1 with about 0.64 ns, more than the setup room on q, so
# it is kept out and the shorter ones repair q.
export DONT_USE_CELLS += sg13g2_dlygate4sd3_1

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DECODER_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock buffers too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The SDC is read again once the tree is built, so that the port delays and
# hold repair see propagated latencies. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECODER_DIR)/post_cts.tcl
export DECODER_SDC = $(DECODER_DIR)/decoder.sdc

# routing
export FASTROUTE_TCL = $(DECODER_DIR)/fastroute.tcl

# decap cells are left out because they break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
