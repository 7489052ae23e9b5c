"""Differential pair in a two-dimensional common centroid."""

from ..cell import Cell
from ..geometry import Rect, bounds, half
from ..kit import KitError, flavour as get_flavour
from . import mos_row
from .mos_row import COLUMN, DUMMY, TRACK_PITCH, VIA, VIA_END

LEFT, RIGHT = "A", "B"
ROW_GAP = 400              # top of one row's metal to the lowest shape of the next
COLUMN_GAP = 400           # right edge of the rows to the first join column


def row_orders(units):
    """The two rows of the centroid, ABBA over BAAB, each letter `units` fingers."""
    a, b = LEFT * units, RIGHT * units
    return a + b + b + a, b + a + a + b


def breaks_of(fingers):
    return {i for i in range(1, len(fingers)) if fingers[i].left != fingers[i - 1].right}


def diffpair(flavour, w, l, units=1, dummies=1, name=None):
    """Devices A and B with a shared tail, in rows ABBA over BAAB, with a dummy row above and below
    and `dummies` dummy fingers at both ends of every row. W and L in um."""
    fl = get_flavour(flavour)
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise KitError("units", f"{units!r}: each device needs at least one finger in each quadrant")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise KitError("dummies", f"{dummies!r}: at least one dummy is needed at each end")
    body = "vss" if fl.polarity == "n" else "vdd"
    nets = {LEFT: ("da", "ga", "tail"), RIGHT: ("db", "gb", "tail")}
    ports = ["da", "db", "ga", "gb", "tail", body]
    name = name or f"pair_{fl.name}_{units}u"
    source = f"diffpair({flavour!r}, {w}, {l}, units={units}, dummies={dummies})"

    ends = DUMMY * dummies
    active = []
    for k, order in enumerate(row_orders(units)):
        row, centres, fingers = mos_row.draw(f"{name}_row{k}", flavour, w, l, ends + order + ends, nets,
                                             body=body, ports=ports, ring=False)
        active.append((row, centres, fingers))

    # the dummy rows take the active rows' diffusion breaks, so that every finger has a neighbour above and below
    breaks = breaks_of(active[0][2])
    if breaks != breaks_of(active[1][2]):
        raise KitError("units", "the two rows of the centroid break their diffusion at different fingers")
    width = len(active[0][2])
    dummy, dummy_centres, _ = mos_row.draw(f"{name}_dummy", flavour, w, l, DUMMY * width, body=body,
                                           ports=[body], dummy_row=True, breaks=breaks,
                                           ring=False)
    rows = [(dummy, dummy_centres)] + [(row, centres) for row, centres, _ in active] + [(dummy, dummy_centres)]

    cell = Cell(name, source)
    placed = []
    y = 0
    for k, (row, _) in enumerate(rows):
        box = row.bbox
        offset = y - box.y0 if k else 0
        cell.place(row, 0, offset, f"r{k}")
        placed.append((row, offset))
        y = offset + box.y1 + ROW_GAP

    # one n-well over all rows, since wells of separate rows would stand too close (nwell.8)
    if fl.well:
        cell.paint(fl.well, bounds(rect for layer, rect in cell.shapes if layer == fl.well))

    # centres of every finger as (x, y), y at the middle of the diffusion
    cell.centres = {}
    for (row, offset), (_, centres) in zip(placed, rows):
        y_mid = offset + sum(row.diffusion) / 2
        for device, xs in centres.items():
            cell.centres.setdefault(device, []).extend((x, y_mid) for x in xs)

    # join columns at the right: the body first, on the rails, then one column for each net
    x_end = max(row.x_end for row, _ in placed)
    joined = [body] + ports[:-1]
    column_x = {net: x_end + COLUMN_GAP + half(COLUMN) + TRACK_PITCH * k for k, net in enumerate(joined)}
    right = max(column_x.values()) + half(COLUMN) + 200

    rails = [row.rail.moved(0, offset) for row, offset in placed]
    bx = column_x[body]
    for rail in rails:
        cell.paint("metal1", Rect(rail.x1, rail.y0, bx + half(COLUMN), rail.y1))
    cell.paint("metal1", Rect(bx - half(COLUMN), rails[0].y0, bx - half(COLUMN) + COLUMN, rails[-1].y1))

    tracks = {}
    for row, offset in placed:
        for net, rect in row.tracks:
            long = Rect(rect.x1, rect.y0, right, rect.y1).moved(0, offset)
            cell.paint("metal2", long)
            tracks.setdefault(net, []).append(Rect(rect.x0, long.y0, right, long.y1))
    for net in ports[:-1]:
        x = column_x[net]
        ys = sorted(rect.y0 + half(rect.height) for rect in tracks[net])
        for ty in ys:
            cell.paint("via1", Rect.centred(x, ty, VIA, VIA))
        cell.paint("metal1", Rect(x - half(COLUMN), ys[0] - half(VIA) - VIA_END,
                                  x - half(COLUMN) + COLUMN, ys[-1] + half(VIA) + VIA_END))

    # pins on the lower active row
    bottom_rail = rails[1]
    for net in ports:
        if net == body:
            cell.pin(net, "inout", "metal1", Rect(bottom_rail.x0, bottom_rail.y0, bx + half(COLUMN),
                                                   bottom_rail.y1))
        else:
            rect = next(r for r in tracks[net] if rails[1].y0 < r.y0 < rails[2].y0)
            cell.pin(net, "input" if net.startswith("g") else "inout", "metal2", rect)
    return cell
