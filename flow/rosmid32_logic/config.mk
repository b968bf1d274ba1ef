export DESIGN_NAME = rosmid32_logic
export DESIGN_NICKNAME = rosmid32_logic
export PLATFORM = ihp-sg13g2

LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_ROOT := $(abspath $(LOGIC_DIR)/../..)
CTRL_DIR := $(LOGIC_ROOT)/flow/rf_ctrl

export VERILOG_FILES = $(LOGIC_DIR)/rosmid32_logic.sv \
  $(LOGIC_ROOT)/rtl/rf_ctrl32.sv $(LOGIC_ROOT)/rtl/rf_outmux.sv $(LOGIC_ROOT)/rtl/rf_bist.sv
export SYNTH_HDL_FRONTEND = slang

# The flow repairs the self-test mode, whose single clock times every path that the
# mission mode times and the crossings as well. The bench times both modes.
export SDC_FILE = $(LOGIC_DIR)/selftest.sdc
export CTRL_SDC_FILE = $(SDC_FILE)
export LOGIC_PORTS_SDC = $(LOGIC_DIR)/ports.sdc
export CTRL_COMMON_SDC = $(CTRL_DIR)/common.sdc

# timing at the slow and fast corners of the platform
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CTRL_DIR)/make_tracks.tcl

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_DIR)/post_cts.tcl

export FASTROUTE_TCL = $(CTRL_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
