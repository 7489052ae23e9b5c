# Known misses

Test cases that fail, and weaknesses found by probing or by reasoning, that are not yet fixed. None of them
fails CI.

| case | what happens | where |
|---|---|---|
| long rows at large W | a row is ringed where its tap strip can't reach the diffusion, but a row longer than about 28 um (30 n5 fingers of L = 0.5 um) is refused once W passes 25.6 um, because neither the strip nor the ring's top side reaches the middle of its fingers. Taps between the fingers would lift this. `diffpair` takes no ring and stops at 12.7 um. | `coqlay/prims/mos_row.py` |
| mirror with both sides odd (1:1, 1:3, 3:5) | no palindrome of two-finger units exists, so the fingers are spread one by one and the row takes diffusion breaks next to the odd runs. The centroids still coincide, but the fingers beside a break see other diffusion edges than the rest. | `coqlay/prims/mirror.py` |
| stress effects in the ratio | the extracted netlist carries no sa, sb or well-proximity terms, so mirror_ratio reads 0 % at every corner (the tt run of 2026-12-19 gave at most 2.5e-10 %). The figure can't show a systematic error from finger position. | `benches/mirror.sp` |
| mos_row default name | a row drawn without a name is named from its flavour, W, L and pattern only, so two rows that differ only in their nets would write the same files. The gallery names every cell. | `coqlay/prims/mos_row.py` |
| varactor under the rings check | poly over n+ diffusion inside an n-well, as in a cap_var varactor, is reported as an error ("n+ gate inside an n-well"), because the check only knows MOS gates. No Coqlay cell holds one yet. | `coqlay/checks/rings.py` |
| n+ ring partly outside its n-well | the n+ tap is cut to the n-well that holds the PMOS before the closure test, so a ring that runs partly outside the well passes when the part inside still closes. | `coqlay/checks/rings.py` |
| tap under both implants | a tap region under both psdm and nsdm counts as a p+ ring and as an n+ ring. Magic does not write such a tap from Coqlay's layers. | `coqlay/checks/rings.py` |
| which net a ring is on | the rings check asks that a ring be joined to some labelled net through contacts and metal up to met3. It does not ask which net, so a p+ ring tied to a signal net passes, and it does not look at the ring's distance from the devices. A ring tied only through met4 or met5, or labelled only in a parent cell, fails. | `coqlay/checks/rings.py` |
| rings check on large blocks | each failing gate is tested against every tap polygon, and every cell's conductors are traced into nets. The 100 cells of the gallery and the blocks take about 2.6 s in all (make rings on 2026-12-20, on the tree of issue 19, with mirror_n5_lu2 at 9400 um2 the largest), and a whole regulator may take much longer. | `coqlay/checks/rings.py` |
| lone guardring cell | a ring with nothing inside holds no device, and signoff's lvs refuses a schematic with no device, so `guardring()` alone is not in the gallery. The ring is signed off inside the 35 ringed cells and the three deep n-well cells. | `coqlay/prims/guardring.py` |
| nested rings | where two rings enclose a gate, one tied ring is enough, so a floating inner ring passes beside a tied outer one. | `coqlay/checks/rings.py` |
| MIM top plate resistance | each unit is contacted by one via3 strip across its middle, so current in a 30 um top plate spreads up to 15 um through the plate. The kit's continuous model of cap_mim_m3_1 has no series resistance and Magic extracts none for the plate, so no run shows what the strip costs at the regulator's frequencies. | `coqlay/prims/mimcap.py` |
| met4 over the bottom plate | Magic counts met4-to-met3 overlap capacitance through the top plate, which shields it in silicon, so every extracted array reads high by its met4 area over the plates: 1.3 to 1.8 % at 10 um units, 0.17 pF on midrail_decap. The decap row is then pessimistic at cap-high and the step optimistic at cap-low by that much. | `coqlay/prims/mimcap.py` |
| MIM dummy ring | the kit models each unit alone, with no edge or neighbour term and a random mismatch of 0.47 % over the square root of its area in um2, so no simulation can show what the dummy ring of `mimcap_10_4x4_dummy` buys, and no mismatch row runs on the arrays. | `coqlay/prims/mimcap.py` |
| tg5 inverter size | the local inverter takes the switch's finger width (10.25 um in tg5_large), far more than the PMOS gates need, which loads en. mos_row draws one W a row. | `coqlay/prims/tg5.py` |
| layout stamps | `build/prims/built` and `build/blocks/built` are newer than the Makefile and the Python files under `coqlay/`, `coqlay/prims/` and `coqlay/blocks/`, and make draws nothing while they are. A layout that came to read any other file would not be drawn again when that file changes, and a planted fault whose patch touches only such a file would not be drawn by `make prims` in its copy. signoff then reports the fault as not caught, so it fails loudly. Today every layout is drawn from those files alone. | `Makefile` |
| implant clearance never binds | `beside` widens the gap between rows of two thresholds to lvtn.3b, lvtn.9 or hvtp.4, but a row's outer gate stands 0.285 um inside its diffusion, so rows at the diffusion spacing are already 0.84 um apart and the widening has run only in a test with moved gates. No gallery cell places gates of two thresholds at the rule's distance, so no drc run has judged the implant edge at its limit. | `coqlay/prims/beside.py` |
| res_xhigh_po over temperature | ngspice drops tc1 and tc2 of a resistor whose value is an expression of its voltages, and the kit writes the body of res_xhigh_po that way, so every kit run holds the resistor at its 25 C value (a 400 um resistor reads within 0.02 % at -40, 27 and 125 C, where the model declares 1.18, 1.00 and 0.78). `coqlay.study.quiescent` lengthens its resistors by the declared factor, but a signoff bench can't, so a resistor-set current in the regulator reads flat in temperature in its own runs. | the kit's `models_resistors.spice` under ngspice |
| behavioural decks share the hand models | the loop, impedance, class-AB and fallback decks are built from the same ideal elements as the study's equations, so their agreement catches a wrong sign, factor or node equation but says nothing about the kit's devices. The kit-level figures come with the sizing study. | `coqlay/study/decks/` |
| trip terms left out | the sense study's trip leaves out the comparators' offset, the divider's mismatch and the 16:1 mirror's own systematic error, including its output's Vds as Cint charges. | `coqlay/study/sense.py` |
| hand loop margin | `coqlay.study.loop` reads the margin 1.7 deg higher than the Tian probe at tt 27 C (cdom 0 and 1 nF), because it takes each amplifier's gm as real while the drive lags about 1 deg at the crossing, where vref follows vsense through the pairs' gate capacitance. The crossing and the margin lost to 1 nF agree. The absolute-margin test is an xfail in `tests/test_study_loopcheck.py`. | `coqlay/study/loop.py`, `coqlay/study/cells/regstudy.spice` |
| DC sweeps of the study cell | ngspice's dc sweep of imis over the whole study cell falls back to gmin stepping at every point, and it overflowed a res_xhigh_po expression in five mismatch samples and, with finer stepping, returned a point at sf 27 C with vint 0.31 V low. The cause was not found. The static bench then took one operating point a level with 1 pS from every node to gnd (rshunt). Without rshunt two operating points overflowed the same way, and with finer gmin stepping in place of rshunt the operating points went to source stepping and returned vint 0.25 to 0.4 V low without an error. With sizing part 2's core some operating points at 125 C found a second, dead solution with vint below gnd, so the static bench now runs one staircase transient of imis from the operating point at 0, which no run has yet shown wrong. A signoff static bench on this cell has the same choice to make. | `xschem/sizing_static_tb.sch`, the schematic issue's static bench |
| body capacitance in the decap row | with the followers' wells on the held node x, their body-to-source capacitance acts on vint like Cgs, but the row measures Cgg with the body at AC ground and does not count it. The study gives a second figure with it (39.0 pF against 30.0 pF) and sizes to both; the row itself would pass a design that relies on more. | `coqlay/study/floor.py`, the decap row |
| well junctions on x | the followers' wells (M1's p-well to its deep n-well, M2's n-well to the substrate) sit on x, and their junction capacitance and leakage are in no device model, so no study figure includes them. Leakage into x shifts the string's current the way impact ionisation did. | `coqlay/study/cells/followers.spice` |
| impact ionisation by bin | the kit's pfet_01v8 gives 50 uA of substrate current at 10 mA and ss 125 C for 8/0.5 um fingers, 1 uA for 10/0.65 um and none for 5/0.5 um. The design's static figure at ss depends on the 10/0.65 um bin's value, which no run can check against silicon. | the kit's pfet_01v8 bins |
| tied gate node in the hand loop | `coqlay.study.loopcheck` ties g1, x and g2 into one node, which read the margin above the exact ports while the hold capacitors were 30, 40 and 14 units. With 80 on g2 and 20 on x (sizing part 2) it reads 0.4 deg below them at tt 27 C, cdom 0 and 1 nF, so the test that the tie raises the margin is an xfail in `tests/test_study_loopcheck.py`. The crossing still agrees. | `coqlay/study/loopcheck.py` |
