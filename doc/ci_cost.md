# CI cost

CI must end within 60 minutes on a machine with 8 cores and on one with 2, so its cost is kept in core-minutes as well as in wall time. The wall times below are the step times that .ci/run printed in a clean clone with an empty HOME on an 8-core machine, at the commit that moved the switches bench onto bit 7 and added the comparator's timing rows (3d85b53). The tests run with one pytest-xdist worker a core.

| Step | Command | Wall on 8 cores | Core-minutes |
|---|---|---|---|
| install | apt packages where missing, `make setup` | 6 s | 0.1 |
| tables | `make tables` (reduced grid of five devices at tt, ss and ff, 15 tables) | 78 s | 5.4 |
| tests | `make test` (467 tests on 8 workers) | 184 s | 28.4 with the sign-off |
| views | `make cells layout` (four cells, and the centroid check) | 12 s | 0.2 |
| sign-off | `signoff run signoff/sar8.toml` | 252 s | 28.4 with the tests |
| total | `.ci/run` | 532 s | 33.9 |

The total core-minutes are the user and system time of that .ci/run under `time` (30 min 26 s and 3 min 30 s). The tables' 5.4 core-minutes are those of `python3 -m brusar.cli tables --grid reduced` under `time`, run alone on a machine where another ngspice job was running. The comparator's search tests start twelve ngspice processes each, so the tests' core-minutes exceed their wall time on every worker. The tests and the sign-off are therefore given together, as the total less the other three steps; the run did not time them apart.

The test step's wall time is set by its longest tests. The comparator's noise bench on the schematic (about 115 s, shared by three tests through one fixture) and the test that runs it twice with one seed at six decisions a level (48 s when run alone) are the longest. Before the tests ran in parallel, the same step took 480 s on one core.

The sign-off step holds DRC, LVS and extraction of the four cells (8 s together), the benches that rows use, and the four planted faults (73 s). Each bench run is one ngspice at a time on one thread.

| Bench or check | Runs | Cost |
|---|---|---|
| comparator_noise | 3 corners | 112 to 120 s a run |
| comparator_offset | 40 samples at 3 corners | 2.7 to 6.6 s a run (an earlier .ci/run) |
| comparator_timing | 3 corners | a few seconds a run |
| linearity | 40 samples at 3 corners | 2.5 core-minutes, 23 s on 8 cores (`signoff sim signoff/sar8.toml linearity --samples 40` under `time`, on the 2.30 um unit) |
| switches | 3 corners | 76 to 78 s a run |
| faults | msb_unit_missing (lvs and spec:dnl), bitline_short and optimiser_best_corner | 73 s |

The bench times are the spans of the run folders of the .ci/run above, where not said otherwise. On 2 cores the same run would take about 17 minutes, by dividing the core-minutes by two. The converter's conversion and FFT benches are not built yet, so their cost is not measured.
