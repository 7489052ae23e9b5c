import os
import re
from pathlib import Path

import pytest

from coqlay.kit import AVT, FLAVOURS, GRID, NAME, RULES, KitError, vt_clearance
from coqlay.prims import gallery
from coqlay.prims.beside import beside
from coqlay.prims.diffpair import diffpair
from coqlay.prims.guardring import ringed
from coqlay.prims.mirror import mirror
from coqlay.prims.mos_row import mos_row
from helpers import refused

VT = ("n18lvt", "p18lvt", "p18hvt")
CONTINUOUS = "libs.tech/combined/continuous"


def kit_file(name):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk) / NAME / CONTINUOUS / name
    if not path.is_file():
        pytest.fail(f"no {path}")
    return path.read_text()


def bins(text, model):
    """(lmin, lmax, wmin, wmax) in nm of every bin of the model that the subcircuit `model` instantiates."""
    found = re.search(rf"^\.subckt\s+{model}\s.*?^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M | re.S)
    if not found:
        raise ValueError(f"no subcircuit {model}")
    inner = found.group(1)
    result = []
    for match in re.finditer(rf"^\s*\.model\s+{re.escape(inner)}\.\d+\s+\w+(.*?)(?=^\s*\.model|^\.ends|^\.subckt)",
                             text, re.M | re.S):
        values = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            value = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", match.group(1))
            if not value:
                raise ValueError(f"a bin of {inner} has no {key}")
            values[key] = round(float(value.group(1)) * 1e9)
        result.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    if not result:
        raise ValueError(f"no bins of {inner}")
    return result


@pytest.fixture(scope="module")
def models():
    return kit_file("models_fet.spice")


# sizes against the kit

@pytest.mark.parametrize("flavour", FLAVOURS)
def test_ranges_are_the_model_bins(models, flavour):
    fl = FLAVOURS[flavour]
    found = bins(models, fl.model)
    l_end = max(b[1] for b in found)
    assert fl.l_min == min(b[0] for b in found)
    # the last bin ends a little past the longest device, as at 20.2 um for 20 um
    assert fl.l_max <= l_end < fl.l_max * 1.025
    assert fl.w_min == min(b[2] for b in found)
    assert fl.w_max <= max(b[3] for b in found)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_bins_leave_no_hole(models, flavour):
    found = bins(models, FLAVOURS[flavour].model)
    ls = sorted({(b[0], b[1]) for b in found})
    ws = sorted({(b[2], b[3]) for b in found})
    assert all(a[1] == b[0] for a, b in zip(ls, ls[1:]))
    assert all(a[1] == b[0] for a, b in zip(ws, ws[1:]))
    assert len(found) == len(ls) * len(ws)


def test_lvt_pmos_starts_at_350_nm(models):
    assert min(b[0] for b in bins(models, "sky130_fd_pr__pfet_01v8_lvt")) == 350
    assert min(b[0] for b in bins(models, "sky130_fd_pr__nfet_01v8_lvt")) == 150


def mismatch_term(models, model):
    """The sw_mm_vth0 parameter that the subcircuit draws its threshold mismatch from, and the factor on it."""
    body = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", models, re.M | re.S).group(0)
    (name,) = set(re.findall(r"sw_mm_vth0_(\w+)", body))
    scaled = re.search(r"delvto\s*=\s*\{[-0-9.+]*?([0-9.]+)\*swx_vth", body)
    return name, float(scaled.group(1)) if scaled and "sw_mm_vth0" in body.split("delvto")[0] else 1.0


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_avt_is_the_kits(models, flavour):
    name, factor = mismatch_term(models, FLAVOURS[flavour].model)
    found = re.search(rf"sw_mm_vth0_{name}\s*=\s*([0-9.eE+-]+)", kit_file("models_global.spice"))
    assert found, name
    assert AVT[flavour] == pytest.approx(factor * float(found.group(1)), rel=1e-9)


def test_native_mismatch_is_scaled(models):
    assert mismatch_term(models, FLAVOURS["nnat"].model) == ("sky130_fd_pr__nfet_01v8_nat", 1.37)
    assert mismatch_term(models, FLAVOURS["n18lvt"].model) == ("sky130_fd_pr__nfet_01v8_lvt", 1.0)


def test_bin_reader_refuses_garbled_models():
    with pytest.raises(ValueError, match="no subcircuit"):
        bins("* nothing here\n", "sky130_fd_pr__nfet_01v8_lvt")
    text = ".subckt sky130_fd_pr__x d g s b\nMx d g s b xm l=1 w=1\n.model xm.0 nmos lmin = 1e-6 wmin = 1e-6\n.ends\n"
    with pytest.raises(ValueError, match="no lmax"):
        bins(text, "sky130_fd_pr__x")


# refused sizes name the rule

def edge_cases():
    for flavour in VT:
        fl = FLAVOURS[flavour]
        for parameter, value, l_side in (("w", fl.w_min - GRID, False), ("w", fl.w_max + GRID, False),
                                         ("l", fl.l_min - GRID, True), ("l", fl.l_max + GRID, True)):
            w, l = (1000, value) if l_side else (value, fl.l_min)
            yield pytest.param(flavour, w, l, parameter, id=f"{flavour}-{parameter}{value}")


@pytest.mark.parametrize("flavour, w, l, parameter", list(edge_cases()))
@pytest.mark.parametrize("make", ["row", "mirror", "pair"])
def test_past_the_bins_refused_with_the_rule(tmp_path, monkeypatch, make, flavour, w, l, parameter):
    fl = FLAVOURS[flavour]
    build = {"row": lambda: mos_row(flavour, w / 1000, l / 1000, "DAAD"),
             "mirror": lambda: mirror(flavour, w / 1000, l / 1000, (1, 2)),
             "pair": lambda: diffpair(flavour, w / 1000, l / 1000)}[make]
    error = refused(tmp_path, monkeypatch, build)
    low, high = (fl.l_min, fl.l_max) if parameter == "l" else (fl.w_min, fl.w_max)
    assert error.parameter == parameter
    assert f"outside {flavour}'s model bins, {low / 1000:g} to {high / 1000:g} um" in error.rule


@pytest.mark.parametrize("flavour", VT)
def test_bin_ends_drawn(flavour):
    fl = FLAVOURS[flavour]
    for w, l in ((fl.w_min, fl.l_min), (1000, fl.l_max)):
        cell = mirror(flavour, w / 1000, l / 1000, (1, 1))
        assert {(device.model, device.w, device.l) for device in cell.devices} == {(fl.model, w, l)}


@pytest.mark.parametrize("make", [lambda: mos_row("n18hvt", 1, 0.5, "DAAD"), lambda: mirror("p18ulvt", 1, 0.5, (1, 2)),
                                  lambda: diffpair("nokit", 1, 0.5), lambda: ringed(mirror("n18", 1, 0.5, (1, 2)), "lvt")],
                         ids=["n18hvt", "p18ulvt", "nokit", "lvt"])
def test_unknown_flavour_refused(tmp_path, monkeypatch, make):
    assert refused(tmp_path, monkeypatch, make).parameter == "flavour"


# implant clearance

@pytest.mark.parametrize("a, b, rule", [("p18lvt", "p18", "lvtn.3b"), ("n18lvt", "n18", "lvtn.3b"),
                                        ("p18hvt", "p18", "hvtp.4"), ("p18lvt", "p18hvt", "lvtn.9")])
def test_clearance_either_order(a, b, rule):
    assert vt_clearance(a, b) == vt_clearance(b, a) == RULES[rule]


@pytest.mark.parametrize("a, b", [("p18", "p18"), ("p18lvt", "p18lvt"), ("n5", "n18"), ("nnat", "n5")])
def test_no_clearance_within_one_threshold(a, b):
    assert vt_clearance(a, b) == 0


def test_clearance_of_unknown_flavour_refused():
    with pytest.raises(KitError):
        vt_clearance("p18lvt", "nokit")


def rows(first="p18lvt", second="p18"):
    return [mos_row(first, 1, 0.5, "DAAD", nets={"A": ("da", "ga", "sa")}),
            mos_row(second, 1, 0.5, "DBBD", nets={"B": ("db", "gb", "sb")})]


def gate_gap(cell):
    (left, x0), (right, x1) = cell.placed
    return x1 + right.gate_span[0] - (x0 + left.gate_span[1])


@pytest.mark.parametrize("order", [("p18lvt", "p18"), ("p18", "p18lvt"), ("p18lvt", "p18hvt"), ("p18hvt", "p18lvt")])
def test_beside_keeps_the_clearance_in_either_order(order):
    cell = beside(rows(*order), "t")
    assert gate_gap(cell) >= vt_clearance(*order)
    (left, _), (right, x1) = cell.placed
    assert x1 == left.x_end + RULES["met2.2"]


def test_beside_widens_the_gap_for_the_implant():
    # gates moved out to the cell edges stand closer than lvtn.9, so the gap must grow to it
    left, right = rows("p18lvt", "p18hvt")
    left.gate_span = (left.gate_span[0], left.x_end - 100)
    right.gate_span = (100, right.gate_span[1])
    cell = beside([left, right], "t")
    assert gate_gap(cell) == RULES["lvtn.9"]
    assert cell.placed[1][1] > left.x_end + RULES["met2.2"]


def test_beside_shares_one_well_and_rail():
    cell = beside(rows(), "t")
    wells = [rect for layer, rect in cell.shapes if layer == "nwell"]
    whole = next(rect for rect in wells if all(rect.x0 <= w.x0 and w.x1 <= rect.x1 for w in wells))
    assert whole.x0 < 1000 and whole.x1 > cell.placed[1][1] + 1000
    body = next(pin for pin in cell.pins if pin.name == "b")
    assert body.rect.x0 == 0 and body.rect.x1 == cell.placed[1][1] + cell.placed[1][0].rail.x1
    assert {device.model for device in cell.devices} == {FLAVOURS["p18lvt"].model, FLAVOURS["p18"].model}


@pytest.mark.parametrize("make, parameter", [
    (lambda: beside(rows()[:1], "t"), "rows"),
    (lambda: beside([rows()[0], mos_row("n18", 1, 0.5, "DBBD", nets={"B": ("db", "gb", "sb")})], "t"), "rows"),
    (lambda: beside([rows()[0], mos_row("p5", 1, 0.5, "DBBD", nets={"B": ("db", "gb", "sb")})], "t"), "rows"),
    (lambda: beside([rows()[0], mos_row("p18", 1, 0.5, "DBBD", nets={"B": ("da", "gb", "sb")})], "t"), "nets"),
    (lambda: beside([rows()[0], mirror("p18", 1, 0.5, (1, 2))], "t"), "body"),
    (lambda: beside([rows()[0], mos_row("p18", 100, 0.5, "DBBD")], "t"), "rows"),
    (lambda: beside([rows()[0], diffpair("p18", 1, 0.5)], "t"), "rows"),
], ids=["one-row", "n-and-p", "thin-and-thick", "shared-net", "other-body", "ringed-row", "not-a-row"])
def test_beside_refuses(tmp_path, monkeypatch, make, parameter):
    assert refused(tmp_path, monkeypatch, make).parameter == parameter


# gallery

@pytest.fixture(scope="module")
def drawn():
    made, bare = gallery.gallery()
    return {cell.name: cell for cell in made}, set(bare)


@pytest.mark.parametrize("flavour", VT)
def test_gallery_has_each_primitive_at_two_sizes_and_ringed(drawn, flavour):
    cells, bare = drawn
    model = FLAVOURS[flavour].model
    for kind in ("row", "mirror", "pair"):
        own = [cell for name, cell in cells.items() if name.startswith(f"{kind}_{flavour}_") and name in bare
               and {device.model for device in cell.devices} == {model}]
        assert len({(device.w, device.l) for cell in own for device in cell.devices}) >= 2, kind
        for cell in own:
            assert f"{cell.name}_ring" in cells


def test_gallery_has_lvt_beside_standard(drawn):
    cells, bare = drawn
    assert "row_p18lvt_p18" in bare and "row_p18lvt_p18_ring" in cells
