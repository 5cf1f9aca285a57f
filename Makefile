PYTHON ?= python3
CELLS = comparator cdac

.PHONY: setup cells layout extract benches test verify signoff clean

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
	for bench in comparator_noise comparator_offset comparator_timing linearity; do signoff sim signoff/sar8.toml $$bench || exit 1; done

test: setup
	$(PYTHON) -m pytest

verify: cells
	for cell in $(CELLS); do $(PYTHON) -m brusar.cli verify $$cell || exit 1; done

signoff: cells layout
	signoff run signoff/sar8.toml

clean:
	rm -rf build
