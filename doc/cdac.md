# CDAC

The cdac cell holds the two capacitor arrays of the converter, one for each top plate. Each array has 256 units of sky130_fd_pr__cap_mim_m3_1: bits 7 to 0 take 128, 64, 32, 16, 8, 4, 2 and 1 units, and one terminating unit stays at VREFN. Bits 7 and 6 are split into groups of 32 units, each group with its own bottom-plate net, so no driver sees more than 32 units. The top plates are sampled with the input and the bottom plates are driven from VREFP and VREFN, the P side with the complement of the trial code and the N side with the code.

## Ports

| Port | Description |
|---|---|
| TOPP, TOPN | top plates, to the comparator and the sampling switches |
| BP7A, BP7B, BP7C, BP7D, BP6A, BP6B, BP5 to BP0 | bottom-plate groups of the P array |
| BN7A, BN7B, BN7C, BN7D, BN6A, BN6B, BN5 to BN0 | bottom-plate groups of the N array |
| VREFN | bottom plate of both terminating units |
| VSS | guard rings, dummy units and bit-line shields |

## Sizing

`brusar size cdac --spec specs/sar8_1v2.toml --extracted build/extracted/cdac.spice` takes the unit from six bounds and rounds the largest up to the 0.05 um grid. The kit's model gives a unit 2 fF/um2 over (w + 0.15)(l + 0.15) and a relative sigma of 0.47 % over the square root of that area, read from the kit's own model files. The extracted cell gives the carry errors of its coupling and its own top-plate parasitic. Without --extracted the command says that neither was evaluated.

| Bound | Design input (spec file, table cdac) | Least side |
|---|---|---|
| capm.1 | | 1.0 um |
| layout | a top-plate strip passes the vias of the inner dummies | 2.08 um |
| kT/C | 0.05 LSB at 110 C against the LSB at 1.14 V | 0.17 um |
| matching | DNL sigma at the major carry, 4 times, within 0.5 LSB | 0.28 um |
| top-plate parasitic | 150 fF fixed and the array's own share, together at most 5 % of Cs | 2.60 um |
| coupling | carry error of the extracted array at most 0.15 unit | 1.10 um |

The parasitic budget sets the unit. Its fixed part is the comparator's input, 121 fF at ff with CLK high (35 fF in reset, from an ngspice .ac of cells/comparator.spice at 1 MHz at each corner), and 30 fF estimated for the switch's junction and the top-plate wire. The array's own share grows with the array, so the command takes it as a fraction of Cs from the extracted cell and leaves the rest of the 5 % to the fixed part. The first sizing, which had no extracted cell, gave a 2.30 um unit. That array's own parasitic was 1.38 % of Cs, and three rounds of sizing, drawing and extraction settled at 2.65 um, where it is 1.13 %. The last round printed:

| Figure | Value |
|---|---|
| unit | 2.65 x 2.65 um, 15.680 fF |
| Cs per side | 4.014 pF |
| sigma of a unit | 0.168 % |
| DNL sigma at 127/128 | 0.0190 LSB |
| kT/C | 0.0058 LSB rms at 110 C |
| top-plate parasitic | 195.4 fF (150 fF fixed and 1.13 % of Cs), attenuation 0.9536 |
| reference charge | 6.42 pC per conversion, 7.71 pJ, 6.42 uA at 1 MS/s |
| carry error | 0.030 unit on each side |

The size table cells/cdac.sizes.toml and the schematic cells/cdac.spice are written by the command. `brusar netlist cdac` renders the same schematic from the table, and `brusar layout cdac` draws the layout from it.

## Layout

Each array is 16 x 16 units at a pitch of 4.395 um with a ring of dummy units and a p-tap guard ring on VSS. The N array is the mirror image of the P array about the cell's vertical centre line, so one change to the generator changes both alike. The cell is 162.23 x 89.805 um, and `signoff run signoff/sar8.toml` gives cdac.area_um2 = 14569.

- Placement. Each 32-unit group takes a column and its mirror about the array centre: 7A, 6A, 7B, 7C, 6B, 7D and 5 from the outside in. The two centre columns hold bits 4 to 0 and the terminating unit, with bit 1 on one diagonal of the four centre places and bit 0 with the terminating unit on the other.
- Top plates. A via3 row on each capm and met4 strips along the unit rows, which cross the inner dummy column to a met4 spine outside the guard ring. The spine rises to the TOPP or TOPN label at the top edge, beside the centre line where the comparator will sit. The strips of an edge column start halfway across the gap before it, so that an edge unit couples to its strip as an interior unit does.
- Bit lines. Met3 holds only the bottom plates and the buses below the array. Each unit reaches its own met1 track under its column through one via2 and via1 stack, and a met2 sheet on VSS covers the tracks wherever the plates do not. The tracks cross the guard ring on met2 and land on one met3 bus for each group.
- Dummies. Both plates of every dummy are on VSS, joined by met4 and by via stacks to the guard ring.

Magic's antenna check with the kit's rules passes on the cell (`python3 -m brusar.antenna signoff/sar8.toml`), which here says little, since the cell has no gate. The kit's Magic rules give the MIM top plate (capm) no antenna ratio, so the top plates count only through their met4 wiring, and that in the top cell.

Our layout check, `python3 -m brusar.layout.centroid build/layout/cdac.gds`, reads the units' nets from the GDS and gave, for each array: every bit from 7 to 1 at 0.0000 pitch from the array centre, bit 0 and the terminating unit each at 0.7071 pitch and together at 0.0000, four neighbours for every active unit, and a closed guard ring.

### Coupling

Extracted by `signoff extract signoff/sar8.toml cdac` and read by brusar.sizing.cdac.read_extracted, in fF from each bit's bottom nets to its own top plate (the two sides are equal):

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| coupling | 0.463 | 0.905 | 1.810 | 3.619 | 7.243 | 14.493 | 28.986 | 57.985 |

That is 0.453 fF a unit in every group, so the carry errors are 0.44 to 0.47 fF (0.030 unit) against the budget of 0.15 unit. They are one unit's own coupling, because the terminating unit is not counted among the lower bits. The first layout, drawn at the 2.30 um unit, joined the strips by a met4 spine between the two centre columns and left the tracks bare in the gaps between rows. It coupled 0.52 to 0.57 fF a unit into bits 4 to 0 against 0.40 fF elsewhere, and its carry error at bit 7 was 5.4 fF (0.45 unit), which gave a DNL of 0.47 LSB at code 127 with no mismatch at all.

Besides the units and its own bit lines, TOPP carries 43.5 fF to VSS, 1.5 fF to TOPN and 0.5 fF to VREFN in the extracted cell, 45.4 fF in all.

## Linearity bench

The linearity bench (`python3 -m brusar.benches linearity`, a signoff command bench) steps each of the 24 bottom-plate nets of the extracted cell in turn by VREF and takes the group's weight from the steps of both top plates, at the sample's mismatch seed. A behavioural SAR loop with those weights gives every code transition, and the bench prints the largest absolute DNL and INL (endpoint fit), the codes where they occur, the signed DNL at 127/128, the gain and the carry error of the extracted coupling. The deck is benches/linearity.sp, the loop is brusar/measure/linearity.py.

`signoff sim signoff/sar8.toml linearity --samples 40` on the extracted cell gave:

| Corner | dnl_lsb, worst of 40 | inl_lsb, worst of 40 | gain |
|---|---|---|---|
| tt | 0.0339 | 0.0293 | 0.9850 |
| ss | 0.0333 | 0.0287 | 0.9867 |
| ff | 0.0351 | 0.0305 | 0.9829 |

Both rows hold with a margin of more than ten times. The three corners draw the same 40 seeds, so their samples are not independent.

Second calculations:

- The weight of group 5 in the schematic with 150 fF added on TOPP is 0.120497 by hand (32 units of 15.68 fF against 256 of them and 150 fF) and the same within 1e-4 from the bench (tests/test_linearity_bench.py).
- The weight of group 5 in the extracted cell at tt is 0.1236533 from the bench and 0.1236532 by hand (32 units and the extracted coupling of BP5 to TOPP, against 256 units and every capacitance that the extraction gives TOPP), `python3 -m pytest -s tests/test_linearity_bench.py -k extracted`.
- The spread of the signed DNL at 127/128 over the 40 samples of the extracted cell in that run is 0.0161 LSB at tt, 0.0156 at ss and 0.0166 at ff, read from each run's command.log, against the predicted 0.0190 LSB. Its mean is within 0.0002 LSB of zero at each corner.
- The spread over 40 seeds of the schematic at tt is 0.0171 LSB (`python3 -m pytest -s tests/test_linearity_bench.py -k spread`, which holds it within 30 % of the prediction).
- The DNL code was checked on hand cases: one bit-7 unit missing from both arrays gives -1.0 LSB at 127/128, and from one array -0.5 LSB (tests/test_linearity.py).

## Faults

| Fault | Patch | Must fail | Result in `signoff run signoff/sar8.toml` |
|---|---|---|---|
| msb_unit_missing | the generator skips the 7A unit at column 0, row 5, so both arrays lose it | lvs | caught: XCP7A_0 and XCN7A_0 have 31 units' area in the layout |
| msb_unit_missing | the same patch | spec:dnl | caught: dnl_lsb from 0.93 to 1.0 LSB over the 120 runs |
| bitline_short | a met1 bridge joins the tracks of BP2 and BP1 under a unit of the P array, and the mirror joins BN2 and BN1 | lvs | caught: the ports BP2 and BP1, and BN2 and BN1, are shorted |
