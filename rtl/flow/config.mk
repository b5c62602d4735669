# Control logic on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lc_control
export PLATFORM = sky130hd

# design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/lc_sequencer.sv $(RTL_DIR)/lc_calibration.sv $(RTL_DIR)/lc_control.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at both ends of 1.62 to 1.98 V and -20 to 85 C. The kit's views stop at 1.60 V
# for ss and 1.95 V for ff, so the slow view lies below the range and the fast one 30 mV
# short of its top. Sign-off timing at the fast corner therefore lowers its early cell
# derate below 0.95 by the cells' extra speed at 1.98 V, which scripts/flow.py
# extrapolates from the ff views at 1.76 and 1.95 V (3.4% for the delay cells of hold
# repair, 1.4 to 2.8% for the other cells of the routed block). Of the views at -40 C and
# 100 C, -40 C gave the lower setup slack at ss 1.60 V and the lower hold slack at ff 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_LOW_SUPPLY_LIB = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v76.lib

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 5 5 95 95
export PLACE_DENSITY = 0.6

# margins
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

export NUM_CORES = 2
