from pathlib import Path

import pytest

from coqlay.measure.ngspice import MeasureError
from coqlay.study.bench import printed
from coqlay.study.biasgen import (AREA_LIMIT_UM2, CELL, SUPPLY_LIMIT_UA, BiasgenError, area_um2, devices, parse,
                                  run, spread, stretched, table, with_cell)
from coqlay.study.corners import points
from coqlay.study.sim import deck, simulate, sweep

CASES = Path(__file__).parent / "cases" / "study"
HAND = CASES / "biasgen_hand.sp"
HAND_NAMES = ("vsg_v", "dvgs_v", "r1_ohm", "r2_ohm")


@pytest.fixture(scope="module")
def kit():
    return table(CELL)


def hand_point(corner, temp, parameters):
    output, _ = simulate(deck(HAND, corner, temp, parameters))
    return printed(output, HAND_NAMES)


def hand_currents():
    """vsg / r1 for the pmos part and n UT ln 8 / r2 for the ptat part, each half of iref."""
    sized, _ = devices()
    parameters = {"w1": sized["xm1"]["w"], "l1": sized["xm1"]["l"], "wq": sized["xq1"]["w"],
                  "lq": sized["xq1"]["l"], "k": sized["xq2"]["m"], "rw1": sized["xr1"]["w"],
                  "rl1": sized["xr1"]["l"], "rw2": sized["xr2"]["w"], "rl2": sized["xr2"]["l"]}
    assert sized["xq2"]["w"] == sized["xq1"]["w"] and sized["xq2"]["l"] == sized["xq1"]["l"]
    places = points()
    found = sweep(hand_point, [(corner, temp, parameters) for corner, temp in places], 2)
    # n UT ln 8 is the pair's delta vgs at equal currents in the dc run
    return {place: {"iref_ua": 1e6 * (f["vsg_v"] / f["r1_ohm"] + f["dvgs_v"] / f["r2_ohm"])}
            for place, f in zip(places, found)}


def test_spread_near_the_hand_figure(kit):
    hand = hand_currents()
    for place in kit:
        assert 0.7 < kit[place]["iref_ua"] / hand[place]["iref_ua"] < 1.3, place
    assert spread(kit)["ratio"] == pytest.approx(spread(hand)["ratio"], rel=0.15)


def test_supply_area_and_outputs(kit):
    assert spread(kit, "idd_ua")["high"] < SUPPLY_LIMIT_UA
    assert area_um2() < AREA_LIMIT_UM2
    # pbias carries the same reference as nbias, within the mirrors' error
    for place, figures in kit.items():
        assert figures["iref_p_ua"] == pytest.approx(figures["iref_ua"], rel=0.05), place


def test_kit_runs_carry_the_temperature_factor():
    assert not stretched(CELL)
    assert stretched("biasgen_vgs_n") and stretched("biasgen_vgs_p")
    with pytest.raises(BiasgenError, match="no subcircuit"):
        stretched("biasgen_none")


def refusal(corner, temp):
    try:
        run(CELL, corner, temp, startup=0)
    except BiasgenError as error:
        return str(error)
    return None


def test_without_startup_the_generator_stays_off():
    refused = sweep(refusal, points(), 2)
    assert all(reason and "did not start" in reason for reason in refused)


def test_a_ramp_that_ends_off_is_refused():
    with pytest.raises(BiasgenError, match="100 ns ramp.*did not start"):
        parse((CASES / "biasgen_stays_off.txt").read_text())


def test_a_garbled_figure_is_refused():
    with pytest.raises(MeasureError, match="idd_ua"):
        parse((CASES / "biasgen_garbled.txt").read_text())


def test_candidate_swapped_into_the_bench():
    text = deck("sizing_biasgen", "tt", 27, cells=(CELL,))
    swapped = with_cell(text, "biasgen_ptat")
    assert "pbias biasgen_ptat startup=" in swapped
    assert with_cell(text, CELL) == text
    with pytest.raises(BiasgenError, match="instances"):
        with_cell(text.replace(" biasgen ", " other "), "biasgen_ptat")


def test_area_sums_gates_and_resistor_bodies():
    assert area_um2("biasgen_start") == pytest.approx(2 * 20 * 1 + 0.35 * 1300)
    # the named generator's resistor counts at its drawn 400 um, whatever rstretch
    assert devices("biasgen_vgs_n")[0]["xr1"] == {"w": 1.0, "l": 400.0, "m": 1.0}
