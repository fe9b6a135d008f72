BODIA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gain_decode
export PLATFORM = sky130hd

export VERILOG_FILES = $(BODIA_ROOT)/rtl/gain_decode.sv
export SDC_FILE = $(BODIA_ROOT)/flow/gain_decode.sdc

# timing corners
# the kit has no hd view inside 1.71 to 1.89 V and 0 to 70 C, so both lie outside that range; of the
# -40 C and 100 C views, -40 C gave the later setup and the earlier hold arrivals on this netlist
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# run
export NUM_CORES = 2
export OR_SEED = 7
