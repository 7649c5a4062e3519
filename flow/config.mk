# ==============================================================================
# config.mk  -  ORFS configuration of ts_cal on sky130hd
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = ts_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ts_cal.sv
export SDC_FILE           = $(FLOW_DIR)/ts_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Given here so that the flow does not parse the period out of the SDC
export ABC_CLOCK_PERIOD_IN_PS = 100000000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# ss at 1.6 V is slower at -40 C than at 100 C, and 1.95 V is the fast view
# nearest the 2.0 V supply, so the pair encloses 1.6 to 2.0 V and 0 to 70 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# ------------------------------------------------------------------------------
# Hooks
# ------------------------------------------------------------------------------

# Port budgets count from the built tree, so timing is repaired in the hook
# after the SDC is read again there. The flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export TS_CAL_SDC             = $(FLOW_DIR)/ts_cal.sdc

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/timing.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES         = 2
export EQUIVALENCE_CHECK = 0
