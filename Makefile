# Diomat build and sign-off

PYTHON ?= python3
export OMP_NUM_THREADS := 1

.PHONY: all schematic bench netlist layout sizing test pytest signoff pending clean

all: netlist layout sizing signoff

# redraw the committed schematics from the unit sizes
schematic:
	$(PYTHON) -m diomat.schematic

# write the sign-off testbench from the unit sizes
bench:
	$(PYTHON) -m diomat.cellsim --bench benches/unit_zout.sp

# netlist the schematics, which must match the sizes
netlist:
	$(PYTHON) -m diomat.schematic --netlist build/xschem

# draw every layout through Magic
layout:
	$(PYTHON) -m diomat.build

# print the chosen unit sizes with their figures, and keep the report
sizing:
	$(PYTHON) -m diomat.sizing --report doc/sizing.txt

# run the sign-off on what was just built
signoff: netlist layout
	signoff run signoff/dac10.toml

pending:
	@echo "open rows in signoff/pending:"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest

test: netlist layout pytest
	signoff run signoff/dac10.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
