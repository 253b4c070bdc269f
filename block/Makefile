# ---------------------------------------------------------------------------
# Makefile
# Place and route of the blocks with OpenROAD-flow-scripts
# ---------------------------------------------------------------------------
ROOT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
ORFS      = $(MAKE) --no-print-directory -C $(ROOT_DIR) -f $(FLOW_HOME)/Makefile \
            DESIGN_CONFIG=$(ROOT_DIR)/block/config.mk

COUNTER   = $(MAKE) --no-print-directory -j 1 -C $(ROOT_DIR) -f $(FLOW_HOME)/Makefile \
            DESIGN_CONFIG=$(ROOT_DIR)/block/event_counter/config.mk
JOBS     ?= $(shell nproc)
HALF_JOBS = $(shell echo $$(( ($(JOBS) + 1) / 2 )))

.PHONY: flow rtl rtl-plain rtl-hardened clean check-flow-home

flow: check-flow-home
	$(MAKE) --no-print-directory -C $(ROOT_DIR) layout characterise
	@python3 $(ROOT_DIR)/tools/stage.py "block flow" $(ORFS)

# ===========================================================================
# Event counter from RTL, plain and hardened
# ===========================================================================
# Both forms run at once, each on half of the cores. The flow's own make
# must run serially, because some of its steps make files that no rule
# names.
rtl: check-flow-home
	$(MAKE) --no-print-directory -C $(ROOT_DIR) layout characterise
	rm -rf $(ROOT_DIR)/build/event_counter
	$(MAKE) --no-print-directory -j 2 rtl-plain rtl-hardened

rtl-plain rtl-hardened: rtl-%:
	@python3 $(ROOT_DIR)/tools/stage.py "event_counter $*" $(COUNTER) NUM_CORES=$(HALF_JOBS) \
	  THOXGRID_HARDENED=$(if $(filter hardened,$*),1,0) > $(ROOT_DIR)/build/event_counter.$*.log 2>&1 || \
	  { tail -40 $(ROOT_DIR)/build/event_counter.$*.log; exit 1; }
	@tail -1 $(ROOT_DIR)/build/event_counter.$*.log

check-flow-home:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || \
	  { echo "block: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts (the one with its Makefile)"; exit 1; }

clean:
	rm -rf $(ROOT_DIR)/build/block
