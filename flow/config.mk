# bq_logic on ASAP7
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = bq_logic

# Sources and constraints
export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(ROOT_DIR)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/bq_logic.sdc

# Adders are left to abc, which maps them for speed. Full adder cells made before abc form
# ripple chains, 0.6 ns too slow at the slow corner in the checkers' error counts.
export ADDER_MAP_FILE =

# Synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Port buffers on inputs only, so the word clock's output port keeps its net whole
export BUFFER_PORTS_ARGS = -inputs

# Timing repair after the tree runs in the hook, with the constraints read again once the
# tree is built, because port budgets count from the tree's arrival
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BQ_SDC_FILE = $(SDC_FILE)

# No repair after global routing, so the detailed router can take the access points that global
# routing found instead of searching them again, two minutes on two cores. Timing is repaired
# once after the tree, and the routed timing of each corner judges it.
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5

# Two cores beside the simulations
export NUM_CORES = 2
