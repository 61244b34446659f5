# SAR controller on sky130hd

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the SDC's path for the repair after the tree, where the flow has unset SDC_FILE
export SAR_CTRL_SDC = $(SDC_FILE)

# Map for area, since the clock is slow
# The flow reads the SDC's period as picoseconds, so ABC gets it here.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 83333

# Timing corners
# The kit's nearest views to the supply range of 1.62 to 1.98 V are 1.60 V and 1.95 V. At 1.60 V the cold view is
# the slower one, and at 1.95 V the faster one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Repair after the tree
# The port delays count from the tree's mean arrival, so timing is repaired once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

export NUM_CORES = 1
