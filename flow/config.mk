# Sequencer on sky130hd, for OpenROAD-flow-scripts

ROMVIK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = romvik_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(ROMVIK_FLOW)/../rtl/romvik_seq.sv)
export SDC_FILE      = $(ROMVIK_FLOW)/romvik_seq.sdc

# Yosys's own reader knows only part of SystemVerilog, so the RTL goes through slang
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# ss at 100 C and 1.60 V and ff at -40 C and 1.95 V lie outside the part's
# 1.71 to 1.89 V and -20 to 85 C on both sides
ROMVIK_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ROMVIK_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ROMVIK_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# The tie cell beside some cells breaks npc.2 in the kit's deck, so it gets a
# site of padding on each side before every legalisation
ROMVIK_PADDING := $(ROMVIK_FLOW)/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(ROMVIK_PADDING)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ROMVIK_PADDING)
export PRE_CTS_TCL                      = $(ROMVIK_PADDING)
export PRE_GLOBAL_ROUTE_TCL             = $(ROMVIK_PADDING)

# The stock report gives the worst slack over both corners only
export POST_FINAL_REPORT_TCL = $(ROMVIK_FLOW)/corner_slack.tcl
