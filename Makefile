# ------------------------------------------------------------------
# Makefile : set-up, main job and tests
# ------------------------------------------------------------------
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
BIN    := $(VENV)/bin
CONFIG ?= configs/default.toml

.PHONY: run test setup

$(BIN)/utcorr: pyproject.toml constraints.txt
	$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), "utcorr needs Python 3.11"'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet pip==26.3.1
	$(BIN)/python -m pip install --quiet -c constraints.txt -e ".[test]"
	touch $@

setup: $(BIN)/utcorr

run: setup
	$(BIN)/utcorr --config $(CONFIG) run
	$(BIN)/utcorr --config $(CONFIG) path --out build/path/report.txt

test: setup
	$(BIN)/python -m pytest -q
