# ==============================================================================
# config.mk : stock flow settings for the control logic
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = dll_top
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The register block's unpacked structs need Yosys read_slang.
export SYNTH_HDL_FRONTEND = slang

# Area mapping: the 40 ns period leaves ample slack, and fewer, smaller
# cells shorten routing, the flow's longest step.
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.65

# One free site beside each cell eases pin access on Metal2, which took most
# of the detailed router's time with cells abutted.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' grid, 0.48 apart in x and 0.42 in y on Metal1 to
# Metal5. The platform's own miss it, which slows the detailed router.
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# Global routing capacity
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the clock buffers too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Fill and cores
# ------------------------------------------------------------------------------
# Plain fill, without the platform's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# All cores of this machine, counted once, since every step reads this file
# again. CI may have only two, which roughly doubles the wall time of
# placement and routing but not their CPU time.
export NUM_CORES         := $(or $(NUM_CORES),$(shell nproc))
