# ---------------------------------------------------------------------------
# Makefile
# Place and route of thx_cfgreg16 with OpenROAD-flow-scripts
# ---------------------------------------------------------------------------
ROOT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
ORFS      = $(MAKE) --no-print-directory -C $(ROOT_DIR) -f $(FLOW_HOME)/Makefile \
            DESIGN_CONFIG=$(ROOT_DIR)/block/config.mk

.PHONY: flow clean check-flow-home

flow: check-flow-home
	$(MAKE) --no-print-directory -C $(ROOT_DIR) layout
	$(ORFS)

check-flow-home:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }

clean:
	rm -rf $(ROOT_DIR)/build/block
