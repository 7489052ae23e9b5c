"""Rows of one polarity side by side, with one body rail and, for PMOS, one n-well."""

from ..cell import Cell
from ..geometry import Rect, bounds
from ..kit import RULES, KitError, flavour as get_flavour, vt_clearance


def beside(rows, name, body="b"):
    """Place rows drawn by `mos_row` left to right and join their body rails on met1.

    Rows may differ in threshold. The gap is the met2 spacing between the rows' tracks, widened where the
    threshold implant of one row's gates needs more room from the other's (lvtn.3b, lvtn.9, hvtp.4).
    """
    if len(rows) < 2:
        raise KitError("rows", "at least two rows are needed")
    for row in rows:
        if getattr(row, "flavour", None) is None:
            raise KitError("rows", f"{row.name} is not a row drawn by mos_row")
        if row.ring:
            raise KitError("rows", f"{row.name} has its own ring; draw it at a W that its tap strip serves")
        if not any(pin.name == body and pin.layer == "metal1" for pin in row.pins):
            raise KitError("body", f"'{body}' is no body rail of {row.name}")
    flavours = [get_flavour(row.flavour) for row in rows]
    if len({fl.polarity for fl in flavours}) > 1:
        raise KitError("rows", "NMOS and PMOS rows can't share one body rail")
    if len({fl.thick for fl in flavours}) > 1:
        raise KitError("rows", "thin and thick oxide rows need their own wells and rings")

    seen = {}
    for row in rows:
        for pin in row.pins:
            if pin.name != body and seen.setdefault(pin.name, row.name) != row.name:
                raise KitError("nets", f"net '{pin.name}' is in {seen[pin.name]} and {row.name}, and rows are "
                                       f"joined only by their body rail")

    names = " + ".join(row.name for row in rows)
    cell = Cell(name, f"beside({names})")
    x = 0
    placed = []
    for k, row in enumerate(rows):
        if placed:
            last, last_x = placed[-1]
            x = last_x + last.x_end + RULES["met2.2"]
            gap = x + row.gate_span[0] - (last_x + last.gate_span[1])
            x += max(0, vt_clearance(last.flavour, row.flavour) - gap)
        cell.place(row, x, 0, f"r{k}")
        placed.append((row, x))

    # one n-well, since the rows' own wells stand closer than nwell.2a
    if flavours[0].well:
        cell.paint(flavours[0].well, bounds(rect for layer, rect in cell.shapes if layer == flavours[0].well))

    first, last = placed[0], placed[-1]
    rail = Rect(first[0].rail.x0 + first[1], first[0].rail.y0, last[0].rail.x1 + last[1], first[0].rail.y1)
    cell.paint("metal1", rail)
    for row, dx in placed:
        for pin in row.pins:
            if pin.name != body:
                cell.pin(pin.name, pin.direction, pin.layer, pin.rect.moved(dx, 0))
    cell.pin(body, "inout", "metal1", rail)
    cell.placed = placed
    return cell
