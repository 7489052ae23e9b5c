import math
from pathlib import Path

import pytest

from coqlay.study.decap import (DecapError, bandwidth, coqlay_case, decap, least_decap, needed_gm, paper_case,
                                response_time)

HERE = Path(__file__).parent
VALUES = HERE / "fixtures" / "midrail_reg_values.csv"
CASES = HERE / "cases" / "study"


def test_paper_case():
    case = paper_case()
    assert f"{case['decap_pf']:.1f}" == "13.6"
    assert f"{case['response_ns']:.1f}" == "7.7"
    assert (case["printed_decap_pf"], case["printed_response_ns"]) == pytest.approx((13, 7.5))
    assert case["target_ohm"] == pytest.approx(90)


def test_rule_against_hand_figures():
    assert decap(1e-3, 0.090, 130e6) == pytest.approx(1e-3 / (0.090 * 2 * math.pi * 130e6))
    assert bandwidth(1e-3, 0.090, 13.6e-12) == pytest.approx(130e6, rel=1e-2)
    assert response_time(100e6) == pytest.approx(10e-9)
    assert needed_gm(1e-3, 0.090) == pytest.approx(1 / 90)


def test_cap_low_decap_from_the_decap_row():
    c, where = least_decap(VALUES)
    assert c == pytest.approx(29.1055e-12)
    assert where.startswith(("ff", "sf"))
    case = coqlay_case(c, 8e-3)
    assert case["bandwidth_mhz"] == pytest.approx(60.76, abs=0.01)
    assert case["needed_gm_ms"] == pytest.approx(11.11, abs=0.01)
    # the followers' output pole falls short of what eq. (3) asks, whatever the decap
    assert case["output_pole_mhz"] < case["bandwidth_mhz"]
    assert case["time_constant_ns"] == pytest.approx(3.64, abs=0.01)


@pytest.mark.parametrize("name", ["decap_low_first.csv", "decap_low_last.csv"])
def test_least_decap_in_both_orders(name):
    assert least_decap(CASES / name) == (pytest.approx(28.9e-12), "ff temp=27")


@pytest.mark.parametrize("name", ["decap_no_rows.csv", "decap_garbled.csv", "decap_wrong_unit.csv",
                                  "decap_no_columns.csv", "missing.csv"])
def test_least_decap_refuses_bad_files(name):
    with pytest.raises(DecapError):
        least_decap(CASES / name)


@pytest.mark.parametrize("args", [(0, 0.09, 130e6), (1e-3, -0.09, 130e6), (1e-3, 0.09, math.nan),
                                  (1e-3, 0.09, "130M"), (True, 0.09, 130e6)])
def test_rule_refuses_bad_values(args):
    with pytest.raises(DecapError):
        decap(*args)
