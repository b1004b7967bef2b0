# ----------------------------------------------------------------------------
# Makefile    set-up, tests, benches and signoff of gumlock
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt
BLOCKS  := refbuf refdiv2 injgen divider pfd chargepump bias outbuf
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test signoff tables plots sim-ring_band sim-loop ring-band-full injection \
        cost pins blocks clean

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
	signoff sim signoff/gumlock.toml loop --corner $(CORNER)

injection: setup
	$(PYTHON) -m gumlock.bench injection --corner $(CORNER)

# ----------------------------------------------------------------------------
# Longer sweeps, recorded in the README
# ----------------------------------------------------------------------------

ring-band-full: setup
	$(PYTHON) -m gumlock.bench ring_band --corner $(CORNER) --temp -40 --every-band
	$(PYTHON) -m gumlock.bench ring_band --corner $(CORNER) --temp 125 --every-band

cost: setup
	$(PYTHON) -m gumlock.bench.cost --corner $(CORNER)

pins: setup
	for corner in tt ss ff; do $(PYTHON) -m gumlock.bench pins --corner $$corner || exit 1; done

blocks: setup
	for block in $(BLOCKS); do for corner in tt ss ff; do \
	  $(PYTHON) -m gumlock.block $$block --corner $$corner || exit 1; done; done

tables: setup
	$(PYTHON) -m gumlock.tables

plots: setup
	$(PYTHON) -m gumlock.plots tuning
	$(PYTHON) -m gumlock.plots lock

clean:
	rm -rf build runs
