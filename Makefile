PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
BUILD_FLAGS ?=

.PHONY: all install build extract signoff test clean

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

signoff: extract
	signoff run signoff/swarf.toml

test: install
	$(BIN)/python -m pytest -q tests

clean:
	rm -rf build
