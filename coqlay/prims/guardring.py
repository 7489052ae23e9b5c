"""Closed tap rings: p+ in the substrate or p-well, n+ in an n-well."""

from dataclasses import dataclass

from ..cell import Cell
from ..geometry import Rect
from ..kit import RULES, KitError, flavour as get_flavour, um

WIDTH = 410                # tap width, two licon.7 enclosures and one contact
METAL = 410                # met1 over the ring
MARGIN = 600               # inner box to the tap's inner edge
CORNER_GAP = 200           # contact strips of adjacent sides stay apart (licon.2, mcon.2)

TYPES = {
    ("p", False): ("psubdiff", "psc"),
    ("p", True): ("mvpsubdiff", "mvpsc"),
    ("n", False): ("nsubdiff", "nsc"),
    ("n", True): ("mvnsubdiff", "mvnsc"),
}


@dataclass(frozen=True)
class Ring:
    kind: str
    tap: Rect              # outer edge of the tap
    hole: Rect             # inner edge of the tap
    outer: Rect            # outer edge of everything the ring paints
    sides: tuple           # met1 rectangles, bottom, top, left, right
    contacts: tuple        # contact strips, bottom, top, left, right


def well_enclosure(thick):
    # the ring's n-well must also meet the n-well width rule on its own
    rule = RULES["diff/tap.19"] if thick else RULES["diff/tap.10"]
    return max(rule, (RULES["nwell.1"] - WIDTH + 1) // 2 + 5)


def frame(outer, width):
    """Four rectangles of a closed frame of `width` inside `outer`: bottom, top, left, right."""
    return (Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width),
            Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1),
            Rect(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
            Rect(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width))


def check_kind(kind):
    if kind not in ("p", "n"):
        raise KitError("kind", f"'{kind}' is not a ring kind (p for p+ tap, n for n+ tap in an n-well)")


def paint_ring(cell, kind, inner, thick=False, margin=MARGIN, fill=False):
    """Paint a closed ring around the rectangle `inner` (nm) into `cell`.

    A p ring is p+ tap in the substrate or a p-well. An n ring is n+ tap in an n-well, which also
    covers the inside when `fill` is set, so that PMOS inside share the ring's n-well.
    """
    check_kind(kind)
    tap_type, contact_type = TYPES[(kind, thick)]
    hole = inner.grow(margin)
    tap = hole.grow(WIDTH)
    for rect in frame(tap, WIDTH):
        cell.paint(tap_type, rect)

    # contact strips: the horizontal sides run the full length, the vertical ones stop short of them
    inset = RULES["licon.7"]
    strip = RULES["licon.1"]
    bottom = Rect(tap.x0 + inset, tap.y0 + inset, tap.x1 - inset, tap.y0 + inset + strip)
    top = Rect(tap.x0 + inset, tap.y1 - inset - strip, tap.x1 - inset, tap.y1 - inset)
    left = Rect(tap.x0 + inset, bottom.y1 + CORNER_GAP, tap.x0 + inset + strip, top.y0 - CORNER_GAP)
    right = Rect(tap.x1 - inset - strip, bottom.y1 + CORNER_GAP, tap.x1 - inset, top.y0 - CORNER_GAP)
    for rect in (bottom, top, left, right):
        cell.paint(contact_type, rect)
        cell.paint("viali", rect)
    li = RULES["li.5"]
    for rect in frame(tap.grow(li - inset), strip + 2 * li):
        cell.paint("locali", rect)

    sides = frame(tap.grow((METAL - WIDTH) // 2), METAL)
    for rect in sides:
        cell.paint("metal1", rect)

    outer = tap
    if kind == "n":
        enc = well_enclosure(thick)
        well = tap.grow(enc)
        if fill:
            cell.paint("nwell", well)
        else:
            for rect in frame(well, WIDTH + 2 * enc):
                cell.paint("nwell", rect)
        outer = outer.union(well)
    return Ring(kind, tap, hole, outer, sides, (bottom, top, left, right))


def strap_left(cell, ring, pin, inner):
    """Join a met1 pin that reaches the left edge of the box `inner` to the ring's left side."""
    if pin.layer != "metal1" or pin.rect.x0 != inner.x0:
        raise KitError("body", f"pin {pin.name} is no met1 rail at the left edge of the cell, so no strap can reach it")
    left = ring.sides[2]
    cell.paint("metal1", Rect(left.x1, pin.rect.y0, pin.rect.x1, pin.rect.y1))


def guardring(kind, x0, y0, x1, y1, thick=False, net=None, name=None):
    """A ring alone around the box x0, y0, x1, y1 (um); its met1 is the pin `net`."""
    check_kind(kind)
    corners = [um(x0, "x0"), um(y0, "y0"), um(x1, "x1"), um(y1, "y1")]
    if corners[2] <= corners[0] or corners[3] <= corners[1]:
        raise KitError("box", f"{x0}, {y0}, {x1}, {y1} um is no rectangle with x1 > x0 and y1 > y0")
    box = Rect(*corners)
    net = net or ("vss" if kind == "p" else "vdd")
    oxide = "5v" if thick else "1v8"
    name = name or f"ring_{kind}_{oxide}_{box.width}x{box.height}"
    cell = Cell(name, f"guardring({kind!r}, {x0}, {y0}, {x1}, {y1}, thick={thick})")
    ring = paint_ring(cell, kind, box, thick)
    cell.pin(net, "inout", "metal1", ring.sides[2])
    return cell


def ringed(inner, flavour, body=None, name=None):
    """A primitive cell inside the ring that its flavour needs, tied to its body rail.

    NMOS sit in a p+ ring to their body net. PMOS sit in an n+ ring whose n-well covers the inside,
    so that the ring and the devices share one n-well.
    """
    fl = get_flavour(flavour)
    if inner.ring:
        raise KitError("inner", f"{inner.name} already has its own ring")
    kind = "p" if fl.polarity == "n" else "n"
    body = body or ("vss" if fl.polarity == "n" else "vdd")
    cell = Cell(name or f"{inner.name}_ring", f"ringed({inner.source}, {flavour!r}, {body!r})")
    cell.place(inner, 0, 0, "")
    ring = paint_ring(cell, kind, inner.bbox, fl.thick, fill=kind == "n")
    rail = next((pin for pin in inner.pins if pin.name == body), None)
    if rail is None:
        raise KitError("body", f"'{body}' is no pin of {inner.name}")
    strap_left(cell, ring, rail, inner.bbox)
    for pin in inner.pins:
        cell.pin(pin.name, pin.direction, pin.layer, pin.rect)
    cell.ring = ring
    return cell
