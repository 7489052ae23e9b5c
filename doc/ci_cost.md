# CI cost

CI must end within 60 minutes, and the whole run is planned to stay within 90 core-minutes. `.ci/run` calls `make
signoff` on its clean checkout, then `make test`. The table gives the simulations and the measured time of each
part. The signoff checks, make signoff and pytest are those of a clean clone of commit e5df251 on 2026-12-20, run
with an empty HOME and held to two cores with `taskset -c 0,1`; two study tests failed there and were mended in the
next commit, which changes no run. The other rows are from the clean clone of bce25eb, and the rows of make prims,
make blocks, the netlists, the virtual environment and make rings from that of b5d5178, where they were timed one by
one, and were not timed again. The seconds a run are from running one deck of each bench again with ngspice on one
core, in the run of 6836aa0, and that of pair_p18lvt in the run of b5d5178.

| part | runs | seconds (2 cores, wall) | seconds a run (one core) |
|---|---|---|---|
| make prims (99 cells through Magic, on two cores) | 99 | 35 | |
| make blocks (midrail_decap through Magic) | 1 | 1 | |
| make fresh-netlists (xschem) | 7 benches | 1 | |
| signoff primitives: drc | 99 cells | 150 | |
| signoff primitives: lvs | 99 cells | 105 | |
| signoff primitives: pex | 99 cells | 105 | |
| signoff primitives: spec, bench mirror | 15 corner points and 40 samples | 153 for all six benches | 0.5 |
| signoff primitives: spec, bench pair_n5 | 40 samples | | 0.8 |
| signoff primitives: spec, bench pair_p18 | 40 samples | | 1.1 |
| signoff primitives: spec, bench pair_p18lvt | 40 samples | | 0.9 |
| signoff primitives: spec, bench mimcap | 5 corners | | 0.2 |
| signoff primitives: spec, bench tg5 | 15 corner points | | 0.4 |
| signoff primitives: faults, mirror_short_finger | 1 rebuild, 15 corner points | 200 for all five faults | 0.5 |
| signoff primitives: faults, ring_missing and ring_untied | 1 rebuild, a virtual environment and one rings check each, and one clean rings check with its own virtual environment | | |
| signoff primitives: faults, pair_centroid | two pytest runs of `tests/test_diffpair.py`, each with its own virtual environment | | |
| signoff primitives: faults, mimcap_full_met4 | 1 rebuild, 5 corners | | 0.2 |
| signoff midrail_reg: drc, lvs, pex | 1 cell | 7, 1 and 1 | |
| signoff midrail_reg: spec, bench decap | 15 corner points | 7 | 0.2 |
| whole `make signoff` | | 389 | |
| virtual environment and pip install, klayout included | 1 | 29 | |
| pytest | 1327 tests, two of them expected failures (two more failed in this run and were mended) | 172 | about 7 for a run that loads a whole section of the kit's library, 0.3 to 0.8 for a deck of `coqlay.study` that includes only the files of its corner |
| make rings (100 GDS) | 1 | 2.5 | |
| virtual environment and whole `make test` together | | 196 | |
| whole `.ci/run` | | 585 | |

Sizing part 2 (e5df251) added 170 tests, among them one run on the kit's models of the clamp benches and stand-in
runs of the startup bench, and changed the static study bench to one staircase transient. Its startup bench is not
run on the kit's models in CI. On the schematic one run takes 20.5 s on one core for the 100 ns ramp with both en-low
levels (121 us simulated) and 7.7 s for the 10 us ramp (38 us), with ngspice alone on an idle machine on the tree of
968cc58; the device-voltage check reads its raw file in a few seconds more. The 120 runs of the study took about 10
minutes on seven cores. On the extraction the run was not measured; the wiring capacitance adds no node, so about
two to three times the schematic's time is a guess to be replaced by the core issue's measurement. A whole
configuration at 15 points and four values of cskew with both ramps would then cost about 60 runs of 40 to 60 s
and 60 of 15 to 25 s on one core.

The sizing study of bce25eb added 273 tests, with one run of each study bench on the kit's models, and took pytest
from 109 s in the run of 71bafa2 to 145 s. The signoff checks ran faster than in the run of 71bafa2 (drc 139 s
against 193 s, faults 185 s against 325 s) with nothing that they build changed. The cause was not measured. This
run shared the machine with a `make signoff` of another clone on the other six cores. The study's own
characterization (`python -m coqlay.study.sizing`) is not part of CI. Its 905 kit runs took about 32 minutes on
seven cores, and one run of the step bench with its pattern repeated 16 times takes about 70 to 100 s on the
schematic.

signoff runs its checks side by side, so the parts overlap and do not add up to the whole. `make signoff` builds no
virtual environment, so each of the five fault copies that runs a command builds its own, at 30 to 40 s each with a
cold or a warm pip cache. That is most of the growth of the faults check from 89 s in the run of 6836aa0. The 39 lvt
and hvt cells of b5d5178 took drc, lvs and pex from 111, 94 and 94 s to 192, 150 and 149 s, and the whole `.ci/run`
from 505 to 603 s. The hand analysis of 71bafa2 added 152 tests and 58 ngspice runs to pytest, which took it from 61
to 109 s. The faults check read 325 s against 262 s for the same five patches in the run of b5d5178, although
nothing that it builds changed. The cause was not measured. `make test` draws no layout in CI, because the stamps
that `make signoff` left are newer than every source. The seconds a run of the mirror and pair benches are from the
run of 5d86bd4 and were not measured again. Every other regulator row has no bench yet and costs nothing.
