FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = march_bist
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/march_bist.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# both corners are loaded in every stage, so repair sees the slow and the fast libraries together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 7

# the platform list holds decap cells, which break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
