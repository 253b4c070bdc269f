# ---------------------------------------------------------------------------
# config.mk
# ORFS platform of the thoxgrid library
# ---------------------------------------------------------------------------
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2

# ===========================================================================
# Library views
# ===========================================================================
# LEF, Liberty and GDS are read from one build of the library, the lef/,
# lib/ and gds/ folders under THOXGRID_VIEW_DIR. The default is this
# repository's build folder, which `make` writes.
export THOXGRID_VIEW_DIR ?= $(abspath $(PLATFORM_DIR)/../build)

export TECH_LEF         = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# OpenROAD reads SC_LEF as one file, so the sites come first and the cells
# follow as additional LEFs.
THOXGRID_CELL_LEFS      = $(filter-out $(SC_LEF),$(sort $(wildcard $(THOXGRID_VIEW_DIR)/lef/*.lef)))
export SC_LEF           = $(THOXGRID_VIEW_DIR)/lef/thoxgrid_sites.lef
export ADDITIONAL_LEFS += $(THOXGRID_CELL_LEFS)

export CORNERS         ?= tt ss
export TT_LIB_FILES     = $(THOXGRID_VIEW_DIR)/lib/thoxgrid_tt_3p30V_25C.lib
export SS_LIB_FILES     = $(THOXGRID_VIEW_DIR)/lib/thoxgrid_ss_3p00V_125C.lib
export LIB_FILES        = $(TT_LIB_FILES)

export GDS_FILES        = $(sort $(wildcard $(THOXGRID_VIEW_DIR)/gds/*.gds))

# Missing views
THOXGRID_VIEW_FILES   = $(SC_LEF) $(TT_LIB_FILES) $(SS_LIB_FILES)
THOXGRID_VIEW_MISSING = $(filter-out $(wildcard $(THOXGRID_VIEW_FILES)),$(THOXGRID_VIEW_FILES))
ifneq ($(THOXGRID_VIEW_MISSING),)
  $(error thoxgrid platform: no $(THOXGRID_VIEW_MISSING); THOXGRID_VIEW_DIR must name the folder with the library's lef, lib and gds views)
endif
ifeq ($(THOXGRID_CELL_LEFS),)
  $(error thoxgrid platform: no cell LEF in $(THOXGRID_VIEW_DIR)/lef)
endif
ifneq ($(notdir $(THOXGRID_CELL_LEFS:.lef=)),$(notdir $(GDS_FILES:.gds=)))
  $(error thoxgrid platform: the cells of $(THOXGRID_VIEW_DIR)/lef and $(THOXGRID_VIEW_DIR)/gds differ)
endif

# ===========================================================================
# Physical cells
# ===========================================================================
# The tap pitch is counted in thx_core sites, and both the tap columns and
# the fit check of the widest double-height cell read it.
export TAP_CELL_NAME    = thx_tap
export TAP_PITCH_SITES  = 63
export FILL_CELLS       = thx_fill_2 thx_fill_1

# ===========================================================================
# Choices left to the design
# ===========================================================================
# ORFS reads the design's config.mk before this file, so every choice below
# is a default that the design's own setting replaces.
export DONT_USE_CELLS  ?= $(TAP_CELL_NAME) thx_fill_1 thx_fill_2
export PLACE_DENSITY   ?= 0.60
export CTS_BUF_LIST    ?= thx_buf_2

# CTS sizes its leaves by fanout, not by load. A thx_buf_2 may drive
# 0.24 pF and the CLK pin of thx_sdtdff_1 takes 0.030 pF at ss, so leaves of
# eight flip-flops and their wire ran over the limit. The fanout limit holds
# only while the clock tree is built.
export THOXGRID_CTS_FANOUT ?= 6
export PRE_CTS_TCL         ?= $(PLATFORM_DIR)/pre_cts.tcl
export POST_CTS_TCL        ?= $(PLATFORM_DIR)/post_cts.tcl

# Hardened storage: THOXGRID_HARDENED = 1 takes thx_dff_1 out of synthesis
# and resizing, so every flip-flop becomes thx_sdtdff_1.
export THOXGRID_HARDENED ?= 0
ifeq ($(THOXGRID_HARDENED),1)
  export DONT_USE_CELLS += thx_dff_1
endif

# Buffers of a hand-written netlist are kept through placement when the
# design sets THOXGRID_KEEP_BUFFERS = 1. Synthesised designs leave it at 0,
# so that placement may take out what synthesis added.
export THOXGRID_KEEP_BUFFERS ?= 0
export PRE_GLOBAL_PLACE_TCL  ?= $(PLATFORM_DIR)/keep_buffers.tcl

# ===========================================================================
# Synthesis
# ===========================================================================
# ABC_LOAD_IN_FF is in fF, where the Liberty's capacitive_load_unit is pF:
# 13 fF (0.013 pF) is about four thx_inv_1 inputs (0.0033 pF each).
export ABC_DRIVER_CELL        = thx_buf_2
export ABC_LOAD_IN_FF         = 13
export MIN_BUF_CELL_AND_PORTS = thx_buf_2 A X

# Repair keeps 10% below each max_capacitance, because it sees placement
# wiring, and the routed wire of a net at the limit ran 1% over it in the
# hardened gcd.
export CAP_MARGIN ?= 10

# ===========================================================================
# Buffers, ties and clock tree
# ===========================================================================
# thx_buf_2 is the one buffer, so CTS, repair_design and repair_timing all
# insert it. Ports are not buffered, because a block drives its outputs
# with cells of its own netlist and a port buffer would only add a stage.
export TIEHI_CELL_AND_PORT  = thx_tiehi HI
export TIELO_CELL_AND_PORT  = thx_tielo LO
export DONT_BUFFER_PORTS    = 1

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
export PRE_FILLCELL_TCL      = $(PLATFORM_DIR)/pre_fillcell.tcl
export MIN_ROUTING_LAYER     = Metal2
export MAX_ROUTING_LAYER     = Metal5

# Idle OpenMP threads of pin access and detailed routing sleep instead of
# spinning, which takes about a fifth off their processor time.
export OMP_WAIT_POLICY       = PASSIVE

# ===========================================================================
# Final GDS
# ===========================================================================
# The .lyt names its layer map by a path relative to itself, which the flow's
# copy under build/block loses, so the map is also given where it lies.
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export GDS_LAYER_MAP     = $(KIT_PLATFORM)/sg13g2.map
