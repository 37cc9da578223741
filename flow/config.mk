export DESIGN_NAME = adpll_ctrl
export PLATFORM    = sky130hd

export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/adpll_cosim.sv %/adpll_cosim_ivl.sv, \
  $(sort $(wildcard $(PROJECT_DIR)/rtl/adpll_*.sv)))
export SDC_FILE = $(PROJECT_DIR)/flow/adpll_ctrl.sdc

# synthesis
# the generic abc pass of yosys synth ran for over 15 minutes on the 48-bit filter products
# without finishing, so it is skipped and the flow's own abc maps the gates
export SYNTH_ARGS = -noabc

# the platform's full-adder mapping is left out, because its fa chains made the filter path
# about 8 ns longer at the slow corner than the adders that abc builds
export ADDER_MAP_FILE =

# floorplan
export CORE_UTILIZATION = 40
# pins kept clear of the power straps at the die's edge, where 13 met3 spacing violations stayed
export CORE_MARGIN = 4
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# corners
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# timing repair
# setup repair works on the worst endpoint alone while the filter path is several periods
# long; a repair of all 618 failing endpoints ran for over ten minutes without gaining 1 ns
export TNS_END_PERCENT = 0
export SKIP_LAST_GASP = 1
