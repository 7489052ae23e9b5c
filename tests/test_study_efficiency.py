import math

import numpy as np
import pytest

from coqlay.study.efficiency import (EfficiencyError, instantaneous, paper_case, running, simulate,
                                     supply_current, top_current)


def test_paper_case_reading():
    case = paper_case()
    assert case["eta_at_22ma"] == pytest.approx(0.932, abs=5e-4)
    assert case["top_ma"] == pytest.approx(4.5)
    assert case["bottom_ma"] == pytest.approx(7.5)
    assert case["share_of_22ma"] == pytest.approx(0.27, abs=0.005)


def test_balanced_domains_give_one_and_all_through_the_regulator_gives_a_half():
    assert instantaneous(3.3, 1.65, 5e-3, 0) == pytest.approx(1)
    assert instantaneous(3.3, 1.65, 0, 8e-3) == pytest.approx(0.5)


def test_both_signs_of_the_regulator_current():
    sourced = instantaneous(3.3, 1.65, 4.5e-3, 3e-3)
    sunk = instantaneous(3.3, 1.65, 7.5e-3, -3e-3)
    assert sourced == pytest.approx(0.8)
    assert sunk == pytest.approx(0.8)
    assert supply_current(4.5e-3, 3e-3) == pytest.approx(7.5e-3)
    assert supply_current(7.5e-3, -3e-3) == pytest.approx(7.5e-3)


def test_top_current_inverts_eq4():
    top = top_current(0.85, 2e-3, 3.3, 1.65)
    assert instantaneous(3.3, 1.65, top, 2e-3) == pytest.approx(0.85)


def test_running_efficiency_of_a_step_against_hand_figure():
    times = np.linspace(0, 1e-6, 1001)
    i_reg = np.where(times < 0.5e-6, 0.0, 3e-3)
    eta = running(times, 3.3, 1.65, 4.5e-3, i_reg)
    logic = 3.3 * 4.5e-3 * 1e-6 + 1.65 * 3e-3 * 0.5e-6
    supplied = 3.3 * (4.5e-3 * 1e-6 + 3e-3 * 0.5e-6)
    assert eta == pytest.approx(logic / supplied, rel=2e-3)
    assert running(times, 3.3, 1.65, 4.5e-3, 3e-3) == pytest.approx(0.8)


# second simulation

@pytest.mark.parametrize("top, bottom, iq", [(4.5e-3, 7.5e-3, 0), (7.5e-3, 4.5e-3, 0), (5e-3, 5e-3, 250e-6),
                                             (1e-3, 9e-3, 250e-6), (9e-3, 1e-3, 250e-6)])
def test_eq4_matches_dc_deck(top, bottom, iq):
    eta, vint, supply = simulate(3.3, top, bottom, iq)
    hand = instantaneous(3.3, 1.65, top, bottom - top, iq)
    assert abs(eta - hand) < 0.005
    assert supply == pytest.approx(supply_current(top, bottom - top, iq), rel=1e-3)
    assert vint == pytest.approx(1.65, abs=1e-3)


def test_deck_tells_a_swapped_sign():
    eta, _, _ = simulate(3.3, 4.5e-3, 7.5e-3)
    assert abs(eta - instantaneous(3.3, 1.65, 4.5e-3, -3e-3)) > 0.005


# limits and refused input

def test_efficiency_just_past_its_ends_is_refused():
    assert top_current(0.5001, 3e-3, 3.3, 1.65) > 0
    for eta in (0.5, 1.0, 1.2):
        with pytest.raises(EfficiencyError):
            top_current(eta, 3e-3, 3.3, 1.65)
    with pytest.raises(EfficiencyError):
        instantaneous(3.3, 1.65, 4e-3, -4.001e-3)


@pytest.mark.parametrize("args", [(3.3, 3.3, 4e-3, 1e-3), (3.3, 1.65, -1e-3, 1e-3), (3.3, 1.65, math.nan, 1e-3),
                                  (3.3, 1.65, 0, 0), ("3.3", 1.65, 1e-3, 0), (3.3, 1.65, 1e-3, 0, -1e-6)])
def test_instantaneous_refuses_bad_values(args):
    with pytest.raises(EfficiencyError):
        instantaneous(*args)


def test_running_refuses_bad_waves():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(EfficiencyError):
        running(times[::-1], 3.3, 1.65, 4.5e-3, 3e-3)
    with pytest.raises(EfficiencyError):
        running(times, 3.3, 1.65, 4.5e-3, np.full(11, np.nan))
    with pytest.raises(EfficiencyError):
        running(times, 3.3, 1.65, 4.5e-3, np.zeros(10))
    with pytest.raises(EfficiencyError):
        running(times[:1], 3.3, 1.65, 4.5e-3, 3e-3)
