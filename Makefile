# Visal build, sign-off and tests

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/modulator.toml
JOBS ?= $(shell nproc)

.PHONY: all venv lut sizes cells netlist signoff check-geometry pending test review-cases clean

all: signoff check-geometry pending

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/installed

# Draw every cell that a sign-off configuration lists, one process a cell
cells: venv
	$(PY) -m visal signoff/primitives.toml --jobs $(JOBS)
	$(PY) -m visal signoff/rings.toml --jobs $(JOBS)

# gm/ID tables of the four MOS devices at tt and at the headroom corners, one ngspice thread a run
LUT := build/lut/done

lut: $(LUT)

$(LUT): $(VENV)/installed visal/gmid/sweep.py
	$(PY) -m visal.gmid.sweep --jobs $(JOBS)
	touch $@

# Size every block from its targets, then print the buffer's quiescent current with and without the class-AB
# fault. A stack that lacks headroom makes the sizing exit non-zero; every block is sized and the quiescent
# table is printed all the same.
BLOCKS := buffer copyamp vtoi

sizes: $(LUT)
	status=0; \
	for block in $(BLOCKS); do $(PY) -m visal.sizing design/$$block/targets.toml || status=1; done; \
	$(MAKE) --no-print-directory netlist && $(PY) -m visal.quiescent build/spice/buffer.spice --jobs $(JOBS) || exit 1; \
	exit $$status

# Netlist each schematic with the sizes of its sizes files, for simulation and as the LVS reference
netlist: venv
	$(PY) -m visal.schematic design/buffer/buffer.sch design/buffer/sizes.toml build/spice/buffer.spice
	$(PY) -m visal.schematic design/copyamp/copyamp.sch design/copyamp/sizes.toml build/spice/copyamp.spice
	$(PY) -m visal.schematic design/vtoi/vtoi.sch design/vtoi/sizes.toml build/spice/vtoi.spice \
		--cell buffer=design/buffer/sizes.toml --cell copyamp=design/copyamp/sizes.toml

# Sign off every configuration; a run that ends in FAIL or ERROR exits non-zero.
# The empty guard rings get DRC and extraction only, because signoff's LVS refuses a cell with no device.
signoff: cells netlist
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	signoff run signoff/rings.toml --only drc,pex

# Centroid offsets, dummies and closed tap rings of every primitive and guard ring
check-geometry: cells
	$(PY) -m visal.check.geometry --config signoff/primitives.toml --config signoff/rings.toml --jobs $(JOBS)

# An empty list is printed as such; a missing one stops the run
pending:
	@test -f signoff/pending
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "(no open rows)"

test: signoff check-geometry pending $(LUT)
	$(PY) -m pytest tests

# Single-device runs of the review cases, outside sign-off
review-cases:
	$(PYTHON) scripts/review_cases.py benches/review

clean:
	rm -rf build
