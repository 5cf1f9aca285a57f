# gm/ID tables

The tables hold the small-signal figures of nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, nfet_01v8 and pfet_01v8 over L, VGS, VDS and VSB at each corner of the spec file, each at its own temperature. Every sizing of the project starts from them, and their Pelgrom coefficients give the comparator search its offset estimate. nfet_01v8 and pfet_01v8 are there for the hand sizing of the sampling switch and the bit-line drivers, which read their on-resistance (section On-resistance).

## How a table is made

`brusar tables` starts one ngspice process per device, corner and temperature, in its own folder under build/tables/runs/ and on one thread. Each process loads the corner's section of libs.tech/combined/sky130.lib.spice once. The control script then steps L with `alterparam` and `reset`, and VSB, VDS and VGS with `alter` on the sources, in nested `foreach` loops. At every point it runs:

- a `.noise` analysis at 1 MHz, whose operating point gives ID, gm, gds, gmb and vth, and whose thermal-noise generator of the channel (BSIM4's `id` generator, read by name) gives the drain's thermal-noise current density. Flicker noise is a separate generator, so it never enters the figure.
- an `.ac` analysis at 1 MHz on two more copies of the device, one driven at the drain and one at the source. The gate currents and the drain current give cgg, cgd, cdd and cgs. These are whole capacitances, with the overlap and junction parts. ngspice's own instance values (`@m[cgd]` and so on) are the intrinsic parts only, and give cgd of 9 aF where the whole is 1 fF for a 4 um device.

The sweeps of all devices and corners run in parallel, with a progress bar over the runs. A run that fails raises an error that names its deck and line, and the other runs still write their tables. A table file is written whole or not at all, so a failed run leaves an earlier file as it was.

PMOS figures are given in magnitudes (VSG, VSD, VBS and a positive ID), so that one lookup serves both polarities.

| Figure | Unit | Source |
|---|---|---|
| id, gm, gds, gmb | A/um, S/um | operating point |
| vth | V | operating point (negative for the native device) |
| cgg, cgs, cgd, cdd | F/um | gate and drain currents of the AC analysis |
| sid | A^2/Hz/um | the channel's thermal-noise generator of `.noise` |

Each table is a file build/tables/sky130/GRID/DEVICE/CORNER_TEMPC.npz in our own format (brusar-table-1: a NumPy archive of the four axes, the ten figures and a JSON header). Beside it are the export in the layout of the gm/ID starter kit (.mat, a struct of arrays over L, VGS, VDS and VSB for the table's width, with STH for the noise) and the Pelgrom fit (.pelgrom.toml). The kit's devices, grids and ngspice names are in brusar/kits/sky130.toml, so that a second kit is a second file of that form.

## Grid

One width per device, inside one width bin of the models at every length, and every figure is divided by it.

| Device | W (um) | L (um) | VGS (V) | VDS (V) | VSB (V) | Points |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 4 | 28 values from 0.15 to 20 | 0 to 1.8 in 25 mV | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.8 | 0, 0.2, 0.4, 0.6 | 81760 |
| pfet_01v8_lvt | 4 | 22 values from 0.35 to 20 | 0 to 1.8 in 25 mV | as above | as above | 64240 |
| nfet_03v3_nvt | 2 | 9 values from 0.5 to 0.9 | -0.6 to 1.8 in 25 mV | as above | as above | 34920 |
| nfet_01v8 | 4 | 34 values from 0.15 to 20 | 0 to 1.8 in 25 mV | as above | 0, 0.2, 0.4, 0.6, 0.9, 1.2, 1.5 | 173740 |
| pfet_01v8 | 4 | 34 values from 0.15 to 20 | 0 to 1.8 in 25 mV | as above | 0, 0.2, 0.4, 0.6, 0.9, 1.2, 1.5 | 173740 |

The VSB of nfet_01v8 and pfet_01v8 reaches 1.5 V because the source of the bootstrapped switch follows the input up to VDD, 1.26 V at ff, and its body effect must be in the table. The two tables cost 7.0 minutes of wall time at three corners with `--jobs 3` (section Cost).

The models are binned in L, and a figure jumps at a bin edge (ID of nfet_01v8_lvt at ff, -40 C, in weak inversion drops by 30 % between L = 0.1725 and 0.18 um). At an edge ngspice's choice of bin is not repeatable: the same instance line `W=4.0 L=0.18` took the bin below 0.18 um in one deck and the bin above it in another. The lengths of the grid therefore sit 5 nm (one layout grid step) either side of each edge, and a lookup refuses any L within 5 nm of an edge. The comparator's input pair before its search (L = 0.5 um) sat on such an edge of nfet_01v8_lvt, so its schematic and its extracted netlist might not take the same bin. The search's grid of pair lengths leaves 0.5 um out, and the searched pair has L = 0.9 um.

The longest nfet_03v3_nvt that the models bin is 0.908 um, so its table ends at 0.9 um.

The bins of nfet_01v8 and pfet_01v8 were read from the lmin, lmax, wmin and wmax of nshort_model.1 to .48 and pshort_model.1 to .48 in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice. Both have the L edges 0.18, 0.25, 0.5, 1, 2, 4 and 8 um (from 0.15 to 20.2 um) and the W edges 0.55, 1, 3, 5 and 7 um in every L bin, so W = 4 um lies inside one width bin at every length. Their lengths below 0.3 um lie 5 to 15 nm apart, closer than those of nfet_01v8_lvt, because their threshold rolls off fast there (section Accuracy).

The kit's thermal-noise model of nfet_03v3_nvt gives NaN in the triode region at VDS of 0.45 V and less: from VGS = 1.05 V at tt (1127 of 34920 points), from 0.6 V at ff (3783 points) and at two points at ss. Before that the density falls as VGS rises, which a channel in triode should not do. The table holds NaN there, and a query of sid or gamma that touches such a point fails with a message that says why. The other figures are complete. We did not judge the falling values next to the NaN region; they are the kit's.

## Lookup

brusar/lookup.py interpolates linearly over log L, VGS, VDS and VSB with SciPy's RegularGridInterpolator, on the logarithm of every figure that is positive throughout (all but vth here). It answers:

- a figure at (L, VGS, VDS, VSB), and gm/ID, gm/gds, fT = gm/(2 pi cgg) and gamma = sid/(4 k T gm);
- the VGS at a given gm/ID, L, VDS and VSB, searched in 1 mV steps on the strong-inversion side of the gm/ID peak, and any figure there (ID/W as `id`, gm_gds, ft, gamma, sid).

A query outside the grid, at a bin edge, or of a gm/ID above the peak or below the least on the strong side fails with a message that names the value and the range.

## Accuracy

`brusar tables accuracy` takes five points for each device and corner, each between grid lines on all four axes, from VGS - VT = -0.15 V (weak inversion) to +0.45 V (strong), in intervals of L that hold no bin edge. It runs the exact device at each point in a fresh ngspice (its own instance at that L, an operating point and `.noise`) and compares ID, gm and the thermal-noise density with the lookup. Four points that missed on an earlier grid stay in the check (below). The worst error of each device and corner, from `brusar tables accuracy` on the full tables of `brusar tables`:

| Device | tt | ss | ff |
|---|---|---|---|
| nfet_01v8_lvt | -2.51 % (gm) | -2.64 % (gm) | +3.26 % (id) |
| pfet_01v8_lvt | -2.01 % (sid) | +1.69 % (sid) | -3.01 % (sid) |
| nfet_03v3_nvt | -3.30 % (gm) | -2.22 % (gm) | -4.70 % (gm) |
| nfet_01v8 | -3.22 % (sid) | -2.43 % (sid) | -3.72 % (sid) |
| pfet_01v8 | +3.31 % (sid) | +2.09 % (sid) | +4.78 % (sid) |

Every one of the 48 points of the first three devices is within 10 % for all three figures, and so is every one of the 31 points of nfet_01v8 and pfet_01v8, from `brusar tables accuracy --devices nfet_01v8,pfet_01v8 --jobs 3` on their full tables. The full table of points is printed by the command.

The first grids missed. With L on the bin edges themselves (0.15, 0.18, ...), nfet_01v8_lvt at ff was 12.6 % off at L = 0.1643 um in weak inversion, because the table's 0.18 um and a fresh run at 0.18 um took different bins. With the lengths moved 5 nm off the edges, nfet_03v3_nvt was 11.3 % (tt) and 15.6 % (ff) off at L = 0.5454 um, because the step from 0.5 to 0.595 um was too coarse. A one-off script (not kept) then checked the midpoint of every L interval at ff, in weak and in moderate inversion, and found errors of 5 to 10 % in four more intervals of the two LVT devices. The grid was refined to the lengths in brusar/kits/sky130.toml, after which the same script found at most 5.0 %. The three missed points are kept in the check and now give +3.26 %, -3.09 % and -3.95 % at their worst figure.

nfet_01v8 and pfet_01v8 first had the lengths of nfet_01v8_lvt (28, with 0.15, 0.16, 0.175, 0.185, 0.215, 0.245, 0.255 and 0.3 um below 0.3 um). All 30 points of the command were then within 10 % (the worst +6.96 %, the noise of pfet_01v8 at ff at L = 0.1549 um). A one-off script (not kept) then ran the geometric midpoint of every L interval at each corner, in weak, moderate and strong inversion at VDS = 0.525 V and in triode at VDS = 0.075 V, each at VSB = 0.1, 0.75 and 1.35 V, 300 points a device and corner. pfet_01v8 at ff missed by +14.0 % (ID), +14.5 % (gm) and +21.8 % (noise) at L = 0.1994, VGS = 1.0125, VDS = 0.525 and VSB = 1.35 V, in moderate inversion. With L on either grid line (0.185 or 0.215 um) and the other three axes where they were, the same point was within 1.8 %; VSB, VDS or VGS on a grid line left ID 12 to 15 % and the noise 18 to 23 % off. The interval of L was too coarse: below 0.3 um the threshold of both devices rolls off so fast that ID in weak inversion changes by a factor of 1.6 for 5 nm of L. A dense sweep of L (5 nm steps to 1 um, 37 lengths from 1 to 20 um) at every corner, interpolated along L alone on a candidate grid, chose the six lengths 0.155, 0.165, 0.195, 0.205, 0.23 and 0.275 um, after which no interval of either device missed by more than 4.4 % along L. The missed point is kept in the check and now gives +2.56 % (ID), +2.70 % (gm) and +4.05 % (noise). The same midpoint script on the refined grid found at most 6.9 % in saturation.

It also found what no refinement of L fixes: in triode, between the VDS lines 0.05 and 0.1 V (and 0.1 and 0.2 V), the lookup gives ID 5 to 8 % low at nearly every L and corner (VGS = 1.1375 and 1.7625 V), because ID rises nearly in proportion to VDS there and the lookup interpolates log ID linearly in VDS (the geometric mean of the two ends is 5.7 % below the arithmetic one). Near threshold in triode the noise of pfet_01v8 is up to 14 % high and its gm up to 11 % low at VDS = 0.075 V (40 of the 3276 figures at tt and ff, all at that VDS). The same points with VDS on a grid line (0.05 V) are within 6.4 %. The VDS lines are those of the other devices; a lookup of the on-resistance should take VDS on a grid line, as the one below does, until the grid or the interpolation along VDS is refined for all devices.

`.noise`'s whole output density of nfet_01v8_lvt and pfet_01v8_lvt at 1 GHz, where flicker noise is under 1 % of it, equals the thermal generator within 1 % (tests/test_tables.py). The pytest case `test_one_point_off_the_grid_agrees_with_ngspice_within_ten_percent` runs the middle point of each device at tt on the reduced grid.

## On-resistance

The hand sizing of the sampling switch and the bit-line drivers reads the on-resistance per um of width, R_on W = VDS / (ID/W) at a small VDS on a grid line of the table. For the bootstrapped switch at ss (110 C), whose gate is VDD = 1.14 V above its source, the reduced table of nfet_01v8 gives at L = 0.15 um and VDS = 0.05 V:

| VSB (V) | R_on W (ohm um) | the switch, 3 fingers of 4 um (ohm) |
|---|---|---|
| 0 | 2111 | 176 |
| 0.6 | 2705 | 225 |
| 1.14 | 3286 | 274 |

The full table gives the same values. A direct ngspice operating point of a 4 um device (one finger of the switch) agrees within 0.1 % at all three (the test `test_the_switch_on_resistance_from_the_table_agrees_with_ngspice_within_ten_percent` holds VSB = 1.14 V within 10 %).

The figure per um holds for the table's width only. The kit's narrow devices sit in other width bins, and away from tt nfet_01v8 multiplies the corner's threshold shift by a factor that grows as W falls (`0.035*7/w+0.965` in its delvto), so R_on W grows as W falls. From direct ngspice runs at L = 0.15 um, VGS = VDD, VDS = 0.05 V and VSB = 0:

| W (um) | 0.42 | 0.5 | 1 | 1.5 | 2 | 2.5 | 3 | 4 | 5 | 7 |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 at tt (ohm um) | 1798 | 1841 | 1618 | 1532 | 1494 | 1472 | 1458 | 1424 | 1408 | 1361 |
| nfet_01v8 at ss | 3268 | 3046 | 2617 | 2394 | 2298 | 2245 | 2217 | 2110 | 2079 | 2043 |
| pfet_01v8 at tt | 7744 | 7745 | 7719 | 7639 | 7641 | 7651 | 7662 | 7572 | 7518 | 7421 |
| pfet_01v8 at ss | 9545 | 9178 | 8750 | 8535 | 8477 | 8453 | 8445 | 8379 | 8343 | 8183 |

A 1 um nfet_01v8 at ss has 24, 28 and 31 % more R_on W than the table says at VSB = 0, 0.6 and 1.14 V (a direct run of a 1 um device is 2617, 3458 and 4293 ohm um), and a 0.42 um one 55 % more at VSB = 0. The switch's fingers are 4 um, the table's width; the drivers' devices of 0.42 to 2.5 um need the factor of this table, or a table at their width. W = 1 and 5 um are width bin edges (two of the drivers' devices, p32 and p16, are 5 um wide); at W = 0.995 and 1.005 um R_on W differs from that at 1 um by 0.6 % or less at VSB = 0 and by 1.1 % or less at 1.14 V.

## pygmid

pygmid 1.2.12, reading the .mat export of nfet_01v8_lvt at tt, gives at L = 0.7 um, VDS = 0.6 V and VSB = 0:

| Query | pygmid | brusar | Difference |
|---|---|---|---|
| ID/W at gm/ID = 12 /V | 4.27689 uA/um | 4.26065 uA/um | +0.38 % |
| gm/ID at the VGS that brusar finds for 12 /V (0.6353 V) | 12.0209 /V | 12.0 /V | +0.17 % |

pygmid interpolates linearly in ID and gm, and brusar in their logarithms, which accounts for the difference. The test `test_pygmid_reads_the_export_and_agrees_within_one_percent` repeats this on the reduced grid.

## Mismatch

For each device and corner, one ngspice run on the corner's mismatch section (tt_mm and so on, seed 2027) holds 40 instances of each of three geometries, biased at |VGS| = 1.2 V and |VDS| = 0.1 V. Each instance draws its own sample of the kit's mismatch models. VT is read from the operating point, and the current factor from ID by removing the part that VT explains (dbeta/beta = dID/ID + gm/ID dVT, at the means). A pair's sigma is the root of two times one device's. The coefficients are fitted through the origin against 1/sqrt(WL), from `brusar tables`:

| Device | Geometries W/L (um) | AVT (mV um) | Abeta (% um) | Kit's parameter, times sqrt(2) |
|---|---|---|---|---|
| nfet_01v8_lvt | 1.5/0.35, 4/0.7, 8/1.4 | 7.62 | 0.12 | 7.72 |
| pfet_01v8_lvt | 1.5/0.42, 4/0.7, 8/1.4 | 15.24 | 1.30 | 15.40 |
| nfet_03v3_nvt | 1.5/0.55, 3/0.75, 8/0.9 | 12.88 | 0.64 | about 12.2 (its width factor varies) |
| nfet_01v8 | 1.5/0.35, 4/0.7, 8/1.4 | 6.45 | 0.08 | 4.75, times 1.04 to 1.47 for these geometries (below) |
| pfet_01v8 | 1.5/0.35, 4/0.7, 8/1.4 | 8.09 | 0.07 | 8.28 |

AVT is the same within 0.01 mV um at ss and ff, and Abeta lies between 0.09 and 0.15 (nfet_01v8_lvt), 1.03 and 1.65 (pfet_01v8_lvt), 0.63 and 0.64 (nfet_03v3_nvt), 0.03 and 0.12 (nfet_01v8) and 0.04 and 0.17 (pfet_01v8) % um. nfet_01v8 multiplies its mismatch parameter by the same L, W and area factors as its threshold, 1.47 at 1.5/0.35 um, 1.13 at 4/0.7 um and 1.04 at 8/1.4 um, so its AVT depends on the geometry and the fit through three of them has a residual of 8 %; use the small geometry's 6.6 mV um for a device near 1.5/0.35 um. The kit varies only the threshold of these devices, so the small Abeta is the part of the threshold shift that the mobility model turns into a current-factor change. The last column is the kit's sw_mm_vth0 parameter of the device; the test `test_avt_against_the_kits_own_mismatch_parameter` holds the fit within 10 % of it.

## The comparator's offset

`brusar tables offset` predicts the input offset of the comparator's pair from the coefficients at tt, and compares it with the 40 offset samples of `brusar verify comparator` at tt (build/verify/comparator/results.csv, run on the schematic of cells/comparator.spice). The figures below are from the comparator before its search, whose pair had 8 fingers of 4 um by 0.5 um (W = 32 um); the searched comparator's offset is in the comparator notes, section Offset against the top plate's parasitic budget.

| | sigma or rms (mV) |
|---|---|
| the pair's threshold term, AVT / sqrt(WL) | 1.905 |
| the pair's current-factor term, Abeta / sqrt(WL) / (gm/ID) at gm/ID = 15.3 /V | 0.020 |
| the pair in all (predicted) | 1.906 |
| the comparator, rms of 40 samples at tt (measured) | 1.984 |
| the rest, sqrt(1.984^2 - 1.906^2) | 0.553 |

The pair explains 92 % of the offset's variance. The latch and the rest (the cross-coupled pairs, the reset devices and the tail) add 0.55 mV rms in quadrature. Of that, the latch NMOS pair's threshold mismatch divided by the integration gain accounts for about 0.47 mV (the term that the comparator search adds to its estimate); the other shares were not separated. The gm/ID is taken where integration starts (gates at VDD/2, drains at VDD, tail at ground), the least it reaches, and at L = 0.495 and 0.505 um, the lesser of the two, because 0.5 um is a bin edge. The current-factor term is small for any gm/ID in the comparator's range. The same verify run gave an rms of 2.024 mV at ss and 1.961 mV at ff, with the worst of 40 at 5.61 and 5.33 mV.

## Cost

On 8 cores the full `brusar tables` (nine sweeps and nine mismatch runs, 542,760 points in all) took 110 s of wall time and 481 s of ngspice core time, 9.2 core-minutes with Python's parsing and writing (user and system time under `time`).

`brusar tables --devices nfet_01v8,pfet_01v8 --jobs 3` (six sweeps and six mismatch runs, 1,042,440 points) took 421.9 s of wall time and 919.3 s of ngspice core time, 17.6 core-minutes under `time` (11.8 minutes of user and 5.8 of system time). The first grid of these two devices, with 28 lengths (858,480 points), took 333.7 s and 728.6 s.

`brusar tables benchmark --devices nfet_01v8_lvt --corners tt` ran the table of nfet_01v8_lvt at tt as the command does, in 83.7 s for 81760 points (1.02 ms a point), and 20 points of the same grid (seed 7) each as its own ngspice process with the same analyses, at 0.26 s a point. Extrapolated to the whole grid, the table is 254 times faster. Each process includes only the corner's section of the library, and a whole one-point run takes 0.26 s. A load through `.lib` took about 3.5 s in a first trial here.

## CI

The full tables cost more than 2 core-minutes, so CI builds the reduced grid (`make tables`, which runs `brusar tables --grid reduced` at every corner of the spec file). The reduced grid keeps the full grid's spacing over a smaller range: L of 0.35 to 0.7 um (0.5 to 0.75 um for the native device, 0.15 to 0.495 um for nfet_01v8 and pfet_01v8), VDS of 0.05 to 1.2 V, and VSB of 0 and 0.2 V except for nfet_01v8, which keeps the full grid's 0 to 1.5 V so that the switch's on-resistance can be read at any input. `reduced.vsb` in brusar/kits/sky130.toml is therefore either one list for every device or a table of lists by device name; a table must name every device, and each list must be lines of that device's full grid. The reduced grid has 7008, 7008, 10864, 69496 and 19856 points a corner and took 77.0 s of wall time and 291.4 s of ngspice core time on 8 cores for the three corners (5.4 core-minutes under `time`); nfet_01v8 is most of it. The tests read it.
