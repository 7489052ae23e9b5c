# Known misses

Test cases that fail, and weaknesses found by probing or by reasoning, that are not yet fixed. None of them
fails CI.

| case | what happens | where |
|---|---|---|
| mos_row W near the latch-up limit | W is refused once the far diffusion edge lies over 15 um from the single body tap strip, so the model bins' W maximum of 100 um can't be drawn in one finger. A second tap strip above the row would lift this. | `coqlay/prims/mos_row.py` |
| mirror with both sides odd (1:1, 1:3, 3:5) | no palindrome of two-finger units exists, so the fingers are spread one by one and the row takes diffusion breaks next to the odd runs. The centroids still coincide, but the fingers beside a break see other diffusion edges than the rest. | `coqlay/prims/mirror.py` |
| stress effects in the ratio | the extracted netlist carries no sa, sb or well-proximity terms, so mirror_ratio reads 0 % at every corner (the tt run of 2026-12-19 gave at most 2.5e-10 %). The figure can't show a systematic error from finger position. | `benches/mirror.sp` |
| mos_row default name | a row drawn without a name is named from its flavour, W, L and pattern only, so two rows that differ only in their nets would write the same files. The gallery names every cell. | `coqlay/prims/mos_row.py` |
