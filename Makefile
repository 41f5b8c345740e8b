# BAOCEL: `make` writes the sizing report, builds the netlists and layouts of what exists, checks their
# geometry and signs them off;
# `make test` builds the layouts, runs the tests (some read the built GDS), then checks and signs off
# as `make` does (what CI runs).
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
PY := .venv/bin/python
STEP := tools/step
CONFIGS := signoff/primitives.toml signoff/filter.toml

.PHONY: all setup size netlists layout lef models geometry signoff test pytest clean datasheet datasheet-now release

all: setup size netlists layout lef models geometry signoff

# The project's Python is 3.11, called by name: a PATH's first `python3` may be another version (hdl21
# 7.0.0 needs a Python below 3.13). `make PYTHON=/path/to/python3.11 ...` names another 3.11.
PYTHON ?= python3.11
PYTHON_WANTED := 3.11

# .venv from PYTHON and the pinned requirements, remade when requirements.txt differs from the copy it
# was made from (by content, not by time: a copied tree has new times) or when its interpreter is not
# PYTHON's version; the tools that the build calls must answer.
setup:
	@command -v $(PYTHON) >/dev/null || { echo "setup: $(PYTHON) is not on PATH; BAOCEL needs Python $(PYTHON_WANTED) (make PYTHON=/path/to/python$(PYTHON_WANTED))"; exit 1; }
	@v=$$($(PYTHON) -c 'import sys; print("%d.%d" % sys.version_info[:2])') && [ "$$v" = "$(PYTHON_WANTED)" ] || \
	  { echo "setup: $(PYTHON) is Python $$v; BAOCEL needs Python $(PYTHON_WANTED) (make PYTHON=/path/to/python$(PYTHON_WANTED))"; exit 1; }
	@want=$$($(PYTHON) -c 'import sys; print(sys.version)'); \
	have=$$(test -x $(PY) && $(PY) -c 'import sys; print(sys.version)'); \
	if ! cmp -s requirements.txt .venv/requirements.txt || [ "$$want" != "$$have" ]; then \
	  rm -rf .venv && $(PYTHON) -m venv .venv && \
	  $(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt && \
	  cp requirements.txt .venv/requirements.txt || exit 1; \
	fi
	@for t in magic netgen ngspice klayout xschem openvaf signoff; do \
	  command -v $$t >/dev/null || { echo "setup: '$$t' is not on PATH; BAOCEL needs it (see README.md)"; exit 1; }; \
	done
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc" || \
	  { echo "setup: the sky130A kit is not under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# Sizing report (committed): docs/sizing.md from baocel/sizing/ (structures, Table I, the paper's errata,
# the 455 kHz design and its MIM unit counts, the AC proof in ngspice).
size: setup
	$(PY) -m baocel size

# Schematic views (committed): netlists/CELL.spice from baocel/library.py. CELLS names some cells only
# (a fault's build remakes the one it touches).
CELLS ?=
netlists: setup
	$(PY) -m baocel netlist $(CELLS)

# Layout: build/tcl/CELL.tcl, then Magic writes build/gds/CELL.gds.
layout: setup
	$(PY) -m baocel layout $(CELLS)

# LEF (committed): lef/lf4_filter.lef, written by Magic from the built GDS with metal5 kept out
# (tools/lef.tcl).
lef: setup
	$(PY) -m baocel lef

# The Verilog-A model compiled by OpenVAF: build/models/lf4_filter.osdi, which the bench model loads.
models: setup
	@command -v openvaf >/dev/null || { echo "models: openvaf is not on PATH"; exit 1; }
	mkdir -p build/models && openvaf models/lf4_filter.va -o build/models/lf4_filter.osdi

# docs/datasheet.md and docs/datasheet/*.png from the last full `signoff run signoff/filter.toml`
# (make test or make signoff first); it refuses a run whose inputs differ from the tree.
datasheet: setup
	$(PY) tools/datasheet.py

# The datasheet written again from this run equals the committed one but for its run line.
datasheet-now: setup
	rm -rf build/datasheet && $(PY) tools/datasheet.py --out build/datasheet
	diff <(grep -v '^Run: ' docs/datasheet.md) <(grep -v '^Run: ' build/datasheet/datasheet.md)
	for f in docs/datasheet/*.png build/datasheet/datasheet/*.png; do \
	  cmp docs/datasheet/$$(basename $$f) build/datasheet/datasheet/$$(basename $$f) || exit 1; done

# The release: refused while signoff/pending holds a row that is not out of reach; then `signoff run
# --release` for both configurations, recorded in docs/releases.md. CI does not run it.
release: setup layout netlists-now size-now benches-now lef-now xschem-netlist models
	$(PY) tools/release.py

# Centroid coincidence and guard-ring closure, read from the built GDS.
geometry: setup
	$(PY) -m baocel geometry

# -v lists every item (each cell, row and fault) in the log
signoff: setup netlists-now size-now benches-now lef-now xschem-netlist models
	@for c in $(CONFIGS); do $(STEP) "signoff $$c" signoff run $$c -v || exit 1; done

pytest: setup
	$(PY) -m pytest -q tests

test:
	@$(STEP) setup $(MAKE) --no-print-directory setup
	@$(STEP) layout $(MAKE) --no-print-directory layout
	@$(STEP) models $(MAKE) --no-print-directory models
	@$(STEP) pytest $(MAKE) --no-print-directory pytest
	@$(STEP) netlists-now $(MAKE) --no-print-directory netlists-now
	@$(STEP) size-now $(MAKE) --no-print-directory size-now
	@$(STEP) benches-now $(MAKE) --no-print-directory benches-now
	@$(STEP) lef-now $(MAKE) --no-print-directory lef-now
	@$(STEP) xschem-netlist $(MAKE) --no-print-directory xschem-netlist
	@$(STEP) geometry $(MAKE) --no-print-directory geometry
	@$(MAKE) --no-print-directory signoff
	@$(STEP) datasheet-now $(MAKE) --no-print-directory datasheet-now

# The schematic views and the sizing report as the generators write them now; signoff's [[rebuilt]]
# compares the committed ones.
.PHONY: netlists-now size-now benches benches-now lef-now xschem-netlist
netlists-now: setup
	rm -rf build/netlists && $(PY) -m baocel netlist --out build/netlists

size-now: setup
	rm -f build/sizing/sizing.md && $(PY) -m baocel size --out build/sizing/sizing.md

# The filter's benches (committed): benches/lf4/*.sp from benches/filter_decks.py, one trim search in all.
benches: setup
	$(PY) benches/filter_decks.py

benches-now: setup
	rm -rf build/benches && $(PY) benches/filter_decks.py --out build/benches/lf4 --xschem build/benches/xschem

# The test bench netlisted by xschem in batch, with the kit's rc (its own rc finds no device symbol):
# build/xschem/lf4_filter_tb.spice, the deck of the bench xschem_ac.
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
xschem-netlist:
	@command -v xschem >/dev/null || { echo "xschem-netlist: xschem is not on PATH"; exit 1; }
	rm -rf build/xschem && mkdir -p build/xschem && cd xschem && \
	  xschem --rcfile $(XSCHEMRC) -n -s -x -q -o ../build/xschem lf4_filter_tb.sch </dev/null && \
	  test -s ../build/xschem/lf4_filter_tb.spice

lef-now: setup
	rm -rf build/lef && $(PY) -m baocel lef --out build/lef

clean:
	rm -rf build
