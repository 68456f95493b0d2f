# Sequencer on sky130_fd_sc_hd through the stock flow

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export SEQUENCER_FLOW_DIR := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(SEQUENCER_FLOW_DIR)../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
