export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang

# the flow unsets SDC_FILE before CTS, so the post-CTS repair finds the SDC here
export CTRL_SDC_FILE = $(SDC_FILE)
export CTRL_COMMON_SDC = $(CTRL_DIR)/common.sdc

# timing at the slow and fast corners of the platform
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CTRL_DIR)/make_tracks.tcl

# fanout of 8 in the Liberty binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the SDC is read again once the tree is built, and timing is repaired after that
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_DIR)/post_cts.tcl

export FASTROUTE_TCL = $(CTRL_DIR)/fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
