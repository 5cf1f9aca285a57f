# brusar

brusar sizes, lays out and verifies the blocks of sar8, a differential charge-redistribution SAR ADC on SKY130 (8 bits, 1 MS/s, 1.2 V), and of the low-voltage reference beside it. It drives batch ngspice 45 with the kit's models, writes netlists from Jinja2 templates and size tables, and draws layouts with klayout.db scripts. The chip's corners, locked limits and design targets are in specs/sar8_1v2.toml.

## Set-up and use

On a fresh machine of the project's kind (Python 3.11, ngspice 45, Magic, Netgen, KLayout and sky130A under $PDK_ROOT), two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make verify` | installs the package, builds the SAR logic (`make logic`), and runs `brusar verify` on the comparator, the cdac cell and the converter sar8, their benches at tt, ss and ff on the schematics: 40 mismatch samples for the comparator's offset and the CDAC's linearity, and for sar8 the conversion bench and an FFT of 512 samples (the switches, drivers and logic have no verify command of their own yet; their benches run in the sign-off) |
| `make test` | installs the package, builds the reduced gm/ID tables at the spec file's corners that the tests and the comparator's search read and the SAR logic block (`make logic`) whose routed netlist a test simulates, and runs the tests (pytest, with one pytest-xdist worker a core; `make test JOBS=1` runs them one after another) |

Other targets: `make cells` writes the netlists in cells/ from their size tables and the converter's top cell from its template, `make logic` takes the SAR logic (rtl/sar_logic.v) through Yosys and OpenROAD-flow-scripts ($FLOW_HOME) into build/sar_logic/, writes its netlist of kit cells and its layout for the converter, and builds the RTL through Verilator into build/cosim/sar_logic.so, the d_cosim model that the converter's benches simulate in place of the logic's transistors, `make layout` draws every cell into build/layout/, runs the common-centroid check of the CDAC on its GDS and assembles the top cell sar8 around the logic block, `make extract` writes the extracted netlists, `make antenna` runs Magic's antenna check with the kit's rules on every cell of signoff/sar8.toml (`python3 -m brusar.antenna signoff/sar8.toml` on layouts already drawn), `make benches` runs every bench on them at the locked corners, and `make signoff` runs the sign-off.

`brusar layout sar8` does the whole of `make layout` in one command: it draws the four cells from their size tables, runs the logic block through its flow, and places and wires them into build/layout/sar8.gds (`--top` takes the cells already in build/layout/). `brusar extract sar8` writes every cell's extracted netlist into build/extracted/ through `signoff extract`. The converter's notes in doc/ give its floorplan and figures.

`brusar tables` sweeps nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, nfet_01v8 and pfet_01v8 at the spec file's corners into gm/ID tables under build/tables/, fits Pelgrom coefficients to the kit's mismatch models, and exports each table in the layout of the gm/ID starter kit, which pygmid reads. brusar/lookup.py answers queries on them. `brusar tables accuracy` compares the tables with fresh ngspice runs, `brusar tables benchmark` times them against one process a bias point, and `brusar tables offset` compares the Pelgrom prediction of the comparator's pair with `brusar verify comparator`. The gm/ID tables notes in doc/ give the grid and the figures. The package pygmid (from PyPI) is installed by `make setup` for the test of the export.

`brusar size comparator --spec specs/sar8_1v2.toml --trials 150 --seed 11` sizes the comparator. It prints a hand sizing from brusar/equations.py and the reduced tables, enqueues it as the first trial, and runs an Optuna study with the TPE sampler, one trial after another, in which libngspice keeps each corner's circuits loaded and every candidate is simulated at every corner of the spec file. The study lives in build/sizing/comparator.db, so an interrupted search resumes where it stopped; `--storage` takes any URL of Optuna's RDB storage. It rewrites cells/comparator.sizes.toml, cells/comparator.spice and the sizing record cells/comparator.sizing.toml, which `brusar verify comparator --record` simulates again. The comparator notes in doc/ give the figures. The search needs `make tables` first.

`brusar verify sar8` runs the converter's conversion bench and an FFT of 512 samples on its schematic at tt, ss and ff, with the logic's netlist of kit cells and its RTL model from `make logic`, judges every figure against the spec file's limits and the rows of our own in signoff/sar8.toml, and writes build/verify/sar8/results.csv and summary.md. It shares the machine's cores among its ngspice runs (`--jobs` sets how many), and took 47 minutes on 8 cores. The converter's notes in doc/ give its figures.

`brusar size cdac --spec specs/sar8_1v2.toml --extracted build/extracted/cdac.spice` sizes the CDAC's unit from the spec file and the extracted cell (`make extract` writes it), and rewrites cells/cdac.sizes.toml and cells/cdac.spice. The CDAC notes in doc/ give its figures.

`brusar size switches --spec specs/sar8_1v2.toml --extracted build/extracted/cdac.spice` sizes the bootstrapped sampling switch and the bottom-plate drivers from the hand equations, the tables of nfet_01v8 and pfet_01v8 and the extracted cdac's bit lines, and rewrites cells/bootswitch.sizes.toml, cells/drivers.sizes.toml and their netlists. The sampling switches notes in doc/ give the figures of the switches bench.

## Sign-off

The project needs the command `signoff`, which is installed on the machine and not part of this repository. `signoff run signoff/sar8.toml` runs DRC, LVS, extraction and the specification's rows at the locked corners on the extracted netlists. `signoff run signoff/sar_logic.toml` signs off the SAR logic as a digital block (bench, gate simulation, coverage, mutants, equivalence, timing at the kit's Liberty corners, layout, DRC and LVS). Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is still listed in signoff/pending, which .ci/run prints at its end.

## Layout of the repository

| Path | Contents |
|---|---|
| specs/ | the chip's spec file |
| brusar/ | the package: spec reader, ngspice runner, hand equations, templates, layout scripts, benches, and in brusar/measure/ every bench family's measurements |
| cells/ | size tables and the netlists written from them |
| benches/ | ngspice decks of the benches, and the transistor-level figures that the converter benches' models take (models.toml) |
| rtl/, tb/ | the SAR logic's Verilog and its Verilog bench |
| flow/, designs/ | the SAR logic's flow configuration and SDC, and its design description for the sign-off |
| runs/ | the SAR logic's recorded sign-off figures |
| scripts/ | studies run outside CI |
| signoff/ | the sign-off configurations, the locked limits, the SAR logic's own limits and the pending list |
| tests/ | pytest; tests/cases holds inputs we write, tests/faults the planted faults |
| doc/ | the design review table, the CI cost table and engineering notes |
