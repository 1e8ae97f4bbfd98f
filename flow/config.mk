# ------------------------------------------------------------------------------
# config.mk   ORFS design configuration of the CIC decimator
# ------------------------------------------------------------------------------

HAZLO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HAZLO_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = hazlo_cic
export DESIGN_NICKNAME = hazlo_cic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(HAZLO_FLOW)/../rtl/hazlo_cic.sv
export SDC_FILE      = $(HAZLO_FLOW)/hazlo_cic.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The stock flow repairs one corner unless both are listed.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HAZLO_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HAZLO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Synthesis and layout
# ------------------------------------------------------------------------------

export SYNTH_ARGS        = -noabc
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.1
