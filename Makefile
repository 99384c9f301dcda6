# wadband build and checks

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim blocks venv pytest signoff test clean

all: sim

# MAIN JOB
sim:
	signoff sim signoff/wadband.toml function --corner tt

# BLOCK BRING-UP AT TT
blocks:
	signoff sim signoff/wadband.toml lna_block --corner tt
	signoff sim signoff/wadband.toml buffer_block --corner tt
	signoff sim signoff/wadband.toml latch_block --corner tt

# PROJECT TESTS
$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest

venv: $(VENV)/bin/pytest

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
