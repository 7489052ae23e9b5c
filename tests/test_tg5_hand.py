from pathlib import Path

import pytest

from coqlay.kit import KitError
from coqlay.measure.opgm import MeasureError
from coqlay.prims.tg5 import tg5
from coqlay.study.tg5 import (gate_ron, mid_rail_ron, on_resistance, read_value, square_law_point,
                              triode_conductance)

HERE = Path(__file__).parent
VALUES = HERE / "fixtures" / "primitives_values.csv"
ROW, WHERE = "tg5_ron_mid", "tt temp=27"

# the characterised gallery gate tg5_large: 41 um of each device in four fingers, with the inverter
WN, WP, L, FINGERS = 41, 41, 0.5, 4
VDD = 3.3

# the square law fitted in saturation sits about 20 % under the simulated figure at every corner
TOLERANCE = 0.3


def agrees(hand, simulated):
    return abs(hand / simulated - 1) <= TOLERANCE


# each run loads the kit's models for about 7 s, so the mid-rail points are shared
@pytest.fixture(scope="module")
def points():
    return [square_law_point(flavour, total / FINGERS, L, VDD) for flavour, total in (("n5", WN), ("p5", WP))]


@pytest.fixture(scope="module")
def hand(points):
    return gate_ron(FINGERS, VDD / 2, points)


def test_sizes_are_the_large_gate():
    cell = tg5(WN, WP, L, inverter=True, name="tg5_large")
    assert cell.fingers == FINGERS
    switch = [device for device in cell.devices if {device.d, device.s} == {"a", "b"}]
    assert {device.w for device in switch} == {WN * 1000 // FINGERS} == {WP * 1000 // FINGERS}
    assert len(switch) == 2 * FINGERS


def test_hand_matches_layout_run(hand):
    simulated = read_value(VALUES, ROW, WHERE)
    assert agrees(hand, simulated), (hand, simulated)


def test_factor_two_is_caught(hand):
    simulated = read_value(VALUES, ROW, WHERE)
    assert not agrees(2 * hand, simulated)
    assert not agrees(hand / 2, simulated)


def test_body_effect_raises_vt(points):
    (n_mid, _), (p_mid, _) = points
    n_flat, _ = square_law_point("n5", WN / FINGERS, L, VDD, source=0)
    p_flat, _ = square_law_point("p5", WP / FINGERS, L, VDD, source=VDD)
    assert n_mid > n_flat + 0.1
    assert p_mid > p_flat + 0.1
    assert 0 < n_mid < VDD / 2 and 0 < p_mid < VDD / 2


def test_formulas():
    assert triode_conductance(2e-3, 1.65, 1.15) == pytest.approx(1e-3)
    assert on_resistance([1e-3, 1e-3]) == pytest.approx(500)
    assert on_resistance([4e-3]) == pytest.approx(250)
    # four fingers of 1 mS and 0.25 mS
    assert gate_ron(4, 1.65, [(1.15, 2e-3), (1.4, 1e-3)]) == pytest.approx(200)


# refused input

def test_unknown_flavour():
    with pytest.raises(KitError):
        square_law_point("nokit", 10, L)
    with pytest.raises(ValueError):
        square_law_point("nokit", 10, L)


@pytest.mark.parametrize("conductances", [[], [0, 1e-3], [-1e-3], ["1m"], [float("nan")], [float("inf")], None])
def test_on_resistance_refuses(conductances):
    with pytest.raises(ValueError):
        on_resistance(conductances)


@pytest.mark.parametrize("args", [(0, 1.65, 1.0), (-1e-3, 1.65, 1.0), (1e-3, 1.0, 1.65), (1e-3, 1.65, 1.65),
                                  ("beta", 1.65, 1.0), (1e-3, float("nan"), 1.0)])
def test_triode_conductance_refuses(args):
    with pytest.raises(ValueError):
        triode_conductance(*args)


@pytest.mark.parametrize("args", [(41, 41, 0.5, 0), (41, 41, 0.5, 2.5), (41, 41, 0.5, True), (0, 41, 0.5, 4),
                                  (41, -41, 0.5, 4), (41, 41, 0, 4)])
def test_mid_rail_refuses(args):
    with pytest.raises(ValueError):
        mid_rail_ron(*args)


@pytest.mark.parametrize("fingers, points", [(0, [(1.15, 2e-3)]), (4, []), (4, [(1.7, 2e-3)]), (4, None)])
def test_gate_ron_refuses(fingers, points):
    with pytest.raises(ValueError):
        gate_ron(fingers, 1.65, points)


def test_point_run_fails_without_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(MeasureError):
        square_law_point("n5", WN / FINGERS, L)


def test_read_value_refuses(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_value(tmp_path / "none.csv", ROW, WHERE)
    cases = {
        "garbled": f"row,where,value\n{ROW},{WHERE},abc\n",
        "headless": "a,b\n1,2\n",
        "nan": f"row,where,value\n{ROW},{WHERE},nan\n",
        "twice": f"row,where,value\n{ROW},{WHERE},130\n{ROW},{WHERE},131\n",
        "elsewhere": f"row,where,value\n{ROW},ss temp=27,130\n",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text(text)
        with pytest.raises(ValueError):
            read_value(path, ROW, WHERE)
    good = tmp_path / "good.csv"
    good.write_text(f"# comment\nrow,where,value,unit,netlist\n{ROW},{WHERE},133.4,ohm,layout\n")
    assert read_value(good, ROW, WHERE) == 133.4
