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

# ===========================================================================
# Floorplan
# ===========================================================================
# The core is 210 sites by 16 rows, room for sixteen update latches at about
# 30% utilisation with tap columns every 63 sites and the end caps. Its
# corner must lie on whole sites and rows from the die origin, because
# initialize_floorplan snaps it there.
export DIE_AREA      = 0.00 0.00 107.52 68.04
export CORE_AREA     = 3.36 3.78 104.16 64.26
export PLACE_DENSITY = 0.40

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
