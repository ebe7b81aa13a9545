export DESIGN_NAME = lift_sequencer
export DESIGN_NICKNAME = lift_sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/lift_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the kit has no Liberty at the specification's corners (ss 1.71 V -20 C, ff 1.89 V
# 85 C), so files outside its ranges are taken
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.5

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
