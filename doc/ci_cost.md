# CI cost

The plan keeps the CI budget in core-minutes, because CI must end within 60 minutes on a machine that may have 2 cores as well as on one with 8. The wall times below are the step times that .ci/run printed in a clean clone with an empty HOME on an 8-core machine, at the commit that added the sampling switches and the drivers.

| Step | Command | Wall on 8 cores | Core-minutes | Plan's estimate |
|---|---|---|---|---|
| install | apt packages where missing, `make setup` | 5 s | 0.1 | 8 (with tables) |
| tables | `make tables` (reduced grid of five devices at tt, ss and ff, 15 tables) | 77 s | 5.4 | |
| tests | `make test` (448 tests, one after another) | 480 s | 32.6 with the sign-off | |
| views | `make cells layout` (four cells, and the centroid check) | 12 s | 0.2 | 6 |
| sign-off | `signoff run signoff/sar8.toml` | 263 s | 32.6 with the tests | |
| total | `.ci/run` | 837 s | 38.3 | 175 (the whole converter) |

The total core-minutes are the user and system time of that .ci/run under `time` (34 min 41 s and 3 min 35 s). The tables' 5.4 core-minutes are those of `python3 -m brusar.cli tables --grid reduced` under `time`, run alone on a machine where another ngspice job was running. The tests run one after another, but the comparator's search tests start twelve ngspice processes each, so their core-minutes exceed their wall time. The tests and the sign-off are therefore given together, as the total less the other three steps; the run did not time them apart.

The sign-off step holds DRC, LVS and extraction of the four cells (6 s together), the benches that rows use, and the four planted faults (95 s). Each bench run is one ngspice at a time on one thread.

| Bench or check | Runs | Cost | Plan's estimate |
|---|---|---|---|
| comparator_noise | 3 corners | 178 to 202 s a run (an earlier .ci/run, on the comparator before its search) | 10 (comparator benches) |
| comparator_offset | 40 samples at 3 corners | 2.7 to 6.6 s a run | |
| linearity | 40 samples at 3 corners | 2.5 core-minutes, 23 s on 8 cores (`signoff sim signoff/sar8.toml linearity --samples 40` under `time`, on the 2.30 um unit) | 10 |
| switches | 3 corners | about 1 minute a run, 3 core-minutes (the spans of the run folders of the .ci/run above) | |
| faults | msb_unit_missing (lvs and spec:dnl), bitline_short and optimiser_best_corner | 95 s in .ci/run | 15 (with the search) |

The comparator benches' times are the spans of the run folders of that earlier .ci/run. comparator_timing is used by no row, so the sign-off does not run it.

On 2 cores the same run would take about 19 minutes, by dividing the core-minutes by two.

An earlier clean-clone run at the commit that added the comparator's search (829 s, 33.6 core-minutes, with 377 tests) ran while other work used the same machine. The steps that are not built yet (the conversion and FFT benches) keep the estimates of the plan's CI cost table until the work that adds them measures them.
