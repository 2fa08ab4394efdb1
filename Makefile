# REAXT cell library for IHP SG13G2

PYTHON_BASE ?= python3
VENV := .venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT
CELL ?= reaxt_axa1_1
STUDY_WORKERS ?= $(shell nproc)
CHARACTERISE_WORKERS ?= $(shell nproc)
SIGNOFF_RUN := build/signoff/reaxt
BLOCK_CORES ?= $(shell nproc)
BLOCK := build/block
ORFS_RESULTS := $(BLOCK)/orfs/results/ihp-sg13g2/reaxt_shuttle_core/base
ORFS_REPORTS := $(BLOCK)/orfs/reports/ihp-sg13g2/reaxt_shuttle_core/base
PATH_WORKERS ?= $(shell nproc)
LOGIC_CELLS := reaxt_fa10_1 reaxt_axa1_1 reaxt_axa2_1 reaxt_axa3_1 reaxt_rinv_1

.PHONY: all setup rules cells kitfa kitfa-check trace characterise update-views views closure paths extract check-extracted study slot-walk ring-rtl block test test-energy test-rules signoff pending clean

all: cells characterise views block signoff

# tools and the virtual environment
setup: $(VENV)/.installed
	@command -v pdftotext >/dev/null || { echo "installing poppler-utils for pdftotext"; \
	  if [ "$$(id -u)" = 0 ]; then apt-get install -y poppler-utils; else sudo apt-get install -y poppler-utils; fi; }
	@command -v pdftotext >/dev/null || { echo "error: pdftotext is missing; install Debian's poppler-utils"; exit 1; }

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# rule table from the kit's SG13G2 Layout Rules document
rules: setup
	$(PY) -m reaxt.rules --pdf $(PDK_ROOT)/ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf --out rules/sg13g2_layout_rules.csv

# second reading of the rule table from the kit's KLayout DRC deck
.PHONY: deck-rules
deck-rules: $(VENV)/.installed
	$(PY) -m reaxt.deck_rules --out rules/deck_comparison.md

# GDS, LEF and trace of every cell, and the GDS of the kit reference adder
cells: setup
	$(PY) -m reaxt.build
	$(PY) -m reaxt.reference

# kit reference adder: kit cells placed by reference and wired, extracted as the REAXT cells are
kitfa: setup
	$(PY) -m reaxt.reference kitfa
	signoff extract signoff/kitfa.toml kitfa
	$(PY) -m reaxt.reference kitfa --wiring build/extracted/kitfa.spice

trace: setup
	$(PY) -m reaxt.build $(CELL) --check-trace

# Liberty at every corner, on the netlists that signoff extracts
characterise: setup cells
	signoff extract signoff/reaxt.toml $(LOGIC_CELLS)
	$(PY) -m reaxt.characterise --workers $(CHARACTERISE_WORKERS)

# copy the rebuilt LEF, Liberty and Verilog over the committed views after a change
update-views: cells characterise views
	cp build/lef/*.lef lef/
	for corner in build/lib/*/; do mkdir -p lib/$$(basename $$corner) && cp $$corner*.lib lib/$$(basename $$corner)/; done
	cp build/verilog/*.v verilog/
	$(PY) -m reaxt.characterise.sheet

# Verilog models with the delays of the Liberty that make characterise wrote
views: setup
	$(PY) -m reaxt.views

# the committed Liberty against itself: every slew that an output may hand on lies inside the tables it feeds
closure: setup
	$(PY) -m reaxt.characterise.closure

# chains of two adders between kit flip-flops, OpenSTA on the committed Liberty against ngspice
paths: setup cells
	signoff extract signoff/reaxt.toml $(LOGIC_CELLS)
	$(PY) -m reaxt.characterise.paths --workers $(PATH_WORKERS)

# the layout's own Magic extraction, walked through its truth table
extract: cells
	$(PY) -m reaxt.extract $(CELL)

check-extracted: extract
	$(PY) -m reaxt.study.truth check $(CELL) --netlist build/magic/$(CELL).spice --corner tt --step-ns 20

study: setup cells kitfa
	signoff extract signoff/reaxt.toml reaxt_fa10_1 reaxt_axa1_1 reaxt_axa2_1 reaxt_axa3_1 reaxt_rinv_1
	$(PY) -m reaxt.study.walk --workers $(STUDY_WORKERS)
	$(PY) -m reaxt.study.truth report
	$(PY) -m reaxt.study.window --workers $(STUDY_WORKERS) --signoff $(SIGNOFF_RUN)
	$(PY) -m reaxt.study.pin_energy
	$(PY) -m reaxt.study.results --workers $(STUDY_WORKERS) --signoff $(SIGNOFF_RUN)
	$(PY) -m reaxt.study.crosscheck --workers $(STUDY_WORKERS)

# the adders in their shuttle slots at both ends of the supply and the temperature, outside signoff
slot-walk: setup cells
	signoff extract signoff/reaxt.toml $(LOGIC_CELLS)
	$(PY) -m reaxt.study.slot_walk --workers $(STUDY_WORKERS)

# ring oscillators on extracted netlists, after the study benches that they are compared with
rings: setup
	$(PY) -m reaxt.study.rings --workers $(STUDY_WORKERS)

# kit reference adder's layout in the kit's DRC and LVS; kitfa has no LEF, so this is a partial run
kitfa-check: kitfa
	signoff run signoff/kitfa.toml --only lock,drc,lvs,pex,original,logic

# Verilog of the shuttle core's rings, from reaxt/shuttle/rings.py
ring-rtl: setup
	$(PY) -m reaxt.shuttle.ringgen

# shuttle core, placed and routed by ORFS on the ihp-sg13g2 platform
block: setup cells ring-rtl
	$(PY) -m reaxt.shuttle.floorplan --out $(BLOCK)
	rm -rf $(BLOCK)/orfs
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  REAXT_ROOT=$(CURDIR) REAXT_BUILD=$(CURDIR)/$(BLOCK) WORK_HOME=$(CURDIR)/$(BLOCK)/orfs NUM_CORES=$(BLOCK_CORES)
	cp $(ORFS_RESULTS)/6_final.odb $(ORFS_RESULTS)/6_final.gds $(ORFS_RESULTS)/6_final.def $(ORFS_REPORTS)/6_finish.rpt $(BLOCK)/
	$(PY) -m reaxt.shuttle.report --block $(BLOCK)

test: setup cells
	$(PY) -m pytest -q

test-energy: setup
	$(PY) -m pytest -q tests/test_energy.py

test-rules: setup
	$(PY) -m pytest -q tests/test_rules.py

signoff: cells
	signoff run signoff/reaxt.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
