# Sampling switches and bottom-plate drivers

Each side of the converter samples its input on the CDAC's top plate through one bootstrapped nfet_01v8 switch, the cell bootswitch. The bottom plates of both arrays are driven between VREFP and VREFN by the cell drivers, one inverter for each bit-line group.

## bootswitch

The switch follows Abo and Gray. While SAMPLE is low (hold), the bootstrap capacitor is charged to VDD between ct (top plate) and cb (bottom plate), and the switch's gate is held at VSS. While SAMPLE is high (track), the boost PMOS puts ct on the gate and the input device puts cb on VIN, so the gate sits about 0.9 VDD above the input over the whole range from 0 to VDD. Reset holds the hold phase, so the capacitor is charged before the first sample, and every bench discards the first conversion.

| Device | Drain, gate, source | Role |
|---|---|---|
| switch | VOUT, gate, VIN | the sampling switch, nfet_01v8 |
| capacitor | ct, cb | the bootstrap capacitor, cap_mim_m3_1 units with the top plate on ct |
| charge | ct, gate, VDD | pfet_01v8 in an n-well on ct, charges ct to VDD in hold |
| bottom | cb, sampleb, VSS | cb to VSS in hold |
| cascode, discharge | gate, VDD, dis and dis, sampleb, VSS | discharge the gate in hold; the cascode keeps the discharge device's drain below VDD |
| pull | x, sampled, VDD | holds the boost PMOS off in hold |
| boost | gate, x, ct | pfet_01v8 in the n-well on ct, puts ct on the gate in track |
| input | cb, gate, VIN | puts cb on VIN in track |
| start, tie | x, sampled, cb and x, gate, cb | pull x down to cb in track, so that the boost PMOS never sees more than VDD across its gate |
| inverters | sampleb, SAMPLE and sampled, sampleb | sampled lags sampleb, so the boost PMOS turns on only after the discharge path is off |

The charge and boost PMOS share one n-well, tied to ct, which is the highest node in both phases. Every other PMOS is in a VDD well, and every NMOS is in one p+ guard ring on VSS.

| Port | Direction | Description |
|---|---|---|
| SAMPLE | input | track while high |
| VIN | analog input | the converter's input of one side |
| VOUT | analog output | the CDAC's top plate of that side |
| VDD, VSS | supply | |

## drivers

Each inverter has its NMOS source on VREFN and its PMOS source and n-well on VREFP, so the charge that the arrays draw is reference current. The P side takes the trial code on DP7 to DP0 and drives its bottom plates with the complement, and the N side takes the complement on DN7 to DN0 and drives the code. The four groups of bit 7 share DP7 (or DN7), and the two of bit 6 share DP6.

| Port | Direction | Description |
|---|---|---|
| DP7 to DP0, DN7 to DN0 | input | one trial-code bit for each side |
| BP7A to BP0, BN7A to BN0 | output | the bottom-plate groups of the cdac cell, in its port order |
| VREFP, VREFN | reference | the drivers' supplies |
| VSS | ground | substrate and guard ring |

## Sizing

`brusar size switches --spec specs/sar8_1v2.toml --extracted build/extracted/cdac.spice` writes cells/bootswitch.sizes.toml and cells/drivers.sizes.toml, and their netlists through the Jinja2 templates, from the hand equations in brusar/equations.py and the gm/ID tables of nfet_01v8 and pfet_01v8 at ss (110 C). Its design inputs are in the spec file's [switches] table. The figures below are what the command printed.

- Switch. The on-resistance with the gate 0.9 VDD over the source runs from 2800 ohm um at an input of 0 V to 5613 ohm um at 1.14 V, where the body effect is largest. Tracking a full-scale differential step to 0.25 LSB takes ln(1024) = 6.93 time constants. With the whole array as load (256 units of 15.68 fF and the 150 fF fixed top-plate parasitic, 4.164 pF) and a budget of 27.8 ns, a quarter of step 0, the switch needs 5.83 um. It is drawn as 2 fingers of 2.95 um (951 ohm at worst).
- Bootstrap capacitor. The gate and ct nodes hold 33.2 fF, with 12.1 and 9.2 fF allowed for the layout (the extracted coupling of the first drawn switch). Keeping 0.9 of VDD across the switch's gate needs 299 fF, drawn as 4 MIM units of 6 x 6 um (303 fF, 0.901 of VDD).
- Charge movers. The gate rises through the boost PMOS with a time constant of 741 ps and cb follows VIN through the input device with 168 ps, both far inside the tracking budget. The boost PMOS is kept at 0.5 um on purpose. A wider one raises the gate faster on a full-scale step, while the 4 pF output lags the input, so the switch's gate-drain voltage grows; an earlier sizing with 2 um passed the 1.98 V bound at ff on the schematic. With 0.5 um and the committed sizes the schematic gives 1.81 V there (`signoff sim signoff/sar8.toml switches --corner ff --schematic`).
- Bottom device and discharge path. The bottom device (4 um) is much stronger than the discharge path (0.42 um), so that in hold cb reaches VSS before the gate comes down. In the other order cb was pulled below VSS and the cascode's drain saw the whole boosted gate.
- Drivers. A group's load is its units in series with the rest of the array, where the groups of its own bit move with it and, in a SAR step, the bit above moves the other way at the same moment: units x C_u x (256 - units of its bit + units of the bit above) / 256. The extracted cdac adds each bit line's capacitance to fixed nets and twice its coupling to the other bit lines. The first half of the swing is taken at the saturation current and the rest as a first-order settling through the on-resistance, to 0.25 LSB.

| Group | Load (fF) | NMOS | PMOS |
|---|---|---|---|
| 32 units (bits 7, 6, 5) | 736.5 | 3 x 2.7 um | 8 x 3.7 um |
| 16 units (bit 4) | 373.7 | 2 x 2.05 um | 4 x 3.75 um |
| 8 units (bit 3) | 238.5 | 2.6 um | 3 x 3.2 um |
| 4 units (bit 2) | 159.0 | 1.75 um | 2 x 3.2 um |
| 2 units (bit 1) | 113.3 | 1.25 um | 2 x 2.3 um |
| 1 unit (bit 0) | 60.0 | 0.7 um | 2.4 um |

The hand equation for the drivers is optimistic. It reads the tables at their 4 um width, and narrow devices have up to 55 % more on-resistance for their width (the gm/ID tables notes, section On-resistance). It also leaves out the inverter's own delay. Sized for 5 ns, the extracted bench gave 7.3 ns at ss, and sized for 3 ns, 4.1 ns, while the slow, cold crossing was 2.1 times slower again (8.8 ns). The drivers are therefore sized for 1.5 ns at ss and 110 C, which the spec file says next to the design input.

## Layout

Both cells are drawn by klayout.db scripts (brusar/layout/bootswitch.py and brusar/layout/drivers.py) that read the size tables, with the MOSFET, tap and guard-ring drawing of brusar/layout/devices.py, which the comparator's generator uses too. The bootstrap capacitor's units sit on one met3 plate (cb) under a met4 plate (ct). The drivers are columns in the cdac cell's bit-line order, the P side on the left and the N side mirrored on the right, each NMOS in a p+ ring on VSS with its source on a separate VREFN rail, and each PMOS in an n-well on VREFP.

`signoff run signoff/sar8.toml` passes DRC, LVS and PEX for both cells. It gives 751.8 um2 for bootswitch and 1221.3 um2 for drivers.

Magic's antenna check with the kit's rules passes on both cells (`python3 -m brusar.antenna signoff/sar8.toml`).

## Bench

The switches bench (`python3 -m brusar.benches switches`, a command bench on the extracted bootswitch, drivers and cdac cells) runs three decks at each corner, each with its own folder:

- switches_ron.sp: one switch closes after SAMPLE has been low for 100 ns, and its input ramps from 0 to VDD over 400 ns while the output follows 10 mV below it. ron_ohm is the largest 10 mV / I over the ramp.
- switches_conversion.sp with steps: both switches, the cdac cell and the drivers over three conversions at 9 MHz, SAMPLE high in step 0. The first conversion holds a full-scale input of one sign and is discarded. The input steps to full scale of the other sign as the second conversion's step 0 begins, with a 0.2 ns edge. pedestal_lsb is the mean of the top plates' difference from 5 to 10 ns after the switches open, less its value 0.1 ns before. droop_lsb is its change from 10 ns after opening to the end of the conversion. In the third conversion the drivers take the SAR register's trial codes of a conversion that ends in 0101 0101. Every bit line then moves, bit 7 falls as bit 6 rises in step 2 (the case that the drivers are sized for), and bits 5, 3 and 1 move both ways. At the end of every step each bottom plate must lie within 0.25 LSB of the rail that its code bit and side give it (VREFN for a P-side plate whose bit is 1, VREFP for an N-side one), and it must move exactly when its bit changes, or the run fails. settle_ns is the longest time, over every bit line and step, from the driver's input edge to the last time its bottom plate is outside 0.25 LSB of that rail. vrefp_charge_pc is the charge that VREFP delivers over that conversion.
- switches_conversion.sp with a sine: a full-scale differential sine of 15 cycles in 32 conversions (468.75 kHz, near the 500 kHz Nyquist frequency) after one discarded conversion. The held samples are read 20 ns after each opening. sample_sfdr_db is their spurious-free range. tracking_lsb is the worst difference between a held sample and the input at its opening instant (the middle of SAMPLE's falling edge), after one delay common to all 32 openings is taken out, and aperture_ns is that delay. The delay is chosen for the least sum of squares within -10 to 15 ns. A fixed delay shifts every sample alike and costs the converter nothing, while the switch's signal-dependent lag and the pedestal stay in the figure. Without it the samples of the sine would miss the input at its opening instant by up to 0.94 LSB at ss, because the top plates lag the input by the switch's time constant (3.8 ns at ss) less the time that the gate takes to fall.

stress_v is the largest |Vgs|, |Vgd| or |Vds| of any MOSFET of either switch over the steps and the sine, from every net of the bootswitch schematic read in the waveforms. cb_low_v is the lowest voltage of either switch's cb over the same runs, and settle_bit the bit whose plate set settle_ns.

### Figures after extraction

From `signoff sim signoff/sar8.toml switches --corner C`, on the netlists that signoff extracts, with the committed sizes. The four rows of our own in signoff/sar8.toml (switch_stress, switch_tracking, sample_sfdr and driver_settling) hold these figures at tt, ss and ff in `signoff run signoff/sar8.toml`.

| Figure | tt | ss | ff | Bound |
|---|---|---|---|---|
| ron_ohm | 559 | 907 | 333 | |
| tracking_lsb | 0.040 | 0.044 | 0.048 | 0.25 |
| aperture_ns | -1.22 | -2.62 | -0.47 | |
| stress_v | 1.555 | 1.577 | 1.593 | 1.98 |
| sample_sfdr_db | 88.2 | 78.4 | 100.5 | 55 |
| pedestal_lsb | -0.037 | -0.029 | -0.047 | |
| droop_lsb | -6.0e-5 | -1.8e-4 | -5.3e-5 | |
| settle_ns | 1.60 | 2.21 | 1.29 | 5 |
| settle_bit | 0 | 0 | 0 | |
| vrefp_charge_pc | 7.10 | 7.81 | 6.52 | |
| cb_low_v | -0.167 | -0.147 | -0.186 | |

The tracking figure is mostly the pedestal, which no delay takes out: tracking_lsb less the pedestal's magnitude is under 0.02 LSB at every corner of the spec file. The hand sizing expects 951 ohm at ss with the gate 0.9 VDD over the input; the bench finds 907 ohm on the extracted circuit, whose boost it does not print. With the final code 1010 1010 of an earlier bench, which never moved bit 7, the same runs gave settle_ns of 1.54, 2.01 and 1.19 ns and vrefp_charge_pc of 5.00, 5.51 and 4.61 pC. The slowest plate is now bit 0's at every corner, in step 8, where bit 0 rises as bit 1 falls. That is the case its driver was sized for, and the earlier code never made it, because there bit 1 stayed set. The bit-7 plates settle faster.

### Crossings

Run once outside CI, with `signoff sim signoff/sar8.toml switches --corner ff --at temp=110 --at vdd=1.14` (fast, hot and at the low supply, for stress and leakage) and `signoff sim signoff/sar8.toml switches --corner ss --at temp=-40` (slow and cold, for the on-resistance):

| Figure | ff, 110 C, 1.14 V | ss, -40 C, 1.14 V |
|---|---|---|
| ron_ohm | 605 | 1209 |
| tracking_lsb | 0.047 | 0.108 |
| aperture_ns | -1.26 | -1.89 |
| stress_v | 1.582 | 1.509 |
| sample_sfdr_db | 91.4 | 63.2 |
| pedestal_lsb | -0.045 | -0.030 |
| droop_lsb | -3.2e-4 | -4.7e-5 |
| settle_ns | 1.35 | 4.59 |
| vrefp_charge_pc | 10.55 | 7.64 |
| cb_low_v | -0.130 | -0.208 |

The slow, cold crossing broke the drivers with the 3 ns sizing (8.8 ns), which is why they are sized for 1.5 ns; it now settles in 4.59 ns, inside the 5 ns row by 0.4 ns. It also has the largest tracking error, 0.108 LSB, where the on-resistance is highest and varies most with the input. At the fast, hot crossing the droop is largest, 3.2e-4 LSB over a conversion, and the drivers' charge from VREFP is largest.

### Second checks

Each kind of figure that the bench prints is compared once with a hand calculation or a second simulation in tests/test_switches_bench.py, on the schematics:

- On-resistance against the tables: at tt the bench gives 362 ohm at an input of 1.2 V with the gate 1.157 V above it in its own waveform, and the nfet_01v8 table at that bias gives 393 ohm for the switch's width (the test allows 0.8 to 1.25).
- Settling against the hand equation: one driver of 1.4 um on a lumped 519 fF at ss settles within 0.25 LSB in 7.91 ns, and the equation gives 6.05 ns (the test allows 0.75 to 1.5).
- Stress against the node voltages read from the waveform at the worst instant, within 1 uV (1.795 V at tt, the gate-drain voltage of xsp's switch).
- VREFP's charge against the charge equation of brusar/equations.py for the same trial codes: 5.376 against 5.054 pC at tt (`python3 -m pytest -s tests/test_switches_bench.py -k charge`; the test allows 15 %, and the rest is the drivers' own through-current and junctions).

The measurements themselves (brusar/measure/switches.py) have their own tests in tests/test_switchmeasure.py.

## Known weaknesses

- At the start of track, before the input device turns on, cb floats and follows ct down as the boost PMOS shares ct's charge with the gate. On the schematic cb dips to -0.286 V at tt and -0.316 V at ff (cb_low_v of `signoff sim signoff/sar8.toml switches --corner tt --schematic` and `--corner ff --schematic`), and after extraction to -0.15 to -0.19 V, which forward-biases the junctions on cb for a moment. The boost still reaches 0.9 of VDD. A device that holds cb at VSS until the gate has risen would remove the dip; it is not drawn.
- On the schematic, where the boost is faster than after extraction, the bench gives a stress of 1.795 V at tt and 1.810 V at ff (the same two runs), against 1.555 and 1.593 V after extraction. The row is judged after extraction, but the margin depends on how fast the gate rises.
- The switch is sized by the tracking budget of the spec file for a full-scale step, which the sine does not load as hard, so the tracking row holds with a margin of five at every corner. Its distortion (sample_sfdr_db) is 23 dB or more inside its bound at every corner of the spec file and 8 dB inside at the slow, cold crossing.
