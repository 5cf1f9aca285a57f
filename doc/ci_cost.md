# CI cost

The plan keeps the CI budget in core-minutes, because CI must end within 60 minutes on a machine that may have 2 cores as well as on one with 8. The wall times below are the step times that .ci/run printed in a clean clone with an empty HOME on an 8-core machine. The core-minutes are the user and system time of the same command, run under `time` in the working tree on the same machine.

| Step | Command | Wall on 8 cores | Core-minutes | Plan's estimate |
|---|---|---|---|---|
| install | apt packages where missing, `make setup` | 6 s | 0.1 | 8 (with tables) |
| tests | `make test` (100 tests, serial) | 342 s | 5.7 | |
| views | `make cells layout` (the comparator) | 6 s | 0.1 | 6 |
| sign-off | `signoff run signoff/sar8.toml` | 204 s | 14.3 | |
| total | `.ci/run` | 558 s | 20.2 | 175 (the whole converter) |

The sign-off step holds DRC, LVS and extraction of the comparator (under 10 s together) and the comparator's two benches that rows use. Each bench run is one ngspice at a time on one thread. The times a run below are the spans of the run folders that the sign-off step of .ci/run left, measured while eight runs shared the machine, so they add up to a little more than the step's CPU time.

| Bench | Runs | Seconds a run | Sum of the runs |
|---|---|---|---|
| comparator_noise | 3 corners | 178 to 202 | 9.5 minutes |
| comparator_offset | 40 samples at 3 corners | 2.7 to 6.6 | 7.2 minutes |

comparator_timing is used by no row, so the sign-off does not run it. It costs a few core-seconds for the three corners (`signoff sim signoff/sar8.toml comparator_timing`).

On 2 cores the same run would take about 6 minutes of tests, which run serially, and about 7 minutes of sign-off, by dividing the core-minutes by two.

The steps that are not built yet (the CDAC's checks and linearity, the conversion and FFT benches, the layout faults and the search) keep the estimates of the plan's CI cost table until the work that adds them measures them.
