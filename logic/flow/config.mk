# Calibration logic through the kit's OpenROAD flow
CALIBRATION_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CALIBRATION_ROOT := $(abspath $(CALIBRATION_FLOW)/../..)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = sky130hd

export VERILOG_FILES = $(CALIBRATION_ROOT)/rtl/calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CALIBRATION_FLOW)/calibration.sdc

# The SDC is read again after the clock tree, when SDC_FILE is no longer set.
export CALIBRATION_SDC = $(SDC_FILE)

# timing corners
# Both views lie outside 0 to 70 C. The cold ones are taken because at 1.60 V
# the cells are slower at -40 C than at 100 C, and at 1.95 V the shortest paths
# are faster there too. The kit has no fast view above 1.95 V. The hold margin
# covers the last 30 mV up to 1.98 V, which costs about 6 ps of hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(CALIBRATION_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CALIBRATION_FLOW)/padding.tcl
export PRE_CTS_TCL = $(CALIBRATION_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CALIBRATION_FLOW)/padding.tcl

# Timing repair after the tree is left to post_cts.tcl, which reads the SDC
# again so that the output budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CALIBRATION_FLOW)/post_cts.tcl
