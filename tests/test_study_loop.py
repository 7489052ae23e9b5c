import math

import numpy as np
import pytest

from coqlay.study.loop import (Loop, LoopError, branch_zero, crossing_of, least_margin, needed_gm, paper_gain,
                               paper_poles, peak_impedance, printed_zero, reduced, simulate, simulate_impedance,
                               slew_rate, slew_time, sweep)

# amplifiers of 0.3 mS and 2 MOhm, followers of 4 mS, the plan's gate and hold capacitances, cap-low decap
AMP, RO, FOLLOWER = (0.3e-3, 0.3e-3), (2e6, 2e6), (4e-3, 4e-3)
FOLLOW, HOLD, DECAP = (5.9e-12, 10e-12), (36e-12, 36e-12), 29.1e-12


def coqlay(extra=0.0, amp=AMP):
    return Loop(amp, RO, FOLLOWER, FOLLOW, HOLD, DECAP + extra)


# zero of the branch sum

@pytest.mark.parametrize("w2, w4", [(1e4, 3e5), (3e5, 1e4), (2e3, 2e3)])
def test_zero_is_where_the_branch_sum_vanishes(w2, w4):
    zero = branch_zero(w2, w4)
    numerator = np.polyadd([1 / w4, 1], [1 / w2, 1])
    assert -np.roots(numerator)[0] == pytest.approx(zero)
    assert abs((1 - zero / w4) + (1 - zero / w2)) < 1e-12
    assert zero <= printed_zero(w2, w4)


def test_printed_zero_misses_unless_poles_are_equal():
    w2, w4 = 1e4, 3e5
    s = -printed_zero(w2, w4)
    assert abs(1 / (1 + s / w2) + 1 / (1 + s / w4)) > 0.1
    assert printed_zero(w2, w4) - branch_zero(w2, w4) == pytest.approx((w2 - w4) ** 2 / (2 * (w2 + w4)))


def test_reduced_form_is_the_branch_sum_below_the_output_pole():
    loop = coqlay()
    w2, w4 = loop.gate_pole(0), loop.gate_pole(1)
    assert w2 / w4 > 1.05
    s = 2j * np.pi * np.logspace(1, 5, 9)
    assert np.allclose(loop.branch_sum(s) * (1 + s / loop.output_pole), reduced(s, loop.dc_gain, w2, w4))
    assert np.allclose(loop.branch_sum(s[:3]), reduced(s[:3], loop.dc_gain, w2, w4), rtol=1e-3)


def test_gate_pole_is_the_papers_with_equal_followers():
    gm, cgs, ro = 4e-3, 5.9e-12, 2e6
    loop = Loop((0.3e-3, 0.3e-3), (ro, ro), (gm, gm), (cgs, cgs), (0, 0), DECAP)
    w1, w2, w3, w4 = paper_poles(gm, cgs, cgs, ro, ro, DECAP)
    assert loop.gate_pole(0) == pytest.approx(w2)
    assert loop.gate_pole(1) == pytest.approx(w4)
    assert loop.dc_gain == pytest.approx(0.3e-3 * ro)
    assert paper_gain(0, loop.dc_gain, (w1, w2, w3, w4)) == pytest.approx(loop.dc_gain)


def test_output_pole_and_gate_capacitance():
    loop = coqlay()
    held = 5.9 * 36 / 41.9 + 10 * 36 / 46
    assert loop.output_pole == pytest.approx(8e-3 / ((29.1 + held) * 1e-12))
    assert loop.gate_capacitance(0) == pytest.approx(36e-12 + 5.9e-12 / 2)


# second simulation

@pytest.mark.parametrize("extra", [0.0, 100e-12, 1e-9])
def test_margin_matches_behavioural_deck(extra):
    loop = coqlay(extra)
    fc, pm = loop.crossing()
    fc_deck, pm_deck, gain = simulate(loop)
    assert abs(pm - pm_deck) < 3
    assert fc_deck == pytest.approx(fc, rel=0.02)
    assert gain == pytest.approx(loop.dc_gain, rel=1e-3)


def test_deck_sees_a_doubled_amplifier():
    _, pm = coqlay(1e-9).crossing()
    _, pm_deck, _ = simulate(coqlay(1e-9, amp=(0.6e-3, 0.6e-3)))
    assert abs(pm - pm_deck) > 3


def test_branch_form_reads_high_at_one_nanofarad():
    assert abs(coqlay().crossing("branches")[1] - coqlay().crossing()[1]) < 1
    gap = coqlay(1e-9).crossing("branches")[1] - coqlay(1e-9).crossing()[1]
    assert 2 < gap < 10


# margin picks

def test_least_margin_in_both_orders():
    rows = [(0.0, 1e6, 80.0), (1e-9, 1e6, 47.0)]
    assert least_margin(rows) == least_margin(rows[::-1]) == ((1e-9, 1e6, 47.0), True)


def test_margin_just_under_the_limit_fails():
    assert least_margin([(0.0, 1e6, 44.99)]) == ((0.0, 1e6, 44.99), False)
    assert least_margin([(0.0, 1e6, 45.0)])[1]


def test_sweep_margins_fall_with_capacitance():
    rows = sweep(coqlay(), [0.0, 100e-12, 1e-9])
    assert [r[0] for r in rows] == [0.0, 100e-12, 1e-9]
    assert rows[0][2] > rows[1][2] > rows[2][2]


def test_first_crossing_is_taken_in_both_orders():
    freqs = np.logspace(0, 6, 7)
    early = np.array([10, 5, 0.5, 2, 3, 0.5, 0.1]) * np.exp(-1j * np.radians(np.arange(7) * 20))
    fc, pm = crossing_of(freqs, early)
    assert 10 < fc < 100 and pm == pytest.approx(180 - 20 - 20 * math.log(5 / 1) / math.log(5 / 0.5))
    late = np.array([10, 5, 3, 2, 2, 0.5, 0.1]) * np.exp(-1j * np.radians(np.arange(7) * 20))
    assert 1e4 < crossing_of(freqs, late)[0] < 1e5


# slew and the small-signal bound

def test_slew():
    assert slew_rate(0.5e-3, 36e-12) == pytest.approx(13.9e6, rel=1e-3)
    assert slew_time(0.5e-3, 36e-12, 0.1) == pytest.approx(7.2e-9)
    assert needed_gm(1e-3, 0.090) == pytest.approx(1 / 90)


# refused input

@pytest.mark.parametrize("change", [
    {"gm_amp": (0.3e-3, math.nan)}, {"ro_amp": (2e6, -1.0)}, {"gm_follower": (0.0, 4e-3)},
    {"c_hold": (36e-12,)}, {"c_out": "30p"}, {"c_follow": (5.9e-12, True)}])
def test_loop_refuses_garbled_values(change):
    values = {"gm_amp": AMP, "ro_amp": RO, "gm_follower": FOLLOWER, "c_follow": FOLLOW, "c_hold": HOLD,
              "c_out": DECAP, **change}
    with pytest.raises(LoopError):
        Loop(**values)


def test_crossing_refuses_gains_without_a_fall():
    freqs = np.logspace(0, 3, 4)
    with pytest.raises(LoopError, match="never falls"):
        crossing_of(freqs, np.array([10, 9, 8, 7], dtype=complex))
    with pytest.raises(LoopError, match="under unity"):
        crossing_of(freqs, np.array([0.9, 0.5, 0.2, 0.1], dtype=complex))
    with pytest.raises(LoopError):
        crossing_of(freqs, np.array([10, np.nan, 0.2, 0.1], dtype=complex))
    with pytest.raises(LoopError):
        crossing_of(freqs[:3], np.array([10, 5, 0.2, 0.1], dtype=complex))
    with pytest.raises(LoopError):
        crossing_of(freqs[::-1], np.array([10, 5, 0.2, 0.1], dtype=complex))


def test_zero_and_slew_refuse_bad_values():
    for args in [(0, 1e4), (1e4, -1), (math.inf, 1e4), (True, 1e4)]:
        with pytest.raises(LoopError):
            branch_zero(*args)
    with pytest.raises(LoopError):
        slew_rate(0, 36e-12)
    with pytest.raises(LoopError):
        slew_time(0.5e-3, 36e-12, math.nan)
    with pytest.raises(LoopError):
        Loop(AMP, RO, FOLLOWER, FOLLOW, HOLD, DECAP).gain("tian")


# a capacitor from vint to a gate (review R2)

def moved(hold_to_vint):
    if hold_to_vint:
        return Loop(AMP, RO, FOLLOWER, tuple(f + h for f, h in zip(FOLLOW, HOLD)), (0.0, 0.0), DECAP)
    return coqlay()


def test_hold_capacitor_moved_onto_vint_raises_the_impedance():
    held, _ = peak_impedance(moved(False))
    fed, _ = peak_impedance(moved(True))
    assert fed > 3 * held


@pytest.mark.parametrize("hold_to_vint", [False, True])
def test_impedance_matches_behavioural_deck(hold_to_vint):
    loop = moved(hold_to_vint)
    peak, frequency = peak_impedance(loop)
    peak_deck, frequency_deck = simulate_impedance(loop)
    assert peak_deck == pytest.approx(peak, rel=0.01)
    assert frequency_deck == pytest.approx(frequency, rel=0.03)
