"""5 V transmission gate: an n5 and a p5 switch in parallel, each row in its own ring."""

from ..cell import Cell
from ..geometry import GRID, Rect, half
from ..kit import RULES, VIA2, KitError, flavour as get_flavour, um
from . import mos_row
from .guardring import Ring, ringed
from .mos_row import DUMMY, TRACK_PITCH

NMOS, PMOS = "n5", "p5"
SWITCH, INVERTER = "A", "B"
SIGNALS = ("a", "b", "en", "enb")

# the widest finger that a row's tap strip serves over two source and drain tracks; the inverter's
# output adds a third track, which lowers the reach by one track pitch
REACH = 13300
MOST_FINGERS = 64
ROW_GAP = 1000             # NMOS ring to the PMOS ring's n-well
STRAP_GAP = 600            # rings' right edge to the first strap
STRAP = VIA2 + 2 * (RULES["met3.4"] - RULES["via2.4"])
STRAP_PITCH = STRAP + RULES["met3.2"]
VIA2_END = RULES["via2.4a"] - RULES["via2.4"]


def split(wn, wp, fingers, reach):
    """Fingers of each row, the fewest that keep both unit widths on the grid and in reach by default."""
    if fingers is None:
        lowest = max(1, -(-max(wn, wp) // reach))
        for count in range(lowest, MOST_FINGERS + 1):
            if not wn % (count * GRID) and not wp % (count * GRID):
                fingers = count
                break
        else:
            raise KitError("fingers", f"no count up to {MOST_FINGERS} splits {wn / 1000:g} and {wp / 1000:g} um "
                                      f"into fingers of at most {reach / 1000:g} um on the {GRID} nm grid")
    elif not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise KitError("fingers", f"{fingers!r} is not a whole number of fingers, one at least")

    for parameter, total, flavour in (("wn", wn, NMOS), ("wp", wp, PMOS)):
        if total % (fingers * GRID):
            raise KitError("fingers", f"{parameter} = {total / 1000:g} um does not split into {fingers} fingers "
                                      f"on the {GRID} nm grid")
        unit = total // fingers
        if unit > reach:
            raise KitError("fingers", f"{fingers} fingers of {parameter} = {total / 1000:g} um are "
                                      f"{unit / 1000:g} um wide, past the {reach / 1000:g} um that the row's tap "
                                      f"strip reaches (LU.2, LU.3)")
        w_min = get_flavour(flavour).w_min
        if unit < w_min:
            blamed = parameter if total < w_min else "fingers"
            raise KitError(blamed, f"{fingers} fingers of {parameter} = {total / 1000:g} um are "
                                   f"{unit / 1000:g} um wide, under {flavour}'s {w_min / 1000:g} um")
    return fingers


def moved(ring, dx, dy):
    return Ring(ring.kind, ring.tap.moved(dx, dy), ring.hole.moved(dx, dy), ring.outer.moved(dx, dy),
                tuple(rect.moved(dx, dy) for rect in ring.sides),
                tuple(rect.moved(dx, dy) for rect in ring.contacts))


def first_tracks(row, dy):
    tracks = {}
    for net, rect in row.tracks:
        tracks.setdefault(net, rect.moved(0, dy))
    return tracks


def tg5(wn, wp, l=0.5, fingers=None, inverter=False, name=None):
    """Transmission gate between a and b, on when en is high and enb low. Wn and Wp are totals in um.

    With `inverter` a local inverter drives the PMOS gate from en, and enb is no pin.
    """
    wn, wp, l = um(wn, "wn"), um(wp, "wp"), um(l, "l")
    for parameter, total in (("wn", wn), ("wp", wp)):
        if total <= 0:
            raise KitError(parameter, f"{total / 1000:g} um is no width")
    for flavour in (NMOS, PMOS):
        fl = get_flavour(flavour)
        if not fl.l_min <= l <= fl.l_max:
            raise KitError("l", f"{l / 1000:g} um is outside {flavour}'s model bins, "
                                f"{fl.l_min / 1000:g} to {fl.l_max / 1000:g} um")
    if not isinstance(inverter, bool):
        raise KitError("inverter", f"{inverter!r} is not true or false")
    count = split(wn, wp, fingers, REACH - (TRACK_PITCH if inverter else 0))
    name = name or f"tg5_wn{wn}_wp{wp}_l{l}_f{count}" + ("_inv" if inverter else "")
    source = f"tg5({wn / 1000:g}, {wp / 1000:g}, l={l / 1000:g}, fingers={count}, inverter={inverter})"

    # rows
    pattern = DUMMY + SWITCH * count + DUMMY + (INVERTER + DUMMY if inverter else "")
    plans = [(NMOS, "gnd", wn // count, {SWITCH: ("a", "en", "b")}),
             (PMOS, "vdd", wp // count, {SWITCH: ("a", "enb", "b")})]
    if inverter:
        plans[0][3][INVERTER] = ("enb", "en", "gnd")
        plans[1][3][INVERTER] = ("enb", "en", "vdd")
    rows = []
    for flavour, body, unit, nets in plans:
        ports = [net for net in SIGNALS if any(net in trio for trio in nets.values())] + [body]
        row, _, _ = mos_row.draw(f"{name}_{flavour}", flavour, unit / 1000, l / 1000, pattern, nets, body=body,
                                 ports=ports, ring=False)
        rows.append((row, ringed(row, flavour, body, f"{name}_{flavour}_ring")))
    (nmos, nmos_ringed), (pmos, pmos_ringed) = rows

    # placement, the PMOS ring above the NMOS ring
    cell = Cell(name, source)
    cell.place(nmos_ringed, 0, 0, "n")
    dy = nmos_ringed.bbox.y1 + ROW_GAP - pmos_ringed.bbox.y0
    cell.place(pmos_ringed, 0, dy, "p")
    cell.rings = (nmos_ringed.ring, moved(pmos_ringed.ring, 0, dy))
    cell.fingers = count

    # met3 straps right of the rings, one for each net on both rows
    tracks = (first_tracks(nmos, 0), first_tracks(pmos, dy))
    joined = [net for net in SIGNALS if all(net in row for row in tracks)]
    left = max(nmos_ringed.bbox.x1, pmos_ringed.bbox.x1) + STRAP_GAP
    cell.straps = {}
    for k, net in enumerate(joined):
        x = left + half(STRAP) + STRAP_PITCH * k
        ys = []
        for row in tracks:
            track = row[net]
            y = track.y0 + half(track.height)
            cell.paint("metal2", Rect(track.x1, track.y0, x + half(VIA2) + VIA2_END, track.y1))
            cell.paint("via2", Rect.centred(x, y, VIA2, VIA2))
            ys.append(y)
        strap = Rect(x - half(STRAP), min(ys) - half(STRAP), x - half(STRAP) + STRAP, max(ys) + half(STRAP))
        cell.paint("metal3", strap)
        cell.straps[net] = strap

    # pins
    for net in SIGNALS:
        if inverter and net == "enb":
            continue
        direction = "inout" if net in ("a", "b") else "input"
        if net in cell.straps:
            cell.pin(net, direction, "metal3", cell.straps[net])
        else:
            track = next(row[net] for row in tracks if net in row)
            cell.pin(net, direction, "metal2", track)
    cell.pin("vdd", "inout", "metal1", pmos.rail.moved(0, dy))
    cell.pin("gnd", "inout", "metal1", nmos.rail)
    return cell
