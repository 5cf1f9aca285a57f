PYTHON ?= python3
CELLS = comparator

.PHONY: setup cells layout extract test verify signoff clean

setup:
	$(PYTHON) -m pip install --quiet -e .

cells: setup
	for cell in $(CELLS); do $(PYTHON) -m brusar.cli netlist $$cell || exit 1; done

layout: setup
	for cell in $(CELLS); do $(PYTHON) -m brusar.layout.$$cell build/layout/$$cell.gds || exit 1; done

extract: cells layout
	signoff extract signoff/sar8.toml $(CELLS)

test: setup
	$(PYTHON) -m pytest

verify: cells
	$(PYTHON) -m brusar.cli verify comparator

signoff: cells layout
	signoff run signoff/sar8.toml

clean:
	rm -rf build
