export DESIGN_NAME = coife_ctrl
export DESIGN_NICKNAME = coife_ctrl
export PLATFORM = sky130hd

CTRL_FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(CTRL_FLOW_DIR)/../coife_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair and report at both Liberty corners, not at the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 7
