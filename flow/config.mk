# capmon_seq on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# name the design and its sources
export DESIGN_NAME = capmon_seq
export DESIGN_NICKNAME = capmon_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/capmon_seq.sv
export SDC_FILE = $(FLOW_DIR)/capmon_seq.sdc

# The flow unsets SDC_FILE before the tree step, so post_cts.tcl reads the
# constraints by this name.
export CAPMON_SDC = $(SDC_FILE)

# read SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang

# With ABC inside synth, the counters on sky130hd become ripple chains of
# half adders, which set the longest clk path.
export SYNTH_ARGS = -noabc

# size the floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# repair at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The port budgets follow the built tree, so timing repair after the tree runs
# in post_cts.tcl once the constraints have been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# fix the seed and the cores
export OR_SEED = 1
export NUM_CORES = 2
