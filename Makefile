# ----------------------------------------------------------------------------
# Makefile    set-up, tests, benches and signoff of gumlock
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test signoff tables plots sim-ring_band sim-loop loop-full injection clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/ready

# ----------------------------------------------------------------------------
# Tests and signoff
# ----------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest tests -q

signoff: setup
	signoff run signoff/gumlock.toml

# ----------------------------------------------------------------------------
# Design runs, one bench at one corner
# ----------------------------------------------------------------------------

sim-ring_band: setup
	signoff sim signoff/gumlock.toml ring_band --corner $(CORNER)

sim-loop: setup
	GUMLOCK_LOOP=two_runs signoff sim signoff/gumlock.toml loop --corner $(CORNER)

loop-full: setup
	GUMLOCK_LOOP=full $(PYTHON) -m gumlock.bench loop --corner $(CORNER)

injection: setup
	$(PYTHON) -m gumlock.bench injection --corner $(CORNER)

tables: setup
	$(PYTHON) -m gumlock.tables

plots: setup
	$(PYTHON) -m gumlock.plots

clean:
	rm -rf build runs
