# ============================================================================
# config.mk    ORFS configuration of cal_fsm on sky130hd
# ============================================================================

FSM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
FSM_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = cal_fsm
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FSM_ROOT)/logic/cal_fsm.sv
export SDC_FILE           = $(FSM_ROOT)/flow/cal_fsm/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FSM_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FSM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The core lies on the unithd grid (0.46 um by 2.72 um) and spans two
# straps of the platform's met4 and met5 grid (27 um pitch).
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.40 62.56
export PLACE_DENSITY = 0.50

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# Repair after CTS runs from post_cts.tcl instead, once the SDC has been
# read again with the tree built. ORFS drops SDC_FILE before that step, so
# the path is passed on as CAL_FSM_SDC.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FSM_ROOT)/flow/cal_fsm/post_cts.tcl
export CAL_FSM_SDC            = $(FSM_ROOT)/flow/cal_fsm/constraint.sdc
