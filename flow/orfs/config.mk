# ============================================================================
# config.mk  Stock flow settings for the wake-up sequencer
# ============================================================================

LAVIS_ORFS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LAVIS_ROOT := $(abspath $(LAVIS_ORFS)/../..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = lavis_sequencer
export DESIGN_NICKNAME    = lavis_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LAVIS_ROOT)/rtl/lavis_sequencer.sv
export SDC_FILE           = $(LAVIS_ORFS)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is no longer set when the hook after the tree runs.
export LAVIS_SDC          = $(LAVIS_ORFS)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and pins
# ----------------------------------------------------------------------------

# The power ring takes 16.5 um outside the core on each side. The
# platform's top-metal stripes stop the grid (PDN-0185) on a core of 55 um
# and fit on 60 um.
export DIE_AREA             = 0 0 100 100
export CORE_AREA            = 20 20 80 80
export PLACE_DENSITY        = 0.60
export MAKE_TRACKS          = $(LAVIS_ORFS)/tracks.tcl
export FASTROUTE_TCL        = $(LAVIS_ORFS)/fastroute.tcl
export PRE_FLOORPLAN_TCL    = $(LAVIS_ORFS)/keep_clock_gate.tcl
export PDN_TCL              = $(LAVIS_ORFS)/pdn.tcl
export PRE_IO_PLACEMENT_TCL = $(LAVIS_ORFS)/pins.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LAVIS_ORFS)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ----------------------------------------------------------------------------
# Route and reports
# ----------------------------------------------------------------------------

# The platform's decap cells are left out of the fill, as signoff's notes
# on this kit advise.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(LAVIS_ORFS)/corner_slack.tcl
export NUM_CORES             = 2
