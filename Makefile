# signlatchport flow. `make` = generate, check, extract, simulate, check the spec, datasheet.
# `make test` = the test suite. Both build the venv from requirements.txt by themselves.
SHELL := /bin/bash
PY    := .venv/bin/python
J     ?= $(shell nproc)
BUILD := build

.PHONY: all venv toolcheck gen drc lvs pex sim mc datasheet check-spec test clean

all: gen drc lvs pex sim check-spec datasheet

venv: .venv/.stamp
.venv/.stamp: requirements.txt
	python3.11 -m venv .venv || python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

toolcheck: venv
	$(PY) -m signlatchport toolcheck

gen: toolcheck
	$(PY) -m signlatchport gen all -o $(BUILD)/gen

check-spec: venv
	$(PY) -m signlatchport.results

test: toolcheck
	$(PY) -m pytest -q -n0 tests 2>/dev/null || $(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
