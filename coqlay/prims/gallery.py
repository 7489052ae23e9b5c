"""Primitive instances signed off on their own."""

import sys

from .mirror import mirror
from .mos_row import mos_row


def cells():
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
        mirror("n5", 2, 4, (1, 4)),
        mirror("p5", 2, 1, (1, 8)),
        mirror("nnat", 2, 0.9, (1, 4)),
        mirror("n18", 1, 0.5, (1, 2)),
        mirror("p18", 1, 0.5, (1, 4)),
        mirror("n18", 0.425, 0.155, (1, 3)),
    ]


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/prims"
    names = []
    for cell in cells():
        cell.write(folder)
        names.append(cell.name)
    with open(f"{folder}/gallery.list", "w") as out:
        out.write("\n".join(names) + "\n")


if __name__ == "__main__":
    main(sys.argv)
