# sequencer through the stock ORFS flow on ihp-sg13g2
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the power rings need the stock 17.5 um margin around the core
export DIE_AREA = 0 0 107.52 107.52
export CORE_AREA = 17.76 17.64 89.76 89.88
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the stock tracks miss the cell grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells placed by the filler step break routing here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl
