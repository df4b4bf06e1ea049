# luzquad_ctrl on the stock OpenROAD flow

export DESIGN_NAME = luzquad_ctrl
export DESIGN_NICKNAME = luzquad_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LUZQUAD_ROOT)/rtl/luzquad_ctrl.sv
export SDC_FILE = $(LUZQUAD_ROOT)/flow/luzquad_ctrl.sdc
# The flow unsets SDC_FILE before the clock tree step, so the post-tree script reads this one
export LUZQUAD_SDC = $(LUZQUAD_ROOT)/flow/luzquad_ctrl.sdc

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LUZQUAD_ROOT)/flow/post_cts.tcl

# Tracks on the cells' grid
export MAKE_TRACKS = $(LUZQUAD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LUZQUAD_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
