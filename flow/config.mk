# Stage search on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = stage_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/stage_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/stage_search.sdc

# The SDC is read again after the clock tree, when the flow has unset SDC_FILE
export STAGE_SEARCH_SDC = $(SDC_FILE)

# Repair at both ends of the kit's corners, as the final timing sees them. The hold
# margin covers the step from the flow's estimated wires to the extracted routing.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Repair after the tree in post_cts.tcl, once the port budgets count from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
