PYTHON ?= python3
JOBS ?= $(shell nproc)  # pytest workers, each with its own run folders and one thread a ngspice
CELLS = comparator cdac bootswitch drivers
VERIFIED = comparator cdac  # the cells that brusar verify has benches for

# the tests read the reduced grid at tt (and at ss for the switch's on-resistance), and the comparator's hand
# sizing and offset estimate read it at every corner of the spec file; a change of the kit table or the sweep
# rebuilds it
REDUCED_TABLES = build/tables/sky130/reduced/built

.PHONY: setup cells layout extract benches tables test verify signoff clean

setup:
	$(PYTHON) -m pip install --quiet -e .

cells: setup
	for cell in $(CELLS); do $(PYTHON) -m brusar.cli netlist $$cell || exit 1; done

layout: setup
	for cell in $(CELLS); do $(PYTHON) -m brusar.cli layout $$cell || exit 1; done
	$(PYTHON) -m brusar.layout.centroid build/layout/cdac.gds

extract: cells layout
	signoff extract signoff/sar8.toml $(CELLS)

benches: cells layout
	for bench in comparator_noise comparator_offset comparator_timing linearity switches; do signoff sim signoff/sar8.toml $$bench || exit 1; done

$(REDUCED_TABLES): brusar/kits/sky130.toml brusar/tables.py specs/sar8_1v2.toml
	$(PYTHON) -m brusar.cli tables --grid reduced
	touch $@

tables: setup $(REDUCED_TABLES)

test: setup tables
	$(PYTHON) -m pytest -n $(JOBS)

verify: cells
	for cell in $(VERIFIED); do $(PYTHON) -m brusar.cli verify $$cell || exit 1; done

signoff: cells layout
	signoff run signoff/sar8.toml

clean:
	rm -rf build
