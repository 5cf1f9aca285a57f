# CI cost

The plan keeps the CI budget in core-minutes, because CI must end within 60 minutes on a machine that may have 2 cores as well as on one with 8. The wall times below are the step times that .ci/run printed in a clean clone with an empty HOME on an 8-core machine. The core-minutes are the user and system time of the same command run again under `time` in that clone.

| Step | Command | Wall on 8 cores | Core-minutes | Plan's estimate |
|---|---|---|---|---|
| install | apt packages where missing, `make setup` | 6 s | 0.1 | 8 (with tables) |
| tests | `make test` (98 tests, serial) | 304 s | 4.6 | |
| views | `make cells layout` (the comparator) | 7 s | 0.1 | 6 |
| sign-off | `signoff run signoff/sar8.toml` | 153 s | 11.2 | |
| total | `.ci/run` | 470 s | 16.0 | 175 (the whole converter) |

The sign-off step holds DRC, LVS and extraction of the comparator (under 10 s together) and the comparator's two benches that rows use:

| Bench | Runs | Core-seconds a run | Core-minutes |
|---|---|---|---|
| comparator_noise | 3 corners | 160 to 166 | 8.2 |
| comparator_offset | 40 samples at 3 corners | about 1.5 | 3.0 |

The noise bench's cost per run is from `signoff sim signoff/sar8.toml comparator_noise --corner tt` and `--corner ss`, which ran alone on one core each. The offset figure is the sign-off step's total less the noise runs and the layout checks. comparator_timing is used by no row, so the sign-off does not run it. It costs about 2 core-seconds for the three corners (`signoff sim signoff/sar8.toml comparator_timing`).

On 2 cores the same run would take about 5 minutes of tests, which run serially, and about 6 minutes of sign-off, by dividing the core-minutes by two.

The steps that are not built yet (the CDAC's checks and linearity, the conversion and FFT benches, the layout faults and the search) keep the estimates of the plan's CI cost table until the work that adds them measures them.
