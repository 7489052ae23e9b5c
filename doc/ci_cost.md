# CI cost

CI must end within 60 minutes, and the whole run is planned to stay within 90 core-minutes. The table gives the
simulations and the measured time of each part of `.ci/run`. The times are those of a clean clone of this
issue's last commit on 2026-12-19, run with an empty HOME and held to two cores with `taskset -c 0,1`.

| part | runs | seconds (2 cores, wall) | seconds a run (one core) |
|---|---|---|---|
| virtual environment and pip install | 1 | 32 | |
| make prims (17 cells through Magic) | 17 | 5 | 0.3 |
| pytest | 175 tests, 1 ngspice run | 9 | 6.3 for the ngspice run |
| signoff primitives: drc | 17 cells | 21 | |
| signoff primitives: lvs | 17 cells | 15 | |
| signoff primitives: pex | 17 cells | 15 | |
| signoff primitives: spec, bench mirror | 15 corner points and 40 samples | 25 | 0.5 |
| signoff primitives: faults, mirror_short_finger | 1 rebuild, 15 corner points | 16 | 0.5 |
| whole `.ci/run` | | 101 | |

signoff runs its checks side by side, so the parts overlap and do not add up to the whole. The same clone on
eight cores took 56 s for `make test`.
