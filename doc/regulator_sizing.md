# Regulator sizing

This study sizes the mid-rail regulator at transistor level in two parts. Part 1 sizes what carries it in
operation: the followers M1 and M2 with their hold capacitors and sense copies, the floating class-AB bias, amp_hi
and amp_lo, the bias generator, the reference ladder and the monitor buffers. Part 2 sizes what takes it from a dead
rail into operation and back: the domain clamps, the power-on reset, the enable sequencing and ready. Every element
of the studied circuits is a kit device. The circuits are in `coqlay/study/cells/`: `regstudy` is part 1's regulator
in operation (files `regstudy`, `regref`, `regcore`, `followers`, `biasgen` and `monbuf`) and `regenable` is the
whole regulator with enable (adding `clamps`, `regctl` and `logic`). The testbenches are the xschem schematics
`xschem/sizing_*_tb.sch`, netlisted into `coqlay/study/benches/` by `make study-netlists`.

The tables of part 1 below come from the commands in the last section, run on the tree of commit dd6de03, and the
static rows on the tree of 3f44dd6. Part 2 changed the core (larger holds on g2 and x, the switches, the gate
pulls and the devices that hold it off), so every part-1 row was run again, the static rows on the tree of 968cc58
and the others on 7d93c71, and the table of predicted figures gives those runs. Part 2's startup rows and device voltages come from the tree of 968cc58, and
the clamps' currents and loop from the tree of 0145265, whose clamps cell is unchanged since. The study's runs are
not signoff rows and are not in `signoff/pending`.

## Design

The regulator is stacked as the plan prefers. M1 (nfet_01v8) sources current from VDD into vint and M2
(pfet_01v8) sinks it from vint to GND. A floating class-AB bias sits between their gates g1 and g2: a current of
16 Iref is pushed into g1, flows through a diode-connected replica of M1 and one of M2 in series, and is taken out
of g2. The replicas meet at the node x. The four devices form a translinear loop, so M1 carries 800 / 52 of the
string current at balance, 237 to 304 uA over the 15 points.

The followers' wells are not tied to vint. M1 sits in a p-well of its own inside the deep n-well and M2 in an
n-well of its own, and both wells, with those of the replicas, are tied to x. At DC x lies within 5 mV of vint, so
the followers see no body effect in operation. In a load step vint moves within a few ns while the hold capacitors
keep g1, g2 and x still, so each follower is driven through its body as well as through its gate. This is what
carries the step (see What each part buys). A hold capacitor of 14 MIM units on x holds the wells directly.

amp_hi lives in the top half. It is a pfet_01v8 pair on a tail from VDD with an nfet_01v8 mirror to vint, and the
drain of its vsense device is g1 itself, so a falling vint pushes current into g1 with no mirror in between.
amp_lo runs from VDD to GND. It is a pfet_01v8 pair, in a well on its own tail node, with an nfet_g5v0d10v5 mirror
to GND, and the drain of its vsense device is g2. Each amplifier has a rectified adaptive tail. Quarter-size
replicas of both input devices feed a current subtractor whose diode carries only the excess of one side over the
other, and a mirror adds four times that excess to the tail. At balance the excess is zero, so the tail idles at its
bias (6 uA in amp_hi, 12 uA in amp_lo), and only an error of the step's direction raises it.

| block | device | size (um) | function |
|---|---|---|---|
| followers | M1, nfet_01v8 | 800 x 4/0.5 | sources current into vint, well on x |
| followers | M2, pfet_01v8 | 800 x 10/0.65 | sinks current from vint, well on x |
| sense copies | M3, M6 | 16 fingers of their followers | 1/50 copies, drains free for the sense path |
| class-AB bias | replicas of M1 and M2 | 52 fingers each | string from g1 to g2 through x |
| class-AB bias | string source and sink | 16 x nfet/pfet_g5v0d10v5 4/8 | 16 Iref into g1 and out of g2 |
| hold capacitors | cap_mim_m3_1 30 x 30 um units | 30 on g1, 80 on g2, 20 on x (40 and 14 in the tables of part 1) | to GND |
| explicit decap | cap_mim_m3_1 30 x 30 um units | 3 | vint to GND |
| gate and well switches | nfet_g5v0d10v5 | 4 x 10/0.5 on g1 and g2, 10/0.5 on x | g1, g2 and x to vint while tie is high, open in operation |
| amp_hi | pair, pfet_01v8 | 4 x 10/1 each | tail 6 Iref |
| amp_hi | mirror, nfet_01v8 | 4 x 2/0.5 | to vint |
| amp_lo | pair, pfet_01v8 | 4 x 10/1 each | tail 12 Iref from VDD |
| amp_lo | mirror, nfet_g5v0d10v5 | 2 x 4/0.5 | to GND |
| both | adaptive tail | quarter replicas, subtractor, mirror of 4 | boost of 4 times the rectified excess |
| bias generator | `biasgen` | see Bias generator | Iref of 0.89 to 1.09 uA |
| reference | res_xhigh_po ladder | 1 um wide, 518 um in all | taps at 0.284, 0.5 and 0.716 of VDD |
| reference filter | res_xhigh_po 1/1000 and 40 x 40 um MIM | about 20 kHz | VDD/2 into both pairs |
| monitors | `monbuf` | see Monitor buffers | unity-gain buffers of the three taps |

Every multi-finger device is written with `m` and the same `mult`, because the kit scales its mismatch by `mult`
alone. A device written with `m` only draws the mismatch of a single finger for all of its fingers. In attempt 3 below
that put sigma of the VDD current at ff -40 C at 20.4 uA over 16 samples, against 9.6 uA with `mult`.

## What each part buys

The step at tt with each part taken out of the core in turn, from `python -m coqlay.study.parts`. This table
repeats the step pattern 4 times. The design has no slow servo, so the pattern does not walk.

| core | step tt 27 C (mV) | iq tt 27 C (uA) | step tt 125 C (mV) | iq tt 125 C (uA) |
|---|---|---|---|---|
| as designed | 72.5 | 315 | 79.6 | 320 |
| wells on vint instead of x | 93.0 | 315 | 102.6 | 320 |
| hold capacitance halved | 84.0 | 315 | 92.4 | 320 |
| no adaptive tail | 76.0 | 313 | 85.7 | 318 |
| standing current of a tenth of the side current in each rectifier | 71.4 | 317 | 78.2 | 324 |

The body drive through x is worth about 20 mV, the hold capacitance about 12 mV and the adaptive tails 3.5 to 6 mV.
The amplifiers act too late to lower the peak. In a run of attempt 3 at tt 125 C, whose amplifiers are those of
the design, vint fell to its floor in the first 10 ns of a step while both gates stayed within 8 mV of their start,
and the gates started to move only after 15 to 20 ns. So the amplifiers set the recovery within each 300 ns level,
not the peak. A standing current in the rectifiers buys 1.4 mV at 125 C for 4 uA and
makes the idle depend on the subtractor's matching, so the design builds none in. With no standing current the
amplifiers' outputs carry no current at zero input error, which is what review W4 asks.

The held-gate floor of the chosen followers, with their wells on their sources as the plan's table was taken, is
81.8 / 95.2 mV (sourcing / sinking) at tt 125 C and 250 uA, and 73.2 / 85.0 mV at 300 uA. With M2 redrawn at the
plan's 8/0.5 um the bench gives the plan's table within 0.7 mV everywhere (`python -m coqlay.study.floor
architecture --m2 8/0.5`). The process corner moves the floor by 0.3 mV at most. The designed step lies well below
the held-gate floor only because of the body drive.

## Review round Y

The plan's preferred direction put an idle servo in each amplifier beside a servo on the floating bias, and review
round Y found four faults in it. This design reaches the iq budget without any servo (see Quiescent current), so
the four faults have no circuit to act on. The table says how each row is met instead.

| id | fault | here |
|---|---|---|
| Y1 | the bottom servo's idle moved with corner | there is no servo, and each tail idles at its own bias, which follows Iref only |
| Y2 | repeated steps walked the servos' integrators | there is no integrator, every step figure is taken over the 16 repeats of the pattern, and at sf 125 C 2 and 16 repeats gave the same 82.47 mV on the tree of 2622bde |
| Y3 | vint_static failed on many samples at +-10 mA | 40 samples at tt, ff and sf at both temperature ends, every sample within 30 mV (see Static deviation) |
| Y4 | discharged integrators latched amp_lo cold after power-up | there is no integrator, the rectified tails need no standing current to start, and the step after each ready rise meets its row (see Startup bench) |

## Bias generator

`biasgen` adds two currents of about 0.5 uA into its output diode: the source-gate voltage of a pfet_g5v0d10v5
across res_high_po, which falls with temperature, and a weak-inversion PTAT current over a second res_high_po,
which rises. Each corner stays within 1.5 % from -40 to 125 C. The cell holds no res_xhigh_po, whose temperature
coefficients ngspice drops, so its kit runs already give the silicon figure. Consumers copy Iref with
nfet_g5v0d10v5 and pfet_g5v0d10v5 units of 4/16 um. The generator draws at most 5.3 uA and its devices and
resistors take 2464 um2 of W L. It starts on a 100 ns and a 10 us VDD ramp at all 15 points.

| generator | lowest (uA) | highest (uA) | ratio, kit runs | ratio, declared temperature factor |
|---|---|---|---|---|
| the hand analysis's, nfet 50/2 over res_xhigh_po | 0.474 (sf 125 C) | 1.241 (fs -40 C) | 2.62 | 1.71 |
| pfet 60/0.7 over res_xhigh_po | 0.655 (ss 125 C) | 1.291 (ff -40 C) | 1.97 | 1.26 |
| PTAT over res_high_po | 0.594 (sf -40 C) | 1.224 (fs 125 C) | 2.06 | 2.06 |
| `biasgen`, chosen | 0.894 (sf 125 C) | 1.094 (fs 27 C) | 1.22 | 1.22 |

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.970 | 0.981 | 0.971 |
| ss | 0.903 | 0.914 | 0.903 |
| ff | 1.071 | 1.085 | 1.075 |
| sf | 0.896 | 0.905 | 0.894 |
| fs | 1.079 | 1.094 | 1.085 |

Iref in uA, from `python -m coqlay.study.biasgen --seeds 20`. The same run gives a mismatch sigma of 2.3 % of Iref
at tt 27 C, about twice that of the Vgs/R cells, because of the PTAT pair. Every branch below follows Iref, so the
output stage moves with it. The residual spread sits between sf and fs, where the PTAT half follows 1/R and the
pmos threshold makes up for only part of the resistor. In the kit the g5v0d10v5 thresholds move against the
corners' names (the nfet's falls 45 mV at sf, the pfet's rises 80 mV), which is where the hand analysis's 1.72 came
from.

## Quiescent current

The VDD current with every branch of the plan's budget in the cell (generator, ladder, monitors, the string, both
amplifiers, the sense copies at VDD and the output stage) at imis = 0:

| corner | -40 C (uA) | 27 C (uA) | 125 C (uA) |
|---|---|---|---|
| tt | 308.4 | 314.5 | 320.3 |
| ss | 284.4 | 290.0 | 293.8 |
| ff | 344.6 | 351.6 | 360.4 |
| sf | 285.6 | 291.2 | 298.6 |
| fs | 342.2 | 349.4 | 354.3 |

The worst point, ff at 125 C, splits as follows (an operating point of `regstudy` at that corner).

| branch | uA |
|---|---|
| M1 | 292.8 |
| sense copy M3 (drain at VDD until the sense path exists) | 5.9 |
| class-AB string source | 17.3 |
| amp_hi: tail 6.5, adaptive 3.6, bias diode 1.1, replica 0.2 | 11.4 |
| amp_lo tail | 12.9 |
| bias master and the core's Iref copy | 2.2 |
| three monitor buffers with their bias copies | 9.0 |
| ladder | 3.2 |
| generator, by difference | 5.7 |
| total | 360.4 |

Over 40 mismatch samples (seeds 1 to 40):

| point | mean (uA) | sigma (uA) | mean + 2.8 sigma (uA) | largest sample (uA) |
|---|---|---|---|---|
| tt, -40 C | 310.8 | 10.7 | 340.8 | 337.3 |
| tt, 125 C | 321.2 | 7.0 | 340.9 | 341.3 |
| ff, -40 C | 347.0 | 11.2 | 378.5 | 373.4 |
| ff, 125 C | 361.1 | 7.8 | 382.9 | 384.1 |

The cell does not hold the comparators and clock logic, which the plan's budget allows 5 uA, nor the ready
detection, level shifters and domain clamps at rest, which share the budget's 15 uA with the monitors' 9 uA. With
those 11 uA added, the worst nominal is 371 uA (ff, 125 C) and the worst mean + 2.8 sigma 394 uA (ff, 125 C), so the
budget of nominal + 2.8 sigma at most 400 uA holds at all four points with 6 uA to spare. Part 2 drew the clamps,
the power-on reset and ready: in operation `regenable` draws 1.4 uA more than `regstudy` at ff 125 C (360.3
against 358.9 uA, 3 us before the domains' first step of a startup run) and 0.7 uA more at tt 27 C, mostly the
power-on detector's pull-up, so the allowance is now the comparators' 5 uA and those 1.4 uA. The design has no servo. The amplifiers' offset difference reaches the output stage only as the standing current of
two amplifiers of about 0.05 to 0.08 mS into a string of 16 uA, and the rectified tails do not respond to it, so
Iq needs no trim. The plan's servo trim range therefore does not apply. The spread that is left comes from Iref
(2.3 %), the string's source and sink, and the replicas against the followers.

## Static deviation and monitors

vint - VDD/2 of largest magnitude over imis from -10 to +10 mA:

| row | worst | where | limit |
|---|---|---|---|
| vint_static | +17.7 mV | ss, -40 C, +10 mA | -30 to +30 mV |
| vint_static_mon (1 MOhm on each monitor) | +17.7 mV | ss, -40 C, +10 mA | -30 to +30 mV |

Over 40 mismatch samples (seeds 1 to 40), where every sample must hold:

| point | mean (mV) | sigma (mV) | sample of largest magnitude (mV) |
|---|---|---|---|
| tt, -40 C | +15.3 | 8.3 | +27.6 (seed 14, +10 mA) |
| tt, 125 C | -4.4 | 5.2 | -14.2 (seed 16) |
| ff, -40 C | +12.1 | 11.0 | +26.1 (seed 14, +10 mA) |
| ff, 125 C | -7.7 | 5.2 | -17.5 (seed 16) |
| sf, -40 C | +14.4 | 8.5 | +26.4 (seed 14, +10 mA) |
| sf, 125 C | -6.1 | 4.8 | -15.8 (seed 16) |

Every sample holds, but the margin at -40 C is not robust. With sigma of 8 to 11 mV the largest of 40 Gaussian
draws is expected near mean + 2.2 sigma, 33 to 36 mV, so another set of 40 samples, such as the schematic's own
netlist will draw, can pass 30 mV at the cold corners.

The cold corners are the worst because the loop's DC gain is lowest there. g2's node sees only about 0.28 MOhm, set
by amp_lo's g5v0d10v5 mirror of L = 0.5 um, against 6.7 MOhm at g1. Redrawing that mirror at 8/1 um took the nominal
worst from 17.7 to 14.4 mV and raised the step at sf 125 C by 1.6 mV, but 12 samples at tt -40 C spread no less
(sigma 15 mV against 11 mV, runs of `coqlay.study.regulator` on a copy of the core), so it is left to the schematic
issue. The monitors are buffers, so 1 MOhm on them does not reach vint.

The monitor buffer `monbuf` is a two-stage Miller amplifier in g5v0d10v5 with an nfet input pair, which keeps
headroom at both the 0.94 V and the 2.36 V tap, and a pfet output device that sources the meter's current. It
draws 2.74 to 2.80 uA with its 1 uA of bias and has at least 65.5 deg of margin into 2 to 20 pF.

| input | worst own error over the 15 points, 1 MOhm / 10 MOhm / open (mV) | sigma over 40 samples, tt 27 C (mV) |
|---|---|---|
| vref, 1.65 V | -0.59 / -0.32 / -0.28 | 1.43 |
| vhi, 0.9375 V | -0.44 / -0.27 / -0.26 | 1.47 |
| vlo, 2.3625 V | -0.83 / -0.42 / -0.36 | 1.41 |

From `python -m coqlay.study.monbuf`, with an ideal 1 uA of bias. The sample sigma matches the Pelgrom figure of
its pair and mirror (1.44 mV).

## Step

The step bench's pattern (0, +1, 0, -1 mA, 1 ns edges, 300 ns a level) repeated 16 times, the largest max - min
of vint within one level, at the 15 points:

| corner | cdom 0: -40 / 27 / 125 C (mV) | cdom 100 pF | cdom 1 nF |
|---|---|---|---|
| tt | 62.3 / 72.5 / 79.6 | 58.7 / 67.9 / 74.4 | 57.5 / 69.2 / 79.2 |
| ss | 64.4 / 75.0 / 82.0 | 60.7 / 70.4 / 76.9 | 59.1 / 70.9 / 80.9 |
| ff | 59.1 / 68.8 / 75.9 | 55.6 / 64.4 / 70.9 | 54.9 / 66.3 / 76.1 |
| sf | 66.2 / 76.9 / 84.2 | 61.9 / 71.4 / 78.0 | 60.6 / 72.7 / 82.7 |
| fs | 57.7 / 67.3 / 74.2 | 54.8 / 63.5 / 70.0 | 53.7 / 64.9 / 74.7 |

The worst is 84.2 mV at sf 125 C with no domain capacitance, in the first -1 mA level (vint rising, M2 sinking).
sf is the worst corner because Iref is lowest there (0.894 uA), and 125 C because the followers' subthreshold
slope is shallowest. 100 pF of domain capacitance lowers the step by about 6 mV, while 1 nF gives within 1.5 mV of
none at 125 C.

Over 40 mismatch samples at tt 125 C (seeds 1 to 40) the step reads 79.7 mV mean with a sigma of 1.3 mV, and
83.6 mV at most (seed 16), so the mismatch adds about 4 mV to the nominal at that point.

## Loop

Phase margin by the Tian probe between vint and vsense at the 15 points, imis -10, -1, 0, +1 and +10 mA, and cdom
0, 30 pF, 100 pF, 330 pF and 1 nF (375 runs):

| cdom | -10 mA | -1 mA | 0 | +1 mA | +10 mA |
|---|---|---|---|---|---|
| 0 | 93.3 | 91.6 | 90.9 | 89.9 | 88.8 |
| 30 pF | 93.3 | 91.5 | 90.8 | 89.8 | 88.8 |
| 100 pF | 93.2 | 91.3 | 90.6 | 89.7 | 88.7 |
| 330 pF | 93.1 | 90.5 | 89.8 | 89.4 | 88.6 |
| 1 nF | 92.6 | 88.3 | 87.2 | 88.0 | 88.4 |

The table gives the least margin over the 15 corners, in degrees. The worst is 87.2 deg at sf 27 C with 1 nF. The
loop crosses unity once, between 74 and 242 kHz, below the output pole at 1 nF, as the plan intends. The margin
varies so little because the dominant pole is the gates' hold capacitance, about 150 pF in all with x, against the
amplifiers' 0.05 to 0.08 mS.

`coqlay.study.loop` was checked against the probe at tt 27 C with the design's values read from a kit run
(`python -m coqlay.study.loopcheck`). The string ties g1, x and g2 into one gate node, and each follower's
transconductance is gm + gmbs because its well sits on x.

| cdom | hand crossing (MHz) | probe crossing (MHz) | hand margin (deg) | probe margin (deg) |
|---|---|---|---|---|
| 0 | 0.1087 | 0.1086 | 92.76 | 91.05 |
| 1 nF | 0.1086 | 0.1088 | 89.34 | 87.61 |

The crossing agrees within 0.2 % and the margin lost between 0 and 1 nF within 0.02 deg, but the hand margin reads
1.7 deg high, because the model takes each amplifier's gm as real while the drive lags about 1 deg at the crossing
(vref follows vsense by 0.13 above the reference filter's pole, through the pairs' gate capacitance). That test is
a listed miss.

## Decap

The decap row counts the explicit decap and each hold capacitor in series with its follower's Cgg at the operating
point. A second figure adds each follower's body-to-source capacitance Cbs, because with the wells on x, which the
hold capacitance keeps still, Cbs loads vint the way Cgs does. The row's definition does not count it. Part 1 sized
the explicit decap so that both figures stayed within 40 pF; with part 2's 80 units on g2 the second figure reads
40.8 pF at fs -40 C (31.9 pF for the row, `python -m coqlay.study.floor decap` on the tree of 799f933), and one
explicit unit less would take it to about 38.8 pF. The table below is part 1's.

| corners | explicit (pF) | g1 part (pF) | g2 part (pF) | row figure (pF) | with Cbs (pF) |
|---|---|---|---|---|---|
| cap-low (ff, sf) | 4.82 | 6.60 to 7.06 | 14.00 to 15.78 | 25.4 to 27.7 | 34.2 to 35.9 |
| typical (tt) | 5.45 | 6.73 to 7.11 | 14.45 to 16.08 | 26.6 to 28.6 | 35.7 to 37.4 |
| cap-high (ss, fs) | 6.12 | 6.76 to 7.26 | 14.67 to 16.65 | 27.6 to 30.0 | 37.1 to 39.0 |

From `python -m coqlay.study.floor decap`. The worst row figure is 30.0 pF and the worst with Cbs 39.0 pF, both at
fs -40 C. Cgg is 7.6 to 8.3 pF for M1 and 17.9 to 20.9 pF for M2 with their copies, and Cbs 2.3 to 3.5 and 5.6 to
6.4 pF (`python -m coqlay.study.floor cgg`). The plan's 22 to 24 pF of explicit decap does not fit beside a
10/0.65 um M2 and the wells on x, so 3 units are left. The explicit decap barely matters to the step. In scratch
runs of this study that are not kept, 12 units instead of 3 moved it by less than 1 mV.

## Sense copies

M3 and M6 are 16 fingers of their followers, in the same well and under the same gate, so the layout keeps them
with their followers. M3 is the plan's nfet_01v8 4/0.5 um finger. M6 is now a pfet_01v8 10/0.65 um finger, not the
8/0.5 um the sense study assumed, so the sense issue takes its copy error from this geometry. The copies' drains
are free in this cell (tied to the rails), and the trip is the sense issue's.

## Part 2: start-up, enable and the domain clamps

The second part adds what takes the regulator from a dead rail into operation and back out of it: the domain
clamps with their taps and bias, the power-on reset, the enable sequencing with the gate release, and the ready
outputs. The studied cell is `regenable` (files `regenable`, `regref`, `clamps`, `regctl` and `logic` beside the
part-1 cells), in which `regref` holds part 1's bias generator, ladder, filter and monitors, and `regstudy` keeps
the part-1 core with its switches open. Every element is a kit device.

### Domain clamps

Each domain has an active shunt clamp across it. The sink clamp draws current from vint to GND when vint rises
above thi, and the source clamp delivers current from VDD into vint when vint falls below tlo. Both taps are ratios
of VDD, so they follow VDD/2 during a ramp. Each side compares vint with its tap through a diode-connected replica
fed from the tap and a matched common-gate device whose source is vint. The common-gate device's current passes a
dead-zone current source of twice the replica's current before it reaches a mirror, so a clamp draws nothing while
vint is inside the window, and its output device turns on steeply once vint passes the tap by a few tens of mV.

| part | devices | size (um) | function |
|---|---|---|---|
| bias | res_xhigh_po, n5 diode and copies | 0.35 x 50; units of 1 x 1 | about 8 uA while enabled, units of about 1 uA on nb and pb |
| bias kicks | cap_mim_m3_1 | 10 x 10 each | nb from VDD, pb to GND, gt from VDD, gb to GND, so that the clamps start over-biased on a fast ramp |
| ladder | res_high_po | 1.41 wide, 52.0 / 22.8 / 14.7 / 75.6 long | about 90 uA while enabled; tpor at 1.047 V, tlo at 1.517 V and thi at 1.805 V at 3.3 V, replica loading included; held at VDD while disabled |
| sink clamp | pfet_g5v0d10v5 replica and common-gate device; nfet_g5v0d10v5 mirror | 4 x 20/0.5 each; 5/0.5 into 250 x 5/0.5 | 10 uA replica current, 20 uA dead zone |
| source clamp | nfet_g5v0d10v5 replica and common-gate device; pfet_g5v0d10v5 mirror | 4 x 10/0.5 each; 10/0.5 into 250 x 10/0.5 | as the sink clamp |
| disable | g5v0d10v5 switches | 1 to 4 um | gates to their off rail, the ladder held at VDD, the bias cut |

The ladder is res_high_po because res_xhigh_po as short as this ladder needs carries a strong voltage term in the
kit's model, and with it ngspice twice left the taps at tens of volts for the rest of a run. The taps sit 133 mV
below and 155 mV above VDD/2, the low one closer than the plan's probe (-170 mV), which gives the top domain more
margin on the ramps and costs nothing in operation, where the clamps are disabled.

Current of the clamps at a forced vint, enabled, and their VDD current enabled and disabled
(`python -m coqlay.study.clamps --currents`). A domain holds 1.95 V at vint = 1.35 V (top) and 1.95 V
(bottom), and 1.74 V at 1.56 V and 1.74 V.

| corner | source at 1.95 V, -40 / 27 / 125 C (mA) | sink at 1.95 V (mA) | at 1.74 V, largest (uA) | VDD current enabled (uA) | disabled, VDD / into vint (uA) |
|---|---|---|---|---|---|
| tt | 44.2 / 31.7 / 23.2 | 27.8 / 22.7 / 18.0 | 5.4 | 103 | 0.017 / 0.15 |
| ss | 38.1 / 26.9 / 19.3 | 24.7 / 20.0 / 15.5 | 4.2 | 90 | 0.008 / 0.07 |
| ff | 51.7 / 37.7 / 28.2 | 31.5 / 26.0 / 21.0 | 7.0 | 120 | 0.036 / 0.32 |
| sf | 40.0 / 28.7 / 21.0 | 26.2 / 21.4 / 17.0 | 4.5 | 90 | 0.055 / 0.70 |
| fs | 48.7 / 35.1 / 25.8 | 29.5 / 24.1 / 19.1 | 6.1 | 121 | 0.024 / 0.01 |

The clamps' device area (gates, plates and resistor bodies) is 2764 um2. Disabled, they draw at most 0.06 uA from VDD
and let at most 0.7 uA leak between vint and a rail (sf 125 C), so they add nothing measurable to iq.

### Power-on reset, enable and ready

The control cell `regctl` works from the clamps' bias, which is up whenever ready is low, and from four timers,
each a copy of that bias charging cap_mim_m3_1 units of 6 x 6 um into a g5v0d10v5 inverter. Because the timers and
the pulls run on the same bias, the ratio of a release to the pull that it waits for does not move with the bias
corner.

| signal | high while | made by |
|---|---|---|
| por | VDD is below 1.7 to 3.1 V over the corners, and 8 timer units after it | a ladder tap at 0.317 VDD on an n5 device against a 3 MOhm res_xhigh_po pull-up |
| on (clamps enabled, filter bypassed) | ready is low | inverter of ready, with a capacitor to VDD so that it follows a ramp from 0 V |
| ok | on has been high for 3 timer units | the clamps' bias charging its timer |
| run (bias and amplifiers on) | not por, and en is high or the clamps have not reported ok | gates |
| pull (30 uA on g1, 60 uA on g2) | run and tie are both low | switched copies of the clamps' bias into mirrors whose source is vint |
| tie (g1, g2 and x switched to vint) | por, or run has been low for 60 timer units | gates and a timer |
| ready | the timer of 20 units has run with run and en high and vint inside VDD/2 +- 13 to 21 mV, until en falls or por | a timer capacitor held by a weak keeper, cleared by en low or por, restarted when vint leaves the window first |
| ready_top, ready_bot | ready | g5v0d10v5 inverters between VDD and vint, and between vint and GND |

The sequence at each event:

| event | what follows |
|---|---|
| VDD ramp | from 0 V every node starts low; on, tie and the clamps' bias follow VDD up, so the clamps work and g1, g2 and x sit on vint; once por falls the bias and amplifiers start, tie opens, and ready rises after the timer |
| en fall | ready falls at once and the clamps are enabled; the followers keep regulating until the clamps report ok (about 0.9 us at tt 27 C, against the domains' 100 ns stop); then the bias and amplifiers turn off and the pulls release g1 and g2 toward vint; after the release timer the switches close and the pulls stop |
| en low | the clamps hold vint between tlo and thi against the domains' leakage, with g1, g2 and x on vint |
| en rise | the switches open and the bias and amplifiers start from that state; ready rises once vint has stayed inside the window for the timer, and the clamps turn off with it |

The design has no servo and no integrator, so the plan's precharge of servo integrators has nothing to act on. In
its place ready waits for vint to settle, and the step after each ready rise is judged directly (step_pp_startup).
The filter's bypass is closed whenever ready is low, not for a fixed window.

Part 1's cells changed with these runs. The core gained the switches on g1, g2 and x and the gate pulls. It turns its bias off by shorting iref and holds both
adaptive tails off while run is low, because with no bias a tail's boost loop (gain about 3) latched on the side
that the error favoured and drew up to 90 uA at en low. The hold capacitors on g2 and x grew from 40 and 14 to 80
and 20 units, for the step after each ready rise (see Startup bench). The generator's start-up pull-up is a resistor,
because between off pfet_g5v0d10v5 of 20 um in series the kit's model drove the inner nodes to -6 V on the fast ramp,
which the device-voltage check read as a violation. A chain of 8 um devices instead raised iq at fs -40 C to 406 uA,
because its current held the start-up device half on.

### Startup bench

The bench `sizing_startup` is the bench definition's: a VDD ramp of 100 ns or 10 us with en following VDD and the
domains held until ready. After the 100 ns ramp the domains run up to +10 mA in 1 mA steps 300 ns apart, en falls
and the domains stop 100 ns later, leaving +50 uA of leakage; en stays low 20 us and rises; after ready the domains
run down in 1 mA steps to 10 mA below the leakage, en falls leaving -50 uA, stays low 20 us and rises; after ready
the domains take four more 1 mA steps on top of the leakage. After the 10 us ramp the run ends after the run-up.
The domains' steps are taken on top of the leakage, so every step is 1 mA. The domains start their steps 25 us after
each ramp or en rise, which the measurement checks against ready (a ready rise after the first step fails the run).
The sense clock does not exist in this cell, the maximum time step is 50 ns, and the run starts with every node at
0 V. ngspice runs it with trtol = 1, gmin = 10 pS and 1 fF on every node, because with its defaults a 40 ns step
across a logic edge flipped a gate latch with no input and some corners stopped on a too small step.

`coqlay.measure.startup` takes the figures from the raw file. A ready rise is counted where the domain's own
supply (VDD - vint for ready_top, vint for ready_bot) is above 1 V, each ready must rise once in each phase, after
VDD is final and before the first step, and the device-voltage check (`coqlay.measure.soa`) reads every node of
the run.

The rows at their worst over the 15 points, both ramps and cskew -1 nF, 0, +330 pF and +1 nF (120 runs,
`python -m coqlay.study.startup` on the tree of 968cc58):

| row | worst | where | limit | margin |
|---|---|---|---|---|
| startup_vtop | 1.872 V | ss, 27 C, 100 ns ramp, cskew +330 pF | 1.98 V | 108 mV |
| startup_vbot | 1.943 V | fs, -40 C, 100 ns ramp, cskew +1 nF | 1.98 V | 37 mV |
| startup_vint_ready | 11.4 mV | tt, 125 C, 10 us ramp, cskew +1 nF | 30 mV | 18.6 mV |
| step_pp_startup | 86.0 mV | sf, 125 C, 100 ns ramp, cskew 0, the first step after the first en rise (+50 uA to -0.95 mA) | 90 mV | 4.0 mV |
| enlow_idd | 194.8 uA | fs, -40 C, cskew +1 nF | 400 uA | 205 uA |
| enlow_idd_peak | 1.30 mA | ff, 125 C, cskew +1 nF | 2 mA | 0.70 mA |
| enlow_ripple | 4.4 mV | ss, -40 C, cskew +330 pF | 20 mV | 15.6 mV |
| startup (stretch), settling after the ramp | 9.8 us | ss, -40 C, 100 ns ramp, cskew +330 pF | 10 us | 0.2 us |

Every run rose ready once in each phase, after VDD was final and before the domains' first step. Both domains come
closest to 1.98 V on the fast ramp, the bottom one at -40 C with 1 nF from VDD to vint. The step after a ready rise
is worst where the first step sinks current from a regulator that was sourcing the +50 uA leakage. On a bench of the
core alone at sf 125 C, with 60 units on g2, that step read 91.9 mV against 86.5 mV from rest. The en-low VDD
current is the clamps' ladder and bias (90 to 121 uA), the leakage that the source clamp delivers (50 uA), and the
reference ladder, monitors and bias generator.

### Clamp loop

The two clamps and vint form one loop, shown directly by the bench `sizing_clamps`: the clamps alone, enabled, on
the explicit decap at cap-low, with cskew 0, +-330 pF and +-1.03 nF, vint released from 1.65 V into +-50 uA of
leakage and kicked 1 mA toward the middle for 100 ns at 10 us, 20 us in all (`python -m coqlay.study.clamps`,
150 runs):

| cskew | vint max - min, last 5 us (mV) | VDD current, last 5 us (uA) | largest 10 ns average (mA) |
|---|---|---|---|
| -1.03 nF | 0.04 | 171.0 | 0.21 |
| -330 pF | 0.03 | 171.0 | 0.29 |
| 0, the explicit decap alone | 0.00002 | 171.0 | 1.45 |
| +330 pF | 0.03 | 171.0 | 1.09 |
| +1.03 nF | 0.04 | 171.0 | 1.11 |

Each figure is the largest over the 15 points and both leakage signs. Over the last 5 us vint moves by at most
0.04 mV, so no run ends in a limit cycle, and the VDD current stays at the clamps' own current plus the 50 uA that
the source clamp delivers, so no run ends with the clamps fighting. The 10 ns averages count the whole run,
including the release of vint from 1.65 V at its start.

### Device voltages

The device-voltage check reads every kit MOS device of every startup run (`coqlay.measure.soa`). The table gives
the largest |Vgs|, |Vgd| or |Vds| of each kit model over the 120 runs against its rating.

| kit model | largest of |Vgs|, |Vgd|, |Vds| | where | rating | margin |
|---|---|---|---|---|
| nfet_01v8 | 2.05 V, Vgd of M1 | fs, 125 C, 100 ns ramp, cskew -1 nF | 1.98 V | -73 mV |
| pfet_01v8 | 2.81 V, Vds of amp_lo's vref-side replica (xkb2) | sf, -40 C, 100 ns ramp, cskew 0 | 1.98 V | -825 mV |
| pfet_01v8_lvt | 1.23 V, Vds of the g2 pull (xpd2) | sf, -40 C, 100 ns ramp, cskew -1 nF | 1.98 V | 747 mV |
| nfet_g5v0d10v5 | 3.95 V, Vgd in a gate of the ready timer (xclr2) | sf, -40 C, 100 ns ramp, cskew +330 pF | 5.5 V | 1547 mV |
| pfet_g5v0d10v5 | 3.62 V, Vgd in a gate of the ready timer (xclr1) | tt, 27 C, 100 ns ramp, cskew -1 nF | 5.5 V | 1884 mV |

Two 1.8 V devices pass their rating, so the check fails. amp_lo's pfet_01v8 pair and its quarter replicas sit on a
tail near 2.45 V with their drains on diode loads near 0.6 V, about 1.9 V in operation, and more while amp_lo
starts or stops. M1's gate lags vint through its switch on the fast ramp with 1 nF on the bottom domain, so its
gate-drain voltage reaches 2.05 V at fs 125 C while no run takes the top domain above 1.872 V. Both are left to the core issue (see
Findings); every other device keeps a margin of at least 0.7 V. The junctions, which the check reports beside these,
reach 2.81 V on the same replica, whose body is its source.

## Predicted figures

Part 1's rows on the core as part 2 left it (`python -m coqlay.study.sizing`). The static rows ran on the tree of
968cc58 with the staircase bench. The other rows ran on the tree of 7d93c71, whose core differs only in the device
that holds amp_hi's tail off, which is off in operation.

| row | predicted worst | where | limit | margin |
|---|---|---|---|---|
| vint_static | +17.8 mV | ss, -40 C, +10 mA | +-30 mV | 12.2 mV |
| vint_static_mon | +17.8 mV | ss, -40 C, +10 mA | +-30 mV | 12.2 mV |
| vint_static_mc | +25.2 mV, all 240 samples within | tt, -40 C, seed 36 | every sample within +-30 mV | 4.8 mV, not robust: mean + 2.8 sigma reads 39.6 to 44.8 mV at -40 C |
| step_pp | 77.3 mV | sf, 125 C, cdom 0 | 90 mV | 12.7 mV |
| step_pp_cdom | 82.6 mV | sf, 125 C, 1 nF | 90 mV | 7.4 mV |
| step_pp_mc (stretch) | 75.7 mV largest of 40 | tt, 125 C, seed 1 | 90 mV | 14.3 mV |
| pm | 91.0 deg | sf, 125 C, imis -1 mA, cdom 0 | 45 deg min | 46.0 deg |
| pm_cdom | 88.8 deg | ff, -40 C, 1 nF, imis 0 | 45 deg min | 43.8 deg |
| iq | 358.9 uA, 365.3 uA with the 6.4 uA of part 2 at rest and the comparators not yet drawn | ff, 125 C | 400 uA | 34.7 uA |
| iq_mc | 382.7 uA (mean + 2.8 sigma), 389.1 uA with the same 6.4 uA | ff, 125 C | 400 uA | 10.9 uA |
| decap | 31.9 pF (40.8 pF with Cbs) | fs, -40 C | 40 pF | 8.1 pF (-0.8 pF) |

Part 2's rows (`python -m coqlay.study.startup` on the tree of 968cc58):

| row | predicted worst | where | limit | margin |
|---|---|---|---|---|
| startup_vtop | 1.872 V | ss, 27 C, 100 ns ramp, cskew +330 pF | 1.98 V | 108 mV |
| startup_vbot | 1.943 V | fs, -40 C, 100 ns ramp, cskew +1 nF | 1.98 V | 37 mV |
| startup_vint_ready | 11.4 mV | tt, 125 C, 10 us ramp, cskew +1 nF | 30 mV | 18.6 mV |
| step_pp_startup | 86.0 mV | sf, 125 C, 100 ns ramp, cskew 0 | 90 mV | 4.0 mV |
| enlow_idd | 194.8 uA | fs, -40 C, cskew +1 nF | 400 uA | 205 uA |
| enlow_idd_peak | 1.30 mA | ff, 125 C, cskew +1 nF | 2 mA | 0.70 mA |
| enlow_ripple | 4.4 mV | ss, -40 C, cskew +330 pF | 20 mV | 15.6 mV |
| startup (stretch) | 9.8 us | ss, -40 C, 100 ns ramp, cskew +330 pF | 10 us | 0.2 us |

Each figure is on the schematic with the kit's models, from the runs named in the last section.

The area, counted as the MIM it needs plus the devices' W L, is 130 hold units and 3 decap units of 900 um2
(about 120 000 um2 of MIM), the reference filter's 1600 um2, the monitors' 5400 um2 of Miller capacitors, and a few
thousand um2 of devices and resistors. On one MIM layer that is far over the 50 000 um2 stretch row. Stacked on
cap_mim_m3_2 over cap_mim_m3_1, with the MIM placed over the circuit where the rules allow, the footprint is about
60 000 to 65 000 um2, which the layout must confirm, so the stretch row is not met as sized.

## Attempts

Three sizings were run before this one, each on the kit at tt, ss, ff, sf and fs at their hottest and coldest points,
with an ideal 1 uA bias and 2 cycles of the step pattern unless the table says otherwise.

| attempt | core | result | why it was left |
|---|---|---|---|
| 1 | symmetric OTAs with mirror outputs, linear adaptive tails, wells on vint | step 92 to 106 mV at 125 C (2 cycles) | the push path into g1 passed three mirrors, so the boost came after the droop |
| 2 | 5T amplifiers with their vsense drains on the gates, linear adaptive tails | step 85 to 87 mV at 125 C, but sigma of iq 27 to 52 uA and of vint_static 9 mV, from runs that wrote `m` without `mult` and so read high | a linear boost idles on its own mismatch, and one amp_lo sample idled at 171 uA |
| 3 | rectified adaptive tails, matched mirrors, larger holds, wells on vint | iq_mc within budget, step 87 to 89 mV at 125 C (2 cycles, ideal 1 uA bias) and 90 mV over samples | no part of the amplifiers moved the gates within the droop |
| 4, chosen | wells on x, M2 at 10/0.65, hold capacitance partly on x | see Predicted figures | |

Two more directions were run with ideal elements only, in scratch decks that are not kept. Driving the hold capacitors' common plate with an ideal
inverting gain of 0.5 from vint took the step at tt 125 C from 87 to 67 mV, but the driver delivered 400 uA peaks.
Limited to 200 uA it made the step worse (121 mV), and a bang-bang driver on the same plate oscillated. The body
drive reaches most of that gain with no driver at all.

In part 2 the clamps and the step after a ready rise took several tries, each run on the fast ramp or the step from
rest at the points that the table names, with the rest of the circuit as then drawn.

| attempt | design | result | why it was left |
|---|---|---|---|
| clamps 1 | diode replicas on a 20 uA res_xhigh_po ladder, 2 uA replicas, mirror ratio 100, no kicks | bottom domain 2.80 to 2.89 V on the 100 ns ramp with 1 nF from VDD to vint, at every corner tried | the replica's gate node followed vint up through the common-gate device, and the bias came up only 60 to 90 ns into the ramp |
| clamps 2 | the sink clamp's replica held by a flipped pmos follower | no current at any vint | the follower's body on VDD left it no headroom to hold its gate 1 V below the tap |
| clamps 3 | 100 uA ladder, 10 uA replicas, ratio 200 and 150, kicks on nb and pb only | domains 1.94 to 1.99 V on the fast ramp, 2.03 to 2.15 V with 1 nF from vint to GND at -40 C once the holds grew | the replica gates still lagged the taps at -40 C; kicks on gt and gb (chosen) brought both domains under 1.95 V |
| step after ready 1 | hold units 30, 40, 14 and steps of 1 mA plus the leakage | 96.4 mV at sf 125 C, 93.9 at ss 125 C | the first step after an en rise sinks 1.05 mA from a regulator that sources the +50 uA leakage, so M2 starts 50 uA low |
| step after ready 2 | 60 units on g2 | 92.2 mV at sf 125 C, and 91.9 mV for the same step from rest on a bench of the core alone | too little |
| step after ready 3, chosen | 80 units on g2 and 20 on x, and the domains' 1 mA steps taken on top of the leakage | 86.0 mV at sf 125 C | |

A cascode on each drain of amp_lo's pair (pfet_g5v0d10v5 with its gate on GND) held the pair's drains near 1.3 V
against the device-voltage findings below. With it the static bench's operating points at 125 C returned vint 2.3 V
low at some levels of +0.5 to +10 mA. That was the dead solution that the staircase bench now avoids (see
Findings), not found until later, so the cascode was taken out and has not been run again.

## Findings

- In the kit's pfet_01v8 models the bin of 8/0.5 um fingers gives 50 uA of impact-ionisation current at 10 mA and
  ss 125 C, where 10/0.65 um gives 1 uA and 5/0.5 um none. With the wells on x that current flows into the string
  and pulled vint 56 mV low at -10 mA, so M2 was moved to 10/0.65 um. The design now depends on the followers'
  body currents staying well below the string's 16 uA, which the layout's well junctions must also respect.
- With the wells on x, x must be tied whenever the string carries no current (at en low and before the bias
  starts), or the followers' wells float. Part 2 ties x to vint with its own switch whenever g1 and g2 are tied.
- ngspice's DC sweep of imis does not serve this cell. Every point fell back to gmin stepping (41 of 41 at tt 27 C,
  6 of 11 with the core alone, none with the core's replicas and rectifiers removed). With the default 10 steps five
  mismatch samples overflowed a res_xhigh_po expression, and with 100 steps the sweep at sf 27 C returned a point
  with vint 0.31 V low and 145 nA flowing out of the vref filter into nothing, as if 0.1 uS were left on that node. An
  operating point at the same imis converges to the true solution, so the static bench takes one operating point a
  level (41 in all). Two samples overflowed in an operating point too, and 1 pS from every node to GND (ngspice's
  rshunt, 1.65 pA at vint) let them converge while it moved other samples by less than 0.2 mV. The signoff benches
  of the schematic issue must do the same or show that their sweep converges.
- vref follows vsense by 0.13 of its swing above the reference filter's pole through the pairs' gate capacitance.
  A larger filter capacitor would remove it.
- Part 2's device-voltage check fails on amp_lo. Its pfet_01v8 pair sits on a tail near 2.45 V with its drains on
  diode loads near 0.6 V, so the pair and its quarter replicas see about 1.9 V in operation, and up to 2.8 V in the
  startup runs (see Device voltages). Every other 1.8 V device stays within its rating. The core issue must move
  the pair's drains up (a cascode, or loads that sit higher) and run part 1 again.
- On the fast ramp with 1 nF from vint to GND, M1's gate lags vint through the 4 x 10/0.5 um switch, and M1's
  |Vgd| reached 2.05 V at fs 125 C. Wider switches on g1, or the switch driven from a higher gate voltage, are the
  candidates; neither has been run.
- The kit's res_xhigh_po body is written as a function of its own voltages, and ngspice twice left a short one
  (under 20 um) at tens of volts, once in the clamps' ladder and once in a 17 um tap added to the reference
  ladder, after which the run went on from that state. The short ladders are res_high_po, whose model is linear.
- Between off pfet_g5v0d10v5 of 20 um in series the kit's model drove the inner nodes to -6 V on the fast ramp, and
  a gate's stack node with no source or drain area floated the same way. The pull-ups are resistors, and the gates
  give their devices junction areas.
- On the fast ramp from an operating point at VDD = 0 ngspice found a state at ss 125 C with 0.67 mA flowing from
  a supply of 0 V, so the startup bench starts every node at 0 V. With its default trtol a 40 ns step across a logic
  edge flipped a latch of gates with no input, which is why ready is held on a timer capacitor by a weak keeper.
- With an ideal current sink on vint the regulator has a second DC solution in which it is dead and vint sits below
  GND, fed by the substrate junctions. Part 1's static bench took one operating point a level, and with part 2's
  core some levels at 125 C found that solution. The static bench now runs one staircase transient of imis from
  the operating point at 0, 10 us a level, which read within 0.1 mV of the live operating points at ss and tt
  125 C in 5.5 s a run.
- nfet_03v3_nvt has models at L of 0.5 to 0.8 um here (1, 2, 4 and 8 um have none), and as a diode-connected
  mirror on vint it conducts at zero gate voltage, which held g1 down in operation, so the pull on g1 is n5.

## Runs

| figures | command |
|---|---|
| iq, iq_mc, vint_static, vint_static_mon, vint_static_mc, pm, step_pp, step_pp_mc | `.venv/bin/python -m coqlay.study.sizing ROW ... --workers 6` (tables in `build/sizing/`) |
| what each part buys | `.venv/bin/python -m coqlay.study.parts --workers 2` |
| held-gate floor, Cgg, decap by part | `.venv/bin/python -m coqlay.study.floor architecture`, `points`, `cgg`, `hold`, `decap` |
| hand loop against the probe | `.venv/bin/python -m coqlay.study.loopcheck` |
| bias generator | `.venv/bin/python -m coqlay.study.biasgen --seeds 20` |
| monitor buffers | `.venv/bin/python -m coqlay.study.monbuf --workers 2` |
| one bench at one point | `.venv/bin/python -m coqlay.study.regulator KIND --corner C --temp T [--samples N] [--set name=value]` |
| part 2 startup rows and device voltages | `.venv/bin/python -m coqlay.study.startup` (120 runs, 7 workers) |
| clamp loop | `.venv/bin/python -m coqlay.study.clamps` (150 runs) |
| clamp currents and area | `.venv/bin/python -m coqlay.study.clamps --currents` |
| one startup run | `.venv/bin/python -m coqlay.study.startup --corner C --temp T --ramp 1e-7 --cskew 1e-9` |
