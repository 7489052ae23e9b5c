"""The explicit decap on vint, half to GND and half to VDD."""

import sys

from ..cell import Cell
from ..geometry import Rect
from ..kit import MIM_CA_NOMINAL, KitError, um
from ..prims.mimcap import RIM, check_count, paint_array, units_of

DRAWN_MAX = 34.0           # pF, so that cap-high with wiring stays under the 40 pF row
UNIT = 30                  # um
SPACE = 2000               # between the two bottom plates, over capm.2b and capm.11


def drawn_pf(units, w, l):
    return units * MIM_CA_NOMINAL * (w / 1000) * (l / 1000) / 1000


def midrail_decap(rows=3, columns=3, size=UNIT, name="midrail_decap"):
    """Two arrays of rows by columns units, vint on every top plate, GND and VDD on the bottom plates."""
    check_count(rows, "rows")
    check_count(columns, "columns")
    w = um(size, "size")
    drawn = drawn_pf(2 * rows * columns, w, w)
    if drawn > DRAWN_MAX:
        raise KitError("rows", f"{2 * rows * columns} units of {size} um draw {drawn:.2f} pF, "
                               f"over the {DRAWN_MAX:g} pF allowed on vint")
    cell = Cell(name, f"midrail_decap({rows}, {columns}, {size})")

    low = paint_array(cell, w, w, rows, columns)
    high = paint_array(cell, w, w, rows, columns, x=low.plate.x1 + SPACE)
    units_of(cell, low, w, w, "vint", "gnd", prefix="CL")
    units_of(cell, high, w, w, "vint", "vdd", prefix="CH")

    # top plates of the two halves joined row by row
    for i in range(rows):
        left, right = low.strips[(i, columns - 1)], high.strips[(i, 0)]
        cell.paint("metal4", Rect(left.x1, left.y0, right.x0, left.y1))

    plate = high.plate
    cell.pin("vdd", "inout", "metal3", Rect(plate.x1 - RIM, plate.y0, plate.x1, plate.y1))
    cell.pin("vint", "inout", "metal4", low.strips[(0, 0)])
    cell.pin("gnd", "inout", "metal3", Rect(low.plate.x0, low.plate.y0, low.plate.x0 + RIM, low.plate.y1))
    return cell


def blocks():
    return [midrail_decap()]


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/blocks"
    made = blocks()
    for cell in made:
        cell.write(folder)
    with open(f"{folder}/blocks.list", "w") as out:
        out.write("\n".join(cell.name for cell in made) + "\n")


if __name__ == "__main__":
    main(sys.argv)
