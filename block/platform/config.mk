# ---------------------------------------------------------------------------
# config.mk
# ORFS platform of the thoxgrid library
# ---------------------------------------------------------------------------
THOXGRID_ROOT  := $(abspath $(PLATFORM_DIR)/../..)
KIT_PLATFORM   := $(FLOW_HOME)/platforms/ihp-sg13g2

# ===========================================================================
# Technology and library views
# ===========================================================================
export TECH_LEF         = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# OpenROAD reads SC_LEF as one file, so the sites come first and the cells
# follow as additional LEFs.
export SC_LEF           = $(THOXGRID_ROOT)/lef/thoxgrid_sites.lef
export ADDITIONAL_LEFS += $(filter-out $(SC_LEF),$(sort $(wildcard $(THOXGRID_ROOT)/lef/*.lef)))

export CORNERS          = tt ss
export TT_LIB_FILES     = $(THOXGRID_ROOT)/lib/thoxgrid_tt_3p30V_25C.lib
export SS_LIB_FILES     = $(THOXGRID_ROOT)/lib/thoxgrid_ss_3p00V_125C.lib
export LIB_FILES        = $(TT_LIB_FILES)

export GDS_FILES        = $(sort $(wildcard $(THOXGRID_ROOT)/build/gds/*.gds))

# Physical cells
export DONT_USE_CELLS   = thx_tap thx_fill_1 thx_fill_2
export FILL_CELLS       = thx_fill_2 thx_fill_1

# ===========================================================================
# Steps that need cells the library lacks
# ===========================================================================
# The library has no buffer, tie, clock or diode cell yet, so every step that
# would insert one is switched off. REMOVE_ABC_BUFFERS puts remove_buffers in
# place of the floorplan's repair_timing, which stops without a buffer.
# Resizing and CTS have no switch and end early in their hooks.
export SKIP_REPAIR_TIE_FANOUT       = 1
export REMOVE_ABC_BUFFERS           = 1
export DONT_BUFFER_PORTS            = 1
export GPL_TIMING_DRIVEN            = 0
export SKIP_INCREMENTAL_REPAIR      = 1
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export PRE_RESIZE_TCL               = $(PLATFORM_DIR)/skip_resize.tcl
export PRE_CTS_TCL                  = $(PLATFORM_DIR)/skip_cts.tcl

# ===========================================================================
# Floorplan
# ===========================================================================
export PLACE_SITE       = thx_core
export ADDITIONAL_SITES = thx_core_double
export MAKE_TRACKS      = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL      = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL          = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H      = Metal3
export IO_PLACER_V      = Metal2

# ===========================================================================
# Place and route
# ===========================================================================
export POST_DETAIL_PLACE_TCL = $(PLATFORM_DIR)/post_detail_place.tcl
export MIN_ROUTING_LAYER     = Metal2
export MAX_ROUTING_LAYER     = Metal5

# ===========================================================================
# Final GDS
# ===========================================================================
# The .lyt names its layer map by a path relative to itself, which the flow's
# copy under build/block loses, so the map is also given where it lies.
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export GDS_LAYER_MAP     = $(KIT_PLATFORM)/sg13g2.map
