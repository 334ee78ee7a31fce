# ORFS configuration of the sequencer on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = haibdi_seq
export DESIGN_NICKNAME = haibdi_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/haibdi_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000

# corners
# These are the kit's nearest views to the logic corners of the channel (ss at -20 C
# and 1.62 V, ff at 85 C and 1.98 V). It has no ff view above 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# repair
# Timing repair after the tree runs in post_cts.tcl, which reads the constraints again
# so that the port budgets count from the built tree.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# The flow clears SDC_FILE before CTS, so the hook gets the path under its own name.
export SEQUENCER_SDC = $(SDC_FILE)

# route
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64

# tie cells
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# figures
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
