"""Deep n-well with an n-well ring over its edge and a p-well inside, tapped by its own p+ ring."""

from ..cell import Cell
from ..geometry import Rect, half
from ..kit import KitError
from .guardring import WIDTH, frame, paint_ring, ringed, strap_left
from .mirror import mirror
from .mos_row import VIA, VIA_END

EDGE_INSIDE = 1030         # n-well over the deep n-well's edge, inside (nwell.5a, as Magic checks it)
EDGE_OUTSIDE = 400         # and outside
WELL_GAP = 600             # p-well tap to the n-well ring
RING_WELL = EDGE_INSIDE + EDGE_OUTSIDE
PMOS_GAP = 1500            # n18 mirror to the p18 mirror's n-well ring


def paint_dnw(cell, inner, thick=False):
    """Paint the deep n-well around the rectangle `inner` (nm); returns the p-well ring and the n-well ring."""
    pwell_ring = paint_ring(cell, "p", inner, thick)
    well_hole = pwell_ring.tap.grow(WELL_GAP)
    deep = well_hole.grow(EDGE_INSIDE)
    cell.paint("dnwell", deep)
    for rect in frame(deep.grow(EDGE_OUTSIDE), RING_WELL):
        cell.paint("nwell", rect)
    nwell_ring = paint_ring(cell, "n", well_hole.grow(half(RING_WELL - WIDTH)), thick, margin=0)
    return pwell_ring, nwell_ring


def enclose(inner, pwell, nwell, name, thick=False, nets=None):
    """The cell `inner` inside a deep n-well; the p-well ring is pin `pwell` and the n-well ring pin `nwell`.

    `nets` renames the inner cell's nets. An inner pin on the p-well's net must be a met1 rail at the left edge,
    which is joined to the p-well ring. An inner pin on the n-well's net is refused, because it would have to cross
    the p-well ring; join it as `top_load` does.
    """
    if pwell == nwell:
        raise KitError("nets", f"the p-well and the n-well are both on '{pwell}'")
    if inner.ring:
        raise KitError("inner", f"{inner.name} has its own ring; draw it at a W that its tap strip serves")
    nets = nets or {}
    cell = Cell(name, f"enclose({inner.source}, {pwell!r}, {nwell!r})")
    cell.place(inner, 0, 0, "", nets)
    pwell_ring, nwell_ring = paint_dnw(cell, inner.bbox, thick)
    for pin in inner.pins:
        net = nets.get(pin.name, pin.name)
        if net == nwell:
            raise KitError("nets", f"inner pin {pin.name} is on the n-well's net {nwell}")
        if net == pwell:
            strap_left(cell, pwell_ring, pin, inner.bbox)
        else:
            cell.pin(net, pin.direction, pin.layer, pin.rect)
    cell.pin(pwell, "inout", "metal1", pwell_ring.sides[2])
    cell.pin(nwell, "inout", "metal1", nwell_ring.sides[2])
    cell.rings = (pwell_ring, nwell_ring)
    return cell


def top_load(name="dnw_top_load"):
    """A top-domain load in the style of the regulator's top half: an n18 1:2 mirror and a p18 1:4 mirror
    in its own n-well ring, with the p-well at vint and the n-well at vdd."""
    nmos = mirror("n18", 1, 0.5, (1, 2))
    pmos = ringed(mirror("p18", 1, 0.5, (1, 4)), "p18", "vdd")
    dx = nmos.bbox.x1 + PMOS_GAP - pmos.bbox.x0
    dy = nmos.bbox.y0 - pmos.bbox.y0

    inner = Cell(f"{name}_inner", "top_load()")
    inner.place(nmos, 0, 0, "n", {"in": "in_n", "out": "out_n", "vss": "vint"})
    inner.place(pmos, dx, dy, "p", {"in": "in_p", "out": "out_p"})
    for pin in nmos.pins:
        inner.pin({"in": "in_n", "out": "out_n", "vss": "vint"}[pin.name], pin.direction, pin.layer, pin.rect)
    for pin in pmos.pins:
        if pin.name != "vdd":
            inner.pin({"in": "in_p", "out": "out_p"}[pin.name], pin.direction, pin.layer, pin.rect.moved(dx, dy))
    cell = enclose(inner, "vint", "vdd", name)

    # the p18 ring reaches the n-well ring on met2, across the p-well ring
    inner_side = pmos.ring.sides[3].moved(dx, dy)
    outer_side = cell.rings[1].sides[3]
    y = inner_side.y0 + half(inner_side.height)
    x0 = inner_side.x0 + half(inner_side.width)
    x1 = outer_side.x0 + half(outer_side.width)
    for x in (x0, x1):
        cell.paint("via1", Rect.centred(x, y, VIA, VIA))
    end = half(VIA) + VIA_END
    cell.paint("metal2", Rect(x0 - end, y - half(VIA), x1 + end, y - half(VIA) + VIA))
    return cell
