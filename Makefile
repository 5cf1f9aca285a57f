PYTHON ?= python3
JOBS ?= $(shell nproc)  # pytest workers, each with its own run folders and one thread a ngspice
CELLS = comparator cdac bootswitch drivers
VERIFIED = comparator cdac sar8  # the cells that brusar verify has benches for

# the tests read the reduced grid at tt (and at ss for the switch's on-resistance), and the comparator's hand
# sizing and offset estimate read it at every corner of the spec file; a change of the kit table or the sweep
# rebuilds it
REDUCED_TABLES = build/tables/sky130/reduced/built
# the SAR logic's RTL as a d_cosim model for the converter's benches
COSIM = build/cosim/sar_logic.so

.PHONY: setup cells layout logic logic-views cosim extract antenna benches tables test verify signoff clean

setup:
	$(PYTHON) -m pip install --quiet -e .

cells: setup
	for cell in $(CELLS) sar8; do $(PYTHON) -m brusar.cli netlist $$cell || exit 1; done

# every cell, the logic block and the top cell, which holds them all
layout: setup logic
	for cell in $(CELLS); do $(PYTHON) -m brusar.cli layout $$cell || exit 1; done
	$(PYTHON) -m brusar.layout.centroid build/layout/cdac.gds
	$(PYTHON) -m brusar.cli layout sar8 --top

# the SAR logic through Yosys and OpenROAD, its netlist of kit cells and layout for the converter, and its
# RTL through Verilator for the benches that simulate the converter's analog core
logic: setup logic-views cosim

# The flow's own Makefile is not safe to run in parallel, so it runs alone under `make -j`.
logic-views: setup
	$(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/sar_logic
	$(PYTHON) -m brusar.cli netlist sar_logic
	$(PYTHON) -m brusar.cli layout sar_logic

cosim: $(COSIM)

# vlnggen names the library after the Verilog file and leaves its obj_dir where it runs. It quits with status 0
# even when Verilator or g++ fails, so the old library goes first and the recipe fails unless a new one appears.
$(COSIM): rtl/sar_logic.v
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && ngspice -b -- vlnggen -j 1 $(CURDIR)/$<
	test -f $@

extract: cells layout
	$(PYTHON) -m brusar.cli extract sar8

# Magic's antenna check with the kit's rules on every cell of the converter's sign-off
antenna: layout
	$(PYTHON) -m brusar.antenna signoff/sar8.toml

benches: cells layout logic
	for bench in comparator_noise comparator_offset comparator_timing linearity switches sar_logic conversion fft; do signoff sim signoff/sar8.toml $$bench || exit 1; done

# setup is order-only: it must come first under make -j, and it does not make the tables stale
$(REDUCED_TABLES): brusar/kits/sky130.toml brusar/tables.py specs/sar8_1v2.toml | setup
	$(PYTHON) -m brusar.cli tables --grid reduced
	touch $@

tables: setup $(REDUCED_TABLES)

test: setup tables logic
	$(PYTHON) -m pytest -n $(JOBS)

# the converter's benches simulate the logic's netlist of kit cells and its RTL model, which make logic writes
verify: cells logic
	for cell in $(VERIFIED); do $(PYTHON) -m brusar.cli verify $$cell || exit 1; done

signoff: cells layout logic
	signoff run signoff/sar_logic.toml
	signoff run signoff/sar8.toml

clean:
	rm -rf build
