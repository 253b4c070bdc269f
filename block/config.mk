# ---------------------------------------------------------------------------
# config.mk
# ORFS design configuration of thx_cfgreg16
# ---------------------------------------------------------------------------
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR  := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME        = thx_cfgreg16
export PLATFORM           = thoxgrid
export PLATFORM_DIR       = $(ROOT_DIR)/platform
export THOXGRID_VIEW_DIR  = $(ROOT_DIR)/build

# ===========================================================================
# Netlist and constraints
# ===========================================================================
# The netlist is structural. ORFS takes it as the synthesis result, so it
# reaches the floorplan exactly as written.
export VERILOG_FILES       = $(BLOCK_DIR)/thx_cfgreg16.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE            = $(BLOCK_DIR)/thx_cfgreg16.sdc

# Its buffers are part of the design, so placement must keep them.
export THOXGRID_KEEP_BUFFERS = 1

# ===========================================================================
# Floorplan
# ===========================================================================
# The core is 254 sites by 15 rows. Tap columns every 63 sites leave four
# gaps of 61 sites in every row, and a flip-flop (59 sites) takes a whole
# gap of its row pair, so the 7 row pairs give the 16 flip-flops, the 16
# latches (two to a gap) and the single-height cells 28 gaps, and the top
# row takes single-height cells only. The cells and taps fill 87% of the
# core. Its corner must lie on whole sites and rows from the die
# origin, because initialize_floorplan snaps it there.
export DIE_AREA      = 0.00 0.00 128.64 64.26
export CORE_AREA     = 3.36 3.78 125.28 60.48
export PLACE_DENSITY = 0.90

# ===========================================================================
# Run
# ===========================================================================
export NUM_CORES ?= $(shell nproc)
export OR_SEED    = 1

# The flow sets these folders after reading this file, so they are
# overridden to keep every output under build/block.
override export WORK_HOME   = $(ROOT_DIR)/build/block
override export RESULTS_DIR = $(WORK_HOME)
override export LOG_DIR     = $(WORK_HOME)/logs
override export REPORTS_DIR = $(WORK_HOME)/reports
override export OBJECTS_DIR = $(WORK_HOME)/objects
