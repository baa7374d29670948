# absolute paths, so that the flow can be started from any folder
FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ingmir_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ingmir_decoder.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# about a dozen cells and eight signal pins, with room for the rails and the port buffers
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# slow and fast corners, so that repair sees both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES ?= 2

# plain buffers at the ports, where the stock pick is a clock delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
