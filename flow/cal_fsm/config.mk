export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(ROOT_DIR)/rtl/cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow erases SDC_FILE before the post-tree step, so the path goes under a name of its own
export CAL_FSM_SDC = $(FLOW_DIR)/constraint.sdc

# the kit's slowest and fastest Liberty, both repaired; they lie outside 1.7 to 1.9 V and 0 to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree runs in post_cts.tcl, once the SDC is read again with the clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export OR_SEED = 42

# others share the machine
export NUM_CORES := $(shell n=$$(nproc); [ $$n -gt 2 ] && n=2; echo $$n)
