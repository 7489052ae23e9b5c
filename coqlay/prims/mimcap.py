"""Arrays of cap_mim_m3_1 units on one met3 bottom plate."""

from dataclasses import dataclass

from ..cell import Cell
from ..geometry import Rect, half
from ..kit import MIM_CONTACT_INSET, MIM_MODEL, RULES, VIA3, KitError, um

GAP = 1000                 # top plate to top plate, over capm.2a and the wide met4 spacing
RIM = 1000                 # met3 beyond the outer top plates, room for the dummies' vias
TIE_GAP = 200              # top plate to a dummy's via3 contact, over capm.5
TIE = 400                  # met4 from a dummy to its via
CONTACT = 1000             # height of the top plate contact strip
MET4_OVER = 5              # met4 beyond the contact strip (met4.3 less via3.4)
SPINE = 400                # met4 joining the rows
MAX_UNITS = 1024


@dataclass(frozen=True)
class Array:
    plate: Rect            # met3 bottom plate
    units: dict            # (row, column) to top plate, active units only
    dummies: dict
    strips: dict           # (row, column) to the met4 over each active unit's contact


def check_count(value, parameter):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise KitError(parameter, f"{value!r} is not a whole number of units, 1 or more")
    return value


def paint_array(cell, w, l, rows, columns, dummies=False, x=0, y=0):
    """Paint the plates, contacts and met4 of an array with its lower left corner at x, y (nm)."""
    ring = 1 if dummies else 0
    total_rows, total_columns = rows + 2 * ring, columns + 2 * ring
    width = 2 * RIM + total_columns * w + (total_columns - 1) * GAP
    height = 2 * RIM + total_rows * l + (total_rows - 1) * GAP
    plate = Rect(x, y, x + width, y + height)
    cell.paint("metal3", plate)

    units, spares, strips = {}, {}, {}
    for i in range(total_rows):
        for j in range(total_columns):
            x0, y0 = x + RIM + j * (w + GAP), y + RIM + i * (l + GAP)
            top = Rect(x0, y0, x0 + w, y0 + l)
            cell.paint("mimcap", top)
            tall = min(CONTACT, l - 2 * MIM_CONTACT_INSET)
            contact = Rect(x0 + MIM_CONTACT_INSET, y0 + half(l - tall), x0 + w - MIM_CONTACT_INSET,
                           y0 + half(l - tall) + tall)
            cell.paint("mimcc", contact)
            strip = Rect(x0, contact.y0 - MET4_OVER, x0 + w, contact.y1 + MET4_OVER)
            cell.paint("metal4", strip)
            strips[(i, j)] = strip
            inner = ring <= i < total_rows - ring and ring <= j < total_columns - ring
            if inner:
                units[(i - ring, j - ring)] = top
            else:
                spares[(i, j)] = top

    # met4 strips joined along each row, and the rows joined by one spine over the first column
    for (i, j), top in units.items():
        strip = strips[(i + ring, j + ring)]
        right = units.get((i, j + 1))
        if right:
            cell.paint("metal4", Rect(strip.x1, strip.y0, right.x0, strip.y1))
    if rows > 1:
        first, last = strips[(ring, ring)], strips[(ring + rows - 1, ring)]
        centre = first.x0 + half(w)
        cell.paint("metal4", Rect(centre - half(SPINE), first.y0, centre - half(SPINE) + SPINE, last.y1))

    # each dummy's strip tied down to the bottom plate through a via3 in the rim
    for (i, j), top in spares.items():
        strip = strips[(i, j)]
        cx, cy = top.x0 + half(top.width), strip.y0 + half(strip.height)
        reach = TIE_GAP + half(VIA3)
        if i == 0:
            via = Rect.centred(cx, top.y0 - reach, VIA3, VIA3)
        elif i == total_rows - 1:
            via = Rect.centred(cx, top.y1 + reach, VIA3, VIA3)
        elif j == 0:
            via = Rect.centred(top.x0 - reach, cy, VIA3, VIA3)
        else:
            via = Rect.centred(top.x1 + reach, cy, VIA3, VIA3)
        cell.paint("via3", via)
        pad = via.grow(half(TIE - VIA3))
        cell.paint("metal4", pad.union(_toward(pad, strip)))
    return Array(plate, units, spares, {key: strips[(key[0] + ring, key[1] + ring)] for key in units})


def _toward(pad, strip):
    """The met4 from a via's pad to the contact strip of its top plate."""
    if pad.y1 <= strip.y0:
        return Rect(pad.x0, pad.y0, pad.x1, strip.y1)
    if pad.y0 >= strip.y1:
        return Rect(pad.x0, strip.y0, pad.x1, pad.y1)
    if pad.x1 <= strip.x0:
        return Rect(pad.x0, pad.y0, strip.x1, pad.y1)
    return Rect(strip.x0, pad.y0, pad.x1, pad.y1)


def units_of(cell, array, w, l, top, bottom, prefix="C"):
    for k, _ in enumerate(sorted(array.units)):
        cell.cap(f"{prefix}{k}", MIM_MODEL, top, bottom, w, l)
    for k, _ in enumerate(sorted(array.dummies)):
        cell.cap(f"{prefix}D{k}", MIM_MODEL, bottom, bottom, w, l)


def mimcap(w, rows, columns, l=None, dummies=False, top="top", bottom="bot", name=None):
    """Units of w by l um in rows and columns; top plates on met4, the bottom plate on met3.

    With `dummies`, a ring of units around the array has its top plates tied to the bottom plate.
    """
    w_nm = um(w, "w")
    l_nm = w_nm if l is None else um(l, "l")
    for parameter, value in (("w", w_nm), ("l", l_nm)):
        if value < RULES["capm.1"]:
            raise KitError(parameter, f"{value / 1000:g} um is under the {RULES['capm.1'] / 1000:g} um "
                                      f"top plate width (capm.1)")
    check_count(rows, "rows")
    check_count(columns, "columns")
    ring = 2 if dummies else 0
    if (rows + ring) * (columns + ring) > MAX_UNITS:
        raise KitError("rows", f"{rows} by {columns} units is over the {MAX_UNITS} units a cell may hold")
    if top == bottom:
        raise KitError("top", f"the top and bottom plates are both '{top}'")
    size = f"{w_nm / 1000:g}" if l_nm == w_nm else f"{w_nm / 1000:g}x{l_nm / 1000:g}"
    name = name or f"mimcap_{size.replace('.', 'p')}_{rows}x{columns}{'_dummy' if dummies else ''}"
    cell = Cell(name, f"mimcap({w}, {rows}, {columns}, l={l}, dummies={dummies})")

    array = paint_array(cell, w_nm, l_nm, rows, columns, dummies)
    units_of(cell, array, w_nm, l_nm, top, bottom)
    cell.pin(top, "inout", "metal4", array.strips[(0, 0)])
    cell.pin(bottom, "inout", "metal3", Rect(array.plate.x0, array.plate.y0, array.plate.x0 + RIM, array.plate.y1))
    return cell
