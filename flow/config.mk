# Band search through the stock flow on sky130hd
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = band_search
export DESIGN_NICKNAME = band_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/band_search.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

export DIE_AREA = 0 0 260 260
export CORE_AREA = 10 10 250 250
export PLACE_DENSITY = 0.5
