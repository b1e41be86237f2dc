export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_ROOT := $(patsubst %/,%,$(dir $(LOGIC_FLOW_DIR)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SYNTHESIS
# Without -noabc, Yosys maps the adders on sky130hd to slow ripple chains.
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 7400

# CONSTRAINTS
# SDC_FILE is unset in the later steps, so the hooks read LOGIC_SDC.
export SDC_FILE = $(LOGIC_FLOW_DIR)/pll_ctrl.sdc
export LOGIC_SDC = $(SDC_FILE)
export POST_SYNTH_TCL = $(LOGIC_FLOW_DIR)/clock_root.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 180 180
export CORE_AREA = 10 10 170 170
export PLACE_DENSITY = 0.6

# CLOCK TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/clock_tree.tcl

# ROUTING
export OR_SEED = 1
