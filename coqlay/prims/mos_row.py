"""One row of unit fingers sharing diffusion."""

import re
from dataclasses import dataclass

from ..cell import Cell
from ..geometry import GRID, Rect, half, uncovered
from ..kit import RULES, KitError, flavour as get_flavour, um
from .guardring import paint_ring, strap_left

DUMMY = "D"
NET = re.compile(r"^[a-z][a-z0-9_]*$")

RAIL = 500                 # body rail height on met1
TAP = 410                  # tap strip height
TRACK = 300                # met2 track width
TRACK_PITCH = 600
VIA = 260                  # via1 as Magic draws it, cut and enclosure
COLUMN = 260               # met1 column width
VIA_END = RULES["via.5a"] - RULES["via.4a"]


@dataclass(frozen=True)
class Finger:
    device: str
    left: str
    right: str
    gate: str


def check_size(fl, w, l):
    if not fl.w_min <= w <= fl.w_max:
        raise KitError("w", f"{w / 1000:g} um is outside {fl.name}'s model bins, "
                            f"{fl.w_min / 1000:g} to {fl.w_max / 1000:g} um")
    if not fl.l_min <= l <= fl.l_max:
        raise KitError("l", f"{l / 1000:g} um is outside {fl.name}'s model bins, "
                            f"{fl.l_min / 1000:g} to {fl.l_max / 1000:g} um")


def default_nets(pattern):
    return {dev: (f"d{dev.lower()}", f"g{dev.lower()}", "s") for dev in devices_of(pattern)}


def devices_of(pattern):
    seen = []
    for ch in pattern:
        if ch != DUMMY and ch not in seen:
            seen.append(ch)
    return seen


def check_pattern(pattern, dummy_row=False):
    if not isinstance(pattern, str) or not pattern:
        raise KitError("pattern", "must be a non-empty string of device letters")
    bad = sorted(set(ch for ch in pattern if not ("A" <= ch <= "Z")))
    if bad:
        raise KitError("pattern", f"'{''.join(bad)}' are not device letters A to Z")
    if not dummy_row and not devices_of(pattern):
        raise KitError("pattern", "holds only dummies")


def check_nets(pattern, nets, body):
    devices = devices_of(pattern)
    if not NET.match(str(body)):
        raise KitError("body", f"'{body}' is not a net name")
    for dev in devices:
        if dev not in nets:
            raise KitError("nets", f"device {dev} has no nets")
        if len(nets[dev]) != 3:
            raise KitError("nets", f"device {dev} needs drain, gate and source")
        d, g, s = nets[dev]
        for net in (d, g, s):
            if not NET.match(str(net)):
                raise KitError("nets", f"'{net}' of device {dev} is not a net name")
        if d == s:
            raise KitError("nets", f"device {dev} has its drain and source on one net")
    extra = sorted(set(nets) - set(devices))
    if extra:
        raise KitError("nets", f"devices {', '.join(extra)} are not in the pattern")


def orient(pattern, nets, body):
    """Pick each finger's orientation so that the fewest diffusion breaks remain.

    An even palindrome is solved on its left half and mirrored, so that any breaks stand
    symmetrically and the centroids stay where the pattern puts them.
    """
    middle = len(pattern) // 2
    if len(pattern) % 2 == 0 and pattern == pattern[::-1]:
        left = _orient(pattern[:middle], nets, body)
        return left + [Finger(f.device, f.right, f.left, f.gate) for f in reversed(left)]
    return _orient(pattern, nets, body)


def _orient(pattern, nets, body):
    options = []
    for ch in pattern:
        if ch == DUMMY:
            options.append([(body, body, body)])
        else:
            d, g, s = nets[ch]
            options.append([(s, d, g), (d, s, g)])

    # cost[i][k]: fewest breaks up to finger i with option k
    cost = [[0] * len(options[0])]
    back = [[None] * len(options[0])]
    for i in range(1, len(options)):
        row, links = [], []
        for left, _, _ in options[i]:
            best = None
            for k, (_, right, _) in enumerate(options[i - 1]):
                value = cost[i - 1][k] + (0 if right == left else 1)
                if best is None or value < best[0]:
                    best = (value, k)
            row.append(best[0])
            links.append(best[1])
        cost.append(row)
        back.append(links)

    k = min(range(len(cost[-1])), key=lambda j: cost[-1][j])
    chosen = []
    for i in range(len(options) - 1, -1, -1):
        chosen.append(k)
        k = back[i][k]
    chosen.reverse()
    return [Finger(ch, *options[i][k]) for i, (ch, k) in enumerate(zip(pattern, chosen))]


def islands(fingers, breaks=()):
    """Runs of fingers on one diffusion; `breaks` forces a break before those finger indexes."""
    groups = [[fingers[0]]]
    for i, finger in enumerate(fingers[1:], start=1):
        if finger.left == groups[-1][-1].right and i not in breaks:
            groups[-1].append(finger)
        else:
            groups.append([finger])
    return groups


def strap_down(cell, x, top, net, body, sd_y):
    """A met1 column from `top` down to the net's track, or onto the body rail."""
    if net == body:
        bottom = 0
    else:
        bottom = sd_y[net] - VIA // 2 - VIA_END
        cell.paint("via1", Rect.centred(x, sd_y[net], VIA, VIA))
    cell.paint("metal1", Rect(x - half(COLUMN), bottom, x - half(COLUMN) + COLUMN, top))


def pitch_of(l):
    pad = max(l, RULES["licon.1"] + 2 * RULES["licon.8"])
    gap = max(2 * RULES["licon.11"] + RULES["licon.1"], COLUMN + RULES["met1.2"] - l, pad + RULES["poly.2"] - l)
    # an even number of grid steps between gates keeps the contact centred on the grid
    step = 2 * GRID
    return l + step * -(-gap // step)


def draw(name, flavour, w, l, pattern, nets=None, body="b", ports=None, source=None, dummy_row=False,
         breaks=(), ring=True):
    """Draw the row; returns the cell and the gate centres of each device in nm.

    The cell also carries its tracks (net and met2 rectangle), its body rail and its right edge, for
    primitives that stack rows. Where the tap strip under the row can't reach all of the diffusion
    (LU.2, LU.3), the row is drawn inside a ring tied to the body rail, or refused when `ring` is false.
    """
    fl = get_flavour(flavour)
    w, l = um(w, "w"), um(l, "l")
    check_size(fl, w, l)
    check_pattern(pattern, dummy_row)
    nets = default_nets(pattern) if nets is None else dict(nets)
    check_nets(pattern, nets, body)
    cell = Cell(name, source or f"mos_row({flavour!r}, {w / 1000:g}, {l / 1000:g}, {pattern!r})")

    fingers = orient(pattern, nets, body)
    groups = islands(fingers, breaks)

    # horizontal plan
    pitch = pitch_of(l)
    ext = max(RULES["poly.7"], RULES["licon.11"] + RULES["licon.1"] + RULES["licon.5c"])
    pad_w = max(l, RULES["licon.1"] + 2 * RULES["licon.8"])
    x = 500 + ext
    gates = []          # (x0 of gate, finger)
    columns = []        # (contact rect x0, x1, net)
    diffs = []
    for group in groups:
        start = x - ext
        for i, finger in enumerate(group):
            gx = x + pitch * i
            gates.append((gx, finger))
        first, last = x, x + pitch * (len(group) - 1)
        columns.append((first - RULES["licon.11"] - RULES["licon.1"], first - RULES["licon.11"], group[0].left))
        for i, finger in enumerate(group[:-1]):
            centre = x + pitch * i + l + half(pitch - l)
            columns.append((centre - half(RULES["licon.1"]), centre - half(RULES["licon.1"]) + RULES["licon.1"],
                            finger.right))
        end = last + l
        columns.append((end + RULES["licon.11"], end + RULES["licon.11"] + RULES["licon.1"], group[-1].right))
        diffs.append((start, end + ext))
        x = end + ext + fl.diff_space + ext
    row_x0, row_x1 = diffs[0][0], diffs[-1][1]

    # tracks
    sd_nets = []
    for _, _, net in columns:
        if net != body and net not in sd_nets:
            sd_nets.append(net)
    gate_nets = []
    for _, finger in gates:
        if finger.gate not in gate_nets:
            gate_nets.append(finger.gate)

    sd_y = {net: 800 + TRACK_PITCH * t for t, net in enumerate(sd_nets)}
    y_diff = (max(sd_y.values()) + TRACK // 2 if sd_y else RAIL) + 400
    y_top = y_diff + w
    y_pc = y_top + 300
    gate_y = {net: y_pc + 800 + TRACK_PITCH * t for t, net in enumerate(gate_nets)}

    risers = [net for net in gate_nets if net in sd_y or net == body]
    riser_x = {net: row_x1 + 400 + COLUMN // 2 + TRACK_PITCH * k for k, net in enumerate(risers)}
    x_end = (max(riser_x.values()) + COLUMN // 2 if risers else row_x1) + 200

    # body tap and rail
    cell.paint(fl.tap, Rect(row_x0, (RAIL - TAP) // 2, row_x1, (RAIL + TAP) // 2))
    tap_c = Rect(row_x0 + RULES["licon.7"], (RAIL - RULES["licon.1"]) // 2,
                 row_x1 - RULES["licon.7"], (RAIL + RULES["licon.1"]) // 2)
    cell.paint("locali", tap_c.grow(0, RULES["li.5"]))
    cell.paint(fl.tapc, tap_c)
    cell.paint("viali", tap_c)
    rail = Rect(0, 0, x_end, RAIL)
    cell.paint("metal1", rail)

    # diffusion, gates and contacts
    for x0, x1 in diffs:
        cell.paint(fl.diff, Rect(x0, y_diff, x1, y_top))
    for gx, finger in gates:
        centre = gx + half(l)
        cell.paint("poly", Rect(gx, y_diff - RULES["poly.8"], gx + l, y_pc - RULES["licon.8a"]))
        pad_x0 = centre - half(pad_w)
        cell.paint("poly", Rect(pad_x0, y_pc - RULES["licon.8a"],
                                pad_x0 + pad_w, y_pc + RULES["licon.1"] + RULES["licon.8a"]))
        cell.paint(fl.fet, Rect(gx, y_diff, gx + l, y_top))
        pc = Rect(centre - half(RULES["licon.1"]), y_pc, centre - half(RULES["licon.1"]) + RULES["licon.1"],
                  y_pc + RULES["licon.1"])
        cell.paint("locali", pc.grow(0, RULES["li.5"] + 10))
        cell.paint("polycont", pc)
        cell.paint("viali", pc)
        top = gate_y[finger.gate] + VIA // 2 + VIA_END
        cell.paint("metal1", Rect(centre - half(COLUMN), y_pc - RULES["met1.5"], centre - half(COLUMN) + COLUMN, top))
        cell.paint("via1", Rect.centred(centre, gate_y[finger.gate], VIA, VIA))
    for x0, x1, net in columns:
        contact = Rect(x0, y_diff + RULES["licon.5c"], x1, y_top - RULES["licon.5c"])
        cell.paint("locali", contact.grow(0, RULES["li.5"]))
        cell.paint(fl.diffc, contact)
        cell.paint("viali", contact)
        strap_down(cell, (x0 + x1) // 2, y_top, net, body, sd_y)

    # risers
    for net, rx in riser_x.items():
        cell.paint("via1", Rect.centred(rx, gate_y[net], VIA, VIA))
        strap_down(cell, rx, gate_y[net] + VIA // 2 + VIA_END, net, body, sd_y)

    # tracks
    track_rects = {}
    cell.tracks = []
    for net, y in list(sd_y.items()) + list(gate_y.items()):
        rect = Rect(0, y - TRACK // 2, x_end, y - TRACK // 2 + TRACK)
        cell.paint("metal2", rect)
        track_rects.setdefault(net, rect)
        cell.tracks.append((net, rect))
    cell.rail = rail
    cell.x_end = x_end
    cell.diffusion = (y_diff, y_top)
    cell.flavour = fl.name
    cell.gate_span = (gates[0][0], gates[-1][0] + l)

    if fl.well:
        enc = fl.well_enclosure
        cell.paint(fl.well, Rect(row_x0 - enc, (RAIL - TAP) // 2 - enc, row_x1 + enc, y_top + enc))

    # pins
    order = ports or _port_order(pattern, nets, body)
    gate_only = set(gate_nets) - set(sd_nets) - {body}
    for net in order:
        if net == body:
            cell.pin(net, "inout", "metal1", rail)
        elif net in track_rects:
            cell.pin(net, "input" if net in gate_only else "inout", "metal2", track_rects[net])
        else:
            raise KitError("ports", f"'{net}' is no net of the row")
    missing = set(track_rects) - set(order) - {body}
    if missing:
        raise KitError("ports", f"nets {', '.join(sorted(missing))} have no port")

    # latch-up reach, and the ring where the strip falls short
    rule = "lu.2" if fl.polarity == "n" else "lu.3"
    reach = RULES[rule]
    diffusion = [Rect(x0, y_diff, x1, y_top) for x0, x1 in diffs]
    contacts = [tap_c]
    if uncovered(diffusion, [c.grow(reach) for c in contacts]):
        if not ring:
            raise KitError("w", f"{w / 1000:g} um puts diffusion more than {reach / 1000:g} um from the "
                                f"body tap contact ({rule.upper()}), and this row is drawn without a ring")
        rail_pin = next((pin for pin in cell.pins if pin.name == body), None)
        if rail_pin is None:
            raise KitError("ports", f"the body net '{body}' has no port, so the ring that W needs can't be tied")
        inner = cell.bbox
        cell.ring = paint_ring(cell, "p" if fl.polarity == "n" else "n", inner, fl.thick, fill=bool(fl.well))
        strap_left(cell, cell.ring, rail_pin, inner)
        contacts.extend(cell.ring.contacts)
        if uncovered(diffusion, [c.grow(reach) for c in contacts]):
            raise KitError("w", f"{w / 1000:g} um in a row {(row_x1 - row_x0) / 1000:g} um long leaves "
                                f"diffusion out of the ring's reach ({rule.upper()}); split the row")

    # netlist, dummies left out
    count = {}
    for _, finger in gates:
        if finger.device == DUMMY:
            continue
        d, g, s = nets[finger.device]
        k = count.get(finger.device, 0)
        count[finger.device] = k + 1
        cell.device(f"{finger.device}{k}", fl.model, d, g, s, body, w, l)

    centres = {}
    for gx, finger in gates:
        centres.setdefault(finger.device, []).append(gx + l / 2)
    return cell, centres, fingers


def _port_order(pattern, nets, body):
    order = []
    for dev in devices_of(pattern):
        for net in nets[dev]:
            if net != body and net not in order:
                order.append(net)
    order.append(body)
    return order


def mos_row(flavour, w, l, pattern, nets=None, body="b", name=None):
    """A row of unit fingers; W and L in um, one letter a finger, D for a dummy."""
    fl = get_flavour(flavour)
    if name is None:
        name = f"row_{fl.name}_{_size_tag(w, l)}_{pattern.lower() if isinstance(pattern, str) else ''}"
    cell, _, _ = draw(name, flavour, w, l, pattern, nets, body)
    return cell


def _size_tag(w, l):
    return f"w{um(w, 'w')}_l{um(l, 'l')}"
