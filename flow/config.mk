# ---------------------------------------------------------------------------
# config.mk  ORFS settings for dc_seq on ihp-sg13g2
# ---------------------------------------------------------------------------
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# design
export DESIGN_NAME        = dc_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/dc_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# run
export NUM_CORES = 2
export OR_SEED   = 7

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.4

# timing repair
export PRE_CTS_TCL          = $(FLOW_DIR)/repair.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/repair.tcl

# floorplan
# The power ring sits 4.5 um outside the core and is 16.5 um wide, so the core
# keeps 20 um to the die edge and at least 100 um across. Its corners lie on
# the 0.48 um site and 3.78 um row grid.
export DIE_AREA    = 0 0 142 146
export CORE_AREA   = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill
# Decaps go in with the fillers after routing. The router's check of the
# final database and the kit's KLayout deck both pass with them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8
