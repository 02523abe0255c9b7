# ORFS configuration of the control logic on sky130hd: make --file=$FLOW_HOME/Makefile DESIGN_CONFIG=<this file>

export SSCG_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(SSCG_FLOW_DIR)/../rtl

export DESIGN_NAME = sscg_logic
export DESIGN_NICKNAME = sscg_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(RTL_DIR)/,$(shell cat $(RTL_DIR)/sscg_logic.f))
export SYNTH_HDL_FRONTEND = slang

# No full-adder cells: with them, yosys rebuilt the spread profile's carry tree as a ripple
# that missed ck_div by 5 ns at the slow corner, while ABC maps the adders of the profile
# and the MASH within the period.
export ADDER_MAP_FILE =

export SDC_FILE = $(SSCG_FLOW_DIR)/sscg_logic.sdc

# The flow drops SDC_FILE before clock tree synthesis, so the hooks read it under this name.
export SSCG_SDC = $(SDC_FILE)

# slow and fast corners in one run
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export CORE_ASPECT_RATIO = 1

# Timing repair after the tree runs in our own hook, once the SDC has been read again
# with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SSCG_FLOW_DIR)/post_cts.tcl

# conb_1 padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(SSCG_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SSCG_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(SSCG_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SSCG_FLOW_DIR)/padding.tcl

# slack at each corner, from the routed and extracted design
export POST_FINAL_REPORT_TCL = $(SSCG_FLOW_DIR)/corner_slack.tcl

# signoff gives the bench one core
export NUM_CORES = 1
