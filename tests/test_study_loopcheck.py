import numpy as np
import pytest

from coqlay.study import loopcheck
from coqlay.study.floor import mim_unit
from coqlay.study.loopcheck import FC_TOLERANCE, PM_TOLERANCE, TIED, VINT, CheckError, held, patched, verdict


@pytest.fixture(scope="module")
def rows():
    return loopcheck.compare("tt", 27)


def probe(rows):
    return [row["tian"] for row in rows]


# the extraction

def test_ports_reproduce_the_probe(rows):
    for row in rows:
        (fc, pm), (fc_probe, pm_probe) = row["exact"], row["tian"]
        assert fc == pytest.approx(fc_probe, rel=5e-3)
        assert pm == pytest.approx(pm_probe, abs=0.1)


def test_values_belong_to_the_circuit(rows):
    for row in rows:
        port, taken = row["port"], row["reading"]

        # amp_hi's drive at the lowest frequency is its input device's gm
        assert port.drive[0, 0].real == pytest.approx(port.op["ha_gm"], rel=0.02)

        # vint sees gm + gmbs of both followers from the tied gates
        k = np.argmin(abs(port.frequency - taken.frequency))
        assert sum(taken.gm_follower) == pytest.approx(-port.admittance[VINT, list(TIED), k].sum().real, rel=0.01)

        for capacitance, mim in zip(taken.c_rail, taken.mim):
            assert mim < capacitance < mim + 4e-12
        assert taken.c_out == pytest.approx(3 * mim_unit("tt") * 1e-12 + row["cdom"], rel=1e-9)


def test_string_ties_the_gates(rows):
    for row in rows:
        for ratio in row["track"]:
            assert abs(ratio) == pytest.approx(1, abs=0.02)
            assert abs(np.degrees(np.angle(ratio))) < 5


@pytest.mark.xfail(strict=True, reason="with 80 hold units on g2 against 30 on g1 the tied gate node reads the margin "
                                       "0.4 deg below the exact ports at tt 27 C, no longer above them")
def test_tying_the_gates_raises_the_margin(rows):
    for row in rows:
        assert 0 < row["tied"][1] - row["exact"][1] < PM_TOLERANCE


# hand against the probe

def test_hand_crossing_matches_the_probe(rows):
    checks = verdict([row["hand"] for row in rows], probe(rows))
    assert checks["fc_0"] and checks["fc_1"]


def test_margin_lost_to_domain_capacitance_matches(rows):
    assert verdict([row["hand"] for row in rows], probe(rows))["drop"]


@pytest.mark.xfail(strict=True, reason="Loop takes each amplifier's gm as real, but both lag about 1 deg at the "
                   "crossing (vref follows vsense through the input pairs' gate capacitance above the filter's "
                   "pole), and the floating bias string adds 0.4 deg, so the hand margin reads 1.7 deg high")
def test_hand_margin_matches_the_probe(rows):
    checks = verdict([row["hand"] for row in rows], probe(rows))
    assert checks["pm_0"] and checks["pm_1"]


def test_margin_miss_is_the_amplifier_phase_and_the_string(rows):
    for row in rows:
        drive = row["port"].drive
        k = np.argmin(abs(row["port"].frequency - row["reading"].frequency))
        lag = np.degrees(np.angle(drive[0, k] + drive[1, k]))
        assert row["hand"][1] - row["lagged"][1] == pytest.approx(-lag, abs=0.1)
        assert row["lagged"][1] == pytest.approx(row["tied"][1], abs=0.3)


def test_values_read_low_miss_the_crossing(rows):
    # above the vref filter's pole the amplifiers lose about 13 % of their gm, so the crossing is read there
    for row in rows:
        assert row["low"][0] > row["tian"][0] * (1 + FC_TOLERANCE)


# faults

@pytest.mark.parametrize("fault", ["amp_hi_x2", "amp_hi_half", "amp_lo_x2", "amp_lo_half", "hold_g1_x2",
                                   "hold_g1_half", "hold_g2_x2", "hold_g2_half"])
def test_gain_and_hold_faults_move_the_crossing(rows, fault):
    checks = verdict(loopcheck.faulted(rows, fault), probe(rows))
    assert not checks["fc_0"] and not checks["fc_1"]


@pytest.mark.parametrize("fault", ["no_m1", "no_m2"])
def test_missing_follower_moves_the_margin_lost(rows, fault):
    checks = verdict(loopcheck.faulted(rows, fault), probe(rows))
    assert not checks["drop"]


def test_hold_fault_keeps_the_devices_part(rows):
    taken = rows[0]["reading"]
    doubled = held(taken, 1, 2)
    assert doubled.c_rail[1] - taken.c_rail[1] == pytest.approx(taken.mim[1], rel=1e-12)
    assert doubled.c_rail[0] == taken.c_rail[0] and doubled.c_rail[2] == taken.c_rail[2]


def test_patch_refuses_a_missing_line():
    with pytest.raises(CheckError):
        patched(".subckt other a b\n.ends\n", r"^(\.subckt regcore .*)$", r"\1 g1")
