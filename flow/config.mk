export DESIGN_NAME = telrix_trim
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/telrix_trim.sv)
export SDC_FILE = $(FLOW_DIR)/telrix_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
# give abc the oscillator's period, since the flow would take the first period in the sdc
export ABC_CLOCK_PERIOD_IN_PS = 40000
export ABC_AREA = 1

# timing corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.6
