FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = hm_seq
export DESIGN_NICKNAME = hm_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../../rtl/hm_seq.sv)
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc

# Both libraries lie beyond the mixer's slow (ss, 1.7 V, -40 C) and fast
# (ff, 1.9 V, 85 C) corners, because 1.6 V is slower than 1.7 V and at
# 1.95 V the cells are faster cold than hot.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The die is larger than the cells need so that one met4 and one met5 strap
# of the stock grid, 27 um apart, fall inside the core.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
