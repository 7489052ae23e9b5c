import math

import pytest

from coqlay.study.bench import run_deck
from coqlay.study.corners import header, points
from coqlay.study.quiescent import (BUDGET_TOTAL, GENERATOR, IQ_LIMIT, QuiescentError, budget, class_ab_iq,
                                    class_ab_sigma, fallback_iq, generator_currents, least_bias,
                                    mismatch_margin, resistor_ratio, simulate_class_ab, simulate_fallback,
                                    standing_error_current, worst)

IQ0, IB = 260e-6, 20e-6


@pytest.fixture(scope="module")
def currents():
    return generator_currents()


# class-AB stage against the behavioural deck

@pytest.mark.parametrize("gm_hi, gm_lo, vos_hi, vos_lo", [(0.3e-3, 0.3e-3, 3e-3, 0), (0.3e-3, 0.3e-3, 0, 3e-3),
                                                          (0.2e-3, 0.5e-3, -1e-3, 3e-3),
                                                          (0.5e-3, 0.2e-3, 2e-3, -2e-3)])
def test_class_ab_matches_deck(gm_hi, gm_lo, vos_hi, vos_lo):
    hand = class_ab_iq(IQ0, IB, gm_hi, gm_lo, vos_hi - vos_lo)
    assert simulate_class_ab(IQ0, IB, gm_hi, gm_lo, vos_hi, vos_lo) == pytest.approx(hand, rel=0.01)


def test_class_ab_deck_tells_a_missing_half():
    simulated = simulate_class_ab(IQ0, IB, 0.3e-3, 0.3e-3, 3e-3, 0)
    whole = IQ0 * (1 + 0.3e-3 * 3e-3 / IB)
    assert abs(simulated / whole - 1) > 0.01
    assert simulated > IQ0


def test_class_ab_offset_at_three_sigma():
    # 0.5 mS and 3 mV of offset difference on a 15 uA bias: Iq moves by 5 %
    assert class_ab_iq(IQ0, 15e-6, 0.5e-3, 0.5e-3, 3e-3) / IQ0 == pytest.approx(1.05)
    assert class_ab_sigma(IQ0, 15e-6, 0.5e-3, 0.5e-3, 1e-3) == pytest.approx(IQ0 * 0.25e-3 * 1e-3 / 15e-6)


def test_replicas_cut_off_just_past_the_bias():
    edge = -IB / standing_error_current(0.3e-3, 0.3e-3, 1.0)
    assert class_ab_iq(IQ0, IB, 0.3e-3, 0.3e-3, 0.999 * edge) > 0
    with pytest.raises(QuiescentError, match="lost"):
        class_ab_iq(IQ0, IB, 0.3e-3, 0.3e-3, 1.001 * edge)
    assert least_bias(0.3e-3, 0.3e-3, 10e-3 / 3) == pytest.approx(1.5e-6)


# fallback against the behavioural deck

@pytest.mark.parametrize("temp, vos_hi, vos_lo", [(27, 1e-3, -2e-3), (125, -1e-3, 2e-3), (-40, 0.5e-3, 0)])
def test_fallback_matches_deck(temp, vos_hi, vos_lo):
    hand = fallback_iq(IQ0, 40, vos_hi - vos_lo, 1.3, temp)
    assert simulate_fallback(IQ0, 40, vos_hi, vos_lo, temp=temp) == pytest.approx(hand, rel=0.01)


def test_fallback_grows_far_faster_than_class_ab():
    # 35 dB of gain and 3 mV turn into a factor of 12 at 27 C
    assert fallback_iq(IQ0, 56.2, 3e-3, 1.3, 27) / IQ0 == pytest.approx(math.exp(56.2 * 3e-3 / (2 * 1.3 * 0.025865)),
                                                                      rel=1e-3)
    assert fallback_iq(IQ0, 56.2, 3e-3, 1.3, 27) > 10 * IQ0


# mismatch budget

def test_mismatch_margin_just_past_the_limit():
    assert mismatch_margin(360e-6, 14.28e-6) > 0
    assert mismatch_margin(360e-6, 14.29e-6) < 0
    assert mismatch_margin(401e-6, 0) < 0


# resistor and generator

def test_resistor_extremes_from_the_declared_coefficients():
    assert resistor_ratio("low", 125) == pytest.approx(0.68, abs=0.005)
    assert resistor_ratio("high", -40) == pytest.approx(1.36, abs=0.01)
    assert resistor_ratio("nom", 27) == 1


def test_resistor_levels_match_kit_run_at_room_temperature():
    runs = {level: run_deck("resistor.sp", {"rl": 400}, ["r_room"], header=header(corner, 27))["r_room"]
            for level, corner in (("nom", "tt"), ("high", "ss"), ("low", "ff"))}
    for level in ("high", "low"):
        assert runs[level] / runs["nom"] == pytest.approx(resistor_ratio(level, 27), rel=0.01)


def test_kit_run_holds_the_resistor_still_over_temperature():
    # ngspice drops tc1 and tc2 of a resistor whose value depends on voltage, which the kit's body does
    found = run_deck("resistor.sp", {"rl": 400}, ["r_cold", "r_room", "r_hot"], header=header("tt", 27))
    assert found["r_hot"] / found["r_cold"] == pytest.approx(1, abs=0.005)
    assert resistor_ratio("nom", 125) / resistor_ratio("nom", -40) == pytest.approx(0.666, abs=0.005)


def test_generator_current_against_diode_and_resistor(currents):
    current = currents[("tt", 27)]
    vgs = run_deck("diode_vgs.sp", {"w": GENERATOR["w"], "l": GENERATOR["l"], "current": current}, ["vgs_v"],
                   header=header("tt", 27))["vgs_v"]
    resistance = run_deck("resistor.sp", {"rl": GENERATOR["rl"]}, ["r_room"], header=header("tt", 27))["r_room"]
    assert current == pytest.approx(vgs / resistance, rel=0.02)


def test_generator_spread_over_the_points(currents):
    assert set(currents) == set(points())
    spread = max(currents.values()) / min(currents.values())
    assert 1.6 < spread < 1.85
    assert currents[("tt", 125)] / currents[("tt", -40)] == pytest.approx(1.02, abs=0.03)


def test_budget_at_every_point(currents):
    table = budget(currents)
    place, total = worst(table)
    assert total <= BUDGET_TOTAL <= IQ_LIMIT
    assert all(row["total"] <= BUDGET_TOTAL for row in table.values())
    assert worst(table, "output stage")[1] == pytest.approx(260e-6)
    least_place, least = worst(table, "output stage", min)
    assert least == pytest.approx(260e-6 * min(currents.values()) / max(currents.values()))
    assert least_place != place


def test_worst_picks_in_both_orders():
    table = {("tt", 27): {"total": 300e-6}, ("ff", 125): {"total": 370e-6}}
    backward = dict(reversed(list(table.items())))
    assert worst(table) == worst(backward) == (("ff", 125), 370e-6)
    assert worst(table, pick=min) == worst(backward, pick=min) == (("tt", 27), 300e-6)


# refused input

def test_budget_refuses_bad_currents():
    with pytest.raises(QuiescentError):
        budget({})
    with pytest.raises(QuiescentError):
        budget({("nokit", 27): 1e-6})
    with pytest.raises(QuiescentError):
        budget({("tt", 27): -1e-6})
    with pytest.raises(QuiescentError):
        budget({("tt", 27): 1e-6}, {"stage": (1e-6, "sunlight")})
    with pytest.raises(QuiescentError):
        worst({("tt", 27): {"total": 1e-6}}, "iq")


@pytest.mark.parametrize("args", [(IQ0, 0, 0.3e-3, 0.3e-3, 1e-3), (IQ0, IB, math.nan, 0.3e-3, 1e-3),
                                  (IQ0, IB, 0.3e-3, 0.3e-3, "1m"), (-IQ0, IB, 0.3e-3, 0.3e-3, 1e-3)])
def test_class_ab_refuses_bad_values(args):
    with pytest.raises(QuiescentError):
        class_ab_iq(*args)


def test_fallback_refuses_bad_values():
    with pytest.raises(QuiescentError):
        fallback_iq(IQ0, 40, 1e-3, 0, 27)
    with pytest.raises(QuiescentError):
        fallback_iq(IQ0, 1000, 1.0, 1.3, 27)
    with pytest.raises(QuiescentError):
        mismatch_margin(360e-6, -1e-6)
