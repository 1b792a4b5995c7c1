# Loop logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design and sources
export DESIGN_NAME = gc_logic
export DESIGN_NICKNAME = gc_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,$(shell cat $(RTL_DIR)/gc_logic.f))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Leave the adders to ABC, because the kit's half-adder cells ripple
export ADDER_MAP_FILE :=

# SDC_FILE is gone from the environment after placement, so the hook after
# the clock tree reads the constraints under this name.
export GC_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# Corners, with the typical one read for the power estimate
export CORNERS = slow fast typical
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export DETAILED_ROUTE_END_ITERATION = 30

# Figures for the run script
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
