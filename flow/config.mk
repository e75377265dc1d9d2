# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the sequencer
# ---------------------------------------------------------------------------

FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_FOLDER)/../rtl/sequencer.sv)
export SDC_FILE           = $(FLOW_FOLDER)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# A 62.5 ns period leaves ABC free to map for area
export ABC_AREA           = 1

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_FOLDER)/tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree and routing
# ---------------------------------------------------------------------------

# The Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export FASTROUTE_TCL      = $(FLOW_FOLDER)/fastroute.tcl
export OR_SEED            = 7

# Decap cells are left out of the fill, which is placed before detailed
# routing and so stays clean.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 1
