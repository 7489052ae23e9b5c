# CI cost

CI must end within 60 minutes, and the whole run is planned to stay within 90 core-minutes. The table gives the
simulations and the measured time of each part of `.ci/run`. The times are those of a clean clone of this
issue's last commits on 2026-12-19, run with an empty HOME and held to two cores with `taskset -c 0,1`.

| part | runs | seconds (2 cores, wall) | seconds a run (one core) |
|---|---|---|---|
| virtual environment and pip install | 1 | 33 | |
| make prims (17 cells through Magic) | 17 | 6 | 0.3 |
| pytest | 178 tests, 1 ngspice run | 10 | 6.3 for the ngspice run |
| signoff primitives: drc | 17 cells | 25 | |
| signoff primitives: lvs | 17 cells | 18 | |
| signoff primitives: pex | 17 cells | 18 | |
| signoff primitives: spec, bench mirror | 15 corner points and 40 samples | 28 | 0.5 |
| signoff primitives: faults, mirror_short_finger | 1 rebuild, 15 corner points | 18 | 0.5 |
| whole `.ci/run` | | 113 | |

signoff runs its checks side by side, so the parts overlap and do not add up to the whole. On eight cores the
same `make test`, with the virtual environment already made, took 56 s.
