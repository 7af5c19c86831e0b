export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# DESIGN
export DESIGN_NAME = lg_trim_fsm
export PLATFORM    = sky130hd

# The flow's slang front end reads the FSM with read_slang, the reader of the RTL synthesis check.
# read_slang is built into this Yosys, and the flow calls it without loading a plugin (no -m slang).
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lg_trim_fsm.sv
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is erased before the post-CTS hook runs, so the hook reads the same file under LG_SDC_FILE
export SDC_FILE    = $(PROJECT_ROOT)/flow/lg_trim_fsm.sdc
export LG_SDC_FILE = $(PROJECT_ROOT)/flow/lg_trim_fsm.sdc

# CORNERS
# synthesis maps at the platform's typical library, every later step times at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30

# CLOCK TREE AND REPAIR
# Port delays count from the mean clock arrival, which exists only once the tree is built. The
# stock repair after CTS is skipped and run again by the hook, after the SDC is read anew.
export CTS_CLUSTER_SIZE       = 10  # the SDC's max fanout
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0

# ROUTING
# iteration counts bound the router and the antenna repair, no time limit
export DETAILED_ROUTE_END_ITERATION = 64
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
export OR_SEED                      = 1

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
