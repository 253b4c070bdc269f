# ---------------------------------------------------------------------------
# Makefile
# thoxgrid build, unit tests and sign-off
# ---------------------------------------------------------------------------
CELLS        := thx_inv_1 thx_tap thx_fill_1 thx_fill_2 thx_sdtlat_1 thx_sdtdff_1 thx_dff_1 thx_inv_4 thx_buf_2 thx_nand2_1 thx_nor2_1 thx_mux2_1 thx_tiehi thx_tielo
CHAR_CELLS   := $(CELLS)
BUILD        := build
GENERATOR    := $(BUILD)/generator/thxgen
JOBS         ?= $(shell nproc)

GDS          := $(CELLS:%=$(BUILD)/gds/%.gds)
BUILT_LEF    := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/thoxgrid_sites.lef
EXTRACTED    := $(CELLS:%=$(BUILD)/extracted/%.spice)
CORNER_LIBS  := thoxgrid_tt_3p30V_25C.lib thoxgrid_ss_3p00V_125C.lib
BUILT_LIB    := $(CORNER_LIBS:%=$(BUILD)/lib/%)
BUILT_V      := $(CHAR_CELLS:%=$(BUILD)/verilog/%.v)
PAGES        := $(CELLS:%=$(BUILD)/doc/cells/%.rst)
PICTURES     := $(CELLS:%=$(BUILD)/datasheets/%.png)
LIBRARY_CDL  := $(BUILD)/cdl/thoxgrid.cdl
COMPARISON   := $(BUILD)/doc/comparison.rst
KIT_TYP_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all layout extract characterise pages cdl comparison datasheets block rtl generator views unit signoff test clean

all: layout extract characterise pages cdl comparison

layout: $(GDS) $(BUILT_LEF)
extract: $(EXTRACTED)
characterise: $(BUILT_LIB) $(BUILT_V)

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
	@python3 tools/stage.py "generator $*" $(GENERATOR) --cdl cells/$*.cdl --recipe cells/$*.recipe --gds $(BUILD)/gds/$*.gds --lef $(BUILD)/lef/$*.lef

$(BUILD)/lef/thoxgrid_sites.lef: $(GENERATOR)
	@mkdir -p $(BUILD)/lef
	$(GENERATOR) --sites $@

# ---------------------------------------------------------------------------
# Extraction and characterisation
# ---------------------------------------------------------------------------
$(EXTRACTED) &: $(GDS) $(BUILT_LEF) $(CELLS:%=cells/%.cdl) signoff/thoxgrid.toml
	signoff extract signoff/thoxgrid.toml $(CELLS)

$(BUILT_LIB) $(BUILT_V) &: $(EXTRACTED) $(CHAR_CELLS:%=$(BUILD)/lef/%.lef) $(wildcard char/*.py char/thoxchar/*.py) char/cells.toml char/edge.toml signoff/thoxgrid.limits.toml
	python3 char/characterise.py $(CHAR_CELLS) --jobs $(JOBS)

# ---------------------------------------------------------------------------
# Datasheets and library CDL
# ---------------------------------------------------------------------------
pages: $(PAGES)
cdl: $(LIBRARY_CDL)
datasheets: $(PAGES) $(PICTURES)

# One run writes every page, and only after all of them were read without a
# fault, so a bad view leaves the previous pages in place.
$(PAGES) &: $(BUILT_LIB) $(BUILT_LEF) $(CELLS:%=cells/%.cdl) $(CELLS:%=cells/%.recipe) signoff/thoxgrid.toml tools/datasheets.py tools/library_cdl.py $(wildcard char/thoxchar/*.py)
	python3 tools/datasheets.py --out $(BUILD)/doc/cells --lib-dir $(BUILD)/lib --lef-dir $(BUILD)/lef $(CELLS)

$(BUILD)/datasheets/%.png: $(BUILD)/gds/%.gds tools/layout_picture.py
	python3 tools/layout_picture.py $< $@

# The cell order is that of CELLS, so the Makefile is a source too.
$(LIBRARY_CDL): $(CELLS:%=cells/%.cdl) tools/library_cdl.py Makefile
	python3 tools/library_cdl.py --out $@ $(CELLS)

comparison: $(COMPARISON)

$(COMPARISON): $(BUILD)/lib/thoxgrid_tt_3p30V_25C.lib $(KIT_TYP_LIB) tools/comparison.py char/thoxchar/libread.py char/thoxchar/tables.py
	python3 tools/comparison.py $@ --thoxgrid $(BUILD)/lib/thoxgrid_tt_3p30V_25C.lib --kit $(KIT_TYP_LIB)

# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------
# The flow reads LEF, GDS and Liberty from build/, so it waits for all three.
# It starts from a clean folder, because its KLayout technology file keeps
# the LEF list of the run that wrote it.
block: layout $(BUILT_LIB)
	$(MAKE) --no-print-directory -C block clean
	$(MAKE) --no-print-directory -C block flow

# The event counter is synthesised from RTL twice, plain and hardened.
rtl: layout $(BUILT_LIB)
	$(MAKE) --no-print-directory -C block rtl

# Committed views follow the built ones
views: all
	mkdir -p lef lib verilog doc/cells cdl
	cp $(BUILT_LEF) lef/
	cp $(BUILT_LIB) lib/
	cp $(BUILT_V) verilog/
	cp $(PAGES) doc/cells/
	cp $(LIBRARY_CDL) cdl/
	cp $(COMPARISON) doc/

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
unit: $(GENERATOR)
	cd $(BUILD)/generator && ctest --output-on-failure -j $(JOBS)
	python3 -m unittest discover -s char/tests -t char
	python3 -m unittest discover -s platform/tests -t platform
	python3 -m unittest discover -s block/tests -t block
	python3 -m unittest discover -s benches/tests -t benches
	python3 -m unittest discover -s tools/tests -t tools

signoff: all
	signoff run signoff/thoxgrid.toml

test:
	@python3 tools/stage.py "generator build" $(MAKE) --no-print-directory generator
	@python3 tools/stage.py "generator, all cells" $(MAKE) --no-print-directory layout
	@python3 tools/stage.py "extraction" $(MAKE) --no-print-directory extract
	@python3 tools/stage.py "characterisation" $(MAKE) --no-print-directory characterise
	@python3 tools/stage.py "datasheets and views" $(MAKE) --no-print-directory pages cdl comparison
	@python3 tools/stage.py "block flow" $(MAKE) --no-print-directory block
	@python3 tools/stage.py "RTL design" $(MAKE) --no-print-directory rtl
	@python3 tools/stage.py "unit tests" $(MAKE) --no-print-directory unit
	@python3 tools/stage.py "sign-off" signoff run signoff/thoxgrid.toml
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf $(BUILD)
