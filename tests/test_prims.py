import os
import stat

import pytest

import coqlay.magic
import coqlay.netlist
from coqlay.geometry import Rect, uncovered
from coqlay.kit import FLAVOURS, GRID, MIM_MODEL, RULES, KitError
from coqlay.prims import gallery
from coqlay.prims.diffpair import diffpair
from coqlay.prims.guardring import ringed
from coqlay.prims.mirror import mirror, order
from coqlay.prims.mos_row import DUMMY, Finger, draw, islands, mos_row, orient, pitch_of
from helpers import device_lines, refused, subckt_ports

RATIOS = [(1, 4), (1, 8), (2, 3), (3, 5), (1, 1)]
MIRROR_NETS = {"A": ("in", "in", "vss"), "B": ("out", "in", "vss")}


def centroid_offset(centres):
    reference, output = centres["A"], centres["B"]
    return abs(sum(reference) / len(reference) - sum(output) / len(output))


def centred(centres, l):
    return centroid_offset(centres) <= pitch_of(l) / 2


# gallery views

@pytest.mark.parametrize("cell", gallery.cells(), ids=lambda cell: cell.name)
def test_gallery_views_agree(cell):
    views = cell.views()
    tcl, spice, pins = (views[f"{cell.name}.{ext}"] for ext in ("tcl", "spice", "pins"))

    pin_names = [line.split()[0] for line in pins.splitlines()]
    assert pin_names
    assert subckt_ports(spice) == pin_names

    tcl_lines = tcl.splitlines()
    ports = [(tcl_lines[i - 1].split()[1], int(line.split()[2]))
             for i, line in enumerate(tcl_lines) if line.startswith("port make ")]
    assert ports == [(name, k) for k, name in enumerate(pin_names, start=1)]

    devices = device_lines(spice)
    assert devices
    models = {fl.model for fl in FLAVOURS.values()} | {MIM_MODEL}
    used = {next(token for token in tokens[1:] if token.startswith("sky130_fd_pr__")) for tokens in devices}
    assert used <= models
    named = [part for part in cell.name.split("_")[1:] if part in FLAVOURS]
    if named:
        assert used == {FLAVOURS[flavour].model for flavour in named}
    if cell.name.startswith("mimcap_"):
        assert used == {MIM_MODEL}


# unit and dummy counts

@pytest.mark.parametrize("ratio", RATIOS + [(4, 1), (2, 2), (5, 3)], ids=str)
@pytest.mark.parametrize("flavour", ["n5", "p18"])
def test_mirror_unit_counts(flavour, ratio):
    m, n = ratio
    cell = mirror(flavour, 1, 0.5, ratio)
    devices = device_lines(cell.views()[f"{cell.name}.spice"])
    drains = [tokens[1] for tokens in devices]
    assert drains.count("in") == 2 * m
    assert drains.count("out") == 2 * n
    assert len(devices) == 2 * (m + n)

    pattern = order(m, n)
    assert pattern == pattern[::-1]
    assert (pattern.count("A"), pattern.count("B"), len(pattern)) == (2 * m, 2 * n, 2 * (m + n))


@pytest.mark.parametrize("dummies", [1, 2, 3])
@pytest.mark.parametrize("ratio", RATIOS, ids=str)
def test_mirror_dummies_at_ends(ratio, dummies):
    cell = mirror("n18", 1, 0.5, ratio, dummies=dummies)
    row = sorted((x, device) for device, xs in cell.centres.items() for x in xs)
    devices = [device for _, device in row]
    assert devices.count(DUMMY) == 2 * dummies
    assert devices[:dummies] == [DUMMY] * dummies
    assert devices[-dummies:] == [DUMMY] * dummies
    assert DUMMY not in devices[dummies:-dummies]


# common centroid

def centroid_cases():
    for name, fl in FLAVOURS.items():
        for l in sorted({fl.l_min, fl.l_max if fl.l_max < 2000 else 2000}):
            for ratio in RATIOS:
                yield pytest.param(name, l, ratio, id=f"{name}-l{l}-{ratio[0]}x{ratio[1]}")


@pytest.mark.parametrize("flavour, l, ratio", list(centroid_cases()))
def test_mirror_common_centroid(flavour, l, ratio):
    cell = mirror(flavour, 1, l / 1000, ratio)
    assert centred(cell.centres, l), centroid_offset(cell.centres)


def test_centroid_check_catches_lopsided_order():
    cell, centres, _ = draw("lopsided", "n5", 1, 0.5, "DAABBBBBBBBD", MIRROR_NETS, body="vss",
                            ports=["in", "out", "vss"])
    assert centroid_offset(centres) > pitch_of(500) / 2
    assert not centred(centres, 500)


# refused input

def input_cases():
    for name, fl in FLAVOURS.items():
        yield pytest.param(lambda fl=fl: mirror(fl.name, (fl.w_min - GRID) / 1000, fl.l_min / 1000, (1, 4)),
                           "w", id=f"{name}-w-under")
        yield pytest.param(lambda fl=fl: mirror(fl.name, (fl.w_max + GRID) / 1000, fl.l_min / 1000, (1, 4)),
                           "w", id=f"{name}-w-over")
        yield pytest.param(lambda fl=fl: mirror(fl.name, 1, (fl.l_min - GRID) / 1000, (1, 4)),
                           "l", id=f"{name}-l-under")
        yield pytest.param(lambda fl=fl: mirror(fl.name, 1, (fl.l_max + GRID) / 1000, (1, 4)),
                           "l", id=f"{name}-l-over")

    yield pytest.param(lambda: mirror("n5", 1, 0.502, (1, 4)), "l", id="l-off-grid")
    yield pytest.param(lambda: mirror("n5", 1.002, 0.5, (1, 4)), "w", id="w-off-grid")
    yield pytest.param(lambda: mirror("n5", "wide", 0.5, (1, 4)), "w", id="w-garbled")

    for ratio in [(0, 4), (4, 0), (-1, 4), (4, -2), (1.5, 4), (1, 2.5), "1:4", None]:
        yield pytest.param(lambda ratio=ratio: mirror("n5", 1, 0.5, ratio), "ratio", id=f"ratio-{ratio!r}")

    yield pytest.param(lambda: mirror("nokit", 1, 0.5, (1, 4)), "flavour", id="mirror-nokit")
    yield pytest.param(lambda: mos_row("nokit", 1, 0.5, "DAAD"), "flavour", id="row-nokit")
    yield pytest.param(lambda: mirror("n5", 1, 0.5, (1, 4), dummies=0), "dummies", id="dummies-0")

    for pattern in ["DaAD", "DA1D", "", "DDDD"]:
        yield pytest.param(lambda pattern=pattern: mos_row("n5", 1, 0.5, pattern), "pattern",
                           id=f"pattern-{pattern!r}")
    yield pytest.param(lambda: mos_row("n5", 1, 0.5, None), "pattern", id="pattern-None")


@pytest.mark.parametrize("make, parameter", list(input_cases()))
def test_bad_input_refused(tmp_path, monkeypatch, make, parameter):
    assert refused(tmp_path, monkeypatch, make).parameter == parameter


def limit_cases():
    for name, fl in FLAVOURS.items():
        yield pytest.param(name, fl.w_min, fl.l_min, id=f"{name}-w{fl.w_min}-l{fl.l_min}")
        yield pytest.param(name, 1000, fl.l_max, id=f"{name}-w1000-l{fl.l_max}")


@pytest.mark.parametrize("flavour, w, l", list(limit_cases()))
def test_limits_accepted(flavour, w, l):
    cell = mirror(flavour, w / 1000, l / 1000, (1, 1))
    assert {(device.w, device.l) for device in cell.devices} == {(w, l)}


def test_nnat_length_edges():
    for l in (0.5, 0.9):
        assert mirror("nnat", 0.42, l, (1, 4)).devices
    for l in (0.495, 0.905):
        with pytest.raises(KitError) as caught:
            mirror("nnat", 0.42, l, (1, 4))
        assert caught.value.parameter == "l"


# writing views

def test_write_three_views(tmp_path):
    cell = mirror("n5", 1, 0.5, (1, 4))
    written = cell.write(tmp_path)
    expected = {f"{cell.name}.{ext}" for ext in ("tcl", "spice", "pins")}
    assert {path.name for path in tmp_path.iterdir()} == expected
    assert sorted(str(tmp_path / name) for name in expected) == sorted(written)


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)])
def test_write_mode_follows_umask(tmp_path, mask, mode):
    old = os.umask(mask)
    try:
        written = mirror("n5", 1, 0.5, (1, 4)).write(tmp_path)
    finally:
        os.umask(old)
    assert [stat.S_IMODE(os.stat(path).st_mode) for path in written] == [mode] * 3


@pytest.mark.parametrize("module", [coqlay.netlist, coqlay.magic], ids=["netlist", "magic"])
def test_write_nothing_when_render_fails(tmp_path, monkeypatch, module):
    def broken(cell):
        raise RuntimeError("render failed")

    cell = mirror("n5", 1, 0.5, (1, 4))
    monkeypatch.setattr(module, "render", broken)
    with pytest.raises(RuntimeError):
        cell.write(tmp_path / "out")
    with pytest.raises(RuntimeError):
        cell.write(tmp_path)
    assert not list(tmp_path.iterdir())


# finger orientation

def greedy(pattern, nets, body):
    fingers = []
    for ch in pattern:
        d, g, s = (body, body, body) if ch == DUMMY else nets[ch]
        options = [(s, d), (d, s)]
        if fingers:
            options.sort(key=lambda option: option[0] != fingers[-1].right)
        fingers.append(Finger(ch, *options[0], g))
    return fingers


def test_orient_shared_source_needs_no_break():
    nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
    assert len(islands(greedy("ABBA", nets, "b"))) > 1

    fingers = orient("ABBA", nets, "b")
    assert len(islands(fingers)) == 1
    assert [(f.left, f.right) for f in fingers] == [("da", "s"), ("s", "db"), ("db", "s"), ("s", "da")]


def test_orient_source_on_body():
    fingers = orient("DAAD", {"A": ("d", "g", "b")}, "b")
    assert len(islands(fingers)) == 1

    cell, _, _ = draw("body_source", "n18", 1, 0.5, "DAAD", {"A": ("d", "g", "b")}, body="b")
    assert sum(layer == FLAVOURS["n18"].diff for layer, _ in cell.shapes) == 1


# latch-up reach

# with two tracks the diffusion starts at 1.95 um, and Magic's reach ends 14.915 um above the tap contact's
# top edge at 0.335 um, so 15.25 um is the highest diffusion edge that the strip serves
@pytest.mark.parametrize("flavour", ["n5", "p5", "nnat", "n18", "p18"])
def test_widest_row_on_one_strip(flavour):
    assert mirror(flavour, 13.3, 0.5, (1, 4)).ring is None
    ringed_row = mirror(flavour, 13.305, 0.5, (1, 4))
    assert ringed_row.ring is not None
    assert ringed_row.ring.kind == ("p" if FLAVOURS[flavour].polarity == "n" else "n")


@pytest.mark.parametrize("flavour", ["n5", "p5"])
def test_strip_only_row_refused_past_reach(flavour):
    nets = {"A": ("d", "g", "s")}
    cell, _, _ = draw("edge", flavour, 13.3, 1, "DAAD", nets, ring=False)
    assert cell.diffusion[1] == 335 + RULES["lu.2"]
    with pytest.raises(KitError) as caught:
        draw("over", flavour, 13.305, 1, "DAAD", nets, ring=False)
    assert caught.value.parameter == "w"


def test_failing_draws_now_ringed():
    # two in-range draws that the old reach test passed and Magic flagged on LU.2
    row = mos_row("n5", 12.755, 0.83, "DBBBABAD")
    long_mirror = mirror("n5", 13.5, 19.345, (4, 6), dummies=2)
    for cell in (row, long_mirror):
        assert cell.ring is not None
        assert covered(cell)


@pytest.mark.parametrize("flavour", ["n5", "p5", "nnat", "n18", "p18"])
def test_model_maximum_drawn(flavour):
    cell = mos_row(flavour, FLAVOURS[flavour].w_max / 1000, 0.5, "DAAD")
    assert cell.ring is not None
    assert covered(cell)
    body_rail = next(pin.rect for pin in cell.pins if pin.name == "b")
    assert any(layer == "metal1" and rect.x0 == cell.ring.sides[2].x1 and rect.y0 == body_rail.y0
               for layer, rect in cell.shapes)


def test_long_row_past_the_ring_refused():
    # 60 fingers make a row far longer than twice the reach, so the ring's sides miss the middle
    with pytest.raises(KitError) as caught:
        mos_row("n18", 30, 0.15, "D" + "A" * 60 + "D")
    assert caught.value.parameter == "w"
    assert "split the row" in caught.value.rule
    assert mos_row("n18", 20, 0.15, "D" + "A" * 60 + "D").ring is not None


def test_pair_refuses_what_its_strips_miss():
    # three tracks under each row of the pair put the diffusion at 2.55 um
    assert diffpair("n5", 12.7, 1).devices
    with pytest.raises(KitError) as caught:
        diffpair("n5", 12.705, 1)
    assert caught.value.parameter == "w"


def test_ring_not_doubled():
    with pytest.raises(KitError) as caught:
        ringed(mos_row("n5", 20, 1, "DAAD"), "n5")
    assert caught.value.parameter == "inner"


def test_ring_needs_a_body_port():
    with pytest.raises(KitError) as caught:
        draw("no_body", "n5", 20, 1, "DAAD", {"A": ("d", "g", "s")}, ports=["d", "g", "s"])
    assert caught.value.parameter == "ports"


def covered(cell):
    reach = RULES["lu.2"]
    contacts = [rect for layer, rect in cell.shapes if layer in ("psc", "mvpsc", "nsc", "mvnsc")]
    diffusion = [rect for layer, rect in cell.shapes if layer in ("ndiff", "pdiff", "mvndiff", "mvpdiff")]
    return diffusion and not uncovered(diffusion, [rect.grow(reach) for rect in contacts])


def test_uncovered_pieces():
    target = Rect(0, 0, 100, 100)
    assert uncovered([target], []) == [target]
    assert uncovered([target], [Rect(-10, -10, 110, 110)]) == []
    # touching covers meet without a gap, as Magic's and-not leaves none
    assert uncovered([target], [Rect(0, 0, 100, 50), Rect(0, 50, 100, 100)]) == []
    assert uncovered([target], [Rect(0, 0, 100, 40), Rect(0, 60, 100, 100)]) == [Rect(0, 40, 100, 60)]
    assert uncovered([target], [Rect(0, 60, 100, 100), Rect(0, 0, 100, 40)]) == [Rect(0, 40, 100, 60)]
    assert uncovered([target], [Rect(0, 0, 99, 100)]) == [Rect(99, 0, 100, 100)]


@pytest.mark.parametrize("flavour, w, l", [("n18", 0.425, 0.155), ("p18", 0.42, 0.275), ("n5", 0.425, 0.505),
                                           ("p5", 1.005, 0.995), ("nnat", 0.435, 0.895)])
def test_shapes_on_grid(flavour, w, l):
    cell = mirror(flavour, w, l, (1, 3))
    for _, rect in cell.shapes:
        assert all(v % GRID == 0 for v in (rect.x0, rect.y0, rect.x1, rect.y1)), rect
    assert all(device.w == round(w * 1000) and device.l == round(l * 1000) for device in cell.devices)
