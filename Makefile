PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
BUILD_FLAGS ?=

.PHONY: all install build extract char qa signoff test clean

all: signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@echo "install: python venv in $(VENV)"
	$(PYTHON) -m venv $(VENV)
	@echo "install: pip"
	$(BIN)/pip install --quiet --upgrade pip
	@echo "install: swarf with PDKMaster, the kit's technology, KLayout and pytest"
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: install
	@echo "build: every cell in cells/"
	$(BIN)/swarf build all $(BUILD_FLAGS)

extract: build
	@echo "extract: signoff extract, Magic's netlist"
	signoff extract signoff/swarf.toml -D wells=
	@echo "extract: swarf wells"
	$(BIN)/swarf wells all

char: extract
	@echo "char: swarf char at typ and slow"
	$(BIN)/swarf char --corner typ,slow $(BUILD_FLAGS)

# The kit DRC on the flipped arrays gates here, because signoff voids a bench that reads no netlist.
qa: build
	@echo "qa: swarf qa flips"
	$(BIN)/swarf qa flips > build/reports/flips_figures.txt
	cat build/reports/flips_figures.txt
	grep -qx "kit_drc_violations = 0" build/reports/flips_figures.txt

signoff: char qa
	@echo "signoff: signoff run"
	signoff run signoff/swarf.toml

test: install
	@echo "test: pytest"
	$(BIN)/python -m pytest -q tests

clean:
	rm -rf build
