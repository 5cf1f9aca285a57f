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

The margin is large at 1 MS/s, so the sample rate is measured on the whole converter rather than assumed from this table. At 1.5 MS/s CLK is high for 37 ns, and the conversion bench converts there at tt, ss and ff (section Conversion at transistor level). A conversion at 1.5 MS/s fails at ss, -40 C and 1.14 V (SAR logic notes, section At the slow, cold crossing).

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

The sign-off runs no antenna rules on the analog cells, so we run Magic's own with the kit's rules on every cell of signoff/sar8.toml (`python3 -m brusar.antenna signoff/sar8.toml`, or `make antenna`; CI runs it after the views). scripts/antenna.tcl reads a cell's GDS, extracts it and runs Magic's antenna check in its debug mode, which prints each violating gate, and brusar/antenna.py names the net of each and fails on any violation, on a missing GDS, on a Magic that does not finish and on any line of Magic's output that it does not know. Every cell passes, sar8 with it. Magic's extraction of sar8 warns four times that the VREFP and VREFN labels each sit on two met1 pieces that the top cell does not join, at the pins on either side; they are joined through the drivers' rails inside that cell, as LVS finds. A probe with every limit of a scratch copy of the technology file divided by 1000 ranked the nets of sar8 by their share of the limit: the logic block's CMP on metal3 at 0.51, its SAMPLE on metal3 at 0.44, CLK on metal4 at 0.39, and the top plates on metal4 at 0.05, whose wires reach the sampling switches' diffusion. The check's tests (tests/test_antenna.py) draw a gate on a 200 um met1 wire, ratio 1926 against 400, which fails, and the same with a 4 um2 diode, which passes.

Besides the units and its bit lines, the extracted TOPP carries 172.1 fF of wiring capacitance in the top cell against 160.9 fF in the cdac cell alone (sums of the capacitors on that net in build/extracted/sar8.spice and build/extracted/cdac.spice). The top's own 11.2 fF are mostly 4.9 fF more to VSS, 1.9 fF to VINP and 1.2 fF more to TOPN. The gates of the comparator's input pair and the switch's junction add more, which the wiring sums leave out.

## The logic as its RTL

With the logic block at transistor level a CLK period of the extracted converter takes about 13 s at one thread, and the block's 1828 MOSFETs and 6027 parasitic capacitors take nearly all of it. The analog core alone, 257 MOSFETs, 656 MIM units and 717 capacitors, takes about 1 s a period. The benches that need many conversions but no property of the logic's transistors therefore hold the logic as its own RTL (rtl/sar_logic.v), compiled by Verilator into a library for ngspice's d_cosim (`make logic` builds build/cosim/sar_logic.so).

brusar/cosim.py makes that netlist from the extracted sar8. It removes every device with a node inside the logic block (their nets start with xlogic_), then every capacitor left on a node that nothing else touches, and puts in the RTL with its bridges. The inputs CLK, RST_N and CMP cross at VDD/2 with 0.1 ns of delay, and the outputs leave with 0.2 ns edges between 0 and VDD. d_cosim gives every output one delay, which the benches set at each corner to the logic's clk_to_dac from the sar_logic bench less the bridges' 0.2 ns (benches/models.toml: 3.86, 5.31 and 2.79 ns at tt, ss and ff). CMP_CLK, which the block makes from CLK through gates, is late by the same delay, which shortens the comparator's time and is on the safe side. The model draws no current and cannot glitch, so supply current, the logic's glitch rows and Table 1 stay with the runs that hold the logic at transistor level.

On the fit deck at tt the RTL gave the same four words as the transistor-level logic and settled top-plate readings within 0.007 LSB. The weights that the conversion bench fits again from its transistor-level runs differ from the RTL fit's by 0.013 LSB at most (weight_change_lsb, below).

## Conversion at transistor level

The conversion bench (`python3 -m brusar.benches conversion`, a command bench of signoff/sar8.toml on the extracted sar8) measures the converter's own weights and converts inputs that those weights place, with no noise sources. Its code is in brusar/benches/conversion.py and brusar/measure/conversion.py, and its deck is benches/conversion.sp. It runs four transients at each corner, each from reset, and each discards its first conversion.

1. The fit run holds the logic as its RTL and converts three inputs at 1 MS/s: -0.15 and +0.15 LSB, which bracket the comparator's offset, and -90 LSB, which sets bit 7's weight and the input gain. The settled top-plate difference Vd is read at the end of CLK high in every step, just before the comparator's clock rises. With the trial code c(s) of Table 1 in step s and m = 1000 0000, a least-squares fit of Vd(s) = Vs - sum_k W_k (c_k(s) - m_k) over every step gives the eight weights W_k and each conversion's sampled value Vs. A line Vs = g Vin + q gives the input gain g and the pedestal q. The attenuation is sum_k W_k x 128 / (255 VREF). Every decision brackets the comparator's offset Vos, which lies between the largest Vd that gave 0 and the least Vd that gave 1, and the bench takes the bracket's middle. DNL and INL of the converter (dnl_lsb_top, inl_lsb_top) come from the fitted weights through the behavioural loop of brusar/measure/linearity.py.
2. Two carries runs at 1 MS/s, side by side, convert ten inputs 0.25 LSB each side of the transitions 127/128, 63/64, 191/192, 31/32 and 223/224, placed where the loop puts them with the fitted W, g, q and Vos. The weights are fitted again from these runs' own steps, and weight_change_lsb is the largest difference from the fit run's.
3. A run at 1.5 MS/s (CLK at 13.5 MHz), beside them, converts the centres of codes 1, 254, 127 and 128 in that order: both ends of the range, each a full-scale step from the input before it, and the major carry.

The last three runs hold the logic at transistor level. carry_errors counts the conversions of step 2 whose word differs from the loop's, and table1_errors the steps of those three runs in which SAMPLE, the DAC outputs, EOC, DOUT or CMP_CLK differ from Table 1 for the word that the conversion delivered. sample_rate_msps is the highest of the two rates at which every conversion of that rate and of the rate below it returned the loop's word, 0 when none did, and 0 when the DNL or INL from the weights passes 0.5 LSB. supply_current_ua and reference_current_ua are the mean currents of VDD and VREFP over the whole conversions of the two runs at 1 MS/s, from the step 0 of the first conversion kept to the step 0 after the last. The carries cover codes 31 to 224 at 1 MS/s, and codes 1 and 254 are converted only at 1.5 MS/s, where each step is shorter.

The input of each conversion steps at 0.75 of step 8 of the conversion before, after that step's reading and decision, so its feedthrough to the held top plates reaches no reading. A conversion that does not finish, a waveform that ends early, a fit whose rms residual passes 0.05 LSB or whose offset bracket is empty or wider than 0.4 LSB stops the bench with an error that names the corner, the conversion and the step. Half the widest bracket and the largest residual together fill the 0.25 LSB margin, so an input placed from an accepted fit lies on its side of the transition.

Gear integration at reltol = 1e-3, which the logic bench uses, took time steps of about 0.5 ns while the comparator regenerated, against a latch time constant of about 0.2 ns, and damped the regeneration. On the schematic a decision at -0.30 LSB then settled with op and on both at 0.607 V and the SR latch kept the previous decision. The deck therefore puts a breakpoint every 0.25 ns from 0.5 to 10 ns after each fall of CLK in steps 1 to 8, through a PWL source on a node of its own, and leaves the tolerances alone. On the schematic the fit run with breakpoints from 0.5 to 15 ns and a 3 ns step limit gave the same words as a run at reltol = 1e-4 with a breakpoint every 0.1 ns and a 1 ns step limit, its readings within 0.0015 LSB and its placements within 0.001 LSB. On the extracted converter at tt a window ending at 8 ns gave the same words as the one ending at 15 ns and readings within 0.0001 LSB, and the bench's window ends at 10 ns. The comparator decides at 0.5 LSB in 4.2 ns at ss, and an input a hundred times smaller adds about a nanosecond of regeneration. At the slow, cold crossing it takes 10.7 ns, so a run there must widen the window.

### Figures after extraction

From `signoff sim signoff/sar8.toml conversion` on the extracted cells, 36 min 38 s of wall time and 150 core-minutes for the three corners, run beside the FFT bench and about six other simulations on the machine:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| sample_rate_msps | 1.5 | 1.5 | 1.5 | 1.0 or more |
| supply_current_ua | 14.49 | 13.98 | 15.06 | 40 or less |
| reference_current_ua | 8.91 | 9.75 | 8.19 | |
| dnl_lsb_top | 0.019 | 0.019 | 0.022 | |
| inl_lsb_top | 0.021 | 0.019 | 0.025 | |
| carry_errors | 0 | 0 | 0 | 0 |
| table1_errors | 0 | 0 | 0 | 0 |
| wrong_codes_1000k, wrong_codes_1500k | 0, 0 | 0, 0 | 0, 0 | |
| attenuation | 0.97816 | 0.98128 | 0.97423 | |
| gain | 0.99946 | 0.99951 | 0.99937 | |
| pedestal_lsb | -0.0023 | -0.0036 | -0.0014 | |
| offset_lsb | 0.0934 | 0.0003 | 0.0006 | |
| offset_bracket_lsb | 0.114 | 0.300 | 0.300 | |
| fit_residual_lsb | 0.0196 | 0.0182 | 0.0209 | |
| weight_change_lsb | 0.0110 | 0.0098 | 0.0127 | |

| Weight (LSB) | bit 7 | bit 6 | bit 5 | bit 4 | bit 3 | bit 2 | bit 1 | bit 0 |
|---|---|---|---|---|---|---|---|---|
| tt | 125.21 | 62.609 | 31.300 | 15.646 | 7.8170 | 3.9091 | 1.9594 | 0.98122 |
| ss | 125.61 | 62.809 | 31.398 | 15.696 | 7.8436 | 3.9246 | 1.9614 | 0.98498 |
| ff | 124.71 | 62.359 | 31.175 | 15.584 | 7.7845 | 3.8898 | 1.9512 | 0.97866 |

Every one of the fourteen judged conversions of each corner gave the loop's word. At tt the carries runs converted -0.1542, +0.3458, -62.7882, -62.2882, +62.4890, +62.9890, -94.1147, -93.6147, +93.8057 and +94.3057 LSB into 127, 128, 63, 64, 191, 192, 31, 32, 223 and 224, and the run at 1.5 MS/s -123.7103, +123.8939, -0.3983 and +0.5866 LSB into 1, 254, 127 and 128 (conversion.report of the tt run). The offset at tt is the middle of a bracket of 0.114 LSB. At ss and ff the two fit inputs at -0.15 and +0.15 LSB were decided as expected and set a bracket of 0.30 LSB about zero, so there the offset is known only to lie within it.

The earlier carries bench fitted the same weights with the logic at transistor level (`signoff sim signoff/sar8.toml carries` at commit 7dfa784): 125.21, 62.615, 31.297, 15.649, 7.8184, 3.9087, 1.9590 and 0.98097 LSB at tt, within 0.007 LSB of the RTL fit's, and its ten carries gave the same words at each corner.

The fit's residual, about 0.02 LSB rms, is mostly a difference of about 0.02 LSB between each fitted Vs and its step-1 reading. The held top plates still move by 0.001 to 0.0025 LSB in the 11 ns before a reading, which the fit's model has no term for. It is a twelfth of the margin.

### Supply current against the blocks' own

The conversion bench's 14.49 uA at tt was compared with the sum of the blocks' own currents at tt, each from its own bench on the extracted cells:

| Block | Current at 1 MS/s | Run |
|---|---|---|
| SAR logic | 12.19 uA | `signoff sim signoff/sar8.toml sar_logic`, logic_current_ua at tt |
| comparator | 1.38 uA, eight decisions of 207 fJ from 1.2 V | `brusar verify comparator --extracted build/extracted/comparator.spice` (comparator notes) |
| sampling switches, both | 0.19 uA | the switches bench's steps deck at tt with i(vdd) written out, averaged over its last two conversions |
| sum | 13.76 uA | |

The sum is 5 % under the converter's figure. In the converter the logic sees the comparator's real decisions, some of them near the offset, where the latch regenerates for longer, and drives the COMP and DOUT pins. The drivers take their current from VREFP and VREFN, not VDD.

### Energy per conversion

At 1 MS/s, from the bench's currents and each corner's own VDD (VREFP at VDD):

| Corner | VDD only | VDD and VREFP |
|---|---|---|
| tt, 1.20 V | 17.4 pJ | 28.1 pJ |
| ss, 1.14 V | 15.9 pJ | 27.1 pJ |
| ff, 1.26 V | 19.0 pJ | 29.3 pJ |

### Hand calculation of the placement

At 127/128 the transition of the loop lies at a code level of zero, so the input there is (Vos - q) / g. With the tt figures, (0.093394 + 0.0023235) / 0.99946 = 0.09577 LSB, and the inputs 0.25 LSB each side are -0.1542 and +0.3458 LSB, as the bench placed them. At 63/64 the level is -W7 + W6 = -125.2094 + 62.6091 = -62.6003 LSB, the input (-62.6003 + 0.0957) / 0.99946 = -62.5384 LSB, and the bench placed -62.7882 and -62.2882. tests/test_conversion.py holds the 127/128 case at unit gain to 1 nV.

### Weights against the cdac cell

The linearity bench steps each bottom-plate group of the extracted cdac cell alone (`signoff sim signoff/sar8.toml linearity --corner C --samples 0`, no mismatch). Its bit weights, in the same LSB, are below. The converter's weights are smaller by one factor, the same for bits 7 to 1 within 0.15 % at each corner, because the top cell adds capacitance to each top plate that the cdac cell does not have.

| Corner | cdac bit 7 | cdac bit 0 | attenuation, cdac alone | attenuation, converter | ratio | added top-plate capacitance |
|---|---|---|---|---|---|---|
| tt | 126.576 | 0.9895 | 0.98887 | 0.97816 | 0.98917 | 44 fF |
| ss | 126.798 | 0.9912 | 0.99061 | 0.98128 | 0.99058 | 39 fF |
| ff | 126.300 | 0.9874 | 0.98671 | 0.97423 | 0.98735 | 52 fF |

The added capacitance is Cs / a_cdac x (a_cdac / a_converter - 1) with Cs = 256 units of 15.68 fF. It is what the top cell puts on each top plate: 11.2 fF of its own wiring (Sign-off of the top cell, above), the comparator's input in reset, about 35 fF by the CDAC notes (the readings are taken while the comparator is in reset), and the junctions of the open sampling switch. The fixed parasitic that the CDAC's sizing budgets, 150 fF, is the comparator's input while it evaluates, which does not load the readings, so the converter's attenuation lies above the 0.9536 that the CDAC notes predict. Bit 0's ratio lies 0.2 to 0.35 % above the others, about 0.003 LSB, inside the fit's residual.

## Spectrum

The FFT bench (`python3 -m brusar.benches fft`, a command bench of signoff/sar8.toml on the extracted sar8) converts a coherent sine near Nyquist with the logic as its RTL. Its code is in brusar/benches/fft.py and brusar/measure/spectrum.py, and it shares the conversion bench's deck.

- It first runs the conversion bench's fit run, with no noise, and takes the measured full scale from the loop's first and last transitions, stretched to 256 codes (250.5 LSB of input at tt), and its centre.
- The input is a sine at -1 dBFS of that full scale about that centre, at M / N of the sample rate with N = 64 and M = 31 (odd, prime to N, 484.4 kHz at 1 MS/s). The 64 samples are shared by two records of 32 that run side by side, each from its own reset and discarded conversion, and each record's sine starts at the phase of its first sample.
- The comparator's noise is a trrandom source in series with the gates of the comparator's P input pair, with the input-referred sigma of the comparator_noise bench at the corner (benches/models.toml: 0.0231, 0.0256 and 0.0138 LSB at tt, ss and ff). It takes a new value a quarter period after each rising edge of CLK, while the comparator is in reset, so each decision sees one sample.
- kT/C is a trrandom source in series with VINP, with sigma sqrt(2 k T / Cs) for the two arrays sampled apart (Cs = 4.014 pF, the CDAC notes; 45 uV at 27 C), the temperature from the corner's .temp. It takes a new value in step 4 of each conversion with CLK high, so each sample sees one.
- Each record has its own seed (11 and 12), set by `setseed` before the transient.
- A change of either noise source on an edge of CLK stopped ngspice on a time step too small, because its breakpoint lay a rounding error from CLK's, and so did two changes at the same instant. That is why each takes its value at its own point inside CLK high.

sndr_db and sfdr_db come from the FFT of the 64 codes with no window: the signal in bin M, noise and distortion in every other bin but DC, SFDR against the largest of them, and ENOB = (SNDR - 1.76) / 6.02. sndr_fit_db is the SNDR of a least-squares fit of an offset and a sine at M / N to the same codes. A record that is not coherent or shorter than 32 samples is refused. The measurement's tests (tests/test_spectrum.py) give 49.81 dB for an ideal 8-bit quantiser of a full-scale sine at N = 4096, against 49.9 dB by the formula.

From `signoff sim signoff/sar8.toml fft` on the extracted cells, 27 min 34 s of wall time and 65 core-minutes for the three corners beside the conversion bench:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| sndr_db | 48.65 | 48.72 | 48.62 | 45 or more |
| sfdr_db | 56.84 | 58.20 | 57.89 | |
| enob | 7.79 | 7.80 | 7.78 | |
| sndr_fit_db | 48.65 | 48.72 | 48.62 | |
| signal_codes | 114.01 | 114.02 | 114.02 | |

The sine fit agrees with the FFT to the last printed digit at each corner, as it must for a coherent record. The signal's 114.0 codes of amplitude are -1 dBFS of 128 codes (114.08), so the measured full scale and the converter's own agree to 0.1 %. An ideal quantiser at -1 dBFS gives 48.9 dB, and one record of 64 samples scatters by about 1 dB about that, so the converter's noise (the comparator's 0.02 LSB and kT/C's 0.005 LSB against the quantisation's 0.29 LSB) does not show at this length.

The same record at tt was also run once outside sign-off with the logic at transistor level in both records (the bench's function fft with transistors=True, with the same fit, seeds and noise; 2 h 38 min of wall time beside other runs, most of it at the lowest priority). It gave sndr_db = 47.998 dB against 48.646 dB with the RTL, sfdr_db 58.14 against 56.84 dB, and 8 of the 64 codes one code apart. We have not traced what moves those decisions; the logic's switching on the supplies and the top plates is the difference between the two runs. Its fit gave the same full scale and centre as the bench's. The difference, 0.65 dB, is inside the scatter of one record of 64 samples, and both lie 3 dB or more above the 45 dB row.

The fixed seeds repeat the figure exactly. An earlier run of the bench at tt, with a netlist of the same core written by a scratch copy of brusar/cosim.py, gave sndr_db = 48.6459 and the same 64 codes as the run above, and the clean-clone CI run at commit 9f2cbbb printed the same sndr_db at tt, ss and ff. tests/test_fft_bench.py runs the deck's noise sources around a stand-in for sar8 twice with one seed and once with another, and holds the first two waveforms equal and the third different.

## On the schematic: brusar verify sar8

`brusar verify sar8` runs the conversion bench and the FFT bench on the converter's schematic at tt, ss and ff, and `make verify` runs it after the comparator and the cdac cell. The netlist that it simulates is a file that it writes, build/verify/sar8/sar8.schematic.spice: cells/sar8.spice with the four cells' netlists from cells/, the logic's netlist of kit cells that `make logic` writes (build/sar_logic/sar_logic.spice) and the kit's own netlists of those cells. It judges every figure against the spec file's limits and against the rows of our own in signoff/sar8.toml (carry_errors and carry_table1_errors among them), writes build/verify/sar8/results.csv and summary.md, and exits 1 on a miss. brusar/verify.py shares the cores among the runs: a job starts when its ngspice runs fit beside those already going, the FFT at a corner keeps eight going and the conversion bench three, and `--jobs` sets how many cores there are.

- The FFT takes N = 512 and M = 255 (odd and prime to 512, 498.0 kHz at 1 MS/s), in eight records of 64 samples with the seeds 11 to 18, one a record, and the logic as its RTL, as in sign-off.
- The conversion bench is the one of sign-off, with one change in its three runs at transistor level, the register pace below.
- In the schematic the comparator's noise sits in series with the comparator instance's INP pin, where the extracted netlist has the gates of its P pair, and brusar/cosim.py takes out the instance of sar_logic in place of the devices on the xlogic_* nets.

From `brusar verify sar8` (47 min 17 s of wall time and 262 core-minutes on 8 cores, with the scratch comparison below running beside it at a lower priority for its first 30 minutes):

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| sndr_db (N = 512) | 48.83 | 48.91 | 48.55 | 45 or more |
| sfdr_db | 63.72 | 62.25 | 64.05 | |
| enob | 7.82 | 7.83 | 7.77 | |
| sndr_fit_db | 48.83 | 48.91 | 48.55 | |
| sample_rate_msps | 1.5 | 1.5 | 1.5 | 1 or more |
| supply_current_ua | 7.02 | 6.92 | 7.53 | 40 or less |
| reference_current_ua | 6.56 | 7.35 | 5.88 | |
| dnl_lsb_top | 0.0184 | 0.0174 | 0.0194 | |
| inl_lsb_top | 0.0173 | 0.0167 | 0.0176 | |
| carry_errors | 0 | 0 | 0 | 0 |
| table1_errors | 0 | 0 | 0 | 0 |
| attenuation | 0.99184 | 0.99291 | 0.99044 | |
| weight7_lsb | 126.96 | 127.10 | 126.78 | |
| weight0_lsb | 0.9951 | 0.9959 | 0.9939 | |

Every figure with a row meets it. An ideal 8-bit quantiser of a sine at -1 dBFS gives 48.9 dB, and at N = 512 the figure scatters about sqrt(8) times less than the 1 dB of a record of 64, so the schematic's 48.55 to 48.91 dB lie within that scatter of the ideal. SFDR is 4 to 7 dB higher than the 64-sample figures after extraction (Spectrum, above): the FFT of 512 spreads the quantisation error over eight times as many bins, and the view differs too.

The schematic is not the signed-off view, and two figures differ from the extracted converter's by more than the scatter. The supply current is about half the extracted 14.0 to 15.1 uA. The kit's cell netlists give the logic's transistors no drain and source areas and the schematic has no wiring, so the logic, which draws 12.19 uA of the extracted converter's 14.49 uA at tt, switches much less capacitance here. We have not split the difference further. The attenuation is 0.991 to 0.993 against 0.974 to 0.981, because the schematic's top plates carry neither the cells' own wiring nor the top's (Weights against the cdac cell, above), and the weights are larger by the same factor.

### The register pace

The first run of `brusar verify sar8`, without the register pace, gave table1_errors = 2 at ff, both in the run at 1.5 MS/s: in steps 8 and 26 of that run DN[2] stayed at 1 through the step where Table 1 sets it to 0, and every word was right. Its supply and reference currents differed from those above by up to 1.3 % and its weight_change_lsb by up to 0.0005 LSB, and its other figures, the FFT's among them, were the same. A scratch copy of that deck with the flip-flop's nodes written out showed the flip-flop that drives DN[2] holding its output at 1 while its D input had been at 0 for the whole step before, in both steps; ngspice had taken about one time point every 0.1 ns to 0.3 ns through CLK's rise there, against three or four every 0.1 ns at the same edge of the conversion between, where the flip-flop switched. The same deck with a breakpoint every 0.1 ns from 0.27 to 2.97 ns after each rise of CLK, cut to its first 29 steps, gave DN[2] = 0 in both steps and in the one between. It is the damping of a latch's regeneration by Gear steps longer than the latch's time constant, which the pace through the comparator's decision already answers, here in the flip-flop's slave latch, whose nodes on the schematic carry no wiring or junction capacitance.

The conversion bench therefore takes a register pace (brusar/benches/conversion.py): a breakpoint every 0.1 ns from 0.3 to 3 ns after each rise of CLK, clear of CLK's own breakpoint at the end of its 0.2 ns edge. brusar verify sar8 turns it on for the three runs at transistor level. In the scratch runs above a period took about 20 % longer with it, 11.8 s against 9.8 s, each run alone on the machine. Sign-off leaves it off on the extracted converter. A scratch run of the sign-off's 1.5 MS/s deck on the extracted sar8 at ff, with and without the pace side by side (the same five inputs, placed from the schematic's fit, so they converted to 0, 0, 255, 127 and 128), gave the same words, no step off Table 1 in either, readings within 0.0063 LSB and a supply current within 0.7 %, while the 50 % crossings of DP[7], DP[2], DN[2], DN[0] and SAMPLE moved by up to 0.2 ns. A damped latch keeps its old state and so shows as a step off Table 1, which no run of the extracted converter has shown at any corner. If it cost there what it cost on the schematic, the pace would lengthen the sign-off's transistor-level runs, which set much of CI's wall time (the CI cost notes), by about a fifth.
