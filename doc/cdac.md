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

`brusar size cdac --spec specs/sar8_1v2.toml` takes the unit from six bounds and rounds the largest up to the 0.05 um grid. The kit's model gives a unit 2 fF/um2 over (w + 0.15)(l + 0.15) and a relative sigma of 0.47 % over the square root of that area, read from the kit's own model files.

| Bound | Design input (spec file, table cdac) | Least side |
|---|---|---|
| capm.1 | | 1.0 um |
| layout | a top-plate strip passes the vias of the inner dummies | 2.08 um |
| kT/C | 0.05 LSB at 110 C against the LSB at 1.14 V | 0.17 um |
| matching | DNL sigma at the major carry, 4 times, within 0.5 LSB | 0.28 um |
| top-plate parasitic | 150 fF fixed, at most 5 % of Cs | 2.27 um |
| coupling | carry error of the extracted array at most 0.15 unit | 1.00 um |

The coupling bound needs the extracted cell: `brusar size cdac --spec specs/sar8_1v2.toml --extracted build/extracted/cdac.spice` read a worst carry error of 0.396 fF (0.033 unit) on each side, which a unit of 2.64 fF would still hold within 0.15 unit. The parasitic budget sets the unit. The comparator's input draws 121 fF at ff with CLK high and 35 fF in reset (an ngspice .ac of cells/comparator.spice at 1 MHz at each corner), and 30 fF more is estimated for the switch's junction and the top-plate wire. The command printed:

| Figure | Value |
|---|---|
| unit | 2.30 x 2.30 um, 12.005 fF |
| Cs per side | 3.073 pF |
| sigma of a unit | 0.192 % |
| DNL sigma at 127/128 | 0.0217 LSB |
| kT/C | 0.0066 LSB rms at 110 C |
| attenuation with 150 fF | 0.9535 |
| reference charge | 4.92 pC per conversion, 5.90 pJ, 4.92 uA at 1 MS/s |

The size table cells/cdac.sizes.toml and the schematic cells/cdac.spice are written by the command. `brusar netlist cdac` renders the same schematic from the table, and `brusar layout cdac` draws the layout from it.

## Layout

Each array is 16 x 16 units at a pitch of 4.045 um with a ring of dummy units and a p-tap guard ring on VSS. The N array is the mirror image of the P array about the cell's vertical centre line, so one change to the generator changes both alike. The cell is 149.63 x 83.505 um (12,495 um2).

- Placement. Each 32-unit group takes a column and its mirror about the array centre: 7A, 6A, 7B, 7C, 6B, 7D and 5 from the outside in. The two centre columns hold bits 4 to 0 and the terminating unit, with bit 1 on one diagonal of the four centre places and bit 0 with the terminating unit on the other.
- Top plates. A via3 row on each capm and met4 strips along the unit rows, which cross the inner dummy column to a met4 spine outside the guard ring. The spine rises to the TOPP or TOPN label at the top edge, beside the centre line where the comparator will sit. The strips of an edge column start halfway across the gap before it, so that an edge unit couples to its strip as an interior unit does.
- Bit lines. Met3 holds only the bottom plates and the buses below the array. Each unit reaches its own met1 track under its column through one via2 and via1 stack, and a met2 sheet on VSS covers the tracks wherever the plates do not. The tracks cross the guard ring on met2 and land on one met3 bus for each group.
- Dummies. Both plates of every dummy are on VSS, joined by met4 and by via stacks to the guard ring.

Our layout check, `python3 -m brusar.layout.centroid build/layout/cdac.gds`, reads the units' nets from the GDS and gave, for each array: every bit from 7 to 1 at 0.0000 pitch from the array centre, bit 0 and the terminating unit each at 0.7071 pitch and together at 0.0000, four neighbours for every active unit, and a closed guard ring.

### Coupling

Extracted by `signoff extract signoff/sar8.toml cdac` and read by brusar.sizing.cdac.coupling, in fF from each bit's bottom nets to its own top plate (the two sides are equal):

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| coupling | 0.401 | 0.780 | 1.561 | 3.121 | 6.252 | 12.507 | 25.013 | 50.032 |

That is 0.391 fF a unit in every group, so the carry errors are 0.38 to 0.40 fF (0.033 unit) against the budget of 0.15 unit. They are one unit's own coupling, because the terminating unit is not counted among the lower bits. The first layout joined the strips by a met4 spine between the two centre columns and left the tracks bare in the gaps between rows. It coupled 0.52 to 0.57 fF a unit into bits 4 to 0, and its carry error at bit 7 was 5.4 fF (0.45 unit), which gave a DNL of 0.47 LSB at code 127 with no mismatch at all.

Besides the units, TOPP carries 40.7 fF to VSS, 1.4 fF to TOPN and 0.4 fF to VREFN in the extracted cell.

## Linearity bench

The linearity bench (`python3 -m brusar.benches linearity`, a signoff command bench) steps each of the 24 bottom-plate nets of the extracted cell in turn by VREF and takes the group's weight from the steps of both top plates, at the sample's mismatch seed. A behavioural SAR loop with those weights gives every code transition, and the bench prints the largest absolute DNL and INL (endpoint fit), the codes where they occur, the signed DNL at 127/128, the gain and the carry error of the extracted coupling. The deck is benches/linearity.sp, the loop is brusar/linearity.py.

`signoff sim signoff/sar8.toml linearity --samples 40` on the extracted cell gave these figures, and the sign-off step of .ci/run gave the same ones, since the seeds are fixed:

| Corner | dnl_lsb, worst of 40 | inl_lsb, worst of 40 | gain |
|---|---|---|---|
| tt | 0.0726 | 0.0371 | 0.9826 |
| ss | 0.0700 | 0.0359 | 0.9848 |
| ff | 0.0750 | 0.0385 | 0.9799 |

Both rows hold with a margin of more than six times.

Second calculations:

- The weight of group 5 in the schematic with 150 fF added on TOPP is 0.119182 by hand (32 units of 12.005 fF against 256 of them and 150 fF) and the same within 1e-4 from the bench (tests/test_linearity_bench.py).
- The weight of group 5 in the extracted cell at tt is 0.1233633 from the bench and 0.1233628 by hand (32 units and the extracted coupling of BP5 to TOPP, against 256 units and every capacitance that the extraction gives TOPP), `python3 -m pytest -s tests/test_linearity_bench.py -k extracted`.
- The spread of the signed DNL at 127/128 over the 40 samples of the extracted cell in that run is 0.0224 LSB at tt, 0.0216 at ss and 0.0231 at ff, read from each run's command.log, against the predicted 0.0217 LSB. Its mean is -0.0005 LSB at each corner.
- The spread of the signed DNL at 127/128 over 40 seeds of the schematic at tt is 0.0196 LSB against the 0.0217 LSB that `brusar size cdac` predicts (`python3 -m pytest -s tests/test_linearity_bench.py -k spread`).
- The DNL code was checked on hand cases: one bit-7 unit missing from both arrays gives -1.0 LSB at 127/128, and from one array -0.5 LSB (tests/test_linearity.py).

## Faults

| Fault | Patch | Must fail |
|---|---|---|
| msb_unit_missing | the generator skips the 7A unit at column 0, row 5, so both arrays lose it | lvs, and spec:dnl |
| bitline_short | a met1 bridge joins the tracks of BP2 and BP1 under a unit of the P array, and the mirror joins BN2 and BN1 | lvs |
