import os
from pathlib import Path

import pytest

from coqlay.blocks.midrail_decap import DRAWN_MAX, drawn_pf, midrail_decap
from coqlay.kit import MIM_CA_NOMINAL, MIM_MODEL, MIM_PARAMETERS, KitError
from coqlay.measure import mimcap as formula
from coqlay.prims.gallery import capacitors
from coqlay.prims.mimcap import MAX_UNITS, mimcap

HERE = Path(__file__).parent
CASES = HERE / "cases" / "mimcap"


def kit_parameters(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    return (Path(pdk) / "sky130A" / MIM_PARAMETERS.format(corner=corner)).read_text()


def plates(cell):
    return [(cap.top, cap.bottom) for cap in cell.caps]


# arrays

def test_units_and_dummies():
    cell = mimcap(10, 2, 3, dummies=True)
    assert cell.name == "mimcap_10_2x3_dummy"
    assert plates(cell).count(("top", "bot")) == 6
    assert plates(cell).count(("bot", "bot")) == 4 * 5 - 6
    assert {(cap.model, cap.w, cap.l) for cap in cell.caps} == {(MIM_MODEL, 10000, 10000)}


def test_pins_top_plate_first():
    cell = mimcap(20, 2, 2, l=5)
    assert [(pin.name, pin.layer) for pin in cell.pins] == [("top", "metal4"), ("bot", "metal3")]
    assert cell.name == "mimcap_20x5_2x2"
    line = next(line for line in cell.views()[f"{cell.name}.spice"].splitlines() if line.startswith("XC0"))
    assert line.split()[1:4] == ["top", "bot", MIM_MODEL]
    assert "w=20 l=5" in line


def test_plates_inside_bottom_plate():
    cell = mimcap(10, 4, 4, dummies=True)
    metal3 = [rect for layer, rect in cell.shapes if layer == "metal3"]
    for layer, rect in cell.shapes:
        if layer == "mimcap":
            assert any(m.x0 + 140 <= rect.x0 and rect.x1 <= m.x1 - 140 and m.y0 + 140 <= rect.y0
                       and rect.y1 <= m.y1 - 140 for m in metal3)


def test_smallest_unit():
    assert len(mimcap(1, 1, 1).caps) == 1


@pytest.mark.parametrize("args, parameter", [
    ((0.995, 2, 2), "w"),
    ((10, 2, 2, 0.995), "l"),
    ((10.001, 2, 2), "w"),
    (("ten", 2, 2), "w"),
    ((10, 0, 2), "rows"),
    ((10, 2, 0), "columns"),
    ((10, 2.0, 2), "rows"),
    ((10, True, 2), "rows"),
    ((10, 32, 33), "rows"),
])
def test_refused(args, parameter):
    with pytest.raises(KitError) as error:
        mimcap(*args)
    assert error.value.parameter == parameter


def test_unit_limit_counts_dummies():
    assert len(mimcap(1, 32, 32).caps) == MAX_UNITS
    with pytest.raises(KitError):
        mimcap(1, 31, 31, dummies=True)


def test_plates_on_one_net_refused():
    with pytest.raises(KitError) as error:
        mimcap(10, 2, 2, top="vint", bottom="vint")
    assert error.value.parameter == "top"


def test_gallery_sizes():
    names = [cell.name for cell in capacitors()]
    for size in (10, 20, 30):
        for count in (2, 4):
            assert f"mimcap_{size}_{count}x{count}" in names
    assert "mimcap_10_4x4_dummy" in names


# the decap cell

def test_decap_split():
    cell = midrail_decap()
    assert [pin.name for pin in cell.pins] == ["vdd", "vint", "gnd"]
    assert plates(cell).count(("vint", "gnd")) == 9
    assert plates(cell).count(("vint", "vdd")) == 9
    assert {(cap.w, cap.l) for cap in cell.caps} == {(30000, 30000)}


def test_decap_drawn():
    assert drawn_pf(18, 30000, 30000) == pytest.approx(32.4)
    assert MIM_CA_NOMINAL * 900 * 18 / 1000 == pytest.approx(32.4)


def test_decap_just_past_drawn_limit():
    assert drawn_pf(18, 30700, 30700) <= DRAWN_MAX
    midrail_decap(size=30.7)
    assert drawn_pf(18, 30750, 30750) > DRAWN_MAX
    with pytest.raises(KitError):
        midrail_decap(size=30.75)
    with pytest.raises(KitError):
        midrail_decap(rows=3, columns=4)


def test_decap_nominal_ca_is_the_kit():
    assert formula.parameters(kit_parameters("nom"))[0] * 1e15 == pytest.approx(MIM_CA_NOMINAL)


# the formula

@pytest.mark.parametrize("corner, ca, dw", [("nom", 2.0, 0.15), ("high", 2.23, 0.245), ("low", 1.78, 0.055)])
def test_kit_parameters(corner, ca, dw):
    got_ca, got_dw = formula.parameters(kit_parameters(corner))
    assert got_ca * 1e15 == pytest.approx(ca)
    assert got_dw == pytest.approx(dw)


def test_corner_factor_zero_is_nominal():
    assert formula.parameters(kit_parameters("high"), 0.0) == pytest.approx(formula.parameters(kit_parameters("nom")))


def test_formula_by_hand():
    # 2 fF/um^2 over 10.15 um squared
    assert formula.formula_ff(2e-15, 0.15, [(10, 10)]) == pytest.approx(206.045)
    assert formula.formula_ff(2e-15, 0.15, [(10, 10)] * 4) == pytest.approx(4 * 206.045)
    assert formula.formula_ff(2e-15, 0.15, [(20, 5)]) == pytest.approx(2 * 20.15 * 5.15)


SECTIONS = {"tt": "nom", "hh": "high", "ll": "low"}
UNITS = [(10, 10), (30, 5)]


@pytest.fixture(scope="module")
def simulated():
    return {section: formula.simulate_ff(UNITS, section) for section in SECTIONS}


@pytest.mark.parametrize("section", SECTIONS)
def test_formula_against_kit_simulation(simulated, section):
    ca, dw = formula.parameters(kit_parameters(SECTIONS[section]))
    for unit, value in zip(UNITS, simulated[section]):
        assert value == pytest.approx(formula.formula_ff(ca, dw, [unit]), rel=1e-3)


def test_formula_catches_swapped_dw(simulated):
    ca, dw = formula.parameters(kit_parameters("high"))
    assert formula.formula_ff(ca, -dw, UNITS[:1]) != pytest.approx(simulated["hh"][0], rel=0.01)
    assert formula.formula_ff(ca, 2 * dw, UNITS[:1]) != pytest.approx(simulated["hh"][0], rel=0.01)


@pytest.mark.parametrize("case", ["no_dw.spice", "twice.spice", "garbled.spice", "absurd.spice"])
def test_bad_parameters_fail(case):
    with pytest.raises(formula.FormulaError):
        formula.parameters((CASES / case).read_text())


@pytest.mark.parametrize("units", [[], [(0, 10)], [(10, -1)]])
def test_bad_units_fail(units):
    with pytest.raises(formula.FormulaError):
        formula.formula_ff(2e-15, 0.15, units)


def test_drawn_units_leave_out_dummies():
    text = mimcap(10, 2, 2, dummies=True).views()["mimcap_10_2x2_dummy.spice"]
    assert formula.drawn_units(text, "mimcap_10_2x2_dummy") == [(10.0, 10.0)] * 4


@pytest.mark.parametrize("text", [
    "",
    ".subckt other top bot\nX0 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n",
    ".subckt mimcap_10_2x2 top bot\nX0 top bot sky130_fd_pr__cap_mim_m3_1 w=10\n.ends\n",
    ".subckt mimcap_10_2x2 top bot\nX0 bot bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n",
])
def test_bad_netlists_fail(text):
    with pytest.raises(formula.FormulaError):
        formula.drawn_units(text, "mimcap_10_2x2")


# the post script on a run folder

def run_folder(tmp_path, deck_include=True, log="c_10_2x2_pf = 0.8365\n"):
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    params = pdk / MIM_PARAMETERS.format(corner="high")
    lines = [".param corner_factor=1"] + ([f".include {params}"] if deck_include else [])
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text(log)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    mimcap(10, 2, 2).write(netlists)
    return netlists


def test_compare_error(tmp_path):
    netlists = run_folder(tmp_path, log="c_10_2x2_pf = 0.9364\n")
    lines = formula.compare(tmp_path, netlists, ["mimcap_10_2x2"])
    expected = 4 * 2.23 * 10.245 ** 2 / 1000
    assert lines[0] == f"formula_10_2x2_pf = {expected:.6g}"
    assert float(lines[1].split("=")[1]) == pytest.approx(100 * (0.9364 / expected - 1), abs=1e-3)


def test_compare_without_parameters_fails(tmp_path):
    netlists = run_folder(tmp_path, deck_include=False)
    with pytest.raises(formula.FormulaError):
        formula.compare(tmp_path, netlists, ["mimcap_10_2x2"])


@pytest.mark.parametrize("log", ["", "c_10_2x2_pf = nan\n", "c_10_4x4_pf = 3.7\n"])
def test_compare_without_figure_fails(tmp_path, log):
    netlists = run_folder(tmp_path, log=log)
    with pytest.raises(formula.FormulaError):
        formula.compare(tmp_path, netlists, ["mimcap_10_2x2"])


def test_main_fails_without_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert formula.main(["mimcap", "build/prims", "mimcap_10_2x2"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "missing"))
    assert formula.main(["mimcap", "build/prims", "mimcap_10_2x2"]) == 1


# the decap row of a signoff run against the formula

def decap_values():
    path = HERE / "fixtures" / "midrail_reg_values.csv"
    values = {}
    for line in path.read_text().splitlines()[2:]:
        row, where, value, unit, netlist = line.split(",")
        if row == "decap":
            values[where] = float(value)
    if len(values) != 15:
        pytest.fail(f"{path} holds {len(values)} decap values, not 15")
    return values


@pytest.mark.parametrize("process, corner", [("tt", "nom"), ("ss", "high"), ("fs", "high"), ("ff", "low"),
                                             ("sf", "low")])
def test_decap_run_against_formula(process, corner):
    ca, dw = formula.parameters(kit_parameters(corner))
    expected = formula.formula_ff(ca, dw, [(30, 30)] * 18) / 1000
    for temp in (-40, 27, 125):
        measured = decap_values()[f"{process} temp={temp}"]
        # plate and wiring capacitance adds a little, never a unit's worth
        assert expected <= measured <= expected * 1.01, (measured, expected)
