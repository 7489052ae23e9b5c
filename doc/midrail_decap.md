# midrail_decap

`midrail_decap` holds all explicit decap on vint. It is two arrays of 3 by 3 cap_mim_m3_1 units of 30 um, drawn by
`coqlay.blocks.midrail_decap` from the `mimcap` primitive. Every top plate is on vint (met4). The bottom plate of
the left array is GND and that of the right array is VDD (met3), so half of the decap returns vint to each rail.
With VDD and GND both quiet, the two halves act in parallel.

| pin | layer | function |
|---|---|---|
| vdd | met3 | bottom plate of the upper half |
| vint | met4 | every top plate |
| gnd | met3 | bottom plate of the lower half. ngspice joins a net named gnd to node 0, inside the cell too, so this pin must be on the bench's ground, and its current can't be read through a source in series with it. |

The cell measures 190 um by 94 um (17 860 um2). The two bottom plates stand 2 um apart, over the 1.2 um of capm.2b
and the 1.34 um that Magic asks between a top plate and unrelated met3.

## Drawn capacitance

The 18 units draw 32.4 pF at the nominal 2.0 fF/um2. The generator refuses more than 34 pF drawn, so that the
cap-high corner with the plate and wiring capacitance stays under the 40 pF of the decap row. The kit models a unit
as ca (w + dw)(l + dw), with ca and dw from the corner.

| corner | ca (fF/um2) | dw (um) | formula, 18 units (pF) | decap row (pF) |
|---|---|---|---|---|
| nominal (tt) | 2.00 | 0.150 | 32.72 | 32.89 |
| cap-high (ss, fs) | 2.23 | 0.245 | 36.72 | 36.88 |
| cap-low (ff, sf) | 1.78 | 0.055 | 28.94 | 29.11 |

The decap row is the locked row of midrail_reg. It counts the explicit decap and each follower's hold capacitor in
series with the follower's gate capacitance. No follower is drawn yet, so the decap bench measures the explicit part
alone: AC at 1 MHz into vint, VDD and GND at AC ground, on the extracted netlist, at the five corners and -40, 27
and 125 C. The hold capacitance, about 13 pF in the plan, comes with the regulator core, and the explicit decap will
then shrink to fit the 40 pF. The MIM model has no temperature term, so the three temperatures read alike. The
figures are from `signoff run signoff/midrail_reg.toml` on the tree of commit 0db71c0 on 2026-12-20 and are kept in
`tests/fixtures/midrail_reg_values.csv`. The extracted netlist adds 0.16 to 0.17 pF of plate and wiring capacitance
at each corner, and `tests/test_mimcap.py` holds every value between the formula and 1 % over it.

The step of the regulator is judged at cap-low (29.1 pF) and its phase margin at cap-high (36.9 pF). No MOS
capacitance is drawn under the MIM yet.
