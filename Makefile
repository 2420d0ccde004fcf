PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
BUILD_FLAGS ?=

.PHONY: all install build extract qa signoff test clean

all: signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: install
	$(BIN)/swarf build all $(BUILD_FLAGS)

extract: build
	signoff extract signoff/swarf.toml

# The kit DRC on the flipped arrays stands in for a signoff bench, which signoff cannot run.
qa: build
	$(BIN)/swarf qa flips > build/reports/flips_figures.txt
	cat build/reports/flips_figures.txt
	grep -qx "kit_drc_violations = 0" build/reports/flips_figures.txt

signoff: extract qa
	signoff run signoff/swarf.toml

test: install
	$(BIN)/python -m pytest -q tests

clean:
	rm -rf build
