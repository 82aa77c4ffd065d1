export DESIGN_NAME = tsense_ctrl
export PLATFORM = sky130hd

CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(CTRL_FLOW)/../rtl/tsense_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW)/tsense_ctrl.sdc

# the stock cts stage has unset SDC_FILE by the time POST_CTS_TCL runs
export CTRL_SDC = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 65
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75

# timing repair at both corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# the flow repairs without the 5 % derate of the final check, so hold is repaired to 0.1 ns
export HOLD_SLACK_MARGIN = 0.1

# input and output delays count from the built tree, so timing is repaired after the sdc is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW)/post_cts.tcl

# two threads, because the flow runs beside the simulations
export NUM_CORES = 2
