# Gain logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = coeva_gain
export PLATFORM = sky130hd

# read the SystemVerilog through slang
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/coeva_gain.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraints.sdc

# repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# pad the tie cell at every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_tie.tcl

# repeatable runs on two cores
export OR_SEED = 7
export NUM_CORES = 2
