FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../../rtl/decimator.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report both libraries, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# the core's corner lies on the 0.48 um by 0.42 um pin grid of the cells, so
# that the tracks of make_tracks.tcl meet the pins
export DIE_AREA = 0 0 240 240
export CORE_AREA = 19.2 18.9 220.8 220.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break rule M1.b of the kit's deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the Liberty fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export OR_SEED = 1
