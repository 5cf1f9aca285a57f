# CI cost

CI must end within 60 minutes on a machine with 8 cores and on one with 2, so its cost is kept in core-minutes as well as in wall time. The wall times below are the step times that .ci/run printed in a clean clone with an empty HOME on an 8-core machine, at the commit that added the SAR logic's notes and its release-only fault in the converter's sign-off (e91ae2f). The tests run with one pytest-xdist worker a core.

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

The bench times are the spans of the run folders of the .ci/run above, where not said otherwise. The sar_logic bench sets the sign-off's wall time: its three corners run side by side for about 14 minutes. The converter's fault dac_bit7_gated is planted only at a release, because it rebuilds the block and runs that bench at the three corners again, which took about 30 minutes in `signoff run signoff/sar8.toml --only faults`; the block's own fault entry plants the same patch in CI in 5 s.

On 2 cores the same run would take about 39 minutes, by dividing the core-minutes by two. The converter's conversion and FFT benches are not built yet, so their cost is not measured.
