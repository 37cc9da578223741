export DESIGN_NAME = adpll_ctrl
export PLATFORM    = sky130hd

export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/adpll_cosim.sv %/adpll_cosim_ivl.sv, \
  $(sort $(wildcard $(PROJECT_DIR)/rtl/adpll_*.sv)))
export SDC_FILE = $(PROJECT_DIR)/flow/adpll_ctrl.sdc

# skip the generic abc pass of yosys synth, which ran for over 15 minutes on the multipliers
# without finishing; the flow's own abc maps the gates afterwards
export SYNTH_ARGS = -noabc

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# timing at the slow and fast corners
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# the filter's path from the tdc word to the code is far longer than a period at the slow
# corner, so setup repair works on the worst endpoint alone; a full repair of the hundreds of
# failing endpoints ran for over ten minutes at clock tree synthesis without gaining a nanosecond
export TNS_END_PERCENT = 0
export SKIP_LAST_GASP = 1
