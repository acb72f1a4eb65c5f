# OpenROAD-flow-scripts configuration of druhm_cal_search on sky130hd

ifeq ($(DRUHM_ROOT),)
  DRUHM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
export DRUHM_ROOT

export DESIGN_NAME     = druhm_cal_search
export DESIGN_NICKNAME = druhm_cal_search
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(DRUHM_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DRUHM_ROOT)/flow/constraint.sdc

# corners
SKY130HD_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60

# The final timing adds a 5% derate that the flow does not see, so hold is
# repaired with a margin.
export HOLD_SLACK_MARGIN = 0.15
