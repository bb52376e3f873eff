# Control logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cdc_ctrl
export DESIGN_NICKNAME = cdc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cdc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cdc_ctrl.sdc

# Slow and fast corners
# DVDD runs at 1.62 to 1.98 V and 0 to 70 C. The kit's nearest views are 1.60 V at 100 C and
# 1.95 V at -40 C, so the slow corner lies outside the range and the fast one 30 mV inside it.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
