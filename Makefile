# ----------------------------------------------------------------------------
# Makefile    set-up, tests, benches and signoff of gumlock
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt
BLOCKS  := refbuf refdiv2 injgen divider pfd chargepump bias outbuf
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test signoff tables plots tuning-data sim-ring_band sim-loop sim-model model logic rtl noise \
        ring-band-full injection cost pins blocks clean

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

sim-model: setup
	signoff sim signoff/gumlock.toml model --corner $(CORNER)

model: setup
	$(PYTHON) -m gumlock.bench model --corner $(CORNER)

logic: setup
	$(PYTHON) -m gumlock.logic_bench

noise: setup
	$(PYTHON) -m gumlock.bench.noise --corner $(CORNER)

# ----------------------------------------------------------------------------
# Logic checks, as the tests run them
# ----------------------------------------------------------------------------

RTL := $(sort $(wildcard rtl/*.sv))

rtl:
	verilator --lint-only -Wall --top-module gumlock_logic $(RTL)
	yosys -q -p "read_slang $(RTL) --top gumlock_logic; hierarchy -check -top gumlock_logic; synth -top gumlock_logic; check -assert"
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/reset_test.vvp tb/reset_test.sv $(RTL)
	vvp -n build/rtl/reset_test.vvp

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

tuning-data: setup
	$(PYTHON) -m gumlock.plots tuning_data

plots: setup
	$(PYTHON) -m gumlock.plots tuning
	$(PYTHON) -m gumlock.plots lock
	$(PYTHON) -m gumlock.plots phase_noise

clean:
	rm -rf build runs
