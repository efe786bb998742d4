# Test-mode counter on sky130hd

FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = osc_counter
export DESIGN_NICKNAME = osc_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/osc_counter.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.5

# Repair at both corners. The counter runs on vddio (1.62 to 1.98 V, 0 to 70 C), so the
# slow view is 1.60 V at 100 C and the fast one 1.95 V at -40 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
export OR_SEED = 1
