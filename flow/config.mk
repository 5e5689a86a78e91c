# RTC encoder on ORFS

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = rtc_encoder
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/rtc_encoder.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
# Cluster the registers in eights, Liberty's fanout limit. At a buffer distance
# of 100 um the H-tree leaves its inner branches unbuffered and the root drives
# all 16 leaf buffers, so the distance is 50 um, where no tree buffer drives
# more than 5.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Repair after the tree in POST_CTS_TCL, once the SDC has placed the port
# budgets at the mean clock arrival. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ENCODER_SDC_FILE = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Leave out the decaps, whose wide Metal1 shapes would meet routes laid before
# the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
