# CI cost

CI must end within 60 minutes, and the whole run is planned to stay within 90 core-minutes. The table gives the
simulations and the measured time of each part of `.ci/run`. The times are those of a clean clone of commit
5d86bd4 on 2026-12-20, run with an empty HOME and held to two cores with `taskset -c 0,1`. The parts before
signoff were timed again one by one in the same clone.

| part | runs | seconds (2 cores, wall) | seconds a run (one core) |
|---|---|---|---|
| virtual environment and pip install, klayout included | 1 | 46 | |
| pytest | 373 tests, 1 ngspice run | 19 | 6.3 for the ngspice run |
| make prims (51 cells through Magic, two at a time) | 51 | 25 | 1.0 |
| make rings (51 GDS) | 1 | 2 | |
| signoff primitives: drc | 51 cells | 119 | |
| signoff primitives: lvs | 51 cells | 80 | |
| signoff primitives: pex | 51 cells | 80 | |
| signoff primitives: spec, bench mirror | 15 corner points and 40 samples | 142 for all three benches | 0.5 |
| signoff primitives: spec, bench pair_n5 | 40 samples | | 0.8 |
| signoff primitives: spec, bench pair_p18 | 40 samples | | 1.1 |
| signoff primitives: faults, mirror_short_finger | 1 rebuild, 15 corner points | 117 for all four faults | 0.5 |
| signoff primitives: faults, ring_missing and ring_untied | 1 rebuild and one rings check each, and one clean rings check | | |
| signoff primitives: faults, pair_centroid | two pytest runs of `tests/test_diffpair.py` | | |
| whole `.ci/run` | | 349 | |

signoff runs its checks side by side, so the parts overlap and do not add up to the whole. drc took 77 s in
the run of 392f292, before the six latch-up cells came in. The largest of them is `mirror_n5_lu2` (9400 um2), but the
time of each cell was not measured. The seconds a run of
the pair benches are those of one sample on one core of the eight-core machine.
