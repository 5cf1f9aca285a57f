# CI cost

CI must end within 60 minutes on a machine with 8 cores, so its cost is kept in core-minutes as well as in wall time. The wall times below are the step times that .ci/run printed in a clean clone with an empty HOME on an 8-core machine. The tests run with one pytest-xdist worker a core.

## With brusar verify sar8

The clean-clone run after `brusar verify sar8` came (commit ba9cb57, `time .ci/run` with HOME unset, in a fresh clone on an 8-core machine of the same kind, not the machine of the runs below) was green, with SIGNOFF PASS for sar_logic and for sar8, and gave the converter's figures of the earlier runs to the printed digit (sndr 48.6459, 48.7228 and 48.6173 dB and supply_current 14.4875, 13.9841 and 15.0577 uA at tt, ss and ff, build/signoff/sar8/spec/values.csv). brusar verify is not part of CI; that commit changed the benches only by the register pace, which sign-off leaves off (the converter's notes, section The register pace).

| Step | Command | Wall on 8 cores |
|---|---|---|
| install | apt packages where missing, `make setup` | 8 s |
| views | `make -j2 tables cells layout logic` | 185 s |
| antenna | `python3 -m brusar.antenna signoff/sar8.toml` | 6 s |
| tests | `make test` (711 tests on 8 workers) | 273 s |
| sign-off | `signoff run signoff/sar_logic.toml`, then `signoff run signoff/sar8.toml` | 1993 s |
| total | `.ci/run` | 2465 s (41.1 min), 244 core-minutes of user and system time (237.1 and 7.0) |

In the sign-off step the spec check of signoff/sar8.toml took 1697 s and its planted faults 256 s. From the first file that each bench's run folders hold to the last, counted from the first file of the spec check:

| Bench | Start | End | Span a corner |
|---|---|---|---|
| linearity | 0 s | 189 s | |
| conversion | 7 s | 1504 s | 1455 to 1497 s |
| fft | 7 s | 707 s | 670 to 700 s |
| comparator_noise | 189 s | 710 s | 256 to 267 s |
| comparator_offset | 456 s | 805 s | |
| sar_logic | 805 s | 1694 s | 828 to 889 s |
| switches | 807 s | 1261 s | 226 to 230 s |

The spec check is 327 s shorter than at commit be53792 (2024 s), and the conversion bench's span a corner 1455 to 1497 s against 2061 to 2075 s at commit 9f2cbbb, with the same decks. We did not time the two machines against each other, so we do not know how much of that is the machine. The spec check now ends with the sar_logic bench, which the sign-off started 805 s in, after the benches of the cells, and not with the conversion bench. The run is inside the 45 minutes.

## With the conversion and FFT benches

The clean-clone run after the conversion and FFT benches came (commit 9f2cbbb, `time .ci/run` with HOME unset, in a fresh clone on this 8-core machine) was green, with SIGNOFF PASS for sar_logic and for sar8.

| Step | Command | Wall on 8 cores |
|---|---|---|
| install | apt packages where missing, `make setup` | 10 s |
| views | `make -j2 tables cells layout logic`: the reduced tables beside the four cells, the logic block through its flow and its RTL through Verilator, the centroid check and the top cell | 227 s |
| tests | `make test` (639 tests on 8 workers) | 325 s |
| sign-off | `signoff run signoff/sar_logic.toml`, then `signoff run signoff/sar8.toml` | 2666 s |
| total | `.ci/run` | 3228 s (53.8 min), 335 core-minutes of user and system time (328.5 and 6.5) |

In the sign-off step the spec check of signoff/sar8.toml took 2418 s and its planted faults 206 s. The run folders' spans were:

| Bench | Processes a corner | Span a corner |
|---|---|---|
| conversion | the fit with the logic as its RTL (58 to 68 s), then three transistor-level runs side by side (1711 to 2015 s) | 2061 to 2075 s |
| fft | its own fit (55 to 66 s), then two records side by side (1300 to 1380 s) | 1384 to 1443 s |
| sar_logic | one, six words | 885 to 936 s, started 24 minutes into the spec check |
| comparator_noise | one | 447 to 459 s |
| switches | three decks | 258 to 435 s |

The figures of both benches equal those of `signoff sim signoff/sar8.toml conversion` and `signoff sim signoff/sar8.toml fft` run alone (the converter's notes), the FFT's to the last digit.

The transistor-level runs are limited by the memory bandwidth of the machine rather than by its cores. A period of the converter with the logic at transistor level takes about 13 s at one thread when it runs alone, and each of these runs, 57 periods at 1 MS/s, took about 2000 s with the other eight of its bench, the FFT's six and, near the end, the logic bench's three beside it, about 35 s a period. Each such ngspice holds 1.3 GB, so the twelve with the logic at transistor level took about 16 GB of the machine's 23.

This run passes the 45 minutes at which the remedy must be chosen before more benches come. Three changes were made on the way to it, and each is in the converter's or the logic's notes:

- The fits of the conversion and FFT benches and the FFT's records hold the logic as its RTL through d_cosim, at about 1 s a period against 13.
- The logic bench converts six words where it converted 14, since the conversion bench converts the other major carries with the logic at transistor level and checks Table 1 at every step.
- The tables are built beside the views (`make -j2`), and the flow's own make runs with one job.

The antenna check that came after this run (`python3 -m brusar.antenna signoff/sar8.toml`, a step of its own after the views) took about 11 s for the six cells with four Magic processes at a time, run alone on this machine. The next clean-clone run, with it and the fourth review's repairs (commit e6d846b, `time .ci/run` with HOME unset), was green in 3029 s (50.5 min) and 317 core-minutes: install 8 s, views 196 s, antenna 8 s, tests 315 s (683 tests), sign-off 2502 s, of which the spec check took 2249 s and the planted faults 211 s.

Before the run at ba9cb57 above, the step to move next was the sign-off's transistor-level work, the conversion bench's three runs a corner. We proposed for the review that the run at 1.5 MS/s hold the logic as its RTL, with the delay that the sar_logic bench measures at the same corner, which takes a third of the converter's transistor-level periods out of CI. The other way is a CI machine with more memory bandwidth for each core, since more cores of the same kind would not shorten these runs. On a machine with 2 cores the 335 core-minutes alone would take nearly three hours, so such a machine cannot run this CI within 60 minutes.

## With the top cell and the carries bench, before the conversion and FFT benches

The second clean-clone run (commit 7dfa784, `time .ci/run` with HOME unset, in a fresh clone on this 8-core machine) was green: SIGNOFF PASS for sar_logic, and for sar8 SIGNOFF OPEN on the pending rows sample_rate, supply_current and sndr only.

| Step | Command | Wall on 8 cores |
|---|---|---|
| install | apt packages where missing, `make setup` | 8 s |
| tables | `make tables` | 131 s |
| views | `make cells layout logic` | 140 s |
| tests | `make test` (544 tests on 8 workers) | 337 s |
| sign-off | `signoff run signoff/sar_logic.toml`, then `signoff run signoff/sar8.toml` | 2518 s |
| total | `.ci/run` | 3134 s (52.2 min), 308 core-minutes of user and system time (302.6 and 5.7) |

In the sign-off step the spec check of signoff/sar8.toml took 2273 s and its planted faults 201 s. The spans of the run folders were 1823 to 1862 s a corner for the carries bench (694 to 714 s for the fit run, then 1099 to 1165 s for the two carries transients side by side), 1790 to 1938 s a corner for the sar_logic bench, 239 to 276 s for switches and 191 to 202 s for comparator_noise. The carries figures equal those of `signoff sim signoff/sar8.toml carries` run alone (the converter's notes).

The run is green but passes the 45 minutes at which the remedy must be decided before more benches come. From those spans the carries bench took about 2.5 core-hours at three corners (one fit process of about 700 s and two carries processes of about 1130 s a corner), and the sar_logic bench about 1.6 core-hours (one process of about 1870 s a corner). The conversion and FFT benches of the next step would add, at this bench's 17 to 20 s a period under load, about 9 x 40 = 360 periods a corner for conversions at 1.0 and 1.5 MS/s with the logic at transistor level (about 2 core-hours at three corners), and 585 periods a corner for an FFT of 64 samples, which at transistor level would take about 3 hours a corner at one thread and so cannot run in sign-off that way. On a 2-core machine the present run alone would take well over two hours. The remedy therefore has to come with those benches: the conversion bench shares the carries bench's fit and its conversions at 1 MS/s, and the FFT bench holds the logic as its RTL through ngspice's d_cosim.

### The first run

The first clean-clone run with the top cell and the carries bench (commit 3b7fabc, `time .ci/run` with HOME unset) was green but took longer than the budget allows. The carries bench then ran its ten carry conversions in one transient a corner, after the fit run, and put a breakpoint every 0.25 ns for 14.5 ns after each fall of CLK.

| Step | Command | Wall on 8 cores |
|---|---|---|
| install | apt packages where missing, `make setup` | 8 s |
| tables | `make tables` | 129 s |
| views | `make cells layout logic` (four cells, the logic block through its flow, the centroid check and the top cell) | 126 s |
| tests | `make test` (544 tests on 8 workers) | 311 s |
| sign-off | `signoff run signoff/sar_logic.toml`, then `signoff run signoff/sar8.toml` | 3373 s |
| total | `.ci/run` | 3947 s (65.8 min), 295.7 core-minutes of user and system time |

The spec check of signoff/sar8.toml took 3123 s of that. Its longest runs were the carries bench's, 14 minutes for the fit run and 32 minutes for the carries transient at each corner (the spans of the run folders), and the sar_logic bench's, 29 minutes a corner against 12 to 14 minutes in the run of the table below. With the carries bench's six large processes beside the logic bench's three, every transistor-level run took about twice as long a period as it does alone on the machine, although no core was idle for want of work and the kernel reported no stolen time. We read this as the cores contending for memory, and did not measure it further.

The carries bench was therefore changed in two ways, both checked on the extracted converter.

- The breakpoints now cover 0.5 to 10 ns after each fall of CLK. On the fit run at tt a window of 0.5 to 8 ns gave the same words as the 14.5 ns window and readings within 0.0001 LSB, in 13.1 s a period against about 16.8 s (a scratch script that ran the bench's deck with the window changed, three runs side by side). Without breakpoints, Gear with trtol = 1 gave the same words in 17.3 s a period, and the trapezoidal rule took 8.3 s a period but gave the conversion at +0.15 LSB the wrong word.
- The ten carry conversions are shared between two transients that run side by side, each from its own reset and discarded conversion. A corner then runs 39 periods of fit and 57 periods of each carries transient end to end, against 39 and 102.

## Before the top cell

The run at the commit that added the SAR logic's notes and its release-only fault in the converter's sign-off (e91ae2f):

| Step | Command | Wall on 8 cores | Core-minutes |
|---|---|---|---|
| install | apt packages where missing, `make setup` | 5 s | 0.1 |
| tables | `make tables` (reduced grid of five devices at tt, ss and ff, 15 tables) | 83 s | 5.4 |
| views | `make cells layout logic` (four cells, the centroid check, and the SAR logic through its flow) | 88 s | 1.5 |
| tests | `make test` (501 tests on 8 workers) | 186 s | 71.2 with the sign-off |
| sign-off | `signoff run signoff/sar_logic.toml`, then `signoff run signoff/sar8.toml` | 1062 s | 71.2 with the tests |
| total | `.ci/run` | 1424 s | 78.2 |

The total core-minutes are the user and system time of that .ci/run under `time` (73 min 56 s and 4 min 13 s). The tables' 5.4 core-minutes are those of `python3 -m brusar.cli tables --grid reduced` under `time`, run alone on a machine where another ngspice job was running, and the views' 1.5 core-minutes are mostly the flow's (1.3 core-minutes in a run under `time` on 4 cores). The comparator's search tests start twelve ngspice processes each, so the tests' core-minutes exceed their wall time on every worker. The tests and the sign-off are therefore given together, as the total less the other three steps; the run did not time them apart.

The test step's wall time is set by its longest tests. The comparator's noise bench on the schematic (about 115 s, shared by three tests through one fixture) and the test that runs it twice with one seed at six decisions a level (48 s when run alone) are the longest. Before the tests ran in parallel, the same step took 480 s on one core.

The sign-off step holds the SAR logic's own sign-off (about 20 s; 27 s of wall time and 2.2 core-minutes when `signoff run signoff/sar_logic.toml` ran alone under `time`), DRC, LVS and extraction of the five cells of the converter, the benches that rows use (902 s), and the converter's four planted faults (137 s). Each bench run is one ngspice at a time on one thread.

| Bench or check | Runs | Cost |
|---|---|---|
| comparator_noise | 3 corners | 95 to 103 s a run |
| comparator_offset | 40 samples at 3 corners | 2.7 to 6.6 s a run (an earlier .ci/run) |
| comparator_timing | 3 corners | a few seconds a run |
| linearity | 40 samples at 3 corners | 2.5 core-minutes, 23 s on 8 cores (`signoff sim signoff/sar8.toml linearity --samples 40` under `time`, on the 2.30 um unit) |
| switches | 3 corners | 71 to 76 s a run |
| sar_logic | 3 corners | 749 to 822 s a run, 35 core-minutes (`signoff sim signoff/sar8.toml sar_logic` under `time`: 12 min 13 s of wall time) |
| faults | msb_unit_missing (lvs and spec:dnl), bitline_short and optimiser_best_corner | 137 s |

The converter's fault dac_bit7_gated is planted only at a release, because it rebuilds the block and runs that bench at the three corners again, which took about 30 minutes in `signoff run signoff/sar8.toml --only faults`; the block's own fault entry plants the same patch in CI in 5 s.
