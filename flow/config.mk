# rf_bist on sky130hd, read by the stock flow in $(FLOW_HOME)

export PROJECT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = rf_bist
export DESIGN_NICKNAME = rf_bist
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_HOME)/rtl/rf_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_HOME)/flow/rf_bist.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the SDC travels under its own name
export PROJECT_SDC  = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT_HOME)/flow/post_cts.tcl

# the period is a Tcl variable in the SDC, out of reach of the flow's own guess
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair at both corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# extraction for the final timing of each corner alone (run.sh), max RC slow and min RC fast
KIT_RCX = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(KIT_RCX)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(KIT_RCX)/rules.openrcx.sky130A.min.calibre

# Timing is repaired once the tree exists, in POST_CTS_TCL, after the port budgets
# have been moved onto the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# two cores, to leave room for other jobs on the machine
export NUM_CORES = 2
