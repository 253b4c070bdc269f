# ---------------------------------------------------------------------------
# Makefile
# thoxgrid build, unit tests and sign-off
# ---------------------------------------------------------------------------
CELLS        := thx_inv_1 thx_tap
BUILD        := build
GENERATOR    := $(BUILD)/generator/thxgen
JOBS         ?= $(shell nproc)

GDS          := $(CELLS:%=$(BUILD)/gds/%.gds)
BUILT_LEF    := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/thoxgrid_sites.lef

.PHONY: all generator views unit signoff test clean

all: $(GDS) $(BUILT_LEF)

# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------
generator: $(GENERATOR)

$(GENERATOR): $(wildcard generator/src/*) generator/CMakeLists.txt
	cmake -S generator -B $(BUILD)/generator -DCMAKE_BUILD_TYPE=Release -Wno-dev > /dev/null
	cmake --build $(BUILD)/generator -j $(JOBS)

# ---------------------------------------------------------------------------
# Layout and LEF
# ---------------------------------------------------------------------------
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: cells/%.cdl cells/%.recipe $(GENERATOR)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(GENERATOR) --cdl cells/$*.cdl --recipe cells/$*.recipe --gds $(BUILD)/gds/$*.gds --lef $(BUILD)/lef/$*.lef

$(BUILD)/lef/thoxgrid_sites.lef: $(GENERATOR)
	@mkdir -p $(BUILD)/lef
	$(GENERATOR) --sites $@

# Committed views follow the built ones
views: all
	cp $(BUILT_LEF) lef/

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
unit: $(GENERATOR)
	cd $(BUILD)/generator && ctest --output-on-failure -j $(JOBS)

signoff: all
	signoff run signoff/thoxgrid.toml

test:
	@python3 tools/stage.py "generator build" $(MAKE) --no-print-directory generator
	@python3 tools/stage.py "generator, all cells" $(MAKE) --no-print-directory all
	@python3 tools/stage.py "unit tests" $(MAKE) --no-print-directory unit
	@python3 tools/stage.py "sign-off" signoff run signoff/thoxgrid.toml
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf $(BUILD)
