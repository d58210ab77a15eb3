# channel_logic on sg13g2_stdcell through the stock ORFS flow
CONTROLLER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = channel_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(CONTROLLER_ROOT)/rtl/,test_controller.sv reset_sequencer.sv channel_logic.sv)
export SDC_FILE = $(CONTROLLER_ROOT)/flow/constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The sg13g2 Liberty allows a fanout of 8, and the clock tree must keep to it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill, as signoff's notes on closing this kit
# advise.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cells' 0.48 um by 0.42 um grid. On that grid,
# and with 30% of the global routing capacity held back, routing takes 20 s in
# place of 52 s.
export MAKE_TRACKS = $(CONTROLLER_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(CONTROLLER_ROOT)/flow/fastroute.tcl
