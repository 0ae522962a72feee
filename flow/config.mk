export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export SEQUENCER_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(SEQUENCER_FLOW)../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(SEQUENCER_FLOW)tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree runs with the clock propagated (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
