# dactap_ctrl through the stock OpenROAD flow on the asap7 platform
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk   (the flow bench, benches/flow_bench.py,
#   runs it and then the timing of flow/time_routed.tcl)

export PLATFORM    = asap7
export DESIGN_NAME = dactap_ctrl

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/dactap_ctrl.sv
# read_slang reads the SystemVerilog; the source has no include folders
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Synthesis on the slow library, so that logic is mapped against its own worst case
export CORNER = WC

# Repair at both library corners at once: setup against the slow one, hold against the fast one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Hold repaired to 20 ps past zero at the fast library, so that the 5% derate of the sign-off
# timing (a few ps on these short paths) cannot take a flop-to-flop hold below zero
export HOLD_SLACK_MARGIN  = 20
# Setup repaired to 50 ps past zero: 3% of the 1667 ps period, more than 5% of a register-to-register
# path at the slow library
export SETUP_SLACK_MARGIN = 50

# About 550 cells after synthesis: a small square core at moderate use leaves the router room
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
