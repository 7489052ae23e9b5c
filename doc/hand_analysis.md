# Hand analysis

`coqlay.study` holds the hand analysis of the regulator as Python. It recomputes the figures of *Implicit DC-DC
Downconversion Through Charge-Recycling* (Sections II-A and III) before the design relies on them. Each module
compares its figures once with an ngspice run of the same circuit. Behavioural circuits are in
`coqlay/study/decks/` and kit decks take the model files of a locked corner as signoff writes them. The figures
below are printed by `.venv/bin/python -m coqlay.study.summary` on the tree of commit 96fc93c, except where a line names
another run.

## Paper figures recomputed

| figure | paper | recomputed | module |
|---|---|---|---|
| decap for 1 mA in 90 mV at 130 MHz, eq. (3) | about 13 pF | 13.6 pF | decap |
| response time 1 / f-3dB | 7.5 ns | 7.7 ns | decap |
| zero of the branch sum, eq. (2) | (w2 + w4) / 2 | 2 w2 w4 / (w2 + w4) | loop |
| efficiency at 3 mA of 22 mA, eq. (4) | 80 % | 93.2 % with 22 mA from VDD | efficiency |
| vrefh from a 3 mA trip on 0.4 pF in 150 ns | 1.4 V from "3.5 uA" | 1.406 V from 3.75 uA (3.5 uA gives 1.3125 V) | sense |
| vrefl on the 1.8 V supply | 0.4 V | 0.394 V | sense |

The printed eq. (2) puts the zero at the arithmetic mean of the two gate poles. The sum of the two branches of
eq. (1) vanishes at their harmonic mean, which is lower by (w2 - w4)^2 / (2 (w2 + w4)), so `loop.reduced` uses the
derived zero. The two agree only for w2 = w4.

Eq. (4) gives 80 % at 3 mA of sourced current when the top domain draws 4.5 mA and the bottom 7.5 mA. Their mean of
6 mA is 0.27 of 22 mA, so the paper's 22 mA reads as the current of the same logic at full rail. Halving both the
supply and the clock leaves about a quarter of it. The same equation gives 1 for balanced domains and tends to
Vint / VDD = 50 % when the regulator carries all of the current, which is the paper's 2-14 point of Fig. 7.

## Loop

The loop is the two-branch gain of eq. (1). Each amplifier is a transconductor with output resistance ro into its
follower's gate, which holds its hold capacitor and Cgd to a rail and its Cgs to vint. The phase margin is taken
from the node equations of g1, g2 and vint. Eq. (1) treats one branch at a time with the other follower holding
vint, while both gates move in the real loop, so eq. (1) reads high once the output pole comes down.

| added on vint | crossing (nodes) | margin, nodes | margin, eq. (1) | margin, behavioural deck |
|---|---|---|---|---|
| 0 | 1.33 MHz | 88.0 deg | 87.8 deg | 88.0 deg |
| 100 pF | 1.31 MHz | 81.0 deg | 82.6 deg | 81.0 deg |
| 1 nF | 0.96 MHz | 47.1 deg | 52.4 deg | 47.1 deg |

The working point is the plan's: amplifiers of 0.3 mS and 2 MOhm, followers of 4 mS each, Cgs of 5.9 and 10 pF,
36 pF hold capacitors on GND and the cap-low decap of 29.1 pF. It is a point for the comparison, not a sizing.
The sizing study takes the margin from the kit's devices.

Eq. (3) at the cap-low decap asks the loop for a closed-loop bandwidth of 60.8 MHz, while the followers' output
pole is 43.8 MHz at 8 mS. Both scale with 1 / C, so a small-signal loop needs gm1 + gm2 of 11.1 mS for a 1 mA step
in 90 mV whatever the decap. An amplifier that delivers 0.5 mA into 38.95 pF of gate capacitance slews the gate at
12.8 V/us.

Moving the 36 pF hold capacitors from the gates to vint raises the peak closed-loop impedance at vint from 150 Ohm
to 1663 Ohm, which is review R2's wrong sign shown on the small-signal model.

## Decap

Eq. (3), C = di / (dV 2 pi f-3dB), sets the decap that carries vint beyond the loop's bandwidth. Coqlay's decap
row reads 29.11 pF at cap-low on the extracted `midrail_decap` (run of 2026-12-20 on the tree of commit 0db71c0,
kept in `tests/fixtures/midrail_reg_values.csv`). The time constant C / (gm1 + gm2) is then 3.6 ns at 8 mS.

## Current sense

The trip current is 800 Cint Vref / (t_int (1 + e)), where e is the sense copy's systematic error. At the window's
centre of 2.0 mA, 2.5 uA for 150 ns on 0.4 pF gives a swing of 0.9375 V. Cint is one square unit of 13.99 um, whose
model value is 399.9 fF at the nominal corner, 451.9 fF at cap-high (+13.0 %) and 351.1 fF at cap-low (-12.2 %).
Kit AC runs of the unit give the same values.

The copy M3 at a drain of 0.3 V carries less than M1 at 1.65 V. For nfet_01v8 fingers of 4 by 0.5 um at 2.5 uA,
the kit gives -21.4 % (ff, -40 C) to -15.7 % (ss, 125 C), and -18.5 % at tt and 27 C. Folded into vrefh at tt and
27 C, the trip then spans 1.71 mA (sf, 125 C) to 2.33 mA (fs, -40 C), within the +-25 % that the corner rows leave
for the MIM and the copy. These figures come from the tests of `tests/test_study_sense.py` run on 2026-12-20.

The Pelgrom spread of the trip is the root sum of squares of the two mirror steps and Cint's MIM mismatch. With
gm/Id from kit runs at 2.5 uA a finger (20.2 /V for nfet_01v8 4/0.5 um, 5.1 /V for a pfet_g5v0d10v5 16:1 mirror of
4 by 4 um units), the high side spreads by about 2 %, far inside the 10 % that the mismatch rows leave. The
nfet_01v8 step takes the flavour table's A_VT, which the kit multiplies by 1.18 at 4 by 0.5 um (Primitives,
Flavours). With that factor the spread is 2.1 %. These unit sizes are an example, not a sizing.

## Quiescent current

In the class-AB stage the replicas of M1 and M2 carry Ib in series between the gates, so Iq = (W1/Wb1) Ib at
balance. The two amplifiers' output currents are equal at DC, and each stands at an error that passes
gm_hi gm_lo / (gm_hi + gm_lo) dVos through the replicas beside Ib. Iq moves in proportion, by 2.2 % for 3 mV at
0.3 mS and 20 uA, and the replicas cut off once that current reaches -Ib. In the fallback, amplifiers of gain A
drive the gates directly and Iq grows as exp(A dVos / (2 n UT)), a factor of 12 for 3 mV at 35 dB and 27 C. The
behavioural decks, with weak-inversion followers and replicas, agree with both formulas within 1 %.

## Bias generator and budget

The named generator is a diode-connected nfet_g5v0d10v5 of 50 by 2 um carrying its own Vgs across 400 um of 1 um
res_xhigh_po, about 0.84 uA at tt and 27 C. Its current over the 15 points comes from kit runs at each corner.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.821 uA | 0.843 uA | 0.838 uA |
| ss | 0.726 uA | 0.753 uA | 0.769 uA |
| ff | 0.951 uA | 0.966 uA | 0.937 uA |
| sf | 0.651 uA | 0.662 uA | 0.641 uA |
| fs | 1.054 uA | 1.089 uA | 1.100 uA |

The spread is 1.72 from the lowest point to the highest. The resistor's corner level dominates, and temperature
moves the current by less than 4 % at any corner. Note that ngspice drops the temperature coefficients of
res_xhigh_po, because the kit writes its body resistance as a function of voltage. The runs above therefore
lengthen each resistor by the model's declared factor (tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6, from 25 C),
which gives 0.68 of the nominal resistance at the low level and 125 C and 1.36 at the high level and -40 C. A
signoff bench at 125 C sees the resistor at its 25 C value, so a resistor-set current in the regulator's own runs
will read differently from silicon.

Each branch of the iq budget that follows the bias current is scaled so that it meets its budget at the point where
the generator is largest. The divider follows 1 / R and the comparators stay at their clocked figure. The largest
total is then 365.9 uA at fs and 125 C, within the 380 uA of the budget at every point. The output stage falls to
151.5 uA at sf and 125 C, the hottest point with the least current, which is where the step needs the most. The
sizing study has to carry the step there or name a generator with less spread.
