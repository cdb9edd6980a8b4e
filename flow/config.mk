# newt_seq through the stock ORFS flow on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM        = sky130hd
export DESIGN_NAME     = newt_seq
export DESIGN_NICKNAME = newt_seq

export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,newt_seq.sv newt_cal.sv newt_terms.sv newt_correct.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/newt_seq.sdc

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# tie cells at every legalisation
export PRE_DETAIL_PLACE_TCL              = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL                       = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(FLOW_DIR)/tie_padding.tcl
