from pathlib import Path

import pytest

from coqlay.measure.ngspice import MeasureError
from coqlay.study.floor import (ARCHITECTURE, FOLLOWERS, PLAN_M2, FloorError, cgg, decap, decap_parts, finger, floor,
                                gate_area_capacitance, hold_units, main, mim_unit, oxide, read_cgg, read_floor, resized,
                                series, slope, weak_floor)

CASES = Path(__file__).parent / "cases" / "study"
IQ = 250e-6
GOOD_FLOOR = (CASES / "floor_dc.txt").read_text()
GOOD_CGG = (CASES / "floor_cgg.txt").read_text()

# one 30 um mim unit in pF from ca (w + dw)(l + dw) with the kit's cap parameters, ca in pF/um2 and dw in um
UNIT = {"high": 2.23e-3 * 30.245 ** 2, "nom": 2.00e-3 * 30.15 ** 2, "low": 1.78e-3 * 30.055 ** 2}

# fs at -40 C, near the regulator's own currents there
HOT = ("fs", -40, (285e-6, 291e-6))


@pytest.fixture(scope="module")
def typical():
    return floor("tt", 27, 800, IQ)


@pytest.fixture(scope="module")
def gates():
    return cgg("tt", 27, 800, IQ, IQ)


@pytest.fixture(scope="module")
def cap_high():
    corner, temp, operating = HOT
    return decap(corner, temp, operating), cgg(corner, temp, 800, *operating)


# cell

def test_fingers_are_read_from_the_cell():
    device, width, length = finger("lo")
    assert device == "sky130_fd_pr__pfet_01v8"
    assert (width, length) == pytest.approx((10e-6, 0.65e-6))
    assert finger("hi")[0] == "sky130_fd_pr__nfet_01v8"
    assert finger("hi")[1:] == pytest.approx((4e-6, 0.5e-6))
    with pytest.raises(FloorError):
        finger("lo", ".subckt follower_hi d g s sd b\nxm1 d g s b dev w=4 l=0.5\n.ends\n")


def test_plan_m2_is_redrawn_with_its_diffusions():
    text = resized(FOLLOWERS.read_text(), "lo", *PLAN_M2)
    assert finger("lo", text)[1:] == pytest.approx((8e-6, 0.5e-6))
    assert finger("hi", text) == finger("hi")
    assert text.count("w=8 l=0.5 ad=2.32 as=2.32 pd=8.58 ps=8.58") == 2


def test_plan_m2_gives_the_architecture_table():
    found = floor("tt", 27, 800, IQ, m2=PLAN_M2)
    assert (found["floor_source_mv"], found["floor_sink_mv"]) == pytest.approx(ARCHITECTURE[(800, IQ)][0], abs=0.7)


# held-gate floor against weak inversion

def test_floor_follows_weak_inversion(typical):
    n = slope("tt", 27, 800, IQ)
    assert 1 < n["hi"] < n["lo"] < 3
    hand = weak_floor(1e-3, IQ, (n["hi"] + n["lo"]) / 2, 27) * 1e3
    simulated = (typical["floor_source_mv"] + typical["floor_sink_mv"]) / 2
    assert simulated == pytest.approx(hand, rel=0.1)
    for wrong in (hand / 2, hand * 2, weak_floor(2e-3, IQ, (n["hi"] + n["lo"]) / 2, 27) * 1e3):
        assert simulated != pytest.approx(wrong, rel=0.1)


def test_pmos_side_is_the_weaker(typical):
    assert typical["floor_sink_mv"] > typical["floor_source_mv"]
    assert typical["iq_pair_ua"] == pytest.approx(IQ * 1e6, rel=1e-3)


# capacitances against the oxide and the junctions

@pytest.mark.parametrize("side", ["hi", "lo"])
def test_cgg_within_the_oxide(gates, side):
    area = gate_area_capacitance(side, 800) * 1e12
    copy = gate_area_capacitance(side, 16) * 1e12
    assert 0.3 * area < gates[f"cgg_{side}_bare_pf"] < area
    assert 0.3 * copy < gates[f"cgg_{side}_pf"] - gates[f"cgg_{side}_bare_pf"] < copy


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_body_is_part_of_the_source(gates, side):
    assert 0 < gates[f"cbs_{side}_pf"] < gates[f"css_{side}_pf"]


def test_oxide_of_the_thin_devices():
    assert oxide("sky130_fd_pr__nfet_01v8") == pytest.approx(8.33e-3, rel=0.01)
    assert 7.5e-3 < oxide("sky130_fd_pr__pfet_01v8") < 9e-3


def test_oxide_refuses_mixed_bins(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(".subckt dev d g s b\n.model a nmos toxe = 4e-9 epsrox = 3.9\n"
                    ".model b nmos toxe = 5e-9 epsrox = 3.9\n.ends\n")
    with pytest.raises(FloorError):
        oxide("dev", path)
    with pytest.raises(FloorError):
        oxide("other", path)


# mim units

@pytest.mark.parametrize("corner, level", [("tt", "nom"), ("ss", "high"), ("fs", "high"), ("ff", "low"),
                                           ("sf", "low")])
def test_mim_unit_follows_the_cap_corner(corner, level):
    assert mim_unit(corner) == pytest.approx(UNIT[level], rel=1e-4)


def test_mim_unit_matches_an_ac_run(gates, cap_high):
    assert gates["dec_pf"] == pytest.approx(3 * UNIT["nom"], rel=1e-3)
    assert cap_high[1]["dec_pf"] == pytest.approx(3 * UNIT["high"], rel=1e-3)


# hold part and the decap row

@pytest.mark.parametrize("side", ["hi", "lo"])
def test_hold_is_the_series_of_hold_and_cgg(gates, side):
    simulated = gates[f"hold_{side}_pf"]
    hold = hold_units()[side == "lo"] * UNIT["nom"]
    assert series(hold, gates[f"cgg_{side}_pf"]) == pytest.approx(simulated, rel=0.005)
    assert hold + gates[f"cgg_{side}_pf"] != pytest.approx(simulated, rel=0.05)


def test_decap_against_the_hand_sum(cap_high):
    parts, gate = cap_high
    unit = UNIT["high"]
    explicit = 3 * unit
    high, low = hold_units()
    g1 = series(high * unit, gate["cgg_hi_pf"])
    g2 = series(low * unit, gate["cgg_lo_pf"])
    hand = explicit + g1 + g2
    assert parts["total"] == pytest.approx(hand, rel=0.03)
    assert parts["total"] == pytest.approx(gate["dec_pf"] + gate["hold_hi_pf"] + gate["hold_lo_pf"], rel=0.01)

    parallel = explicit + high * unit + gate["cgg_hi_pf"] + low * unit + gate["cgg_lo_pf"]
    for wrong in (parallel, hand - explicit, hand - g1, hand - g2, explicit + gate["cgg_hi_pf"] + gate["cgg_lo_pf"]):
        assert parts["total"] != pytest.approx(wrong, rel=0.05)

    bodies = gate["cbs_hi_pf"] + gate["cbs_lo_pf"]
    assert parts["with_bodies"] == pytest.approx(hand + bodies, rel=0.03)
    assert parts["with_bodies"] != pytest.approx(hand, rel=0.05)


def test_decap_parts_of_the_plan():
    # 5.9 pF and 10 pF in series with 36 pF each, on 34 pF of explicit decap
    parts = decap_parts(34, (36, 36), (5.9, 10))
    assert parts["g1"] + parts["g2"] == pytest.approx(12.9, abs=0.05)
    assert parts["total"] == pytest.approx(46.9, abs=0.05)
    assert "with_bodies" not in parts
    assert decap_parts(34, (36, 36), (5.9, 10), (3, 6))["with_bodies"] == pytest.approx(55.9, abs=0.05)


@pytest.mark.parametrize("explicit, holds, gates, bodies", [(None, (36, 36), (5.9, 10), None),
                                                           (0, (36, 36), (5.9, 10), None),
                                                           (34, (36,), (5.9, 10), None),
                                                           (34, (36, 36), (5.9,), None),
                                                           (34, (36, 36), (5.9, float("nan")), None),
                                                           (34, (36, -36), (5.9, 10), None),
                                                           (34, (36, 36), (5.9, 10), (3,)),
                                                           (34, (36, 36), (5.9, 10), (3, 0)),
                                                           (34, (36, 36), (5.9, 10), (3, None))])
def test_a_missing_part_fails(explicit, holds, gates, bodies):
    with pytest.raises(MeasureError):
        decap_parts(explicit, holds, gates, bodies)


def test_capacitance_tables_keep_the_designed_m2():
    with pytest.raises(SystemExit):
        main(["decap", "--m2", "8/0.5"])
    with pytest.raises(SystemExit):
        main(["architecture", "--m2", "8"])


# garbled figures

def test_good_figures_read():
    assert read_floor(GOOD_FLOOR, IQ)["floor_sink_mv"] == pytest.approx(81.996)
    assert read_cgg(GOOD_CGG)["cbs_lo_pf"] == pytest.approx(5.92623)


@pytest.mark.parametrize("old, new", [("floor_sink_mv = 81.996", "floor_sink_mv = nan"),
                                      ("floor_sink_mv = 81.996", "floor_sink_mv = 8x1.996"),
                                      ("floor_sink_mv = 81.996", "floor_sink_mv = -81.996"),
                                      ("floor_source_mv = 65.191\n", ""),
                                      ("iq_pair_ua = 250", "iq_pair_ua = 200.0"),
                                      ("vint_err_mv = 2.49556e-09", "vint_err_mv = 0.5")])
def test_garbled_floor_fails(old, new):
    assert old in GOOD_FLOOR
    with pytest.raises(MeasureError):
        read_floor(GOOD_FLOOR.replace(old, new), IQ)


@pytest.mark.parametrize("old, new", [("cgg_hi_pf = 7.87824", "cgg_hi_pf = 7.87824e-12"),
                                      ("cgg_lo_bare_pf = 18.4549", "cgg_lo_bare_pf = 18.9"),
                                      ("hold_hi_pf = 6.88389", "hold_hi_pf = -6.88389"),
                                      ("hold_lo_pf = 14.9536", "hold_lo_pf = 14.9536\nhold_lo_pf = 14.9"),
                                      ("cbs_hi_pf = 2.8671\n", ""),
                                      ("cbs_lo_pf = 5.92623", "cbs_lo_pf = 13.5"),
                                      ("dec_pf = 5.45413", "dec_pf = inf")])
def test_garbled_cgg_fails(old, new):
    assert old in GOOD_CGG
    with pytest.raises(MeasureError):
        read_cgg(GOOD_CGG.replace(old, new))


def test_transient_figures_are_asked_for_when_run():
    with pytest.raises(MeasureError):
        read_floor(GOOD_FLOOR, IQ, transient=True)


def test_hold_units_come_from_the_core(tmp_path):
    core = tmp_path / "regcore.spice"
    core.write_text(".subckt regcore a b\n+ ch1=12 ch2=34 chx=5\n.ends\n")
    assert hold_units(core) == (12, 34)
    core.write_text(".subckt regcore a b\n+ ch1=12 chx=5\n.ends\n")
    with pytest.raises(MeasureError, match="ch1 and ch2"):
        hold_units(core)
