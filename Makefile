# wadband build and checks

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim cosim blocks crossings selftest-mismatch layout extracted plot model detector-record selftest-boundary venv pytest signoff test clean

all: sim

# MAIN JOB
# Every target that simulates builds what its benches read first: the extracted core,
# the model, the venv and the sequencer's image, so a fresh clone runs `make sim`.
BUILT := extracted model venv cosim

sim: $(BUILT)
	signoff sim signoff/wadband.toml function --corner tt

# BLOCK BRING-UP AT TT
blocks: $(BUILT)
	signoff sim signoff/wadband.toml lna_block --corner tt
	signoff sim signoff/wadband.toml buffer_block --corner tt
	signoff sim signoff/wadband.toml latch_block --corner tt

# DRAWN CORE
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes and deletes a fixed file name in the temporary
# folder while it builds a via stack, so parallel builds (the planted layout
# faults) each get a folder of their own.
layout:
	rm -f build/gds/core.gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/core.py; status=$$?; rm -rf $$tmp; exit $$status
	test -s build/gds/core.gds

# The macro's benches simulate Magic's extraction of the core with each set of
# identical parallel fingers written as one instance with m (same circuit,
# fewer instances; see scripts/merge_fingers.py). signoff/core.toml judges
# Magic's own netlist.
extracted: layout
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/merge_fingers.py build/extracted/core.spice build/merged/core.spice

plot: layout
	$(PYTHON) layout/plot_core.py

# CROSSING CORNERS, OUTSIDE CI
crossings: $(BUILT)
	$(PYTHON) scripts/sweep.py

# SEQUENCER IMAGE FOR THE FUNCTION BENCHES
# The self-test benches run the sequencer in Icarus through ngspice's d_cosim.
cosim: build/cosim/selftest.vvp

build/cosim/selftest.vvp: rtl/selftest.sv benches/selftest_cosim.v
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/selftest.sv benches/selftest_cosim.v

# BEHAVIOURAL MODEL
model: build/model/wadband.osdi

build/model/wadband.osdi: model/wadband.va
	mkdir -p build/model
	openvaf model/wadband.va -o $@

# RECORDS MADE WITH THE MODEL, OUTSIDE CI
detector-record: $(BUILT)
	$(VENV)/bin/python scripts/model_records.py detector

selftest-boundary: $(BUILT)
	$(VENV)/bin/python scripts/model_records.py boundary

# SELF-TEST WITH MISMATCH, OUTSIDE CI
selftest-mismatch: $(BUILT)
	$(PYTHON) scripts/sweep.py --config mismatch/selftest.toml --corners tt,ss_cold \
	  --bench function --bench function_single --samples 8 --workers 2 --jobs 3 \
	  --output doc/selftest_mismatch.md --title "Self-test with mismatch" --target selftest-mismatch

# PROJECT TESTS
# The package is reinstalled from python/ whenever its source changes, and the venv
# whenever this file changes the packages that it installs.
$(VENV)/installed: Makefile python/pyproject.toml $(wildcard python/wadband/*.py)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest numpy scipy
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps --force-reinstall ./python
	touch $@

venv: $(VENV)/installed

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# signoff gives each planted fault an equal share of its -j for the fault's reruns (cores
# divided by the number of faults, at least one), and a share of one core runs them one
# after another. The self-test's gain fault reruns the function bench at four corners: with
# five faults and -j 8 those four runs took 1197 s back to back in CI. Four times the
# number of faults (eight) lets them run at once. Each ngspice run has one thread, so the
# extra runs of the spec phase share the machine's cores.
SIGNOFF_JOBS ?= 32

signoff:
	@set -e; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config; done

test: $(BUILT) pytest signoff

clean:
	rm -rf build
