# Comparator

The comparator is a StrongARM latch whose two outputs each drive an inverter, followed by an SR latch of two NOR2 gates and two output inverters. It evaluates while its CLK input is high and resets while CLK is low. The top cell will drive CLK with the inverse of the system clock, so the comparator decides in the low half of every period (55.6 ns at 9 MHz), while the drivers and the array settle in the high half. OUTP goes high when INP is above INN. The SAR register takes the decision at the next rising edge of the system clock, where the comparator's reset begins, and the SR latch holds it through the reset.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | evaluate while high, reset while low |
| INP, INN | analog input | the two top plates of the CDAC, common mode at VDD/2 |
| OUTP, OUTN | output | the decision, held by the SR latch; OUTP high when INP > INN |
| VDD | supply | 1.2 V |
| VSS | ground | |

## Devices

The sizes are in cells/comparator.sizes.toml, which `brusar size comparator` writes (see Sizing). `brusar netlist comparator` writes the schematic cells/comparator.spice from them, and `brusar layout comparator` draws the layout from the same table. Every finger is a separate device in both views. In the schematic each finger carries the junction area and perimeter of half a 0.29 um source or drain strip on each side, as the layout generator draws them, so that the schematic's drain capacitance is close to the layout's. The end strips of a row are whole in the layout, so the schematic is a little short there. LVS ignores these parameters.

| Group | Model | W per finger (um) | L (um) | Fingers |
|---|---|---|---|---|
| tail | nfet_01v8_lvt | 0.75 | 0.35 | 3 |
| input pair, each side | nfet_01v8_lvt | 4.0 | 0.9 | 4 |
| latch NMOS, each side | nfet_01v8_lvt | 2.0 | 0.35 | 2 |
| latch PMOS, each side | pfet_01v8_lvt | 1.0 | 0.35 | 1 |
| reset PMOS (op, on, xp, xn) | pfet_01v8_lvt | 1.5 | 0.35 | 1 |
| inverters on op and on | nfet_01v8 0.42, pfet_01v8 0.84 | | 0.15 | 1 |
| NOR2 devices | nfet_01v8, pfet_01v8 | 0.84 | 0.15 | 1 |
| output inverters | nfet_01v8 0.42, pfet_01v8 0.84 | | 0.15 | 1 |

## Sizing

`brusar size comparator --spec specs/sar8_1v2.toml --trials 150 --seed 11` sizes the tail, the input pair, the latch and the reset devices. The inverters, the SR latch and the output buffers keep the sizes of the table that the search starts from. The command needs the reduced gm/ID tables at every corner of the spec file (`make tables`).

### Hand sizing

The hand sizing comes first, from brusar/equations.py and the tables at ss (110 C), where the comparator is slowest. The command prints it and enqueues it as the first trial.

| Step | Choice | Figures |
|---|---|---|
| pair bias | 0.1 V across the tail when integration starts, L 0.55 um | gm/ID 18.3 /V at VGS 0.470 V |
| pair width | 3 mV as the worst of 40 samples needs sigma 1.235 mV, so 38.1 um2 of gate a side (69 um wide); the 120 fF input budget at ff allows 40.9 um | 10 fingers of 4 um, sigma 1.63 mV, worst of 40 about 3.95 mV |
| tail | the pair's 26.4 uA through a tail in triode at 0.1 V, 27.0 uA/um | 1 finger of 1 um |
| integration | C_int 32.4 fF with 14.6 fF of wiring, dV 1.04 V | T_int 2.55 ns, noise 0.024 LSB against the 0.2 LSB target |
| latch | 2 fingers of 1 um a device, C_out 23.5 fF with 12.4 fF of wiring | tau 178 ps against at most 1284 ps for 5 ns at 0.5 LSB |
| reset | 9.8 kohm um, the larger of C_int and C_out to 98 % of VDD in 3 ns | 0.41 um, drawn 1.5 um |

The reset's RC estimate leaves out the current that the pair goes on drawing from xp and xn into the floating tail node while CLK is low. Scored by the search's integration circuit at ss, the hand sizing with 1 um reset devices brought xp to only 97.5 % of VDD before CLK rose, short of the 98 % that the phase checks, and with 1.5 um and 2 um to 99.0 and 99.3 % (a scratch script that scored the hand sizing with each width; it is not kept). The hand sizing therefore draws 1.5 um. Scored at every corner, it misses two targets: the decision takes 5.70 ns at ss, and the input draws 172 fF at ff, where the hand estimate allowed 120 fF: less the 10.8 fF of wiring, the input circuit finds 4.0 fF for each um of pair width, against the 2.94 fF/um of Cgg that the hand sizing took from the tables. The search starts from there.

The expected largest of 40 samples of a standard normal magnitude is 2.43 (a numerical integral, checked against samples in tests/test_equations.py), so the offset target of 3 mV asks for sigma of 1.235 mV.

### Search

Optuna's TPE sampler runs the trials one after another. Before every trial the sampler is made again with the seed plus the count of finished trials, so that a study resumed from its storage asks for the same candidates as one that ran through, and a trial that an interruption left running is marked failed and asked again. The study lives in build/sizing/comparator.db by default, named by the seed and a digest of the spec file, the kept devices and the code that scores a candidate. `--storage` takes any URL of Optuna's RDB storage.

| Parameter | Grid |
|---|---|
| pair_w | 1.0 to 6.0 um in steps of 0.25 um |
| pair_l | 0.35, 0.4, 0.45, 0.55, 0.6, 0.65, 0.7, 0.8, 0.9 um (off the 0.5 um bin edge) |
| pair_fingers | 2 to 16, even, for the common-centroid quad |
| tail_w, tail_fingers | 0.5 to 4.0 um; 1 to 8 |
| latch_n_w, latch_p_w | 0.5 to 3.0 um |
| latch_n_fingers, latch_p_fingers | 1 to 4 |
| reset_w | 0.5 to 2.0 um, one finger |

Every other LVT device has L = 0.35 um. Each candidate is simulated at tt, ss and ff. For every corner four circuits stay loaded in libngspice (through ctypes), one process each, and a candidate is set with `alterparam` on its W and L and `reset`. ngspice drops m= on the kit's subcircuit line without a word, so the fingers are set with `alter` on the m of the device inside each subcircuit.

| Figure | Circuit |
|---|---|
| decision_ns | the timing bench's deck: the slower of two decisions at 0.5 LSB, each after one of the other sign, with the inputs on floating 2.4 pF top plates |
| t_int_ps, dv_v, energy_fj | the integration deck at 0.5 LSB after a decision of the other sign, on a 15 ns evaluation and a 3 ns reset; the energy is VDD times the charge that VDD delivers over one cycle |
| noise_lsb | the static case's .noise density over 1/(20 T_int) to 1/(2 T_int), times the noise bandwidth 1/(2 T_int) |
| input_ff | the current into INP at 1 MHz with CLK high, after a decision |
| offset_mv | 2.43 sigma, with sigma from the tables' Pelgrom coefficients: the pair's, and the latch NMOS pair's threshold term divided by the integration gain (gm/ID) dV |

brusar/corners.py keeps the worst of each figure over the corners by the sense of its target. The objective is the energy of a conversion (nine decisions) at the worst corner, multiplied by one plus a penalty for each target missed there: 100 per unit of relative miss for the decision time, the noise and the 120 fF input budget, and 10 for the offset. The input budget is the comparator's share of the CDAC's fixed top-plate parasitic, so it must hold; the offset target can't be met within it (see below), so its penalty only tilts the trade.

The first search left the layout out. Its best candidate had latch devices of 0.5 um and a decision time of 1.86 ns at ss, and after extraction the timing bench gave 4.52 ns, because the wiring on op and on was larger than the devices. The search's circuits now carry the junctions described under Devices and a capacitor to VSS on each internal node for the wiring, whose values are in the spec file's [comparator] table: the sums of the extracted coupling capacitors of that first layout (14.6 fF on xp and xn, 12.4 fF on op and on, 15.9 fF on the tail, 10.8 fF on INP and INN). The layout of the searched comparator has 11.5, 11.5, 16.3 and 5.1 fF there, so the allowance is larger than its wiring on every node but the tail. The same search without the timing bench had put the decision at 4.74 ns at ss on the driven integration deck, which became 5.14 ns on the timing bench after extraction, so the timing bench now gives the decision time.

### Result

From `brusar size comparator --spec specs/sar8_1v2.toml --trials 150 --seed 11`, which took 3 min 26 s and 11.5 core-minutes of user and system time on 8 cores. The best is candidate 20 of 150, at 15,244 fJ of objective. It meets the decision, noise and input targets at every corner and misses the offset target.

| Figure | tt | ss | ff | Worst | Target |
|---|---|---|---|---|---|
| decision_ns | 3.20 | 4.19 | 2.34 | 4.19 at ss | 5 |
| noise_lsb (predicted) | 0.0253 | 0.0326 | 0.0198 | 0.0326 at ss | 0.2 |
| offset_mv (worst of 40, estimated) | 5.01 | 5.05 | 4.98 | 5.05 at ss | 3 |
| input_ff | 109.7 | 105.8 | 119.4 | 119.4 at ff | 120 |
| energy_fj per decision | 201.9 | 192.1 | 216.1 | 216.1 at ff | |
| t_int_ps | 1436 | 1946 | 1018 | 1946 at ss | |
| dv_v | 0.844 | 0.784 | 0.902 | 0.784 at ss | |

The record of these figures, with the corner of each worst, is cells/comparator.sizing.toml. `brusar verify comparator` (and `brusar verify comparator --record`, which stops there) simulates every figure again with the batch benches on cells/comparator.spice, whose fingers are separate instances, and picks the worst with its own code (brusar/resimulate.py). It rejects the sizing, naming the figure with the recorded and the found worst, when the recorded worst is better by more than the scatter between the two ways of simulating (2 % for the times, the energy, the noise and dV, 1 % for the input and the offset). On the record above the two agree within 0.1 % (`brusar verify comparator --record`).

`brusar verify comparator --extracted build/extracted/comparator.spice` runs the same benches on the extracted netlist (`signoff extract signoff/sar8.toml comparator --out build/extracted`) without the wiring allowance. After extraction the decision time is within 2 % of what the search found (4.20 ns at ss), the energy 2 to 3 % higher, the predicted noise 7 to 8 % higher, T_int 13 to 15 % shorter and dV 1 to 4 % larger, because the layout's wiring on xp and xn is 3 fF less than the allowance. The input draws 104.0, 105.9 and 108.6 fF at tt, ss and ff, 5 %, 0 % and 9 % less than the search found.

### Cost of a candidate

A candidate costs 1.28 times the time of its own analyses in core time, and its wall time is 1.10 times the longest process's analyses (the timing transient), over the 150 candidates of the run above, which prints both ratios. The rest is the `alterparam` and `reset` of each circuit, the pipes between the processes, and the measurements.

## Layout

The layout is drawn by a klayout.db script that draws every device, the p+ guard rings tied to VSS around the NMOS rows and the n-well with its n+ tap ring tied to VDD. The right half is a mirror of the left. With an even finger count the input pair is a common-centroid quad of two rows. The four places where a differential pair of nets crosses the centre line (xp/xn, INP/INN, op/on, qp/qn) run one net on met3 and its twin on met2, with a VSS shield beside each crossing, and the op/on crossing is drawn the other way round from xp/xn so that the two small imbalances pull against each other. Each NOR2 gate is drawn as two islands, one for each input, so that op and on reach only their own inverter's gate. The cell is 19.58 um by 39.52 um (774 um2 in `signoff run signoff/sar8.toml`). The netlist that `signoff extract signoff/sar8.toml comparator` writes holds 108.3 fF of coupling capacitors, and in it the mirror nets differ by 0.097 fF (xp/xn), 0.065 fF (op/on), 0.075 fF (INP/INN), 0.036 fF (qp/qn) and nothing (sp/sn, tp/tn).

Magic's antenna check with the kit's rules passes on the cell (`python3 -m brusar.antenna signoff/sar8.toml`, which extracts every cell of the converter from its GDS with scripts/antenna.tcl; `make antenna` runs the same). The input pair's gates sit on the top plates in the converter, whose wires reach the sampling switches' diffusion, so the check of the top cell covers them too (converter notes).

## Figures after extraction

From `signoff run signoff/sar8.toml` (noise and offset, values from build/signoff/sar8/spec/values.csv and each run's command.log) and `signoff sim signoff/sar8.toml comparator_timing --corner C` (timing), on the netlist that signoff extracts from the layout of the searched comparator. The noise figure is given with the standard error of its fit, and beside it the .noise prediction that the bench makes on the same netlist.

| Figure | tt | ss | ff | Limit or target |
|---|---|---|---|---|
| noise_lsb (LSB rms) | 0.0231 +- 0.0029 | 0.0256 +- 0.0033 | 0.0138 +- 0.0019 | 0.3 (limit), 0.2 (target) |
| noise predicted by the bench | 0.0273 | 0.0350 | 0.0214 | |
| offset_mv, worst of 40 samples | 4.20 | 4.27 | 4.17 | 3 (stretch row and target) |
| offset_mv, rms of 40 samples | 1.97 | 1.99 | 1.96 | |
| decision_ns at 0.5 LSB | 3.18 | 4.20 | 2.30 | 5 (target) |
| kickback_lsb on 2.4 pF | 0.208 | 0.222 | 0.204 | none |

Before the search the same runs gave noise of 0.0137, 0.0215 and 0.0168 LSB and a decision time of 1.74, 2.32 and 1.25 ns at tt, ss and ff, with a worst offset of 5.17, 5.52 and 4.92 mV. An earlier run of the same search, whose hand sizing drew reset devices of 1 um that fail at ss (see Hand sizing), chose a pair of 14 fingers of 1.75 um at L 0.6 um, a tail of 2 x 1.5 um, latch NMOS of 3 x 0.75 um, latch PMOS of 0.5 um and reset devices of 2 um. After extraction the same runs gave it noise of 0.0265, 0.0195 and 0.0141 LSB, a worst offset of 5.02, 5.33 and 4.83 mV and a decision time of 2.61, 3.53 and 1.82 ns at tt, ss and ff. After extraction a decision of the present comparator draws 207, 198 and 220 fJ from VDD at tt, ss and ff (`brusar verify comparator --extracted build/extracted/comparator.spice`).

## Noise count after extraction

Before the search the noise bench gave 0.0137 LSB at tt after extraction against its own prediction of 0.0224, a ratio of 0.61, under the 0.71 that the schematic test holds. The question was whether that gap is the count's scatter or a real difference in noise bandwidth, so the bench was run again with longer counts outside CI, on the comparator as it was before the search, by `python3 scripts/noise_count_study.py NETLIST tt PER_LEVEL FOLDER` (the bench's own code with a chosen number of decisions at each of its six levels). NETLIST was the extracted netlist of that layout or its schematic.

| Netlist | Decisions a level | noise_lsb | Prediction | Ratio | T_int (ps) |
|---|---|---|---|---|---|
| extracted | 30 | 0.0137 +- 0.0019 | 0.0224 | 0.61 +- 0.09 | 609 |
| schematic | 30 | 0.0260 +- 0.0032 | 0.0286 | 0.91 +- 0.11 | 367 |
| extracted | 150 | 0.0192 +- 0.0011 | 0.0224 | 0.86 +- 0.05 | 609 |
| extracted, the earlier searched sizing, at ss | 150 | 0.0270 +- 0.0015 | 0.0287 | 0.94 +- 0.05 | 1583 |

The first 180 decisions of the 150 run are the 30 run's, decision for decision, so the longer count extends the same random sequence. Cut into five blocks of 30 a level, the 150 run gives ratios of 0.61, 0.95, 0.73, 0.92 and 0.97. The 0.61 was therefore a low draw of the count, and with five times the count the extracted comparator's noise is 0.86 of the prediction, 2.8 standard errors under it. The study checked two other causes and found each under 1 %: the band of the density average, and the slope of the density across that band. The earlier searched sizing (see Figures after extraction) had given 0.0195 +- 0.0027 LSB at ss with 30 decisions a level, 0.68 of its prediction; with 150 a level (`python3 scripts/noise_count_study.py build/extracted/comparator.spice ss 150 searched_ss150`, 903 s) it gives 0.94 +- 0.05. The present sizing's counts of 30 a level give 0.85, 0.73 and 0.64 of the prediction at tt, ss and ff (standard errors 0.11, 0.09 and 0.09); the long count was not repeated on it. The bench's figure at 30 decisions a level carries a standard error of about 13 %, and the row's limit of 0.3 LSB is more than ten times the figures measured.

## Benches

The three benches are signoff command benches (`python3 -m brusar.benches NAME`) that write their ngspice decks from the templates in benches/. `brusar verify comparator` runs the same code on the schematic.

- comparator_noise: the static case (the tail and the pair at their integration-phase bias, drains held at VDD) gives the input-referred density in .noise, averaged from 1/(20 T_int) to 1/(2 T_int). A trrandom source (type 2) of that density, with 20 steps per integration time, is put in series with INP. The trip point is found with the noise off, and then 30 decisions at each of six levels around it are counted and a Gaussian is fitted by maximum likelihood. The fit's Nelder-Mead search starts at the levels' weighted mean with a first simplex of fixed size, a tenth of the levels' span in the mean and 0.1 in log sigma. With scipy's default simplex, which scales with the start, levels centred on 0 V gave a mean that was a rounding residue (5e-20 V), the search did not move, and a true trip point of 0.1 mV came out at 3e-20 V with sigma 5 % high (tests/test_measure.py holds that case). After the change the bench gave the same figures at tt on the extracted cell as before it, noise_lsb 0.0231128 and noise_se_lsb 0.0028702 (`signoff sim signoff/sar8.toml comparator_noise --corner tt`), and 0.0354 and 0.0043 LSB on the schematic (`signoff sim signoff/sar8.toml comparator_noise --corner tt --schematic`). Every counted decision follows a set-up decision of one sign, so the latch's hysteresis stays out of the fit. The evaluation lasts 12 integration times (5 ns at least and never more than the 55.5 ns that the SAR gives), and OUTP is read at the end of the following 3 ns reset, so that a decision still open when CLK falls is settled by the SR latch. The converter gives every decision the full 55.5 ns instead, which the bench does not simulate because every trrandom step costs time points.
- comparator_offset: one mismatch sample per run. The trip point is found by bisection with the noise off, once after a low and once after a high decision, and offset_mv is the absolute value of their middle.
- comparator_timing: decision_ns is the slower of the two signs at 0.5 LSB, each after a decision of the other sign. kickback_lsb is the largest change of v(INP) - v(INN) over one decision and reset, with each input a floating 2.4 pF node. The search was scored on 2.4 pF, and the drawn array has 4.0 pF a side, so the kickback on the converter's top plates is smaller than the bench's figure.

The timing figures are compared at tt on the schematic with a second simulation in which ideal sources drive the inputs (tests/test_comparator_benches.py). There ngspice's own measure gives the decision time, and the differential charge that the sources deliver over one decision and reset, divided by 2.4 pF, gives the kickback. On the searched schematic, which has no wiring, the bench gives 1.889 ns against 1.847 ns and 0.192 against 0.199 LSB (`python3 -m pytest -s tests/test_comparator_benches.py -k driven`), and the test allows 15 % and 20 %.

The noise bench agrees with two independent estimates at tt on the schematic (tests/test_comparator_benches.py): the .noise density times the integration's noise bandwidth, and the hand equation 4 k T gamma / ((gm/ID) C_int dV) with gm/ID from the static case's operating point and C_int and dV from a transient. The test holds the ratio between 0.71 and 1.41. The search's predicted noise for the present sizing at tt is held in the same file against the bench's own prediction on the schematic with the wiring allowance, within 2 %, and against the bench's count on the schematic without it, within a factor of 2 either way. The search's energy per decision is held within 2 % against ngspice's own integral of the supply current over one cycle (tests/test_search_comparator.py). tests/test_noise_static.py drives the static case with the trrandom source and compares the transient variance of a filtered output with the variance that .noise integrates, within 10 %.

## Timing in sign-off

The comparator decides while CLK is low, from the rise of CMP_CLK, which the SAR logic makes from CLK, and the SAR register takes the decision at the next rising edge of CLK. The step budget gives a decision at 0.5 LSB 10 ns of that phase, twice the design target of 5 ns. What remains of the 55.6 ns is the margin. It serves CMP_CLK's delay after CLK falls, the path from CMP through the logic to the flip-flops and their set-up, and inputs smaller than 0.5 LSB, whose regeneration takes one latch time constant longer (178 ps at ss by the hand sizing) for each factor of e by which they are smaller. The row decision_time in signoff/sar8.toml holds decision_ns at 10 ns at tt, ss and ff.

The row kickback holds kickback_lsb at 0.5 LSB. The top plates float while the comparator decides, so a differential kick that stayed on them would add to the input of the next decision. Half an LSB is the DNL limit, and a kick under it can move a later decision's threshold by no more than the DNL row allows.

| Figure | tt | ss | ff | ss, -40 C, 1.14 V | ff, 110 C, 1.14 V | Row |
|---|---|---|---|---|---|---|
| decision_ns at 0.5 LSB | 3.18 | 4.20 | 2.30 | 10.73 | 2.55 | 10 |
| kickback_lsb on 2.4 pF | 0.208 | 0.222 | 0.204 | 0.179 | 0.244 | 0.5 |

The three corners are from `signoff sim signoff/sar8.toml comparator_timing`, and the two crossings from `signoff sim signoff/sar8.toml comparator_timing --corner ss --at temp=-40` and `signoff sim signoff/sar8.toml comparator_timing --corner ff --at temp=110 --at vdd=1.14`, all on the extracted comparator. The slow, cold crossing misses the 10 ns of the step budget by 0.73 ns. That miss is not a row, because sign-off's pending list can't hold a row that the specification does not have. It stays on the project's pending list under brusar:crossings with its figure. The figure decision_ns is counted from the comparator's own clock, so it leaves out CMP_CLK's delay after CLK falls, which is long at this crossing. A conversion at 1.5 MS/s fails there (SAR logic notes, section At the slow, cold crossing).

## Offset against the top plate's parasitic budget

The offset is set by the input pair's area, and the search's estimate adds the latch NMOS pair's threshold mismatch divided by the integration gain (gm/ID) dV. For the comparator before the search (pair of 8 fingers of 4 um by 0.5 um, latch NMOS of 2 fingers of 1 um) that latch term is 0.47 mV, against the 0.55 mV that `brusar tables offset` left unexplained by the pair (gm/ID tables notes, section The comparator's offset). For the first searched sizing, with 0.5 um latch devices, the pair alone predicted an rms of 1.98 mV and the 40 samples after extraction gave 2.24 mV at tt. The latch term, 0.82 mV, closes most of that gap, so it entered the estimate. The latch PMOS pair is left out, because it turns on only once op and on have fallen by a threshold.

After extraction the 40 samples of the searched comparator have an rms of 1.96 to 1.99 mV at the three corners, and the worst of 40 is 4.20, 4.27 and 4.17 mV at tt, ss and ff, with 6 or 7 of each 40 above 3 mV (`signoff run signoff/sar8.toml`, values from build/signoff/sar8/spec/values.csv). The search estimated 5.05 mV as the worst of 40 at ss (sigma 2.08 mV, of which the pair's threshold term is 2.01 mV and the latch's 0.54 mV). The worst of 40 is a loose figure. Before the search, signoff's 40 seeds gave 4.92 to 5.52 mV at the three corners after extraction, and the seeds of `brusar verify comparator` gave 5.33 and 5.61 mV at ff and ss on the schematic (gm/ID tables notes, section The comparator's offset).

Meeting 3 mV as the worst of 40 needs sigma of 1.235 mV. With the latch term at 0.54 mV, the pair needs sigma of 1.11 mV, about 47 um2 of gate a side, 3.3 times the 14.4 um2 it has. Scored by the search's circuits with the present tail and latch, reset devices of 2 um (1.5 um no longer resets xp in time) and a pair of 16 fingers of 4.75 um at L 0.6 um (45.6 um2), the estimate is 2.98 mV, the decision takes 4.41 ns at ss, the input draws 344 fF at ff, and a decision takes 431 fJ (3.9 pJ a conversion, against 1.9 pJ now). The CDAC's fixed top-plate parasitic would grow from 150 to 374 fF, and `brusar size cdac --extracted build/extracted/cdac.spice` with fixed_parasitic_ff = 374 in a copy of the spec file gives 4.20 um units and 9.7 pF per side, drawing 15.5 pC of reference charge per conversion (15.5 uA at 1 MS/s), against 2.65 um, 4.0 pF and 6.4 pC now. The input budget therefore holds the pair, and the offset row stays open with its figure. Offset shifts the whole transfer, so it does not enter DNL, INL or SNDR.

## Hysteresis

The first version drove an SR latch of two NAND2 gates from op and on directly. The NAND gates loaded op and on differently in each latch state, so the trip point moved with the previous decision, by 1.1 to 1.5 mV either way on the schematic (hysteresis_mv of `brusar verify comparator`, 40 samples at each corner). In a conversion that is a threshold shift of 0.13 LSB that depends on the previous bit. op and on now drive one inverter each, and those inverters feed an SR latch of two NOR2 gates. During reset both inverters sit in the same state whatever the latch holds, so op and on see equal loads. A nominal run of the offset bench on the schematic then gives a hysteresis of 0.016 mV at tt and ss, which is its resolution, and the decision at 0.5 LSB became faster (0.96 against 1.09 ns at tt). The noise and offset benches still set the previous decision before each measured one.

## Planted faults

The patch tests/faults/comparator_pair_minimum.patch sets the input pair to one finger of W 0.42 um and L 0.15 um. For the study below it was applied with `patch -p1` in a copy of the tree, and `brusar netlist comparator` and `brusar layout comparator` were then run in that copy; no fault entry plants it. On the searched comparator's schematic at ss the noise bench gives 0.059 LSB (standard error 0.0077; the .noise prediction is 0.083, and the integration takes 9.6 ns), well under the 0.3 LSB row, as the design review's estimate for an all-minimum comparator expected (the bench's own code on the patched schematic, `brusar.benches.comparator.noise` called from a scratch script in that copy). On the patched layout, extracted by `signoff sim signoff/sar8.toml comparator_noise --corner ss` in that copy, the bench stops with an error because the trip point lies outside its search range of 32 mV, so it gives no figure. The noise row therefore does not catch the fault, and it stays on the pending list with these figures.

The patch tests/faults/optimiser_best_corner.patch makes the corner aggregate of brusar/corners.py take the best corner of every figure instead of the worst. Its fault entry in signoff/sar8.toml builds a 20-trial search with seed 11 on the patched copy (`python3 -m brusar.cli size comparator --trials 20 --seed 11`) and runs `python3 -m brusar.cli verify comparator --record` on the record that it writes, which must fail with the words "sizing rejected". In `signoff run signoff/sar8.toml` the patched search chose candidate 18 of 20, whose record gives a worst decision time of 3.04 ns at ff; the check found 5.51 ns at ss, past the 5 ns target, and rejected the record on all seven figures, each recorded at its best corner and found worse at another (build/signoff/sar8/faults/optimiser_best_corner/command.log).
