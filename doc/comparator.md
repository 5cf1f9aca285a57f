# Comparator

The comparator is a StrongARM latch whose two outputs each drive an inverter, followed by an SR latch of two NOR2 gates and two output inverters. It evaluates while its CLK input is high and resets while CLK is low. The top cell will drive CLK with the inverse of the system clock, so the comparator decides in the low half of every period, as the timing of the plan asks. OUTP goes high when INP is above INN. The SAR register takes the decision at the next rising edge of the system clock, where the comparator's reset begins, and the SR latch holds it through the reset.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | evaluate while high, reset while low |
| INP, INN | analog input | the two top plates of the CDAC, common mode at VDD/2 |
| OUTP, OUTN | output | the decision, held by the SR latch; OUTP high when INP > INN |
| VDD | supply | 1.2 V |
| VSS | ground | |

## Devices

The sizes are in cells/comparator.sizes.toml. `brusar netlist comparator` writes the schematic cells/comparator.spice from them, and `brusar layout comparator` draws the layout from the same table. Every finger is a separate device in both views.

| Group | Model | W per finger (um) | L (um) | Fingers |
|---|---|---|---|---|
| tail | nfet_01v8_lvt | 2.0 | 0.35 | 4 |
| input pair, each side | nfet_01v8_lvt | 4.0 | 0.5 | 8 |
| latch NMOS, each side | nfet_01v8_lvt | 1.0 | 0.35 | 2 |
| latch PMOS, each side | pfet_01v8_lvt | 1.0 | 0.35 | 2 |
| reset PMOS (op, on, xp, xn) | pfet_01v8_lvt | 1.0 | 0.35 | 1 |
| inverters on op and on | nfet_01v8 0.42, pfet_01v8 0.84 | | 0.15 | 1 |
| NOR2 devices | nfet_01v8, pfet_01v8 | 0.84 | 0.15 | 1 |
| output inverters | nfet_01v8 0.42, pfet_01v8 0.84 | | 0.15 | 1 |

## Layout

The layout is drawn by a klayout.db script that draws every device, the p+ guard rings tied to VSS around the NMOS rows and the n-well with its n+ tap ring tied to VDD. The right half is a mirror of the left. With an even finger count the input pair is a common-centroid quad of two rows. The four places where a differential pair of nets crosses the centre line (xp/xn, INP/INN, op/on, qp/qn) run one net on met3 and its twin on met2, with a VSS shield beside each crossing, and the op/on crossing is drawn the other way round from xp/xn so that the two small imbalances pull against each other. Each NOR2 gate is drawn as two islands, one for each input, so that op and on reach only their own inverter's gate. The cell is 19.58 um by 39.27 um (769 um2), with 113 fF of extracted wiring capacitance, both from `signoff run signoff/sar8.toml`. In the netlist that `signoff extract signoff/sar8.toml comparator` writes, the mirror nets differ by 0.094 fF (xp/xn), 0.067 fF (op/on), 0.036 fF (qp/qn) and nothing (sp/sn, tp/tn).

## Figures after extraction

From `signoff run signoff/sar8.toml` (noise and offset) and `signoff sim signoff/sar8.toml comparator_timing` (timing), on the netlist that signoff extracts from the layout.

| Figure | tt | ss | ff | Limit or target |
|---|---|---|---|---|
| noise_lsb (LSB rms) | 0.014 | 0.021 | 0.017 | 0.3 (limit), 0.2 (target) |
| offset_mv, worst of 40 samples | 5.17 | 5.52 | 4.92 | 3 (stretch row and target) |
| decision_ns at 0.5 LSB | 1.74 | 2.32 | 1.25 | 5 (target) |
| kickback_lsb on 2.4 pF | 0.17 | 0.16 | 0.17 | none |

## Benches

The three benches are signoff command benches (`python3 -m brusar.benches NAME`) that write their ngspice decks from the templates in benches/. `brusar verify comparator` runs the same code on the schematic.

- comparator_noise: the static case (the tail and the pair at their integration-phase bias, drains held at VDD) gives the input-referred density in .noise, averaged from 1/(20 T_int) to 1/(2 T_int). A trrandom source (type 2) of that density, with 20 steps per integration time, is put in series with INP. The trip point is found with the noise off, and then 30 decisions at each of six levels around it are counted and a Gaussian is fitted by maximum likelihood. Every counted decision follows a set-up decision of one sign, so the latch's hysteresis stays out of the fit. The evaluation lasts 12 integration times (5 ns at least and never more than the 55.5 ns that the SAR gives), and OUTP is read at the end of the following 3 ns reset, so that a decision still open when CLK falls is settled by the SR latch. The converter gives every decision the full 55.5 ns instead, which the bench does not simulate because every trrandom step costs time points.
- comparator_offset: one mismatch sample per run. The trip point is found by bisection with the noise off, once after a low and once after a high decision, and offset_mv is the absolute value of their middle.
- comparator_timing: decision_ns is the slower of the two signs at 0.5 LSB, each after a decision of the other sign. kickback_lsb is the largest change of v(INP) - v(INN) over one decision and reset, with each input a floating 2.4 pF node (256 units of 2 x 2 um MIM at about 9.2 fF).

The timing figures are compared at tt on the schematic with a second simulation in which ideal sources drive the inputs (tests/test_comparator_benches.py). There ngspice's own measure gives the decision time, and the differential charge that the sources deliver over one decision and reset, divided by 2.4 pF, gives the kickback. On the present schematic the bench gives 0.960 ns against 0.927 ns and 0.151 against 0.155 LSB (`python3 -m pytest -s tests/test_comparator_benches.py -k driven`), and the test allows 15 % and 20 %.

The noise bench agrees with two independent estimates at tt on the schematic (tests/test_comparator_benches.py): the .noise density times the integration's noise bandwidth, and the hand equation 4 k T gamma / ((gm/ID) C_int dV) with gm/ID from the static case's operating point and C_int and dV from a transient. The test holds the ratio between 0.71 and 1.41. tests/test_noise_static.py drives the static case with the trrandom source and compares the transient variance of a filtered output with the variance that .noise integrates, within 10 %.

## Offset against the top plate's parasitic budget

The offset is set by the input pair's area. After extraction the 40 samples have an rms of 2.0 to 2.1 mV at the three corners, and 5 to 7 of the 40 exceed 3 mV (`signoff run signoff/sar8.toml`, values read from each sample's command.log). The first version of the circuit (the NAND latch, four devices fewer) gave a worst of 3.39 mV and an rms of 1.75 mV over the same seeds. The extra devices may have changed which random numbers the kit's mismatch models hand to each device, which we did not isolate. On that first schematic `brusar verify comparator` drew a worst of 5.3 to 5.6 mV with its own 40 seeds, so the worst of 40 is a loose figure. To bring it under 3 mV with some certainty, σ would have to fall to about 1.2 mV, which needs about three times the pair's gate area. By a hand estimate (16 um2 of gate at about 8.5 fF/um2, two thirds of it as Cgs in saturation) the pair already puts about 90 fF on each top plate (4 % of 2.4 pF) during the integration phase, and the plan budgets the whole top-plate parasitic Cp, wiring and sampling switch included, at 5 % of Cs. We keep the pair at 8 fingers a side, so the offset row stays open with its figure. Offset shifts the whole transfer, so it does not enter DNL, INL or SNDR.

## Hysteresis

The first version drove an SR latch of two NAND2 gates from op and on directly. The NAND gates loaded op and on differently in each latch state, so the trip point moved with the previous decision, by 1.1 to 1.5 mV either way on the schematic (hysteresis_mv of `brusar verify comparator`, 40 samples at each corner). In a conversion that is a threshold shift of 0.13 LSB that depends on the previous bit. op and on now drive one inverter each, and those inverters feed an SR latch of two NOR2 gates. During reset both inverters sit in the same state whatever the latch holds, so op and on see equal loads. A nominal run of the offset bench on the schematic then gives a hysteresis of 0.016 mV at tt and ss, which is its resolution, and the decision at 0.5 LSB became faster (0.96 against 1.09 ns at tt). The noise and offset benches still set the previous decision before each measured one.

## Planted fault

The patch tests/faults/comparator_pair_minimum.patch sets the input pair to one finger of W 0.42 um and L 0.15 um. On the schematic at ss the noise bench gives 0.082 LSB, well under the 0.3 LSB row, as the design review's estimate for an all-minimum comparator expected, and its integration takes about 6 ns against 0.5 ns for the sized pair. On the patched layout, extracted by `signoff sim signoff/sar8.toml comparator_noise --corner ss` in a copy of the tree, one decision near the trip point is still undecided (OUTP at 0.77 V) where the bench reads it, so the bench stops with an error and gives no figure. The fault is therefore not caught by the noise row and is not listed as a fault entry. It stays on the pending list with these figures.
