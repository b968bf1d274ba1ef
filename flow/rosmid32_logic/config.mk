export DESIGN_NAME = rosmid32_logic
export DESIGN_NICKNAME = rosmid32_logic

LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_ROOT := $(abspath $(LOGIC_DIR)/../..)
CTRL_DIR := $(LOGIC_ROOT)/flow/rf_ctrl

export VERILOG_FILES = $(LOGIC_DIR)/rosmid32_logic.sv \
  $(LOGIC_ROOT)/rtl/rf_ctrl32.sv $(LOGIC_ROOT)/rtl/rf_pulse.sv $(LOGIC_ROOT)/rtl/rf_outmux.sv \
  $(LOGIC_ROOT)/rtl/rf_bist.sv

# The flow repairs the self-test mode, whose single clock times every path that the
# mission mode times and the crossings as well. The bench times both modes.
export SDC_FILE = $(LOGIC_DIR)/selftest.sdc
export LOGIC_PORTS_SDC = $(LOGIC_DIR)/ports.sdc

include $(CTRL_DIR)/common.mk
