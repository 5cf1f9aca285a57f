PYTHON ?= python3
CELLS = comparator

.PHONY: setup cells layout extract benches test verify signoff clean

setup:
	$(PYTHON) -m pip install --quiet -e .

cells: setup
	for cell in $(CELLS); do $(PYTHON) -m brusar.cli netlist $$cell || exit 1; done

layout: setup
	for cell in $(CELLS); do $(PYTHON) -m brusar.cli layout $$cell || exit 1; done

extract: cells layout
	signoff extract signoff/sar8.toml $(CELLS)

benches: cells layout
	for bench in comparator_noise comparator_offset comparator_timing; do signoff sim signoff/sar8.toml $$bench || exit 1; done

test: setup
	$(PYTHON) -m pytest

verify: cells
	$(PYTHON) -m brusar.cli verify comparator

signoff: cells layout
	signoff run signoff/sar8.toml

clean:
	rm -rf build
