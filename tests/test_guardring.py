import pytest

from coqlay.cell import Cell
from coqlay.geometry import Rect
from coqlay.kit import RULES, KitError
from coqlay.prims import gallery
from coqlay.prims.dnw import EDGE_INSIDE, EDGE_OUTSIDE, enclose, paint_dnw, top_load
from coqlay.prims.guardring import TYPES, WIDTH, guardring, paint_ring, ringed, well_enclosure
from coqlay.prims.mirror import mirror

BOX = Rect(0, 0, 5000, 3000)


def area(rects):
    """Area covered by axis-aligned rectangles, overlaps counted once."""
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((r.y0, r.y1) for r in rects if r.x0 <= left and r.x1 >= right)
        top = None
        for y0, y1 in spans:
            if top is None or y0 > top:
                total += (right - left) * (y1 - y0)
                top = y1
            elif y1 > top:
                total += (right - left) * (y1 - top)
                top = y1
    return total


def covers(rects, target):
    return area([clip(r, target) for r in rects if clip(r, target)]) == target.width * target.height


def clip(rect, box):
    x0, y0, x1, y1 = max(rect.x0, box.x0), max(rect.y0, box.y0), min(rect.x1, box.x1), min(rect.y1, box.y1)
    return Rect(x0, y0, x1, y1) if x0 < x1 and y0 < y1 else None


def layer(cell, name):
    return [rect for kind, rect in cell.shapes if kind == name]


def closed_frame(rects, outer, width):
    """The rectangles cover exactly the frame of `width` inside `outer`."""
    hole = outer.grow(-width)
    inside = [clip(r, hole) for r in rects if clip(r, hole)]
    frame = outer.width * outer.height - hole.width * hole.height
    return not inside and area([clip(r, outer) for r in rects if clip(r, outer)]) == frame


# ring geometry

@pytest.mark.parametrize("kind, thick", list(TYPES), ids=lambda value: str(value))
def test_ring_tap_is_closed(kind, thick):
    cell = Cell("ring", "test")
    ring = paint_ring(cell, kind, BOX, thick)
    tap = layer(cell, TYPES[(kind, thick)][0])
    assert ring.hole.x0 < BOX.x0 and ring.hole.x1 > BOX.x1
    assert closed_frame(tap, ring.tap, WIDTH)
    assert closed_frame(layer(cell, "metal1"), ring.tap, WIDTH)


def test_closed_frame_sees_a_gap():
    cell = Cell("ring", "test")
    ring = paint_ring(cell, "p", BOX)
    tap = layer(cell, "psubdiff")
    gapped = tap[:2] + [Rect(tap[2].x0, tap[2].y0, tap[2].x1, tap[2].y1 - 5)] + tap[3:]
    assert not closed_frame(gapped, ring.tap, WIDTH)


@pytest.mark.parametrize("kind, thick", list(TYPES), ids=lambda value: str(value))
def test_contact_strips_apart(kind, thick):
    cell = Cell("ring", "test")
    paint_ring(cell, kind, BOX, thick)
    strips = layer(cell, TYPES[(kind, thick)][1])
    assert len(strips) == 4
    for i, a in enumerate(strips):
        for b in strips[i + 1:]:
            gap = max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)
            assert gap >= max(RULES["licon.2"], RULES["mcon.2"])


@pytest.mark.parametrize("thick", [False, True])
def test_n_ring_well(thick):
    cell = Cell("ring", "test")
    ring = paint_ring(cell, "n", BOX, thick)
    enc = well_enclosure(thick)
    assert enc >= (RULES["diff/tap.19"] if thick else RULES["diff/tap.10"])
    assert WIDTH + 2 * enc >= RULES["nwell.1"]
    wells = layer(cell, "nwell")
    assert closed_frame(wells, ring.tap.grow(enc), WIDTH + 2 * enc)

    filled = Cell("ring", "test")
    ring = paint_ring(filled, "n", BOX, thick, fill=True)
    assert covers(layer(filled, "nwell"), ring.tap.grow(enc))


def test_p_ring_has_no_well():
    cell = Cell("ring", "test")
    paint_ring(cell, "p", BOX)
    assert not layer(cell, "nwell")


# ringed cells

def test_ringed_keeps_netlist_and_pins():
    bare = mirror("p5", 2, 1, (1, 8))
    cell = ringed(bare, "p5")
    assert cell.devices == bare.devices
    assert cell.pins == bare.pins
    assert cell.ring.kind == "n"
    hole = cell.ring.hole
    assert all(hole.x0 < r.x0 and r.x1 < hole.x1 and hole.y0 < r.y0 and r.y1 < hole.y1 for _, r in bare.shapes)


def test_ring_reaches_the_body_rail():
    bare = mirror("n5", 2, 4, (1, 4))
    cell = ringed(bare, "n5")
    rail = next(pin.rect for pin in bare.pins if pin.name == "vss")
    left = cell.ring.sides[2]
    strap = [r for r in layer(cell, "metal1") if r.x0 == left.x1 and r.y0 == rail.y0]
    assert strap and strap[0].x1 >= rail.x0


def test_ringed_gallery_cells():
    made = {cell.name: cell for cell in gallery.cells()}
    for name, cell in made.items():
        if not name.endswith("_ring"):
            continue
        bare = made[name[:-len("_ring")]]
        box = bare.bbox
        assert cell.ring.hole.x0 < box.x0 and cell.ring.hole.y0 < box.y0
        assert cell.ring.hole.x1 > box.x1 and cell.ring.hole.y1 > box.y1
        assert sorted(cell.devices, key=str) == sorted(bare.devices, key=str)


def test_ring_refuses_bad_input():
    with pytest.raises(KitError) as caught:
        guardring("x", 0, 0, 5, 3)
    assert caught.value.parameter == "kind"
    for box in [(0, 0, 0, 3), (5, 0, 0, 3), (0, 3, 5, 3)]:
        with pytest.raises(KitError) as caught:
            guardring("p", *box)
        assert caught.value.parameter == "box"
    with pytest.raises(KitError) as caught:
        guardring("p", 0, 0, 5.002, 3)
    assert caught.value.parameter == "x1"
    with pytest.raises(KitError) as caught:
        ringed(mirror("n5", 2, 4, (1, 4)), "nokit")
    assert caught.value.parameter == "flavour"
    with pytest.raises(KitError) as caught:
        ringed(mirror("n5", 2, 4, (1, 4)), "n5", body="vdd")
    assert caught.value.parameter == "body"


def test_lone_ring_has_its_pin():
    cell = guardring("n", 0, 0, 5, 3, thick=True)
    assert [pin.name for pin in cell.pins] == ["vdd"]
    assert not cell.devices


# deep n-well

def test_dnw_edge_under_the_well_ring():
    cell = Cell("dnw", "test")
    pwell_ring, nwell_ring = paint_dnw(cell, BOX)
    deep = layer(cell, "dnwell")
    assert len(deep) == 1
    deep = deep[0]
    band = deep.grow(EDGE_OUTSIDE)
    assert closed_frame(layer(cell, "nwell"), band, EDGE_INSIDE + EDGE_OUTSIDE)
    assert pwell_ring.kind == "p" and nwell_ring.kind == "n"
    assert deep.grow(-EDGE_INSIDE).x0 < pwell_ring.tap.x0 and pwell_ring.tap.x1 < deep.grow(-EDGE_INSIDE).x1
    assert nwell_ring.tap.x0 > band.x0 and nwell_ring.tap.x1 < band.x1
    assert nwell_ring.hole.x0 <= deep.grow(-EDGE_INSIDE).x0


def test_dnw_cells():
    cell = top_load()
    assert [pin.name for pin in cell.pins] == ["in_n", "out_n", "in_p", "out_p", "vint", "vdd"]
    nmos = [dev for dev in cell.devices if dev.model.endswith("nfet_01v8")]
    pmos = [dev for dev in cell.devices if dev.model.endswith("pfet_01v8")]
    assert {(dev.s, dev.b) for dev in nmos} == {("vint", "vint")}
    assert {(dev.s, dev.b) for dev in pmos} == {("vdd", "vdd")}
    assert {dev.d for dev in nmos} == {"in_n", "out_n"} and {dev.d for dev in pmos} == {"in_p", "out_p"}

    small = enclose(mirror("n18", 1, 0.5, (1, 2)), "vint", "vdd", "small", nets={"vss": "vint"})
    assert [pin.name for pin in small.pins] == ["in", "out", "vint", "vdd"]
    with pytest.raises(KitError) as caught:
        enclose(mirror("n18", 1, 0.5, (1, 2)), "vdd", "vdd", "same")
    assert caught.value.parameter == "nets"


def test_strap_needs_a_left_rail():
    bare = mirror("n5", 2, 4, (1, 4))
    moved = Cell("moved", "test")
    moved.place(bare, 0, 0, "")
    moved.paint("metal2", Rect(-1000, 0, -500, 300))
    for pin in bare.pins:
        moved.pin(pin.name, pin.direction, pin.layer, pin.rect)
    with pytest.raises(KitError) as caught:
        ringed(moved, "n5")
    assert caught.value.parameter == "body"
    with pytest.raises(KitError) as caught:
        ringed(bare, "n5", body="in")
    assert caught.value.parameter == "body"
    with pytest.raises(KitError) as caught:
        enclose(bare, "vint", "vss", "wrong_well")
    assert caught.value.parameter == "nets"


def test_enclose_refuses_a_ringed_row():
    with pytest.raises(KitError) as caught:
        enclose(mirror("n18", 14, 0.5, (1, 2)), "vint", "vdd", "wide", nets={"vss": "vint"})
    assert caught.value.parameter == "inner"
