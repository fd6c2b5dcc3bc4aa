# huncasc_ctrl on sky130hd, for the stock OpenROAD flow

HUNCASC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = huncasc_ctrl
export DESIGN_NICKNAME = huncasc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(HUNCASC_FLOW)/../rtl/huncasc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HUNCASC_FLOW)/huncasc_ctrl.sdc

# The flow clears SDC_FILE before its later steps, so the hook finds ours under its own name.
export HUNCASC_SDC = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(HUNCASC_FLOW)/restore_clock.tcl

# corners
# The slow and fast views bracket the logic's 1.71 to 1.89 V and -20 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair aims 0.1 ns past zero, since sign-off times the routed parasitics afresh.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
