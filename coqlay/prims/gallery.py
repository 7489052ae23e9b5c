"""Primitive instances signed off on their own."""

import sys

from ..kit import FLAVOURS
from .beside import beside
from .diffpair import diffpair
from .dnw import enclose, top_load
from .guardring import ringed
from .mimcap import mimcap
from .mirror import mirror
from .mos_row import mos_row
from .tg5 import tg5


def rows():
    return [
        mos_row("n5", 1, 0.5, "DAAD", name="row_n5_small"),
        mos_row("n5", 4, 1, "DAABBAAD", name="row_n5_large"),
        mos_row("p5", 1, 0.5, "DAAD", name="row_p5_small"),
        mos_row("p5", 4, 1, "DAABBAAD", name="row_p5_large"),
        mos_row("nnat", 1, 0.5, "DAAD", name="row_nnat_small"),
        mos_row("nnat", 4, 0.9, "DAABBAAD", name="row_nnat_large"),
        mos_row("n18", 0.42, 0.15, "DAAD", name="row_n18_small"),
        mos_row("n18", 2, 0.5, "DAABBAAD", name="row_n18_large"),
        mos_row("p18", 0.42, 0.15, "DAAD", name="row_p18_small"),
        mos_row("p18", 2, 0.5, "DAABBAAD", name="row_p18_large"),
        mos_row("n18", 0.42, 0.15, "DABCABCD", name="row_n18_three"),
        # the widest W that the tap strip reaches over two tracks, and rows that need their ring
        mos_row("n5", 13.3, 1, "DAAD", name="row_n5_reach"),
        mos_row("p5", 13.3, 1, "DAAD", name="row_p5_reach"),
        mos_row("n5", 100, 0.5, "DAAD", name="row_n5_wide"),
        mos_row("p5", 100, 0.5, "DAAD", name="row_p5_wide"),
        mos_row("n5", 12.755, 0.83, "DBBBABAD", name="row_n5_lu2"),
    ]


VT_FLAVOURS = ("n18lvt", "p18lvt", "p18hvt")


def vt_rows():
    made = []
    for flavour in VT_FLAVOURS:
        l_min = FLAVOURS[flavour].l_min / 1000
        made.append((flavour, mos_row(flavour, 0.42, l_min, "DAAD", name=f"row_{flavour}_small")))
        made.append((flavour, mos_row(flavour, 2, 0.5, "DAABBAAD", name=f"row_{flavour}_large")))
    return made


def vt_neighbours():
    """A p18lvt row beside a p18 row in one n-well, where the LVTN edge meets the standard gates."""
    low = mos_row("p18lvt", 1, 0.5, "DAAD", nets={"A": ("dl", "gl", "sl")})
    standard = mos_row("p18", 1, 0.5, "DBBD", nets={"B": ("ds", "gs", "ss")})
    return beside([low, standard], "row_p18lvt_p18")


def mirrors():
    return [
        ("n5", mirror("n5", 2, 4, (1, 4))),
        ("p5", mirror("p5", 2, 1, (1, 8))),
        ("nnat", mirror("nnat", 2, 0.9, (1, 4))),
        ("n18", mirror("n18", 1, 0.5, (1, 2))),
        ("p18", mirror("p18", 1, 0.5, (1, 4))),
        ("n18", mirror("n18", 0.425, 0.155, (1, 3))),
        ("n5", mirror("n5", 13.5, 19.345, (4, 6), dummies=2, name="mirror_n5_lu2")),
    ] + [(flavour, made) for flavour in VT_FLAVOURS
         for made in (mirror(flavour, 0.42, FLAVOURS[flavour].l_min / 1000, (1, 3)), mirror(flavour, 2, 1, (1, 4)))]


def pairs():
    sizes = {"n5": ((1, 0.5), (4, 1)), "p5": ((1, 0.5), (4, 1)), "nnat": ((1, 0.5), (4, 0.9)),
             "n18": ((0.42, 0.15), (4, 0.5)), "p18": ((0.42, 0.15), (4, 0.5)),
             "n18lvt": ((0.42, 0.15), (4, 0.5)), "p18lvt": ((0.42, 0.35), (4, 1)), "p18hvt": ((0.42, 0.15), (4, 0.5))}
    made = []
    for flavour, (small, large) in sizes.items():
        # the lvt PMOS matches worst, so its characterised pair takes three fingers a quadrant
        units = 3 if flavour == "p18lvt" else 2
        made.append((flavour, diffpair(flavour, *small, units=1, name=f"pair_{flavour}_small")))
        made.append((flavour, diffpair(flavour, *large, units=units, name=f"pair_{flavour}_large")))
    return made


def enclosures():
    return [
        top_load(),
        enclose(mirror("n18", 1, 0.5, (1, 2)), "vint", "vdd", "dnw_n18_1x2", nets={"vss": "vint"}),
        enclose(mirror("n18lvt", 1, 0.5, (1, 2)), "vint", "vdd", "dnw_n18lvt_1x2", nets={"vss": "vint"}),
    ]


def capacitors():
    arrays = [mimcap(size, count, count) for size in (10, 20, 30) for count in (2, 4)]
    return arrays + [mimcap(10, 4, 4, dummies=True)]


def gates():
    return [
        tg5(4, 8, fingers=2, name="tg5_small"),
        tg5(41, 41, fingers=4, inverter=True, name="tg5_large"),
    ]


def gallery():
    """Every cell, and the names of the bare ones, which are drawn without a ring for use inside one."""
    parts = [(flavour, cell, None) for flavour, cell in mirrors() + pairs()]
    parts += [(flavour, cell, "b") for flavour, cell in vt_rows()] + [("p18lvt", vt_neighbours(), "b")]
    drawn = rows() + [cell for _, cell, _ in parts]
    rung = [ringed(cell, flavour, body) for flavour, cell, body in parts if not cell.ring]
    return drawn + rung + enclosures() + capacitors() + gates(), [cell.name for cell in drawn if not cell.ring]


def cells():
    return gallery()[0]


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/prims"
    made, bare = gallery()
    for cell in made:
        cell.write(folder)
    with open(f"{folder}/gallery.list", "w") as out:
        out.write("\n".join(cell.name for cell in made) + "\n")
    with open(f"{folder}/gallery.bare", "w") as out:
        out.write("\n".join(bare) + "\n")


if __name__ == "__main__":
    main(sys.argv)
