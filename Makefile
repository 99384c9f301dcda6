# wadband build and checks

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim blocks crossings selftest-mismatch venv pytest signoff test clean

all: sim

# MAIN JOB
sim:
	signoff sim signoff/wadband.toml function --corner tt

# BLOCK BRING-UP AT TT
blocks:
	signoff sim signoff/wadband.toml lna_block --corner tt
	signoff sim signoff/wadband.toml buffer_block --corner tt
	signoff sim signoff/wadband.toml latch_block --corner tt

# CROSSING CORNERS, OUTSIDE CI
crossings:
	$(PYTHON) scripts/sweep.py

# SELF-TEST WITH MISMATCH, OUTSIDE CI
selftest-mismatch:
	$(PYTHON) scripts/sweep.py --config mismatch/selftest.toml --corners tt,ss_cold \
	  --bench function --bench function_single --samples 8 --workers 2 --jobs 3 \
	  --output doc/selftest_mismatch.md --title "Self-test with mismatch" --target selftest-mismatch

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
