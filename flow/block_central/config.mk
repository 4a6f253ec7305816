# ============================================================================
# config.mk : ORFS configuration of the central block
# ============================================================================

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BEDGE_DIR := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME     = block_central
export DESIGN_NICKNAME = block_central
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/block_central.v
export SDC_FILE      = $(BLOCK_DIR)/block_central.sdc

# ABC gets the data period, half the clock's, because every register
# captures on both edges.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# ----------------------------------------------------------------------------
# bedge views
# ----------------------------------------------------------------------------

BEDGE_VIEWS ?= $(BEDGE_DIR)/build/views

export ADDITIONAL_LEFS      = $(BEDGE_VIEWS)/bedge.lef
export ADDITIONAL_GDS       = $(BEDGE_VIEWS)/bedge.gds
export ADDITIONAL_TYP_LIBS  = $(BEDGE_VIEWS)/bedge_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(BEDGE_VIEWS)/bedge_slow_1p08V_125C.lib

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# CI builds no fast Liberty, so setup is repaired at the slow corner and
# hold at the typical one, with a margin for the fast corner missing.
export CORNERS           = slow typ
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(BLOCK_DIR)/make_tracks.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BLOCK_DIR)/post_cts.tcl
export BLOCK_SDC_FILE         = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(BLOCK_DIR)/fastroute.tcl
