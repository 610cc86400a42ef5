# ------------------------------------------------------------------------------
# config.mk                ORFS design settings of the sequencer
# ------------------------------------------------------------------------------

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME        = poicyc_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/poicyc_sequencer.sv
export SDC_FILE           = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ==============================================================================
# Corners
# ==============================================================================
# Repair runs at both corners together. The kit's own Liberty is newer than
# the platform's copy, so both come from the kit.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ==============================================================================
# Floorplan
# ==============================================================================
# The platform's power ring and top-metal stripes need a core of at least
# 100 um with 20 um around it.

export DIE_AREA   = 0 0 140 140
export CORE_AREA  = 20 20 120 120
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/make_tracks.tcl

# ==============================================================================
# Clock tree and repair
# ==============================================================================
# Liberty's fanout limit of 8 binds the tree too. Repair after the tree is
# done by post_cts.tcl, once the SDC has been read again with the tree built.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
export TNS_END_PERCENT        = 100

# ==============================================================================
# Route and fill
# ==============================================================================
# Decap cells break rule M1.b beside routed Metal1, so only fill cells are used.

export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED       = 1
