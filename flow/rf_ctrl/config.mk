export DESIGN_NAME = rf_ctrl
export DESIGN_NICKNAME = rf_ctrl

CTRL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(CTRL_DIR)/../..)

export VERILOG_FILES = $(CTRL_ROOT)/rtl/rf_ctrl.sv
export SDC_FILE = $(CTRL_DIR)/constraint.sdc

include $(CTRL_DIR)/common.mk
