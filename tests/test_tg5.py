import pytest

from coqlay.kit import FLAVOURS, RULES, VIA2, KitError
from coqlay.prims.guardring import TYPES, WIDTH, frame
from coqlay.prims.mos_row import TRACK_PITCH
from coqlay.prims.tg5 import REACH, tg5
from helpers import refused, subckt_ports

NMOS, PMOS = FLAVOURS["n5"], FLAVOURS["p5"]


def devices_of(cell):
    return sorted((device.name, device.model, device.d, device.g, device.s, device.b, device.w, device.l)
                  for device in cell.devices)


def inside(inner, outer):
    return outer.x0 <= inner.x0 and inner.x1 <= outer.x1 and outer.y0 <= inner.y0 and inner.y1 <= outer.y1


def shapes(cell, layer):
    return [rect for name, rect in cell.shapes if name == layer]


# devices and nets

def test_switch_devices():
    cell = tg5(4, 8, fingers=2)
    switch = [(NMOS.model, "a", "en", "b", "gnd", 2000)] * 2 + [(PMOS.model, "a", "enb", "b", "vdd", 4000)] * 2
    assert sorted((d.model, d.d, d.g, d.s, d.b, d.w) for d in cell.devices) == sorted(switch)
    assert {device.l for device in cell.devices} == {500}
    assert [pin.name for pin in cell.pins] == ["a", "b", "en", "enb", "vdd", "gnd"]
    assert subckt_ports(cell.views()[f"{cell.name}.spice"]) == ["a", "b", "en", "enb", "vdd", "gnd"]


def test_inverter_devices():
    cell = tg5(4, 8, fingers=2, inverter=True)
    inverter = [(NMOS.model, "enb", "en", "gnd", "gnd"), (PMOS.model, "enb", "en", "vdd", "vdd")]
    found = [(d.model, d.d, d.g, d.s, d.b) for d in cell.devices if d.g == "en" and d.d == "enb"]
    assert sorted(found) == sorted(inverter)
    assert len(cell.devices) == 6
    assert [pin.name for pin in cell.pins] == ["a", "b", "en", "vdd", "gnd"]
    assert subckt_ports(cell.views()[f"{cell.name}.spice"]) == ["a", "b", "en", "vdd", "gnd"]


@pytest.mark.parametrize("inverter", [False, True])
def test_pin_layers(inverter):
    cell = tg5(4, 8, fingers=2, inverter=inverter)
    pins = {pin.name: pin for pin in cell.pins}
    assert {pins[net].direction for net in ("a", "b", "vdd", "gnd")} == {"inout"}
    assert pins["en"].direction == "input"
    assert pins["vdd"].layer == pins["gnd"].layer == "metal1"
    assert pins["a"].layer == pins["b"].layer == "metal3"
    assert pins["en"].layer == ("metal3" if inverter else "metal2")
    if not inverter:
        assert pins["enb"].direction == "input"


@pytest.mark.parametrize("inverter", [False, True])
def test_views_agree(inverter):
    cell = tg5(41, 41, inverter=inverter)
    views = cell.views()
    pin_names = [line.split()[0] for line in views[f"{cell.name}.pins"].splitlines()]
    assert subckt_ports(views[f"{cell.name}.spice"]) == pin_names
    tcl = views[f"{cell.name}.tcl"].splitlines()
    ports = [(tcl[i - 1].split()[1], int(line.split()[2]))
             for i, line in enumerate(tcl) if line.startswith("port make ")]
    assert ports == [(name, k) for k, name in enumerate(pin_names, start=1)]


@pytest.mark.parametrize("wn, wp, inverter", [(41, 41, False), (41, 41, True), (26.6, 26.6, False),
                                              (26.6, 26.6, True), (4, 8, False), (0.42, 0.42, True),
                                              (100, 30, False)])
def test_totals_split_within_reach(wn, wp, inverter):
    cell = tg5(wn, wp, inverter=inverter)
    reach = REACH - (TRACK_PITCH if inverter else 0)
    for fl, total in ((NMOS, wn), (PMOS, wp)):
        widths = [d.w for d in cell.devices if d.model == fl.model and {d.d, d.s} == {"a", "b"}]
        assert len(widths) == cell.fingers
        assert sum(widths) == round(total * 1000)
        assert len(set(widths)) == 1 and widths[0] <= reach and widths[0] % 5 == 0


def test_fewest_fingers_by_default():
    assert tg5(26.6, 26.6).fingers == 2
    # 26.6 um does not split into three fingers on the grid, and two are past the inverter's reach
    assert tg5(26.6, 26.6, inverter=True).fingers == 4
    assert tg5(41, 41, inverter=True).fingers == 4
    assert tg5(0.5, 0.5).fingers == 1


@pytest.mark.parametrize("inverter", [False, True])
def test_dummies_beside_every_device(inverter):
    cell = tg5(3, 6, fingers=3, inverter=inverter)
    extra = 2 if inverter else 0
    assert len(shapes(cell, NMOS.fet)) == 3 + 2 + extra
    assert len(shapes(cell, PMOS.fet)) == 3 + 2 + extra
    assert len(cell.devices) == 6 + extra


def test_takes_no_flavour():
    with pytest.raises(TypeError):
        tg5(4, 8, flavour="n18")
    assert {device.model for device in tg5(4, 8, inverter=True).devices} == {NMOS.model, PMOS.model}


def test_default_names_differ():
    names = {tg5(4, 8).name, tg5(4, 8, inverter=True).name, tg5(8, 4).name, tg5(4, 8, l=1).name,
             tg5(4, 8, fingers=2).name}
    assert len(names) == 5
    assert tg5(4, 8, name="tg5_small").name == "tg5_small"


# rings

@pytest.mark.parametrize("inverter", [False, True])
def test_each_row_in_its_own_ring(inverter):
    cell = tg5(41, 41, inverter=inverter)
    nmos_ring, pmos_ring = cell.rings
    assert (nmos_ring.kind, pmos_ring.kind) == ("p", "n")
    assert nmos_ring.outer.y1 < pmos_ring.outer.y0

    for ring, fl in ((nmos_ring, NMOS), (pmos_ring, PMOS)):
        tap_type, contact_type = TYPES[(ring.kind, True)]
        painted = set(shapes(cell, tap_type))
        assert set(frame(ring.tap, WIDTH)) <= painted
        assert set(ring.contacts) <= set(shapes(cell, contact_type))
        gates = shapes(cell, fl.fet)
        assert gates and all(inside(gate, ring.hole) for gate in gates)
    assert not any(inside(gate, nmos_ring.hole) for gate in shapes(cell, PMOS.fet))
    assert inside(pmos_ring.tap, max(shapes(cell, "nwell"), key=lambda rect: rect.width * rect.height))


# straps

@pytest.mark.parametrize("inverter", [False, True])
def test_straps_land_on_both_rows(inverter):
    cell = tg5(41, 41, inverter=inverter)
    joined = ["a", "b", "en", "enb"] if inverter else ["a", "b"]
    assert list(cell.straps) == joined
    nmos_top, pmos_bottom = cell.rings[0].outer.y1, cell.rings[1].outer.y0
    vias = shapes(cell, "via2")
    assert len(vias) == 2 * len(joined)
    for net, strap in cell.straps.items():
        landed = [via for via in vias if inside(via, strap)]
        assert len(landed) == 2
        assert min(via.y1 for via in landed) < nmos_top and max(via.y0 for via in landed) > pmos_bottom
        for via in landed:
            assert via.width == via.height == VIA2
            assert inside(via.grow(RULES["met3.4"] - RULES["via2.4"]), strap)
            assert any(inside(via, track) for track in shapes(cell, "metal2"))
    ordered = sorted(cell.straps.values(), key=lambda rect: rect.x0)
    assert all(strap.width >= RULES["met3.1"] for strap in ordered)
    assert all(right.x0 - left.x1 >= RULES["met3.2"] for left, right in zip(ordered, ordered[1:]))


# refused input

def input_cases():
    for parameter in ("wn", "wp"):
        def make(value, parameter=parameter):
            sizes = {"wn": 4, "wp": 8}
            sizes[parameter] = value
            return lambda: tg5(sizes["wn"], sizes["wp"])
        yield pytest.param(make("wide"), parameter, id=f"{parameter}-garbled")
        yield pytest.param(make(None), parameter, id=f"{parameter}-none")
        yield pytest.param(make(4.002), parameter, id=f"{parameter}-off-grid")
        yield pytest.param(make(0), parameter, id=f"{parameter}-zero")
        yield pytest.param(make(-4), parameter, id=f"{parameter}-negative")
        yield pytest.param(make(0.415), parameter, id=f"{parameter}-under-bin")

    yield pytest.param(lambda: tg5(4, 8, l=0.495), "l", id="l-under")
    yield pytest.param(lambda: tg5(4, 8, l=20.005), "l", id="l-over")
    yield pytest.param(lambda: tg5(4, 8, l=0.502), "l", id="l-off-grid")
    yield pytest.param(lambda: tg5(4, 8, l="long"), "l", id="l-garbled")

    for fingers in (0, -1, 1.5, "2", True, 2.0):
        yield pytest.param(lambda fingers=fingers: tg5(4, 8, fingers=fingers), "fingers", id=f"fingers-{fingers!r}")
    yield pytest.param(lambda: tg5(4.005, 8, fingers=2), "fingers", id="fingers-off-grid")
    yield pytest.param(lambda: tg5(1, 8, fingers=4), "fingers", id="fingers-under-bin")
    yield pytest.param(lambda: tg5(41, 41, fingers=3), "fingers", id="fingers-past-reach")
    yield pytest.param(lambda: tg5(13.3, 13.3, fingers=1, inverter=True), "fingers", id="inverter-past-reach")
    yield pytest.param(lambda: tg5(41.005, 4), "fingers", id="fingers-none-on-grid")
    yield pytest.param(lambda: tg5(4, 8, inverter="yes"), "inverter", id="inverter-garbled")


@pytest.mark.parametrize("make, parameter", list(input_cases()))
def test_bad_input_refused(tmp_path, monkeypatch, make, parameter):
    assert refused(tmp_path, monkeypatch, make).parameter == parameter


def test_reach_edges():
    assert tg5(13.3, 13.3, fingers=1).fingers == 1
    assert tg5(12.7, 12.7, fingers=1, inverter=True).fingers == 1
    with pytest.raises(KitError):
        tg5(13.305, 13.305, fingers=1)
    with pytest.raises(KitError):
        tg5(12.705, 12.705, fingers=1, inverter=True)


def test_write_three_views(tmp_path):
    cell = tg5(4, 8, inverter=True, name="tg5_case")
    cell.write(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tg5_case.pins", "tg5_case.spice", "tg5_case.tcl"]
