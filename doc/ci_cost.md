# CI cost

The plan keeps the CI budget in core-minutes, because CI must end within 60 minutes on a machine that may have 2 cores as well as on one with 8. The wall times below are the step times that .ci/run printed in a clean clone with an empty HOME on an 8-core machine.

| Step | Command | Wall on 8 cores | Core-minutes | Plan's estimate |
|---|---|---|---|---|
| install | apt packages where missing, `make setup` | 7 s | 0.1 | 8 (with tables) |
| tests | `make test` (211 tests, serial) | 447 s | 7.4 | |
| views | `make cells layout` (comparator and cdac, and the centroid check) | 9 s | 0.2 | 6 |
| sign-off | `signoff run signoff/sar8.toml` | 328 s | 22.8 | |
| total | `.ci/run` | 791 s | 30.5 | 175 (the whole converter) |

The total core-minutes are the user and system time of that .ci/run under `time`. The tests, the install and the views run on one core, so their core-minutes are their wall times, and the sign-off's are the total less the other steps.

The sign-off step holds DRC, LVS and extraction of the comparator and the cdac cell (10 s together), the benches that rows use, and the three planted faults. Each bench run is one ngspice at a time on one thread.

| Bench or check | Runs | Cost | Plan's estimate |
|---|---|---|---|
| comparator_noise | 3 corners | 178 to 202 s a run, 9.5 core-minutes | 10 (comparator benches) |
| comparator_offset | 40 samples at 3 corners | 2.7 to 6.6 s a run, 7.2 core-minutes | |
| linearity | 40 samples at 3 corners | 2.5 core-minutes, 23 s on 8 cores (`signoff sim signoff/sar8.toml linearity --samples 40` under `time`) | 10 |
| faults | msb_unit_missing (lvs and spec:dnl) and bitline_short | 110 s in .ci/run; 22 core-minutes and 670 s when run alone (`signoff run signoff/sar8.toml --only faults`, at the 2.30 um unit), because it then runs every row on a clean copy first | 15 (with the search) |

The comparator benches' times are the spans of the run folders that an earlier .ci/run left. comparator_timing is used by no row, so the sign-off does not run it.

On 2 cores the same run would take about 7.5 minutes of tests, which run serially, and about 11.5 minutes of sign-off, by dividing the core-minutes by two.

The steps that are not built yet (the conversion and FFT benches and the search) keep the estimates of the plan's CI cost table until the work that adds them measures them.
