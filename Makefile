# signlatchport flow. `make` = generate, check (DRC/LVS), extract, simulate schematic and
# extracted views, check the spec, write the datasheet. `make test` = the test suite.
# Both build the venv from requirements.txt by themselves.
SHELL := /bin/bash
PY    := .venv/bin/python
J     ?= $(shell nproc)
RUNS  ?= 40
# every ngspice process count in the flow and the tests (sim/ngspice.default_jobs) follows J
export SIM_JOBS := $(J)
BUILD := build
CELLS := strongarm doubletail bootstrap_sh flash3

.PHONY: all run-start venv toolcheck gen layout drc lvs pex sim sim-pex attribution mc analysis handover views va-cal info reference report datasheet check-spec release-check test clean

all: run-start gen layout analysis drc lvs pex sim sim-pex attribution info reference handover report datasheet check-spec

venv: .venv/.stamp
.venv/.stamp: requirements.txt
	python3.11 -m venv .venv || python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# `make` starts a new results run: check-spec fails on any row an earlier run wrote (STALE)
run-start: venv
	$(PY) -m signlatchport.results new-run

toolcheck: venv
	$(PY) -m signlatchport toolcheck

gen: toolcheck
	$(PY) -m signlatchport gen all -o $(BUILD)/gen

layout: gen
	$(PY) -m signlatchport.layout.strongarm
	$(PY) -m signlatchport.layout.flash3
	$(PY) -m signlatchport.cells.bootstrap_sh_layout
	$(PY) -m signlatchport.cells.doubletail_layout

# Hand-over: views equal the generators, LEF read-back, OpenROAD macro + pin access,
# netgen and KLayout LVS, Verilog-A models and xschem benches (build/results/handover.json).
handover: gen
	$(PY) -m signlatchport.handover

# Information rows (no spec line): supply +-10 %, sf/fs, vcm range, input C, clock rate, S/H
# power and acquisition (sim/info.py); the seed-001 design at 1.8 V / 500 MHz (sim/reference.py).
info: gen
	$(PY) -m signlatchport.sim.info -j $(J)
	$(PY) -m signlatchport.sim.info --vcm-sweep -j $(J)

reference: gen
	$(PY) -m signlatchport.sim.reference -j $(J)

# Refresh the committed views (views/<cell>/) deliberately; `make test` fails while they differ.
views: venv
	$(PY) -m signlatchport.views

# Fit the Verilog-A models on the transistor benches: defaults in hdl/*.va, then the views.
va-cal: venv
	$(PY) -m signlatchport.handover.calibrate -j $(J)

report: venv
	$(PY) -m signlatchport.postlayout

analysis: venv
	$(PY) -m signlatchport.analysis

drc: gen
	$(PY) -m signlatchport.checks.run drc $(CELLS) -j $(J)

lvs: gen
	$(PY) -m signlatchport.checks.run lvs $(CELLS) -j $(J)

pex: gen
	$(PY) -m signlatchport.checks.run pex $(CELLS) -j $(J)

sim: gen
	$(PY) -m signlatchport.sim.latch --view schematic --runs $(RUNS) -j $(J)
	$(PY) -m signlatchport.sim.latch --block doubletail --view schematic --runs $(RUNS) -j $(J)
	$(PY) -m signlatchport.sim.sh --view schematic -j $(J)
	$(PY) -m signlatchport.sim.flash --view schematic --runs $(RUNS) -j $(J)

sim-pex: pex
	$(PY) -m signlatchport.sim.latch --view extracted --netlist $(BUILD)/checks/strongarm/pex/strongarm.pex.spice --runs $(RUNS) -j $(J)
	$(PY) -m signlatchport.sim.latch --block doubletail --view extracted --netlist $(BUILD)/checks/doubletail/pex/doubletail.pex.spice --runs $(RUNS) -j $(J)
	$(PY) -m signlatchport.sim.sh --view extracted --full --netlist $(BUILD)/checks/bootstrap_sh/pex/bootstrap_sh.pex.spice -j $(J)
	$(PY) -m signlatchport.sim.flash --view extracted --only tp --netlist $(BUILD)/checks/flash3/pex/flash3.pex.spice -j $(J)

attribution: pex
	$(PY) -m signlatchport.sim.attribution -j $(J)

# Sign-off Monte Carlo: 500 runs (tt and ss) on the schematic, 200 on the extracted latch (tt)
mc: pex
	$(PY) -m signlatchport.sim.latch --view schematic --only offset --runs 500 -j $(J)
	$(PY) -m signlatchport.sim.latch --view extracted --netlist $(BUILD)/checks/strongarm/pex/strongarm.pex.spice --only offset --runs 200 -j $(J)
	$(PY) -m signlatchport.sim.latch --block doubletail --view schematic --only offset --runs 500 -j $(J)
	$(PY) -m signlatchport.sim.flash --view schematic --only mc --runs 200 -j $(J)

check-spec: venv
	$(PY) -m signlatchport.results

# No release is tagged while spec/unmet.toml holds a row: prints the list, exits 1 if not empty.
release-check: venv
	$(PY) -m signlatchport.unmet

datasheet: venv
	$(PY) -m signlatchport.datasheet

test: toolcheck
	$(PY) -m pytest -v --durations=15 tests

clean:
	rm -rf $(BUILD)
