# Diomat build and sign-off

# find the host Python before the environment's bin goes first on PATH
HOST_PYTHON := $(shell command -v python3)
VENV := build/venv
READY := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1
PYTHON := python3

.PHONY: all env schematic bench netlist layout layout-check sizing sizing-report bias-sizing bias-report slots study study-limit supply-drop mc glitch-edges test pytest signoff pending clean distclean

all: netlist layout layout-check sizing bias-sizing study signoff

# create the Python environment on first use, and again when pyproject.toml changes
env: $(READY)

$(READY): pyproject.toml
	@test -n "$(HOST_PYTHON)" || { echo "error: python3 is not on PATH" >&2; exit 1; }
	@echo "creating the Python environment in $(VENV) with $(HOST_PYTHON)"
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e '.[test]'
	@touch $@

# redraw the committed schematics and testbenches from the unit sizes, the bias parts, the segmentation and the slot list
schematic: $(READY)
	$(PYTHON) -m diomat.schematics.unit_cells
	$(PYTHON) -m diomat.schematics.dac10
	$(PYTHON) -m diomat.schematics.testbenches
	$(PYTHON) -m diomat.cells.tail_array --schematic
	$(PYTHON) -m diomat.primitives.mirror --schematic

# write the stand-alone MSB cell's testbench from the unit sizes
bench: $(READY)
	$(PYTHON) -m diomat.benches.unit_cell_bench --bench benches/unit_zout.sp

# netlist the schematics, which must match the sizes, and the testbenches into the decks that signoff runs
netlist: $(READY)
	$(PYTHON) -m diomat.schematics.unit_cells --netlist build/xschem
	$(PYTHON) -m diomat.schematics.dac10 --netlist build/xschem
	$(PYTHON) -m diomat.schematics.testbenches --netlist build/xschem

# draw every layout through Magic, or only those named in CELLS
layout: $(READY)
	$(PYTHON) -m diomat.cells.build $(CELLS)

# hold the built cells to their generators' descriptions: rings, taps, straps and centroids
layout-check: $(READY)
	$(PYTHON) -m diomat.checks.layout_check build/gds/tail_array.gds build/gds/mirror_n.gds build/gds/dac10_bias.gds \
		build/gds/dac10_array.gds

# print the chosen unit sizes with their figures, and keep the report under build/
sizing: $(READY)
	$(PYTHON) -m diomat.studies.sizing --report build/sizing.txt

# choose the VBC branch of the bias at every corner, and keep the report under build/
bias-sizing: $(READY)
	$(PYTHON) -m diomat.studies.bias_corners --report build/bias.txt

# refresh the committed bias report
bias-report: $(READY)
	$(PYTHON) -m diomat.studies.bias_corners --report doc/bias.txt

# choose the owners of the free pair slots of split and shift again, and rewrite the committed list
slots: $(READY)
	$(PYTHON) -m diomat.primitives.slot_search

# print the DNL, INL and full-scale shift of both sequences under the gradients, the fixed fields and the random score
study: $(READY)
	$(PYTHON) -m diomat.studies.placement_study

# hold split and shift to the study's own DNL and full-scale shift limits
study-limit: $(READY)
	$(PYTHON) -m pytest tests/test_placement_study.py::test_split_and_shift_holds_own_limit tests/test_placement_study.py::test_replica_holds_shift_limit

# run the glitch bench at tt with other gate edges, EDGES in ps
EDGES ?= 100 200 400
glitch-edges: $(READY)
	$(PYTHON) -m diomat.studies.glitch_edges --edges $(EDGES)

# run the linearity bench for many Monte Carlo samples at tt, and print both yields with their lower bounds
SAMPLES ?= 300
mc: netlist
	$(PYTHON) -m diomat.benches.montecarlo --samples $(SAMPLES)

# extract a built array with resistance and solve its VDD network beside both strap models
DROP_CELL ?= dac10_array
supply-drop: $(READY)
	$(PYTHON) -m diomat.checks.supply_drop build/gds/$(DROP_CELL).gds

# refresh the committed sizing report
sizing-report: $(READY)
	$(PYTHON) -m diomat.studies.sizing --report doc/sizing.txt

# run the sign-off on what was just built
signoff: netlist layout
	signoff run signoff/dac10.toml

pending:
	@echo "open rows in signoff/pending:"
	@cat signoff/pending

pytest: $(READY)
	$(PYTHON) -m pytest

# print the pending list ahead of the sign-off, so that its verdict is the last line
test: netlist layout pytest layout-check
	@$(MAKE) --no-print-directory pending
	signoff run signoff/dac10.toml

clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true

distclean:
	rm -rf build
