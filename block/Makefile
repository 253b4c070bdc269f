# ---------------------------------------------------------------------------
# Makefile
# Place and route of thx_cfgreg16 with OpenROAD-flow-scripts
# ---------------------------------------------------------------------------
ROOT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
ORFS      = $(MAKE) --no-print-directory -C $(ROOT_DIR) -f $(FLOW_HOME)/Makefile \
            DESIGN_CONFIG=$(ROOT_DIR)/block/config.mk

.PHONY: flow clean check-flow-home

flow: check-flow-home
	$(MAKE) --no-print-directory -C $(ROOT_DIR) layout characterise
	@python3 $(ROOT_DIR)/tools/stage.py "block flow" $(ORFS)

check-flow-home:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || \
	  { echo "block: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts (the one with its Makefile)"; exit 1; }

clean:
	rm -rf $(ROOT_DIR)/build/block
