# Primitives

The primitives are Python functions in `coqlay.prims` that return a `Cell`. A cell writes its Magic Tcl, its
netlist and its pin list into `build/prims/`, and Magic runs the Tcl to save `NAME.mag`. Device geometry is
painted layer by layer. No Magic device generator and no kit cell is used.

## Flavours

| flavour | device | L range (um) | W minimum (um) |
|---|---|---|---|
| n5 | sky130_fd_pr__nfet_g5v0d10v5 | 0.5 to 20 | 0.42 |
| p5 | sky130_fd_pr__pfet_g5v0d10v5 | 0.5 to 20 | 0.42 |
| nnat | sky130_fd_pr__nfet_03v3_nvt | 0.5 to 0.9 | 0.42 |
| n18 | sky130_fd_pr__nfet_01v8 | 0.15 to 20 | 0.42 |
| p18 | sky130_fd_pr__pfet_01v8 | 0.15 to 20 | 0.42 |

The L ranges are those of the model bins. A W or L outside them, a length off the 5 nm grid, an unknown
flavour, a bad pattern or ratio and too few dummies are refused with a `KitError` that names the parameter
and the rule, and no file is written.

## mos_row

`mos_row(flavour, w, l, pattern, nets=None, body="b")` draws one row of unit fingers of width `w` and length
`l`. Each letter of the pattern is a finger of that device, and `D` is a dummy whose gate, source and drain are
tied to the body net, so LVS drops it. By default device `A` has the nets `da`, `ga` and `s`, and all devices
share the source `s`.

The row is built from the bottom up:

| band | layer | content |
|---|---|---|
| body rail | met1 over a tap strip | the body net; p+ tap for n flavours, n+ tap in the n-well for p flavours |
| source and drain tracks | met2 | one track for each source or drain net other than the body |
| fingers | diffusion, poly | every source and drain column is contacted and strapped on met1 down to its track |
| gate contacts | poly, li, met1 | one contact over each finger |
| gate tracks | met2 | one track for each gate net, the body's included when there are dummies |

A net that has a gate track and a source or drain track, or a gate track and the body rail, is joined by a met1
riser at the right end of the row. Adjacent fingers share diffusion wherever their nets allow it, and the
orientation of each finger is chosen so that the fewest diffusion breaks remain. An even palindrome is solved
on its left half and mirrored, so that breaks stand symmetrically. W is limited to keep the whole diffusion
within 15 um of the body tap (LU.2, LU.3).

The pin order is the drain, gate and source of each device in the order of first appearance, then the body.
Gate-only nets are inputs and the rest are inout.

## mirror

`mirror(flavour, w, l, (m, n), dummies=1)` draws a diode-connected reference `A` and an output `B` of m and n
units. A unit is two fingers on a shared drain. The units form a palindrome, so the centroids of reference and
output coincide, with `dummies` dummy fingers at each end. Where m and n are both odd no palindrome of units
exists, and the fingers are spread one by one instead.

| pin | function |
|---|---|
| in | reference drain and the common gate |
| out | output drain |
| vss (n) or vdd (p) | sources and body |

## Gallery

`coqlay/prims/gallery.py` lists the cells that are signed off on their own in `signoff/primitives.toml`. The
areas are those of `signoff run signoff/primitives.toml` on this issue's last commit.

| cell | flavour | W (um) | L (um) | pattern or ratio | area (um2) |
|---|---|---|---|---|---|
| row_n5_small | n5 | 1 | 0.5 | DAAD | 29.6 |
| row_n5_large | n5 | 4 | 1 | DAABBAAD | 120.0 |
| row_p5_small | p5 | 1 | 0.5 | DAAD | 30.3 |
| row_p5_large | p5 | 4 | 1 | DAABBAAD | 121.5 |
| row_nnat_small | nnat | 1 | 0.5 | DAAD | 29.6 |
| row_nnat_large | nnat | 4 | 0.9 | DAABBAAD | 112.6 |
| row_n18_small | n18 | 0.42 | 0.15 | DAAD | 19.6 |
| row_n18_large | n18 | 2 | 0.5 | DAABBAAD | 63.9 |
| row_p18_small | p18 | 0.42 | 0.15 | DAAD | 19.8 |
| row_p18_large | p18 | 2 | 0.5 | DAABBAAD | 64.4 |
| row_n18_three | n18 | 0.42 | 0.15 | DABCABCD | 50.2 |
| mirror_n5_1x4 | n5 | 2 | 4 | 1:4 | 320.6 |
| mirror_p5_1x8 | p5 | 2 | 1 | 1:8 | 169.8 |
| mirror_nnat_1x4 | nnat | 2 | 0.9 | 1:4 | 98.1 |
| mirror_n18_1x2 | n18 | 1 | 0.5 | 1:2 | 41.5 |
| mirror_p18_1x4 | p18 | 1 | 0.5 | 1:4 | 57.4 |
| mirror_n18_1x3 | n18 | 0.425 | 0.155 | 1:3 | 34.8 |

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass on every cell. `mirror_n18_1x3`
takes the path for two odd sides, with diffusion breaks, at a length that is an odd number of grid steps.

## Mirror ratio

The testbench `xschem/mirror_tb.sch` drives 10 uA into the reference of `mirror_n5_1x4` and holds the output at
the reference's voltage with a voltage-controlled source. The figure is the ratio error
100 (I_out / (4 I_in) - 1) in %. It runs on the extracted netlist.

| row | limit | result | where |
|---|---|---|---|
| mirror_ratio | -5 to +5 % | -2.5e-10 % at the worst | ss, 125 C |
| mirror_ratio_mc (stretch) | -5 to +5 % in every sample | -2.21 to +1.53 %, sigma 0.878 % | tt, 40 samples |

The figures are from `signoff run signoff/primitives.toml` on 2026-12-19, kept in
`tests/fixtures/primitives_values.csv`. The corner rows read zero because the fingers are identical, sit at the
same drain voltage, and the extracted netlist carries no stress terms.

The spread was compared with a Pelgrom figure. The kit's models give only a threshold mismatch,
8.2 mV um / sqrt(W L) for nfet_g5v0d10v5, to every finger on its own. The reference holds 2 fingers and the
output 8, so the ratio spreads by (gm/Id) 8.2 mV um / sqrt(W L) sqrt(1/2 + 1/8). An ngspice operating point of
one 2 um by 4 um finger at 5 uA, tt and 27 C, gives gm/Id = 4.07 /V from the model, and a finite difference
of the same run over a 1 % current step gives 4.09 /V. The hand figure is 0.93 %. The 99 %
chi-square interval of the sigma of 40 samples is 0.68 to 1.23 %, which holds the hand figure and excludes half
and twice it. `tests/test_mirror_hand.py` repeats this comparison.

The planted fault `mirror_short_finger` drops one of the 8 output fingers. The hand figure is -1/8 = -12.5 %,
and the fault's run of mirror_ratio printed -12.5 % at all 15 corner points.

## Pair offset

The testbenches `xschem/pair_n5_tb.sch` and `xschem/pair_p18_tb.sch` measure the input offset of
`pair_n5_large_ring` and `pair_p18_large_ring`. An ideal 20 uA tail source gives each side 10 uA, both drains are
held at one voltage through 0 V sources that read the two drain currents, and gb sits at a fixed common mode. A DC
sweep of v(ga) - v(gb) from -50 to +50 mV in 201 points finds the input at which the drain currents are equal, and
the bench prints it as `vos_mv` in mV. A sweep that never crosses fails the measure, which voids the run.

| bench | supply | gb | drains | tail (five corners) | gm/Id |
|---|---|---|---|---|---|
| pair_n5 | {vdd}, 3.3 V | vdd/2 | vdd - 0.9 V | 0.55 to 0.68 V | 17.8 to 18.1 /V |
| pair_p18 | own 1.8 V source | 0.3 V | 0.5 V | 1.34 to 1.42 V | 16.6 to 16.7 /V |

The drain voltages stand for a mirror load of the other polarity, one gate-source drop from its rail. The p18
pair is rated for 1.8 V, so its bench does not use {vdd} and every terminal stays between 0 and 1.8 V. The tail
and gm/Id columns are from an ngspice operating point of each bench on the schematic netlist, at the five corners
and 27 C. Both pairs run in moderate inversion, with Vdsat under 90 mV against at least 0.84 V across drain and
source.

| row | limit | result | where |
|---|---|---|---|
| pair_offset_n5 (stretch) | sigma at most 3.3 mV | sigma 2.40 mV, -6.37 to +3.75 mV, mean -0.28 mV | tt, 40 samples |
| pair_offset_p18 (stretch) | sigma at most 3.3 mV | sigma 2.09 mV, -4.39 to +4.77 mV, mean -0.23 mV | tt, 40 samples |

The limit puts 3 sigma at the 10 mV that the regulator's quiescent budget assumes for an amplifier input pair.
The figures are from `signoff run signoff/primitives.toml --only spec` on 2026-12-20, on the extracted netlists,
and are kept in `tests/fixtures/primitives_values.csv`. signoff's `values.csv` holds only the sigma of a row with
`statistic = "sigma"`, so the 40 samples of each bench were copied into the fixture from the run logs. On the
schematic netlists, `signoff sim` with 40 samples gave a sigma of 2.17 mV (n5) and 2.09 mV (p18). The samples
differ from those of the extracted netlists because the extracted devices, dummies included, come in another
order and draw other values from the same seeds.

The kit's models give both devices only a threshold mismatch, A_VT / sqrt(W L) for every finger on its own, with
A_VT = 8.2 mV um for nfet_g5v0d10v5 and 5.856 mV um for pfet_01v8. With n fingers a device, the offset spreads by
sqrt(2) A_VT / sqrt(W L n), which is 2.05 mV for the n5 pair (4 um by 1 um, 8 fingers) and 2.07 mV for the p18
pair (4 um by 0.5 um, 8 fingers). The 99 % chi-square intervals of the sigma of 40 samples are 1.85 to 3.35 mV
(n5) and 1.62 to 2.92 mV (p18). Each holds its hand figure and excludes half and twice it. Both means lie within
3 sigma / sqrt(40) of zero. `tests/test_pair_hand.py` repeats this comparison.
