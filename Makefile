PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin

# The sign-off compares the committed LEF, Liberty and Verilog with fresh ones, so the
# stages write theirs under build/ unless BUILD_FLAGS is emptied; make views renews them.
BUILD_FLAGS ?= --keep-committed

CELLS := $(patsubst cells/%.py,%,$(wildcard cells/*.py))
SOURCES := $(wildcard swarf/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
STAMPS := build/stamps
BLOCK_RESULTS := build/block/results/ihp-sg13g2/swarf_block/base

.PHONY: all install build extract char datasheet qa block signoff views test clean

# A stage whose recipe fails leaves no target behind, so a failed gate is never taken as passed.
.DELETE_ON_ERROR:

all: signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@echo "=== install: python venv in $(VENV)"
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	@echo "install: swarf with PDKMaster, the kit's technology, KLayout and pytest"
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# BUILD
# swarf build leaves a GDS whose bytes have not changed as it was, so extraction runs
# again only for a changed layout.
build: $(STAMPS)/build

$(STAMPS)/build: $(VENV)/.installed $(SOURCES) $(wildcard cells/*.py)
	@echo "=== build: every cell in cells/"
	$(BIN)/swarf build all $(BUILD_FLAGS)
	@mkdir -p $(@D) && touch $@

$(GDS) build/cells.gds: $(STAMPS)/build ;

# EXTRACT
extract: $(STAMPS)/extract

$(STAMPS)/extract: $(GDS) $(wildcard cells/*.cdl) signoff/swarf.toml
	@echo "=== extract: signoff extract, Magic's netlist"
	signoff extract signoff/swarf.toml -D wells=
	@echo "extract: swarf wells"
	$(BIN)/swarf wells all
	@mkdir -p $(@D) && touch $@

# CHARACTERISE
char: $(STAMPS)/char

# With --compare it runs the kit cells beside each cell through the same bench, for the
# comparison and the datasheet.
$(STAMPS)/char: $(STAMPS)/extract $(SOURCES) $(wildcard cells/*.py) signoff/swarf.limits.toml
	@echo "=== char: swarf char at typ, slow and slow_cold, with the kit cells beside each cell at typ and slow"
	$(BIN)/swarf char --corner typ,slow,slow_cold --compare $(BUILD_FLAGS)
	@mkdir -p $(@D) && touch $@

# DATASHEETS
# A datasheet names the commit that last changed each of its inputs, so a commit or a checkout,
# each of which HEAD's reflog records, brings the stage back.
HEAD_LOG := $(wildcard $(shell git rev-parse --git-path logs/HEAD 2>/dev/null))

datasheet: $(STAMPS)/datasheet

$(STAMPS)/datasheet: $(STAMPS)/char $(wildcard lib/*.lib) $(wildcard cells/*.cdl) $(wildcard benches/*) \
		signoff/swarf.toml $(HEAD_LOG)
	@echo "=== datasheet: swarf datasheet for every cell"
	$(BIN)/swarf datasheet all $(BUILD_FLAGS)
	@mkdir -p $(@D) && touch $@

# ABUTMENT
# swarf qa abut reads signoff's abutment verdict and runs the kit DRC and SW.TAP.1 on the flipped
# arrays. Those gate here, because signoff voids a bench that reads no netlist. Each gate also takes
# the reports that its command writes as inputs, so that a run by hand that rewrote or removed one
# after the figures brings the gate back.
qa: build/reports/abut_figures.txt build/reports/deck_figures.txt

build/reports/flips.txt build/reports/abut.txt build/reports/drc.txt: ;

build/reports/abut_figures.txt: $(GDS) $(wildcard lef/*.lef) signoff/swarf.toml decks/swarf_double.py $(SOURCES) \
		build/reports/flips.txt build/reports/abut.txt
	@echo "=== qa: swarf qa abut"
	$(BIN)/swarf qa abut > $@
	cat $@
	grep -qx "kit_drc_violations = 0" $@
	grep -qx "abut_failures = 0" $@
	grep -qx "abut_not_run = 0" $@

# DOUBLE-HEIGHT DECK
# The deck gates here for the same reason, on the cells, the flipped arrays and the routed block.
DECK_LAYOUTS := build/cells.gds build/flips/swarf_flips.gds $(BLOCK_RESULTS)/6_final.gds

build/reports/deck_figures.txt: build/cells.gds build/reports/abut_figures.txt $(BLOCK_RESULTS)/6_final.gds \
		decks/swarf_double.py $(SOURCES) build/reports/drc.txt
	@echo "=== deck: swarf drc --deck-only on the cells, the flipped arrays and the routed block"
	$(BIN)/swarf drc --deck-only $(DECK_LAYOUTS) > $@
	cat $@
	grep -qx "deck_violations = 0" $@
	grep -qx "deck_not_run = 0" $@

# BLOCK
# One make runs the whole flow, because with SYNTH_NETLIST_FILES each separate target of
# the flow starts again from synthesis.
block: $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds

$(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds &: $(wildcard block/*) $(GDS) \
		$(wildcard lef/*.lef) lib/swarf_typ_1p20V_25C.lib
	@echo "=== block: block/ placed and routed by OpenROAD-flow-scripts"
	rm -rf build/block
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/config.mk finish

# SIGN-OFF
signoff: char datasheet qa block
	@echo "=== signoff: signoff run"
	signoff run signoff/swarf.toml

# COMMITTED VIEWS
# lef/, lib/, verilog/ and doc/compare/ from a fresh build, for a commit after a change to a cell.
# The datasheets follow once these are committed, with make datasheet BUILD_FLAGS=.
views: extract
	@echo "=== views: lef/, lib/, verilog/ and doc/compare/"
	$(BIN)/swarf build all
	$(BIN)/swarf char --corner typ,slow,slow_cold --compare

test: install
	@echo "=== test: pytest"
	$(BIN)/python -m pytest -q tests

clean:
	rm -rf build
