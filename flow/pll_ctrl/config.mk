# pll_ctrl on sky130hd through the stock flow

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/pll_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow, cold and fast corners
# At 1.60 V the slow cells are slower cold than hot, so the flow repairs against both slow views.
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100
