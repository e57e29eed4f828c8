export DESIGN_NAME = stovik_logic
export DESIGN_NICKNAME = stovik_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(STOVIK_ROOT)/rtl/stovik_logic.sv
export SDC_FILE = $(STOVIK_ROOT)/flow/stovik_logic.sdc

# CORNERS
# The stock flow repairs only the corners it is given; slow is the low supply, fast the high one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CELLS
# Magic's full rules flag licon.8a inside every placed clkdlybuf4s15_1, which the flow
# otherwise picks for the port buffers.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# RUN
export OR_SEED = 7
export NUM_CORES ?= 2

# DERATE HOOKS
export PRE_FLOORPLAN_TCL = $(STOVIK_ROOT)/flow/derate.tcl
export PRE_RESIZE_TCL = $(STOVIK_ROOT)/flow/derate.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(STOVIK_ROOT)/flow/derate.tcl
export PRE_CTS_TCL = $(STOVIK_ROOT)/flow/derate.tcl
export PRE_GLOBAL_ROUTE_TCL = $(STOVIK_ROOT)/flow/derate.tcl
export PRE_DETAIL_ROUTE_TCL = $(STOVIK_ROOT)/flow/derate.tcl
export PRE_FINAL_REPORT_TCL = $(STOVIK_ROOT)/flow/derate.tcl
