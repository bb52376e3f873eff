# Control logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cdc_ctrl
export DESIGN_NICKNAME = cdc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cdc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cdc_ctrl.sdc

# Synthesis
# Giving any operator option drops the flow's Kogge-Stone adders for ripple carry, and -noabc
# skips the generic mapping pass before the Liberty one. At a 20 kHz clock this took synthesis
# from 133 s to 24 s and the logic from 1914 to 1514 cells.
export SYNTH_OPERATIONS_ARGS = -noabc

# Slow and fast corners
# DVDD runs at 1.62 to 1.98 V and 0 to 70 C, and the kit has no slow or fast view inside that
# range. The slow corner is 1.60 V at -40 C, which timed slower here than 1.60 V at 100 C, and the
# fast corner is 1.95 V at -40 C, the highest supply that the kit gives.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# Detailed routing started from 680 violations at 30 % against 790 at 40 %
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Port buffers
# Buffer the ports with buf_1. The flow chose the four-stage delay buffer clkdlybuf4s15_1, and its 40
# copies drew 17 nW at typical.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Build the tree from clkbuf_4 and insert no dummy loads. With its defaults the flow built it from nine
# clkbuf_16 and balanced it with seven bufinv_16 loads, 66 nW at typical and a quarter of the logic's
# power, for a skew that no path at a 50 us period needs.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_4

# Routing
# Skip the repair after global routing, so no cell moves after its pin access, and let detailed
# routing reuse that pin access rather than repeat it. The repair changed nothing here, the routed
# DEF came out identical, and the run took 2 minutes less. The final timing run still reports any
# slew, capacitance or fanout violation.
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
