# Curlew control flow configuration

# Find the project
export CURLEW_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export CURLEW_ROOT := $(abspath $(CURLEW_FLOW)/..)
CURLEW_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Name the design
export DESIGN_NAME = curlew_ctrl
export DESIGN_NICKNAME = curlew_ctrl
export PLATFORM = ihp-sg13g2

# Read the RTL and constraints
export VERILOG_FILES = $(CURLEW_ROOT)/rtl/curlew_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CURLEW_FLOW)/curlew_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 7000

# Time both corners with the kit's Liberty
# The kit's views are newer than the platform's copies; synthesis reads the typical one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CURLEW_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CURLEW_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(CURLEW_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Size the floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair with margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT = 100

# Build the clock trees under Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
export MAKE_TRACKS = $(CURLEW_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CURLEW_FLOW)/fastroute.tcl

# Fill without decaps
# Decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fix the seed and the threads
export OR_SEED = 7
export NUM_CORES ?= 2
