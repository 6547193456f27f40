# ----------------------------------------------------------------------------
# config.mk  Band search through the stock flow on ihp-sg13g2
# ----------------------------------------------------------------------------
SEARCH_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(SEARCH_FLOW_DIR)/../..)

# ============================================================================
# Design
# ============================================================================
export DESIGN_NAME        = band_search
export DESIGN_NICKNAME    = band_search
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/band_search.sv
export SDC_FILE           = $(SEARCH_FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both clocks have several times the logic depth in hand, so map for area
export ABC_AREA = 1

# ============================================================================
# Liberty corners
# ============================================================================
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ============================================================================
# Floorplan
# ============================================================================
# the stock power ring wants a core of 100 um or more inside a 17.5 um margin
export DIE_AREA    = 0 0 145 145
export CORE_AREA   = 20 20 125 125
export MAKE_TRACKS = $(SEARCH_FLOW_DIR)make_tracks.tcl

# ============================================================================
# Place, clock tree and route
# ============================================================================
export PLACE_DENSITY     = 0.75
export HOLD_SLACK_MARGIN = 0.15

# Liberty allows a fanout of 8 on the clock tree too. The H-tree puts no
# buffer on branches shorter than the buffer distance, so in a core of 100 um
# the root drove all 16 leaf buffers. A short branch-point distance buffers
# every level.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size 8 -distance_between_buffers 50 \
                  -branching_point_buffers_distance 10

export FASTROUTE_TCL = $(SEARCH_FLOW_DIR)fastroute.tcl

# decap cells as post-route fill break M1.b in the kit's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
