# Primitives

The primitives are Python functions in `coqlay.prims` that return a `Cell`. A cell writes its Magic Tcl, its
netlist and its pin list into `build/prims/`, and Magic runs the Tcl to save `NAME.mag`. Device geometry is
painted layer by layer. No Magic device generator and no kit cell is used.

## Flavours

| flavour | device | Magic type | L range (um) | W minimum (um) | A_VT (mV um) |
|---|---|---|---|---|---|
| n5 | sky130_fd_pr__nfet_g5v0d10v5 | mvnfet | 0.5 to 20 | 0.42 | 8.2 |
| p5 | sky130_fd_pr__pfet_g5v0d10v5 | mvpfet | 0.5 to 20 | 0.42 | 12.0 |
| nnat | sky130_fd_pr__nfet_03v3_nvt | nnfet | 0.5 to 0.9 | 0.42 | 8.22 x k |
| n18 | sky130_fd_pr__nfet_01v8 | nfet | 0.15 to 20 | 0.42 | 3.356 x k |
| p18 | sky130_fd_pr__pfet_01v8 | pfet | 0.15 to 20 | 0.42 | 5.856 |
| n18lvt | sky130_fd_pr__nfet_01v8_lvt | nfetlvt | 0.15 to 20 | 0.42 | 5.456 |
| p18lvt | sky130_fd_pr__pfet_01v8_lvt | pfetlvt | 0.35 to 20 | 0.42 | 10.89 |
| p18hvt | sky130_fd_pr__pfet_01v8_hvt | pfethvt | 0.15 to 20 | 0.42 | 5.5 |

The L ranges and W minima are those of the model bins in the kit's continuous models. The last L bin ends a
little past the longest device (20.2 um for 20 um), and the W bins reach 1010 um (101 um for nfet_03v3_nvt), while
the generators draw a finger up to 100 um wide. A W or L outside these ranges, a length off the 5 nm grid, an
unknown flavour, a bad pattern or ratio and too few dummies are refused with a `KitError` that names the
parameter and the rule, and no file is written. `tests/test_vt.py` reads the bins and the mismatch parameters from
the kit's model files and holds the table to them, the constant in front of each threshold shift but not the size
terms below.

A_VT is sw_mm_vth0 of the kit's models_global.spice. The models apply A_VT / sqrt(W L) to the threshold of every
finger, except that nfet_01v8 multiplies this shift by (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(W L)),
and nfet_03v3_nvt takes 1.37 times the 6.0 mV um of nfet_01v8_nat times (0.974 + 0.26/W), with W and L in um. The
n18 and nnat figures of the table hold only for large devices. The size factor k, computed from these expressions
at the gallery's n18 and nnat sizes, is:

| flavour | W x L (um) | k | A_VT x k (mV um) | gallery cells |
|---|---|---|---|---|
| n18 | 0.42 x 0.15 | 4.15 | 13.9 | row_n18_small, row_n18_three, pair_n18_small |
| n18 | 0.425 x 0.155 | 4.00 | 13.4 | mirror_n18_1x3 |
| n18 | 1 x 0.5 | 1.51 | 5.05 | mirror_n18_1x2, dnw_n18_1x2, dnw_top_load |
| n18 | 2 x 0.5 | 1.29 | 4.31 | row_n18_large |
| n18 | 4 x 0.5 | 1.18 | 3.96 | pair_n18_large |
| nnat | 1 x 0.5 | 1.23 | 10.1 | row_nnat_small, pair_nnat_small |
| nnat | 2 x 0.9 | 1.10 | 9.07 | mirror_nnat_1x4 |
| nnat | 4 x 0.9 | 1.04 | 8.54 | row_nnat_large, pair_nnat_large |

The ringed copies of these cells have the same factor.

### Threshold implants

Magic paints LVTN around every nfetlvt and pfetlvt gate and HVTP around every pfethvt gate, 0.18 um out from the
channel, and bridges gaps under 0.38 um, so the fingers of one row share one implant. Its deck keeps an lvt gate
0.36 um (0.415 um across source and drain, lvtn.3a and lvtn.3b) and an hvt gate 0.36 um (hvtp.4) from a gate of
another threshold, and lvt from hvt gates 0.74 um apart (lvtn.9). The outermost gate of a row stands 0.285 um
inside its diffusion, so gates of two rows at the diffusion spacing are at least 0.84 um apart, and rows of any
two thresholds may stand side by side. A ring adds no implant rule, since its tap is no gate and the kit's KLayout
deck checks only the width, spacing and grid of the implants. A row holds one flavour, so no finger shares diffusion
with a finger of another threshold.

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
on its left half and mirrored, so that breaks stand symmetrically.

The pin order is the drain, gate and source of each device in the order of first appearance, then the body.
Gate-only nets are inputs and the rest are inout.

### Latch-up reach

The body tap must reach every diffusion edge of the row (LU.2, LU.3). Magic's DRC deck grows each tap contact, not
the tap, in square steps to 14.915 um in all, so the strip under a row serves diffusion up to 14.915 um above the
top edge of its contact, which lies at y = 0.335 um. Over two tracks (a mirror) the widest W on the strip alone is
13.3 um, and over three tracks (two devices on a shared source) it is 12.7 um.

Where the diffusion reaches further, the row is drawn inside a ring from `paint_ring`, tied to the body rail on
met1, and every diffusion edge must then lie within reach of the strip or of a side of the ring. This draws any W
up to the model bins' 100 um in a short row. At W = 100 um a row holds up to 30 n5 fingers of L = 0.5 um. A longer
row is refused once W passes 25.6 um, where neither the strip nor the ring's top side reaches the middle of its
fingers, and must be split. The rows of a pair are stacked, so `diffpair` takes no ring and refuses W past its
strips' reach (12.7 um). A ringed row carries its ring, and `ringed()` refuses it.

A probe run of signoff drc on 2026-12-20 drew 13.305 um rows in n5 and p5 without the ring, and Magic flagged LU.2
and LU.3 at y = 15.252 um, one grid step past the edge. The gallery holds both edges and the two draws that passed
the earlier reach test (taken from the tap's edge and 15 um) but failed LU.2:

| cell | call | ring |
|---|---|---|
| row_n5_reach, row_p5_reach | `mos_row("n5", 13.3, 1, "DAAD")` and the same in p5 | none |
| row_n5_wide, row_p5_wide | `mos_row("n5", 100, 0.5, "DAAD")` and the same in p5 | yes |
| row_n5_lu2 | `mos_row("n5", 12.755, 0.83, "DBBBABAD")` | yes |
| mirror_n5_lu2 | `mirror("n5", 13.5, 19.345, (4, 6), dummies=2)` | yes |

### beside

`beside(rows, name, body="b")` places rows drawn by `mos_row` left to right, 0.14 um apart (met2.2 between their
tracks), joins their body rails on met1 and, for PMOS, paints one n-well over all of them, since the rows' own
wells would stand closer than nwell.2a. Where a row's gates would come closer to the next row's gates than the
threshold rules above allow, the gap grows to the rule. The rows must share one polarity and oxide, carry no ring
of their own and share no net but the body. The pins are those of the rows in order, with the joined rail as the
body pin.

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

## diffpair

`diffpair(flavour, w, l, units=1, dummies=1)` draws two devices `A` and `B` on a shared source `tail` in a
two-dimensional common centroid. Two rows hold them as ABBA over BAAB, each letter `units` fingers, so each
device has 4 units fingers and both centroids fall on the middle of the array in x and in y. Every row has
`dummies` dummy fingers at both ends, and a full dummy row lies below and above. The dummy rows break their
diffusion where the active rows do, so every active finger has a finger beside, above and below it. The source is
not the body, so each active row breaks its diffusion between the end dummies and the devices.

Each row is a `mos_row` with its own body tap strip. The rows are stacked 0.4 um apart, and every net is joined
across the rows by a met1 column at the right: the body on the rails first, then one column for each drain, gate
and tail track. For p flavours one n-well covers all four rows, because separate wells of thick-oxide rows
would stand closer than the 2 um of nwell.8.

| pin | function |
|---|---|
| da, db | drains of A and B |
| ga, gb | gates of A and B |
| tail | shared source |
| vss (n) or vdd (p) | body |

## guardring

`paint_ring(cell, kind, inner, thick=False, fill=False)` paints a closed ring 0.6 um outside the box `inner`. The
tap is 0.41 um wide, with a contact strip along each side, local interconnect and met1 over the whole ring. Magic
cuts each strip into contacts at the rule pitch, and the strips of adjacent sides stop 0.2 um apart so that no two
cuts come closer than licon.2 or mcon.2.

| kind | tap | well | net in the gallery |
|---|---|---|---|
| p | psubdiff, or mvpsubdiff with `thick` | none; the substrate or a p-well | vss, or the p-well's net |
| n | nsubdiff, or mvnsubdiff with `thick` | n-well 0.22 um (0.33 um thick) around the tap, at least 0.84 um wide; with `fill` it also covers the inside | vdd |

`ringed(cell, flavour)` draws a bare primitive cell inside the ring its flavour needs and joins the ring to the
cell's body rail with a met1 strap at the left. NMOS get a p+ ring on their body net. PMOS get an n+ ring whose
n-well covers the inside, so that the devices and the ring share one n-well. The netlist and the pins are those
of the bare cell. `guardring(kind, x0, y0, x1, y1)` draws a ring alone. It is not in the gallery, because a cell
without devices can't pass signoff's lvs, so the ring is signed off inside the ringed cells.

## dnw

`paint_dnw(cell, inner)` paints, from the inside out, a p+ ring around the box `inner` that taps the p-well, a
0.6 um gap, and an n-well ring over the edge of the deep n-well. The n-well reaches 1.03 um inside the deep n-well
and 0.4 um outside it, as Magic checks nwell.5a, and an n+ ring runs along its middle. `enclose(cell, pwell,
nwell, name)` draws a cell inside it, with the p+ ring as pin `pwell`, the n+ ring as pin `nwell`, and an inner
met1 pin on the p-well's net strapped to the p+ ring. The devices inside take the p-well as their body, because
Magic extracts the region under the deep n-well as a node of its own. A row that carries its own ring for
latch-up reach is refused, so a cell inside a deep n-well must keep W within its tap strip's reach.

`top_load()` draws `dnw_top_load`, a load in the style of the regulator's top half: an n18 1:2 mirror on the
p-well, and a p18 1:4 mirror in its own n+ ring, both inside one deep n-well. The p18 ring reaches the n-well ring
by a met2 strap across the p+ ring.

| pin | function |
|---|---|
| in_n, out_n | n18 mirror: reference drain and gate, output drain |
| in_p, out_p | p18 mirror: reference drain and gate, output drain |
| vint | p-well, the n18 sources and body |
| vdd | n-well and the deep n-well, the p18 sources and body |

## mimcap

`mimcap(w, rows, columns, l=None, dummies=False)` draws rows by columns of cap_mim_m3_1 units of w by l um (square
when l is not given) on one met3 bottom plate. Top plates stand 1 um apart and 1 um inside the edge of the bottom
plate. Each top plate is contacted by one via3 strip, 1 um high and across its whole width, under a met4 strip of
the same size. The strips are joined along each row, and the rows by one 0.4 um met4 spine over the first column.
With `dummies`, a ring of units surrounds the array, and each dummy's met4 strip runs out to a via3 on the bottom
plate, so the dummies sit between bottom plate and bottom plate and add nothing.

| pin | layer | function |
|---|---|---|
| top | met4 | every active top plate |
| bot | met3 | the bottom plate |

The top plate comes first in the netlist, as lvs expects. A side under 1 um (capm.1), a length off the grid, no
whole number of rows or columns, more than 1024 units with the dummies, and both plates on one net are refused.

Only strips of met4 lie over the plates, because Magic adds met4-to-met3 overlap capacitance wherever met4 crosses
the bottom plate, also through the top plate, which shields it in silicon. With met4 over the whole plate, a 2x2
array of 10 um units extracted 41 fF of such capacitance, 5 % of its 0.82 pF, and with the strips 11 fF
(`signoff extract` of both layouts on 2026-12-20).

The gallery holds 2x2 and 4x4 arrays of 10, 20 and 30 um units, and a 4x4 array of 10 um units with its dummy ring.

## tg5

`tg5(wn, wp, l=0.5, fingers=None, inverter=False)` draws a transmission gate between a and b: an n5 row on gnd in
its p+ ring and, 1 um above it, a p5 row on vdd in its n+ ring. wn and wp are totals in um, split into `fingers`
fingers of each device with a dummy at both ends of each row. Without `fingers`, the generator takes the fewest
that keep both finger widths on the grid and within the tap strip's reach (13.3 um, or 12.7 um with the inverter,
whose output takes a third track). Met3 straps right of the rings join the two rows' met2 tracks through via2.

With `inverter`, one more finger of each row, behind a dummy, forms an inverter from en to enb, so the gate needs
only en. The inverter's devices have the switch's finger width.

| pin | layer | function |
|---|---|---|
| a, b | met3 | the switched terminals |
| en | met3 with the inverter, met2 without | NMOS gate, on when high |
| enb | met2, only without the inverter | PMOS gate, on when low |
| vdd | met1 | PMOS body and ring, inverter supply |
| gnd | met1 | NMOS body and ring, inverter return. ngspice joins a net named gnd to node 0, inside the cell too, so this pin must be on the bench's ground, and its current can't be read through a source in series with it. |

A width under 0.42 um a finger or past the reach, a length outside 0.5 to 20 um, a finger count that does not split
both widths on the grid, and an `inverter` that is not true or false are refused.

## Rings check

Extraction can't show a missing guard ring, so `coqlay.checks.rings` reads the GDS that Magic writes for each
cell with the klayout module. A MOS gate is poly over diffusion, p+ or n+ by its implant.

| rule | message |
|---|---|
| a PMOS gate lies in the hole of a closed n+ tap ring inside the same n-well | no closed n-well ring in the n-well holding the PMOS gate at X, Y um |
| an NMOS gate, outside every n-well, lies in the hole of a closed p+ tap ring | no closed p+ ring around the NMOS gate at X, Y um |
| the same for lvt, hvt and native gates | the gate named as NMOS lvt, PMOS lvt, PMOS hvt or NMOS native |
| the whole edge of a deep n-well lies under a closed n-well ring | deep n-well at X, Y um has no n-well ring over its edge |
| the ring around a gate is joined by contacts and metal, up to met3, to a net that carries a label | p+ ring around the NMOS gate at X, Y um is tied to no labelled net, and the same for the n-well ring of a PMOS gate |
| an n+ tap in the n-well ring of a deep n-well is joined to a labelled net | n-well ring over the deep n-well at X, Y um is tied to no labelled net |

The last two rules are there because lvs can't see a ring that is tied only through the well: the extraction joins
the ring to the devices' body through the substrate or the n-well. A run of lvs on a ringed mirror with the
strap between ring and rail left out passed.

The threshold of a gate is read from LVTN (125/44), HVTP (78/44) and the thick-oxide marker. A thin gate under LVTN
is lvt, under HVTP hvt, and a thick n+ gate under LVTN is the native device.

A gate under neither or both implants, a p+ gate outside every n-well, an n+ gate in one, a gate that LVTN or HVTP
covers only in part or both cover, an n+ gate under HVTP, a thick p+ gate under either, a missing or unreadable
GDS and a GDS without exactly one top cell named after its file are errors, never a pass.

    python -m coqlay.checks.rings [--bare FILE] GDS ...

`make rings` runs it on every gallery layout. The bare rows, mirrors and pairs are drawn without a ring, to be
placed inside one at block level. The gallery lists them in `build/prims/gallery.bare`, and each of them must fail
the check, so that every run also shows that the check sees a missing ring in a real layout. The exit status is 0
when every other cell passes and every bare cell fails, 1 on a failure and 2 on an error.

## Gallery

`coqlay/prims/gallery.py` lists the cells that are signed off on their own in `signoff/primitives.toml`. The
areas are those of `signoff run signoff/primitives.toml` in the clean-clone CI run of commit 392f292 on 2026-12-20,
those of the six latch-up cells from the clean-clone CI run of commit 5d86bd4 on the same day, and those of the
lvt and hvt cells from the run of 2026-12-20 on the tree of issue 19.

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
| row_n5_reach | n5 | 13.3 | 1 | DAAD | 137.4 |
| row_p5_reach | p5 | 13.3 | 1 | DAAD | 138.3 |
| row_n5_wide | n5 | 100 | 0.5 | DAAD, in its own ring | 892.3 |
| row_p5_wide | p5 | 100 | 0.5 | DAAD, in its own ring | 921.5 |
| row_n5_lu2 | n5 | 12.755 | 0.83 | DBBBABAD, in its own ring | 297.7 |
| mirror_n5_1x4 | n5 | 2 | 4 | 1:4 | 320.6 |
| mirror_p5_1x8 | p5 | 2 | 1 | 1:8 | 169.8 |
| mirror_nnat_1x4 | nnat | 2 | 0.9 | 1:4 | 98.1 |
| mirror_n18_1x2 | n18 | 1 | 0.5 | 1:2 | 41.5 |
| mirror_p18_1x4 | p18 | 1 | 0.5 | 1:4 | 57.4 |
| mirror_n18_1x3 | n18 | 0.425 | 0.155 | 1:3 | 34.8 |
| mirror_n5_lu2 | n5 | 13.5 | 19.345 | 4:6, two dummies, in its own ring | 9385.6 |
| pair_n5_small | n5 | 1 | 0.5 | 1 unit | 223.8 |
| pair_n5_large | n5 | 4 | 1 | 2 units | 617.4 |
| pair_p5_small | p5 | 1 | 0.5 | 1 unit | 235.1 |
| pair_p5_large | p5 | 4 | 1 | 2 units | 636.9 |
| pair_nnat_small | nnat | 1 | 0.5 | 1 unit | 223.8 |
| pair_nnat_large | nnat | 4 | 0.9 | 2 units | 585.8 |
| pair_n18_small | n18 | 0.42 | 0.15 | 1 unit | 161.9 |
| pair_n18_large | n18 | 4 | 0.5 | 2 units | 456.3 |
| pair_p18_small | p18 | 0.42 | 0.15 | 1 unit | 166.2 |
| pair_p18_large | p18 | 4 | 0.5 | 2 units | 462.9 |
| row_n18lvt_small | n18lvt | 0.42 | 0.15 | DAAD | 19.6 |
| row_n18lvt_large | n18lvt | 2 | 0.5 | DAABBAAD | 63.9 |
| row_p18lvt_small | p18lvt | 0.42 | 0.35 | DAAD | 23.1 |
| row_p18lvt_large | p18lvt | 2 | 0.5 | DAABBAAD | 64.4 |
| row_p18hvt_small | p18hvt | 0.42 | 0.15 | DAAD | 19.8 |
| row_p18hvt_large | p18hvt | 2 | 0.5 | DAABBAAD | 64.4 |
| row_p18lvt_p18 | p18lvt beside p18 | 1 | 0.5 | DAAD, DBBD in one n-well | 58.9 |
| mirror_n18lvt_1x3 | n18lvt | 0.42 | 0.15 | 1:3 | 34.6 |
| mirror_n18lvt_1x4 | n18lvt | 2 | 1 | 1:4 | 103.7 |
| mirror_p18lvt_1x3 | p18lvt | 0.42 | 0.35 | 1:3 | 42.2 |
| mirror_p18lvt_1x4 | p18lvt | 2 | 1 | 1:4 | 104.7 |
| mirror_p18hvt_1x3 | p18hvt | 0.42 | 0.15 | 1:3 | 35.0 |
| mirror_p18hvt_1x4 | p18hvt | 2 | 1 | 1:4 | 104.7 |
| pair_n18lvt_small | n18lvt | 0.42 | 0.15 | 1 unit | 161.9 |
| pair_n18lvt_large | n18lvt | 4 | 0.5 | 2 units | 456.3 |
| pair_p18lvt_small | p18lvt | 0.42 | 0.35 | 1 unit | 184.9 |
| pair_p18lvt_large | p18lvt | 4 | 1 | 3 units | 787.6 |
| pair_p18hvt_small | p18hvt | 0.42 | 0.15 | 1 unit | 166.2 |
| pair_p18hvt_large | p18hvt | 4 | 0.5 | 2 units | 462.9 |

Every mirror and pair drawn without a ring of its own, and every lvt and hvt row, also stands in a ring, as the
cell of the same name with `_ring` added.

| ringed cell | ring | area (um2) | ringed cell | ring | area (um2) |
|---|---|---|---|---|---|
| mirror_n5_1x4_ring | p, thick | 461.4 | pair_nnat_small_ring | p, thick | 303.5 |
| mirror_p5_1x8_ring | n, thick | 267.9 | pair_nnat_large_ring | p, thick | 711.1 |
| mirror_nnat_1x4_ring | p, thick | 155.2 | pair_n5_small_ring | p, thick | 303.5 |
| mirror_n18_1x2_ring | p | 76.2 | pair_n5_large_ring | p, thick | 745.1 |
| mirror_p18_1x4_ring | n | 104.2 | pair_p5_small_ring | n, thick | 328.2 |
| mirror_n18_1x3_ring | p | 67.3 | pair_p5_large_ring | n, thick | 783.9 |
| pair_n18_small_ring | p | 226.7 | pair_p18_small_ring | n | 239.0 |
| pair_n18_large_ring | p | 564.6 | pair_p18_large_ring | n | 583.4 |
| row_n18lvt_small_ring | p | 44.3 | row_n18lvt_large_ring | p | 104.7 |
| row_p18lvt_small_ring | n | 52.9 | row_p18lvt_large_ring | n | 110.2 |
| row_p18hvt_small_ring | n | 47.8 | row_p18hvt_large_ring | n | 110.2 |
| mirror_n18lvt_1x3_ring | p | 66.9 | mirror_n18lvt_1x4_ring | p | 160.6 |
| mirror_p18lvt_1x3_ring | n | 82.8 | mirror_p18lvt_1x4_ring | n | 168.7 |
| mirror_p18hvt_1x3_ring | n | 71.5 | mirror_p18hvt_1x4_ring | n | 168.7 |
| pair_n18lvt_small_ring | p | 226.7 | pair_n18lvt_large_ring | p | 564.6 |
| pair_p18lvt_small_ring | n | 260.2 | pair_p18lvt_large_ring | n | 932.9 |
| pair_p18hvt_small_ring | n | 239.0 | pair_p18hvt_large_ring | n | 583.4 |
| row_p18lvt_p18_ring | n | 106.5 | | | |

| deep n-well cell | content | area (um2) |
|---|---|---|
| dnw_top_load | n18 1:2 mirror (1 um, 0.5 um) and p18 1:4 mirror (1 um, 0.5 um) in its n+ ring | 406.4 |
| dnw_n18_1x2 | n18 1:2 mirror (1 um, 0.5 um) | 158.7 |
| dnw_n18lvt_1x2 | n18lvt 1:2 mirror (1 um, 0.5 um) | 158.7 |

| capacitor cell | units | unit (um) | area (um2) |
|---|---|---|---|
| mimcap_10_2x2 | 2x2 | 10 | 529 |
| mimcap_10_4x4 | 4x4 | 10 | 2025 |
| mimcap_20_2x2 | 2x2 | 20 | 1849 |
| mimcap_20_4x4 | 4x4 | 20 | 7225 |
| mimcap_30_2x2 | 2x2 | 30 | 3969 |
| mimcap_30_4x4 | 4x4 | 30 | 15 625 |
| mimcap_10_4x4_dummy | 4x4 in a ring of 20 dummies | 10 | 4489 |

| gate cell | wn, wp (um) | L (um) | fingers | inverter | area (um2) |
|---|---|---|---|---|---|
| tg5_small | 4, 8 | 0.5 | 2 | no | 202.4 |
| tg5_large | 41, 41 | 0.5 | 4 | yes | 570.0 |

The areas of the capacitor and gate cells are from `signoff run signoff/primitives.toml` on 2026-12-20, on the
tree committed as d851ef3.

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass on every cell. `mirror_n18_1x3`
takes the path for two odd sides, with diffusion breaks, at a length that is an odd number of grid steps. The
rings check passes every ringed, deep n-well and gate cell, passes the capacitor cells as holding no MOS gate, and
finds each of the 48 bare cells without its ring. The gallery holds 99 cells.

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

## Pair offset

The testbenches `xschem/pair_n5_tb.sch`, `xschem/pair_p18_tb.sch` and `xschem/pair_p18lvt_tb.sch` measure the input
offset of `pair_n5_large_ring`, `pair_p18_large_ring` and `pair_p18lvt_large_ring`. An ideal 20 uA tail source gives each side 10 uA, both drains are
held at one voltage through 0 V sources that read the two drain currents, and gb sits at a fixed common mode. A DC
sweep of v(ga) - v(gb) from -50 to +50 mV in 201 points finds the input at which the drain currents are equal, and
the bench prints it as `vos_mv` in mV. A sweep that never crosses fails the measure, which voids the run.

| bench | supply | gb | drains | tail (five corners) | gm/Id |
|---|---|---|---|---|---|
| pair_n5 | {vdd}, 3.3 V | vdd/2 | vdd - 0.9 V | 0.55 to 0.68 V | 17.8 to 18.1 /V |
| pair_p18 | own 1.8 V source | 0.3 V | 0.5 V | 1.34 to 1.42 V | 16.6 to 16.7 /V |
| pair_p18lvt | own 1.8 V source | 0.3 V | 0.5 V | 0.85 to 1.09 V | 15.0 to 15.5 /V |

The drain voltages stand for a mirror load of the other polarity, one gate-source drop from its rail. The p18
pair is rated for 1.8 V, so its bench does not use {vdd} and every terminal stays between 0 and 1.8 V. The tail
and gm/Id columns are from an ngspice operating point of each bench on the schematic netlist, at the five corners
and 27 C. The n5 and p18 pairs run in moderate inversion, with Vdsat under 90 mV against at least 0.84 V across
drain and source. The p18lvt pair has Vdsat under 102 mV against at least 0.35 V, at fs.

| row | limit | result | where |
|---|---|---|---|
| pair_offset_n5 (stretch) | sigma at most 3.3 mV | sigma 2.40 mV, -6.37 to +3.75 mV, mean -0.28 mV | tt, 40 samples |
| pair_offset_p18 (stretch) | sigma at most 3.3 mV | sigma 2.09 mV, -4.39 to +4.77 mV, mean -0.23 mV | tt, 40 samples |
| pair_offset_p18lvt (stretch) | sigma at most 3.3 mV | sigma 2.05 mV, -4.67 to +3.49 mV, mean -0.62 mV | tt, 40 samples |

The limit puts 3 sigma at the 10 mV that the regulator's quiescent budget assumes for an amplifier input pair. The
figures are from `signoff run signoff/primitives.toml --only spec` on 2026-12-20, on the extracted netlists, and
are kept in `tests/fixtures/primitives_values.csv`. signoff's `values.csv` holds only the sigma of a row with
`statistic = "sigma"`, so the 40 samples of each bench were copied into the fixture from the run logs. On the
schematic netlists, `signoff sim` with 40 samples gave a sigma of 2.17 mV (n5), 2.09 mV (p18) and 2.01 mV (p18lvt).
The p18lvt figures are from `signoff run signoff/primitives.toml` on 2026-12-20 on the tree of issue 19, whose n5
and p18 sigmas equal those above. The samples differ from those of the extracted netlists because the extracted
devices, dummies included, come in another order and draw other values from the same seeds.

The kit's models give these devices only a threshold mismatch, A_VT / sqrt(W L) for every finger on its own, with
A_VT from the flavour table. With n fingers a device, the offset spreads by sqrt(2) A_VT / sqrt(W L n), which is
2.05 mV for the n5 pair (4 um by 1 um, 8 fingers), 2.07 mV for the p18 pair (4 um by 0.5 um, 8 fingers) and 2.22 mV
for the p18lvt pair (4 um by 1 um, 12 fingers). The p18lvt pair takes three units a quadrant and L = 1 um because
its A_VT is nearly twice that of pfet_01v8. At the p18 pair's size its hand figure would be 3.85 mV, past the
limit. The 99 % chi-square intervals of the sigma of 40 samples are 1.85 to 3.35 mV (n5), 1.62 to 2.92 mV (p18) and
1.58 to 2.86 mV (p18lvt). Each holds its hand figure and excludes half and twice it. All three means lie within 3
sigma / sqrt(40) of zero. `tests/test_pair_hand.py` repeats this comparison.

## MIM capacitance

The testbench `xschem/mimcap_tb.sch` drives the top plate of each gallery array with 1 V at 1 MHz, its bottom
plate at ground, and prints the capacitance from the current as `c_NAME_pf`. The bench's post script,
`python3 -m coqlay.measure.mimcap`, reads the capacitor parameter file that the run's deck included, takes ca and
dw from it, sums ca (w + dw)(l + dw) over the units that the array's netlist draws between two nets, and prints
the error of the extracted array against that sum as `err_NAME_pct`. The rows are the project's own and binding:
every array within 3 % of the kit's formula at every corner.

| corner | ca (fF/um2) | dw (um) |
|---|---|---|
| tt (nominal) | 2.00 | 0.150 |
| ss, fs (cap-high) | 2.23 | 0.245 |
| ff, sf (cap-low) | 1.78 | 0.055 |

| row | tt | cap-high | cap-low |
|---|---|---|---|
| mimcap_formula_10_2x2 | +1.56 % | +1.37 % | +1.78 % |
| mimcap_formula_10_4x4 | +1.50 % | +1.32 % | +1.72 % |
| mimcap_formula_20_2x2 | +0.76 % | +0.67 % | +0.86 % |
| mimcap_formula_20_4x4 | +0.73 % | +0.65 % | +0.83 % |
| mimcap_formula_30_2x2 | +0.50 % | +0.45 % | +0.57 % |
| mimcap_formula_30_4x4 | +0.48 % | +0.43 % | +0.55 % |
| mimcap_formula_10_4x4_dummy | +1.50 % | +1.32 % | +1.72 % |

The figures are from `signoff run signoff/primitives.toml` on 2026-12-20, on the tree committed as d851ef3, and
are kept in `tests/fixtures/primitives_values.csv`. Every array reads high by its met4 and plate capacitance, which
is a larger share of small units. The MIM model has no temperature term, so the rows run at 27 C only.

The formula was compared with the kit itself. `tests/test_mimcap.py` runs one ngspice AC analysis of single
10 by 10 um and 30 by 5 um units in each of the kit's library sections tt, hh and ll, and holds the formula within
0.1 % of each, while the same test shows that dw of the wrong sign or twice its value misses by more than 1 %.

## tg5 on-resistance

The testbench `xschem/tg5_tb.sch` holds en of `tg5_large` at VDD, drives a and b 10 mV apart about a common input
swept from 0 to 3.3 V in 50 mV steps, and prints the largest on-resistance as `ron_max_ohm`, the input where it
occurs as `ron_max_vin_v`, and the on-resistance at 1.65 V as `ron_mid_ohm`. Both rows are stretch rows of the
project's own. The 500 ohm limit is the test mux's ron row, which the gate is sized for.

| row | limit | result | where |
|---|---|---|---|
| tg5_ron (stretch) | at most 500 ohm | 396.5 ohm at the worst, 257.4 ohm at the least | ss, 125 C, input 2.2 V; ff, -40 C |
| tg5_ron_mid (stretch) | none | 133.4 ohm at tt and 27 C, 94.7 to 187.2 ohm over the corners | |

The figures are from the same run as the MIM rows and are kept in the same fixture. The peak stands at 2.0 to
2.35 V, where the NMOS has lost most of its overdrive to the body effect and the PMOS has not yet gained it. A
schematic sweep at ss and 125 C gave 450 ohm at 36 um and 508 ohm at 32 um of each device, so 41 um leaves about
20 % of margin.

`coqlay.study.tg5` gives the hand figure at mid-rail. One ngspice operating point of a single 10.25 um finger of
each device, with its source at 1.65 V, its gate and body at their rails and its drain at the far rail, gives Vt
with the body effect (1.136 V for n5 and 1.292 V for p5 at tt and 27 C) and beta = 2 Id / (Vgs - Vt)^2. The
square law then gives each finger the triode conductance beta (Vgs - Vt), and four fingers of each device in
parallel give 104.4 ohm, 22 % under the 133.4 ohm of the extracted netlist. A square law fitted in saturation
overstates the triode conductance of a short channel, and the hand figure also reads 16 % under at ff and -40 C
(79.2 against 94.7 ohm) and 23 % under at ss and 125 C (144.6 against 187.2 ohm). `tests/test_tg5_hand.py` holds the two within 30 %, which excludes half and twice the hand figure.

## Planted faults

| fault | what the patch does | caught by |
|---|---|---|
| mirror_short_finger | the mirror generator drops one of the 8 output fingers of `mirror_n5_1x4`, in layout and netlist | spec:mirror_ratio |
| ring_missing | `mirror_n5_1x4_ring` is drawn as the bare mirror, its netlist unchanged, so lvs still passes | `make rings` |
| pair_centroid | both rows of every pair are drawn AABB | `tests/test_diffpair.py`, which measures the centroids |
| ring_untied | the met1 strap between each ring and its body rail is left out | `make rings` |
| mimcap_full_met4 | met4 covers the whole top plate of every unit instead of a strip over its contact | spec:mimcap_formula_10_2x2 |

For mirror_short_finger the hand figure is -1/8 = -12.5 %, and the fault's run of mirror_ratio printed -12.5 % at
all 15 corner points. For mimcap_full_met4 the row read +4.7 to +6.1 % at the five corners in the faults run of
2026-12-20.
