# ---------------------------------------------------------------------------
# config.mk
# ORFS design configuration of the event counter
# ---------------------------------------------------------------------------
DESIGN_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR      := $(abspath $(DESIGN_FOLDER)/../..)

export DESIGN_NAME       = event_counter
export PLATFORM          = thoxgrid
export PLATFORM_DIR      = $(ROOT_DIR)/platform
export THOXGRID_VIEW_DIR = $(ROOT_DIR)/build

export VERILOG_FILES     = $(DESIGN_FOLDER)/event_counter.v
export SDC_FILE          = $(DESIGN_FOLDER)/event_counter.sdc

# The Makefile runs the design twice, plain and with THOXGRID_HARDENED = 1.
export THOXGRID_HARDENED ?= 0
export CORE_UTILIZATION  = 35

export NUM_CORES ?= $(shell nproc)
export OR_SEED    = 1

# Each form keeps its outputs in a folder of its own under build/.
FORM := $(if $(filter 1,$(THOXGRID_HARDENED)),hardened,plain)
override export WORK_HOME   = $(ROOT_DIR)/build/event_counter/$(FORM)
override export RESULTS_DIR = $(WORK_HOME)
override export LOG_DIR     = $(WORK_HOME)/logs
override export REPORTS_DIR = $(WORK_HOME)/reports
override export OBJECTS_DIR = $(WORK_HOME)/objects
