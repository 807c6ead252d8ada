# ----------------------------------------------------------------------
# Makefile
# Set-up, main job and tests of plinth-sheets
# ----------------------------------------------------------------------

PYTHON ?= python3.11
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)

# matplotlib and pip keep nothing in HOME
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

.PHONY: setup sheet test clean

$(BIN)/plinth: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

setup: $(BIN)/plinth

# ---- main job: the default set at typ_1p20V_25C
sheet: setup
	$(BIN)/plinth sheet --jobs $(JOBS)

# ---- tests: unit tests, characterisation, own checks, sign-off
test: setup
	$(BIN)/python -m pytest -q tests
	$(BIN)/plinth sheet --jobs $(JOBS)
	$(BIN)/plinth pincap --jobs $(JOBS)
	$(BIN)/plinth playback --jobs $(JOBS)
	$(BIN)/plinth paths --jobs $(JOBS)
	$(BIN)/plinth compare --set ci
	$(BIN)/plinth average --set ci
	$(BIN)/plinth inversion --set ci --jobs $(JOBS)
	$(BIN)/plinth generate --set ci
	signoff run signoff/sg13g2.toml
	signoff run signoff/sg13g2-grid.toml
	signoff run signoff/sg13g2-generated.toml

clean:
	rm -rf build
