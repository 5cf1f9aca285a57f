# sar8

sar8 is an 8-bit, 1 MS/s differential charge-redistribution SAR converter on SKY130 at 1.2 V. The input is sampled on the top plates of two binary-weighted capacitor arrays, one a side, through a bootstrapped NMOS switch each. The comparator sits directly on the two top plates, and the SAR logic steps the bottom plates between VREFP and VREFN through inverter drivers until the top plates cross. A conversion takes nine periods of a 9 MHz clock, as Table 1 of the reference specification (section 2.1) sets out.

## Blocks

| Cell | Contents | Notes |
|---|---|---|
| bootswitch | the sampling switch of one side, an nfet_01v8 whose gate is boosted to about 0.9 VDD above the input (Abo and Gray) | sampling switches notes |
| cdac | both arrays of 256 units of cap_mim_m3_1, bits 7 and 6 split into groups of 32 units, in common centroid | CDAC notes |
| drivers | one inverter for each bottom-plate group, between VREFP and VREFN | sampling switches notes |
| comparator | a StrongARM latch on LVT devices followed by an SR latch | comparator notes |
| sar_logic | the register and sequencer, Verilog synthesised to sky130_fd_sc_hd and routed as a hard block | SAR logic notes |
| sar8 | the top cell, which places and wires all of them | this note |

The top cell holds only wires of its own. The comparator's clock comes from a kit cell inside the logic block, COMP is a buffered copy of the decision from the same block, and the supplies have no decoupling capacitors of our own in this version.

## Signal range

VREFP is a reference pin at the supply's nominal value and VREFN a separate pin at 0 V. The inputs have their common mode at VDD/2, set by the driving source, and each swings VREF/2 about it, so the differential full scale is plus and minus VREF.

| Figure | Value at 1.20 V |
|---|---|
| LSB, 2 VREF / 256 | 9.375 mV (8.91 mV at 1.14 V) |
| quantisation noise, LSB / sqrt(12) | 2.71 mV rms |
| ideal SNDR of a full-scale sine | 49.9 dB |

The output is offset binary. A differential input of zero lies on the threshold between codes 127 and 128.

During sampling the arrays hold mid-scale, which is also the first trial code, so nothing moves when the switches open. For trial code c the P bottom plates take the complement of c and the N plates take c. The input is stored on the top plates unattenuated, and only the steps of the arrays are divided by the top plates' parasitic Cp:

    VTOPP - VTOPN = (VINP - VINN) - a VREF (c - 128) / 128,    a = Cs / (Cs + Cp)

The comparator gives 1 when the difference is positive, and that bit is kept. The transition from code k - 1 to k therefore lies at an input of a (k - 128) LSB plus the comparator's offset, and the full scale is plus and minus a VREF.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V, for the logic, the comparator and the switches |
| VSS | ground | substrate, guard rings and shields |
| VREFP | reference | VDD's nominal value, a separate pin; the drivers' high rail |
| VREFN | reference | 0 V, a separate pin; the drivers' low rail and the terminating units |
| VINP, VINN | analog input | common mode VDD/2, each swinging VREF/2 |
| CLK | input | 9 MHz, 50 % duty cycle, nine periods a conversion |
| RST_N | input | synchronous reset, active low |
| DOUT[7:0] | output | offset binary, valid from the rising edge that starts step 0 to the next |
| EOC | output | high for the period in which DOUT is updated |
| COMP | output | the comparator's decision, for test |

VREFP and VREFN have a pin on each side of the cell, joined inside it through the drivers' rails. VDD and VSS are labelled on the left straps.

## Conversion

A step starts at a rising edge of CLK. At that edge the register takes the last decision and sets the next trial bit, and the drivers and the arrays settle while CLK is high (55.6 ns). The comparator evaluates while CLK is low, and its SR latch holds the decision until the register takes it at the next rising edge.

| Step | SAR register | SAMPLE | Comparator decides |
|---|---|---|---|
| 0 | 0000 0000 | 1 | nothing, held in reset |
| 1 | 1000 0000 | 0 | D7 |
| 2 | D7 100 0000 | 0 | D6 |
| 3 to 7 | D7 to D(9-s), 1, zeros | 0 | D(8-s) |
| 8 | D7 to D1, 1 | 0 | D0 |

The arrays hold mid-scale through step 0 whatever the register holds. DOUT takes the finished word at the rising edge that starts the next step 0, and EOC is high for that period. Reset holds the hold phase, so the bootstrap capacitors charge before the first sample, and every bench discards the first conversion after reset.

## Step budget

One step must close within the 55.6 ns of CLK high at the slow corner (ss, 110 C, 1.14 V). The figures are those of the blocks' own benches after extraction.

| Item | Measured at ss | Run | Available |
|---|---|---|---|
| register clock to DAC output | 5.31 ns (DP[6]) | `signoff sim signoff/sar8.toml sar_logic` | |
| slowest bottom plate to 0.25 LSB | 2.21 ns (bit 0) | `signoff sim signoff/sar8.toml switches` | |
| both, while CLK is high | 7.5 ns | | 55.6 ns |
| comparator decision at 0.5 LSB | 4.20 ns | `signoff sim signoff/sar8.toml comparator_timing` | 55.6 ns while CLK is low |
| input tracking error at the sampling edge, one common delay taken out | 0.044 LSB | `signoff sim signoff/sar8.toml switches` | 111 ns in step 0 |

The margin is large at 1 MS/s, so the sample rate is measured on the whole converter rather than assumed from this table.

## Floorplan

The cell is 183.33 by 215.64 um. From the bottom up it holds the logic block, the drivers, the two arrays and the row of the comparator and the switches.

| Cell | x (um) | y (um) | Size (um) |
|---|---|---|---|
| sar_logic | -50.37 to 50.37 | 2.00 to 59.12 | 100.74 x 57.12 |
| drivers | -48.87 to 48.87 | 63.12 to 75.62 | 97.74 x 12.49 |
| cdac | -81.12 to 81.12 | 77.22 to 167.02 | 162.23 x 89.81 |
| comparator | -9.79 to 9.79 | 172.22 to 211.74 | 19.58 x 39.52 |
| bootswitch, P side (mirrored) | -43.00 to -12.79 | 172.22 to 197.11 | 30.20 x 24.89 |
| bootswitch, N side | 12.79 to 43.00 | 172.22 to 197.11 | 30.20 x 24.89 |

- The two arrays are mirror images about the cell's vertical centre line, drawn by one generator. The P array is on the left.
- The comparator sits on the centre line above the arrays. Each array's top-plate spine rises on met4 out of the array beside the centre line and straight into the comparator to its input track. A met4 branch under the row reaches the switch's output. The two top-plate wires are mirror images, each 40.7 um of 0.4 um met4.
- The switches sit at the top-plate end of each array, the P switch mirrored so that both outputs are next to the comparator. VINP and VINN leave on met3 to the top edge.
- The drivers lie along the bottom edge of the arrays. Each driver's met3 output hops onto met4 in the 1.6 um gap and lands on its own met3 bus under the array. The buses of bits 1 and 0 end short of the centre line, where their drivers are, so they are carried on to them on met3. No bottom-plate line crosses the centre line, so none runs under the other side's top plate.
- The logic block sits below the drivers, away from the top plates. DP and DN leave its top edge under the drivers' input tracks and jog onto them in the 4 um gap.
- SAMPLE and CMP_CLK turn left in that gap, rise on met3 beside the left array and cross the top of the cell on met2 to the switches and the comparator's clock column. CMP comes back from the comparator's OUTP across the top and down the right side. These three are the only signals that pass the arrays, and they run outside them.
- VDD and VSS straps run on met4 down both sides. Four met5 straps over the logic block join its met4 stripes to them. The drivers' and the arrays' guard rings join the VSS straps on met2, and under the comparator's row VDD and VSS run on met4 to the comparator's and the switches' rings, with VSS crossing the VDD strap on a met5 bridge. VREFN joins the drivers' VREFN rail and the arrays' VREFN bus beside the drivers.

## Sign-off of the top cell

`signoff run signoff/sar8.toml` checks sar8 with the other cells. On the layout that `brusar layout sar8` draws, DRC (KLayout's deck and Magic's full rules), LVS and extraction pass (`signoff run signoff/sar8.toml --only drc,lvs,pex`, 18 s), and it gives sar8.area_um2 = 39533 against the area row's 60,000 um2. The extracted netlist holds 2085 MOSFETs, 656 MIM units (the two arrays with their dummies, and the switches' bootstrap capacitors) and 6744 parasitic capacitors. Antenna rules are not run by the sign-off.

Besides the units and its bit lines, the extracted TOPP carries 172.1 fF of wiring capacitance in the top cell against 160.9 fF in the cdac cell alone (sums of the capacitors on that net in build/extracted/sar8.spice and build/extracted/cdac.spice). The top's own 11.2 fF are mostly 4.9 fF more to VSS, 1.9 fF to VINP and 1.2 fF more to TOPN. The gates of the comparator's input pair and the switch's junction add more, which the wiring sums leave out.

## Carries at transistor level

The carries bench (`python3 -m brusar.benches carries`, a command bench of signoff/sar8.toml on the extracted sar8) runs the whole converter at 9 MHz with the logic block at transistor level and no noise sources. Its code is in brusar/benches/carries.py and brusar/carries.py, and its deck is benches/carries.sp. It runs three transients, each from reset, and each discards its first conversion.

1. The fit run converts three inputs: -0.15 and +0.15 LSB, which bracket the comparator's offset, and -90 LSB, which sets bit 7's weight and the input gain. The settled top-plate difference Vd is read at the end of CLK high in every step, just before the comparator's clock rises. With the trial code c(s) of Table 1 in step s and m = 1000 0000, a least-squares fit of Vd(s) = Vs - sum_k W_k (c_k(s) - m_k) over every step gives the eight weights W_k and each conversion's sampled value Vs. A line Vs = g Vin + q gives the input gain g and the pedestal q. The attenuation is sum_k W_k x 128 / (255 VREF). Every decision brackets the comparator's offset Vos, which lies between the largest Vd that gave 0 and the least Vd that gave 1, and the bench takes the bracket's middle.
2. Two carries runs side by side, one ngspice each, convert ten inputs 0.25 LSB each side of the transitions 127/128, 63/64, 191/192, 31/32 and 223/224, placed where the behavioural loop of brusar/linearity.py puts them with the fitted W, g, q and Vos. carry_errors counts the conversions whose word differs from the loop's, and table1_errors the steps of both transients in which SAMPLE, the DAC outputs, EOC, DOUT or CMP_CLK differ from Table 1 for the word that the conversion delivered. The weights are fitted again from the carries runs' own steps, and weight_change_lsb is the largest difference from the fit run's. The two carries runs share the ten inputs in halves so that a corner takes 39 periods of fit and 57 of carries end to end, each run with its own reset and discarded conversion.

The input of each conversion steps at 0.75 of step 8 of the conversion before, after that step's reading and decision, so its feedthrough to the held top plates reaches no reading. A conversion that does not finish, a waveform that ends early, a fit whose rms residual passes 0.05 LSB or whose offset bracket is empty or wider than 0.4 LSB stops the bench with an error that names the corner, the conversion and the step. Half the widest bracket and the largest residual together fill the 0.25 LSB margin, so an input placed from an accepted fit lies on its side of the transition.

Gear integration at reltol = 1e-3, which the logic bench uses, took time steps of about 0.5 ns while the comparator regenerated, against a latch time constant of about 0.2 ns, and damped the regeneration. On the schematic a decision at -0.30 LSB then settled with op and on both at 0.607 V and the SR latch kept the previous decision. The deck therefore puts a breakpoint every 0.25 ns from 0.5 to 10 ns after each fall of CLK in steps 1 to 8, through a PWL source on a node of its own, and leaves the tolerances alone. On the schematic the fit run with breakpoints from 0.5 to 15 ns and a 3 ns step limit gave the same words as a run at reltol = 1e-4 with a breakpoint every 0.1 ns and a 1 ns step limit, its readings within 0.0015 LSB and its placements within 0.001 LSB. On the extracted converter at tt a window ending at 8 ns gave the same words as the one ending at 15 ns and readings within 0.0001 LSB, and the bench's window ends at 10 ns. The comparator decides at 0.5 LSB in 4.2 ns at ss, and an input a hundred times smaller adds about a nanosecond of regeneration. At the slow, cold crossing it takes 10.7 ns, so a run there must widen the window.

### Figures after extraction

From `signoff sim signoff/sar8.toml carries` on the extracted cells, 25 min 57 s of wall time and 125 core-minutes for the three corners run side by side:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| carry_errors | 0 | 0 | 0 | 0 |
| table1_errors | 0 | 0 | 0 | 0 |
| attenuation | 0.9782 | 0.9813 | 0.9743 | |
| gain | 0.99955 | 0.99959 | 0.99949 | |
| pedestal_lsb | 0.0003 | -0.0016 | 0.0019 | |
| offset_lsb | 0.0935 | 0.0003 | 0.0006 | |
| offset_bracket_lsb | 0.114 | 0.300 | 0.299 | |
| fit_residual_lsb | 0.0153 | 0.0143 | 0.0166 | |
| weight_change_lsb | 0.0172 | 0.0142 | 0.0208 | |

| Weight (LSB) | bit 7 | bit 6 | bit 5 | bit 4 | bit 3 | bit 2 | bit 1 | bit 0 |
|---|---|---|---|---|---|---|---|---|
| tt | 125.21 | 62.615 | 31.297 | 15.649 | 7.8184 | 3.9087 | 1.9590 | 0.98097 |
| ss | 125.61 | 62.813 | 31.397 | 15.698 | 7.8448 | 3.9236 | 1.9616 | 0.98470 |
| ff | 124.71 | 62.367 | 31.172 | 15.587 | 7.7857 | 3.8904 | 1.9501 | 0.97834 |

Every one of the thirteen judged conversions of each corner gave the loop's word. At tt the carries runs converted -0.1567, +0.3433, -62.7804, -62.2804, +62.4865, +62.9865, -94.1121, -93.6121, +93.7980 and +94.2980 LSB into 127, 128, 63, 64, 191, 192, 31, 32, 223 and 224 (the report file carries.report of the tt run). An earlier version of the bench, which converted the ten inputs in one transient and paced the comparator to 15 ns, gave the same words, and weights within 0.001 LSB, at each corner. The offset at tt is the middle of a bracket of 0.114 LSB. At ss and ff the two fit inputs at -0.15 and +0.15 LSB were decided as expected and set a bracket of 0.30 LSB about zero, so there the offset is known only to lie within it.

The fit's residual, about 0.015 LSB rms, is mostly a difference of about 0.02 LSB between each fitted Vs and its step-1 reading. The held top plates still move by 0.001 to 0.0025 LSB in the 11 ns before a reading, which the fit's model has no term for. It is a twentieth of the margin.

### Hand calculation of the placement

At 127/128 the transition of the loop lies at a code level of zero, so the input there is (Vos - q) / g. With the tt figures, (0.0934929 - 0.0002724) / 0.999554 = 0.09326 LSB, and the inputs 0.25 LSB each side are -0.1567 and +0.3433 LSB, as the bench placed them. At 63/64 the level is -W7 + W6 = -125.211 + 62.6153 = -62.5957 LSB, the input (-62.5957 + 0.0932) / 0.999554 = -62.5304 LSB, and the bench placed -62.7804 and -62.2804. tests/test_carries.py holds the 127/128 case at unit gain to 1 nV.

### Weights against the cdac cell

The linearity bench steps each bottom-plate group of the extracted cdac cell alone (`signoff sim signoff/sar8.toml linearity --corner C --samples 0`, no mismatch). Its bit weights, in the same LSB, are below. The converter's weights are smaller by one factor, the same for bits 7 to 1 within 0.15 % at each corner, because the top cell adds capacitance to each top plate that the cdac cell does not have.

| Corner | cdac bit 7 | cdac bit 0 | attenuation, cdac alone | attenuation, converter | ratio | added top-plate capacitance |
|---|---|---|---|---|---|---|
| tt | 126.576 | 0.9895 | 0.98887 | 0.9782 | 0.98921 | 44 fF |
| ss | 126.798 | 0.9912 | 0.99061 | 0.98132 | 0.99063 | 38 fF |
| ff | 126.300 | 0.9874 | 0.98671 | 0.97426 | 0.98738 | 52 fF |

The added capacitance is Cs / a_cdac x (a_cdac / a_converter - 1) with Cs = 256 units of 15.68 fF. It is what the top cell puts on each top plate: 11.2 fF of its own wiring (Sign-off of the top cell, above), the comparator's input in reset, about 35 fF by the CDAC notes (the readings are taken while the comparator is in reset), and the junctions of the open sampling switch. The fixed parasitic that the CDAC's sizing budgets, 150 fF, is the comparator's input while it evaluates, which does not load the readings, so the converter's attenuation lies above the 0.9536 that the CDAC notes predict. Bit 0's ratio lies 0.2 to 0.35 % above the others, about 0.003 LSB, inside the fit's residual.
