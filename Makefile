# bulrush-dq

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := PATH="$(abspath $(VENV))/bin:$$PATH" signoff
CONFIG := signoff/bulrush.toml
CORNER ?= tt

.PHONY: all setup lane bias test check signoff pending channels plots clean

all: lane

# Python environment
$(VENV)/ok: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/ok

# Whole lane at one corner
lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

# Bias alone at one corner
bias: setup
	$(SIGNOFF) sim $(CONFIG) bias --corner $(CORNER)

# Unit tests of the project's own code
test: setup
	$(PYTHON) -m pytest -q tests

# Open items, then the whole sign-off
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: setup
	$(SIGNOFF) run $(CONFIG)

check: test pending signoff

# Generated channel models and their plot
channels: setup
	$(PYTHON) channel/make.py

# Far-end eye at typical, from a hand run of the lane
plots: setup
	$(PYTHON) -m bulrush.lane --corner tt --plot doc/eye_tt.png

clean:
	rm -rf build
