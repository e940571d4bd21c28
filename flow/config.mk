# PROJECT PATHS
FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME     = swavelo_logic
export DESIGN_NICKNAME = swavelo_logic
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(sort $(wildcard $(FLOW_PROJECT)/rtl/*.sv))
export SDC_FILE        = $(FLOW_PROJECT)/flow/swavelo_logic.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
# Without -noabc the adders on sky130hd become ripple chains.
export SYNTH_ARGS         = -noabc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.40

# CLOCK TREE
# The platform builds every tree from clkbuf_16. These smaller buffers took
# 12% off the power at tt and kept the slack.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# ROUTING
# Detailed routing reuses the pin access of global routing. These arguments
# replace the flow's own, which are restated.
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export PRE_DETAIL_ROUTE_TCL = $(FLOW_PROJECT)/flow/detail_route_pre.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_PROJECT)/flow/corner_slack.tcl

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# RUN
export OR_SEED   = 1
# One thread: less CPU time a stage than two in build/r3b
export NUM_CORES = 1
