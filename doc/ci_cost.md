# CI cost

CI must end within 60 minutes, and the whole run is planned to stay within 90 core-minutes. The table gives the
simulations and the measured time of each part of `.ci/run`. The times are those of a clean clone of commit
6836aa0 on 2026-12-20, run with an empty HOME and held to two cores with `taskset -c 0,1`. The parts before
signoff were timed again one by one in the same clone, and the seconds a run by running one deck of each bench
again with ngspice on one core.

| part | runs | seconds (2 cores, wall) | seconds a run (one core) |
|---|---|---|---|
| virtual environment and pip install, klayout included | 1 | 29 | |
| pytest | 524 tests, 11 ngspice runs, 8 of them on the kit's models | 62 | about 7 for each run on the models, nearly all of it loading them |
| make prims (60 cells through Magic, two at a time) | 60 | 20 | |
| make blocks (midrail_decap through Magic) | 1 | 1 | |
| make rings (61 GDS) | 1 | 2 | |
| signoff primitives: drc | 60 cells | 87 | |
| signoff primitives: lvs | 60 cells | 67 | |
| signoff primitives: pex | 60 cells | 67 | |
| signoff primitives: spec, bench mirror | 15 corner points and 40 samples | 97 for all five benches | 0.5 |
| signoff primitives: spec, bench pair_n5 | 40 samples | | 0.8 |
| signoff primitives: spec, bench pair_p18 | 40 samples | | 1.1 |
| signoff primitives: spec, bench mimcap | 5 corners | | 0.2 |
| signoff primitives: spec, bench tg5 | 15 corner points | | 0.4 |
| signoff primitives: faults, mirror_short_finger | 1 rebuild, 15 corner points | 89 for all five faults | 0.5 |
| signoff primitives: faults, ring_missing and ring_untied | 1 rebuild and one rings check each, and one clean rings check | | |
| signoff primitives: faults, pair_centroid | two pytest runs of `tests/test_diffpair.py` | | |
| signoff primitives: faults, mimcap_full_met4 | 1 rebuild, 5 corners | | 0.2 |
| signoff midrail_reg: drc, lvs, pex | 1 cell | 7, 1 and 1 | |
| signoff midrail_reg: spec, bench decap | 15 corner points | 6 | 0.2 |
| whole `.ci/run` | | 305 | |

signoff runs its checks side by side, so the parts overlap and do not add up to the whole. The seconds a run of
the mirror and pair benches are from the run of 5d86bd4 and were not measured again. Every other regulator row
has no bench yet and costs nothing.
