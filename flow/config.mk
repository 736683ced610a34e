# ============================================================================
# config.mk    ORFS configuration of the frequency counter
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME   = freq_counter
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/freq_counter.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The platform's 17.5 um margin leaves about 1 um between the ring's via
# stacks and the die edge, and a Metal3 pin there cost the router 16 extra
# iterations. A 20 um margin gives the pins room.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------
# Liberty limits every pin to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl

# Filler only, without the platform's decap cells
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
