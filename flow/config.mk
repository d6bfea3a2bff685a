# lna_cal in the stock flow on sky130hd
export DESIGN_NAME = lna_cal
export DESIGN_NICKNAME = lna_cal
export PLATFORM = sky130hd

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/lna_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/lna_cal.sdc

# Give ABC the period here, in ps: the flow reads it only from a literal -period in the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# corners
SKY130HD_LIB = $(PDK_ROOT)/$(or $(PDK),sky130A)/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# repair and routing
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100
export NUM_CORES = 2
export OR_SEED = 7

# The kit's clkdlybuf4s15 cells break Magic's licon.8a rule (poly overlap of a poly contact) twice
# in each instance, and lna_cal's layout is signed off in Magic's full rules: hold repair takes
# the other delay cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2
