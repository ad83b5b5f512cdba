# Pole-zero decoder on ihp-sg13g2

export DESIGN_NAME = pz_decoder
export PLATFORM = ihp-sg13g2

# Read the RTL with slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/pz_decoder.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Size the die
# The core is far wider than the cells need, because the platform's grid puts
# its first TopMetal1 strap pair 13.6 um in and 37.8 um apart, and pdngen stops
# with PDN-0185 on a core narrower than about 54 um.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60

# Repair at both corners
# CORNERS makes the flow load the platform's SLOW_LIB_FILES and FAST_LIB_FILES
# together, so setup and hold are repaired at each, not at the typical library.
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Limit the clock tree fanout
# No tree is built, because the design has no clock. The values keep any tree
# within the Liberty fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
