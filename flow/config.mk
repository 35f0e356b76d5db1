FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/wake_seq.sdc

# the nearest views beyond 1.62 to 1.98 V and -20 to 85 C, but no fast view reaches 1.98 V, so that
# corner stops at 1.95 V
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the flow repairs hold without the 5% derate that flow/slack.tcl applies, so this margin covers it
export HOLD_SLACK_MARGIN = 0.15

# the power straps are 27 um apart, so the core is made large enough to hold one of each
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
