FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = array_logic
export DESIGN_NICKNAME = array_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pileup.sv \
  $(PROJECT_DIR)/rtl/config_register.sv \
  $(PROJECT_DIR)/rtl/array_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# TIMING CORNERS
# Both views lie outside the specification's slow (ss, 1.7 V, 0 C) and fast (ff, 1.9 V,
# 70 C) corners, because the kit has no Liberty at those points.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The repair aims 50 ps above zero: at 100 ps it ran out of buffers on paths left at 79 ps.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
