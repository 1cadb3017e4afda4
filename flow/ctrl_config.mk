# Pregap controller flow settings

CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pregap_ctrl
export DESIGN_NICKNAME = pregap_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/pregap_ctrl.sv
export SDC_FILE = $(CTRL_ROOT)/flow/pregap_ctrl.sdc

# Read SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang

# Repair at both timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size a small die
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
