FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = phasegen
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/phasegen.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow reads each corner's Liberty from <CORNER>_LIB_FILES, so a third name needs nothing
# more than its list.
export CORNERS = slow fast slow_cold
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib

# FLOORPLAN
# The core is sized so that no met4 strap of the platform's grid (offset 13.57, pitch 27.14)
# lands at its edge. With CORE_UTILIZATION = 30 a strap sat on the right edge, its met3 via
# pads beside the met3 pins, and detailed routing never cleared the 6 spacing violations.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.20
export HOLD_SLACK_MARGIN = 0.10

# Timing is repaired after the tree is built by a script of the design's own, which reads the
# SDC again with ::clock_tree_built set so that the repair sees the propagated clock. The flow
# unsets SDC_FILE before that script runs, so the SDC is passed again as PHASEGEN_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export PHASEGEN_SDC = $(FLOW_DIR)/constraint.sdc
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 next to some cells breaks the npc.2 rule, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

# The machine is shared: two threads at most.
export NUM_CORES = 2
