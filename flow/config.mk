export DESIGN_NAME = qtank_cal
export PLATFORM = ihp-sg13g2

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/qtank_cal.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/qtank_cal.sdc

# floorplan
# The platform's power ring needs a core of at least 100 um and 20 um between core and die edge,
# so the core is far larger than the logic.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# clock tree
# Liberty limits every net to a fanout of 8, the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decap cells are left out of the fill because they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
