# ----------------------------------------------------------------------------
# Makefile    set-up, tests, benches and signoff of gumlock
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt
BLOCKS  := refbuf refdiv2 injgen divider pfd chargepump bias outbuf bbpump
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test signoff tables plots tuning-data sim-ring_band sim-loop sim-model model logic rtl noise \
        ring-band-full injection cost pins blocks crossings wire_double wire-double-table held clean \
        block-power datasheet flow layout-plot handover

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

# The model bench on the held runs' fits (design review DR-23), which CI's
# benches do not make (design notes, note 4.18), at each corner in its own
# folder. A corner that fails is recorded and the next one runs.
held: setup
	mkdir -p runs/held
	for corner in tt ss ff; do \
	  $(PYTHON) -m gumlock.bench model --corner $$corner --held --out runs/held/$$corner \
	    > runs/held_$$corner.log 2>&1; echo "model bench on the held fits at $$corner: exit $$?"; \
	done

pins: setup
	for corner in tt ss ff; do $(PYTHON) -m gumlock.bench pins --corner $$corner || exit 1; done

blocks: setup
	for block in $(BLOCKS); do for corner in tt ss ff; do \
	  $(PYTHON) -m gumlock.block $$block --corner $$corner || exit 1; done; done

# Each block's shortest bench between the corners, into doc/crossings.csv.
# CROSSINGS_RUNS moves the run folders from runs/crossings.
crossings: setup
	$(PYTHON) -m gumlock.crossings $(BLOCKS) pfd_reset alignment ring_band \
	  $(if $(CROSSINGS_RUNS),--out $(CROSSINGS_RUNS)) --table doc/crossings.csv

# One transistor run across the monitor's hand-over at each corner, one after
# another, then doc/handover.csv. A corner that fails goes into the table
# with its reason, and the next one runs.
HANDOVER := runs/handover

handover: setup
	mkdir -p $(HANDOVER)
	for corner in tt ss ff; do \
	  rm -f $(HANDOVER)/$$corner/handover.json; \
	  GUMLOCK_JOBS=2 $(PYTHON) -m gumlock.bench.handover --corner $$corner --out $(HANDOVER)/$$corner \
	    > $(HANDOVER)/$$corner.log 2>&1; echo "hand-over run at $$corner: exit $$?"; \
	done
	$(PYTHON) -m gumlock.bench.handover --table doc/handover.csv --runs $(HANDOVER)

# ----------------------------------------------------------------------------
# Wire loads doubled, every bench at every corner
# ----------------------------------------------------------------------------

WIRE_DOUBLE := build/wire_double

# One signoff sim call a corner, each bench in its own folder, and the
# corners run side by side, two ngspice runs each. Exit 1 (a row missed or
# a run failed) goes into the table, and any other status stops the target.
wire_double: setup
	rm -rf $(WIRE_DOUBLE)
	mkdir -p $(WIRE_DOUBLE)
	echo "$$(git rev-parse HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')" \
	  > $(WIRE_DOUBLE)/commit.txt
	corners=$$($(PYTHON) -m gumlock.wire_double --corners) || exit 1; \
	for corner in $$corners; do \
	  benches=$$($(PYTHON) -m gumlock.wire_double --benches $$corner) || exit 1; \
	  if [ -z "$$benches" ]; then echo "no bench has a row at $$corner"; continue; fi; \
	  echo "signoff sim at $$corner, wire_scale 2: $$benches"; \
	  ( GUMLOCK_JOBS=2 signoff sim signoff/gumlock.toml $$benches --corner $$corner --at wire_scale=2 -j 1 \
	    --out $(WIRE_DOUBLE)/$$corner > $(WIRE_DOUBLE)/$$corner.log 2>&1; \
	    echo $$? > $(WIRE_DOUBLE)/$$corner.status ) & \
	done; \
	wait; \
	for corner in $$corners; do \
	  [ -f $(WIRE_DOUBLE)/$$corner.status ] || continue; \
	  cat $(WIRE_DOUBLE)/$$corner.log; status=$$(cat $(WIRE_DOUBLE)/$$corner.status); \
	  [ $$status -le 1 ] || { echo "signoff sim at $$corner exited $$status"; exit 1; }; \
	done
	$(MAKE) --no-print-directory wire-double-table

wire-double-table: setup
	$(PYTHON) -m gumlock.wire_double $(if $(BASE_COMMIT),--base-commit $(BASE_COMMIT))

tables: setup
	$(PYTHON) -m gumlock.tables

tuning-data: setup
	$(PYTHON) -m gumlock.plots tuning_data

plots: setup
	$(PYTHON) -m gumlock.plots tuning
	$(PYTHON) -m gumlock.plots lock
	$(PYTHON) -m gumlock.plots phase_noise

# ----------------------------------------------------------------------------
# Block power and datasheet
# ----------------------------------------------------------------------------

BLOCK_POWER := runs/block_power

# Every block bench at tt, ss and ff, one at a time, then doc/block_power.csv.
block-power: setup
	rm -rf $(BLOCK_POWER)
	mkdir -p $(BLOCK_POWER)
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')" \
	  > $(BLOCK_POWER)/commit.txt
	for block in $(BLOCKS); do for corner in tt ss ff; do \
	  $(PYTHON) -m gumlock.block $$block --corner $$corner --out $(BLOCK_POWER)/$${block}_$$corner || exit 1; \
	done; done
	$(PYTHON) -m gumlock.block_power --runs $(BLOCK_POWER)

datasheet: setup
	$(PYTHON) -m gumlock.datasheet

# ----------------------------------------------------------------------------
# Layout of the logic
# ----------------------------------------------------------------------------

FLOW_RUN := build/flow

# The OpenROAD flow and its timing, as the flow bench runs them under signoff
flow: setup
	$(PYTHON) -m gumlock.flow --out $(FLOW_RUN)

layout-plot: setup
	$(PYTHON) -m gumlock.layout_plot --run $(FLOW_RUN) --out doc/layout_logic.png

clean:
	rm -rf build runs
