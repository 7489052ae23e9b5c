from pathlib import Path

import pytest

from coqlay.measure.ngspice import MeasureError
from coqlay.study import clamps
from helpers import stand_in_cells, without_echo

CASES = Path(__file__).parent / "cases" / "study"

# the stand-in holds vint at vdd/2 behind 500 ohm through two 1 kohm resistors
VDD, RTOP, ROUT, KICK = 3.3, 1e3, 500.0, 1e-3
LEAK = 50e-6


@pytest.fixture
def divider(tmp_path, monkeypatch):
    stand_in_cells(tmp_path / "cells", monkeypatch, (CASES / "clamps_divider.sp").read_text(), clamps.CELLS, "clamps")


def vint(imis):
    return VDD / 2 - ROUT * imis


def idd(imis):
    return (VDD - vint(imis)) / RTOP


@pytest.mark.parametrize("leak", [LEAK, -LEAK])
def test_figures_of_the_divider(divider, leak):
    figures = clamps.run("tt", 27, leak=leak)
    assert figures["vint_v"] == pytest.approx(vint(leak), abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(idd(leak) * 1e6, abs=0.1)
    assert figures["ripple_mv"] == pytest.approx(0, abs=1e-3)

    # the kick moves imis 1 mA toward zero and past it, which raises idd only when the leak is negative
    kicked = leak - KICK if leak > 0 else leak + KICK
    assert figures["idd_peak_ma"] == pytest.approx(max(idd(leak), idd(kicked)) * 1e3, abs=1e-3)


def test_kick_and_stop_are_bench_parameters(divider):
    figures = clamps.run("tt", 27, leak=-LEAK, kick=2e-6, tstop=8e-6)
    assert figures["idd_peak_ma"] == pytest.approx(idd(-LEAK + KICK) * 1e3, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(idd(-LEAK) * 1e6, abs=0.1)

    # a kick after the stop never shows, and vint's release from 1.65 V at the start is all that is left
    figures = clamps.run("tt", 27, leak=-LEAK, kick=30e-6, tstop=8e-6)
    assert idd(-LEAK) * 1e3 < figures["idd_peak_ma"] < idd(0) * 1e3


def test_run_shorter_than_the_tail_fails(divider):
    with pytest.raises(MeasureError, match="shorter than 5.01 us"):
        clamps.run("tt", 27, kick=1e-6, tstop=4e-6)


def test_missing_stop_echo_fails(divider, monkeypatch):
    without_echo(monkeypatch, "clamps_stop_s")
    with pytest.raises(MeasureError, match="clamps_stop_s 0 times"):
        clamps.run("tt", 27)


# forced vint levels and area

def test_currents_of_the_divider_carry_their_sign(divider):
    points = clamps.currents("tt", 27)
    assert sorted(points) == sorted(clamps.LEVELS)
    for level, (clamp, supply) in points.items():
        # the divider sinks from vint above vdd/2 and sources into it below
        assert clamp == pytest.approx((2 * level - VDD) / RTOP, abs=1e-9)
        assert supply == pytest.approx((VDD - level) / RTOP, abs=1e-9)
    assert points[1.35][0] < 0 < points[1.95][0]


def test_currents_refuse_a_missing_level(divider, monkeypatch):
    monkeypatch.setattr(clamps, "LEVELS", clamps.LEVELS + (1.8,))
    with pytest.raises(MeasureError, match="levels"):
        clamps.currents("tt", 27)


def test_area_counts_gates_plates_and_bodies(tmp_path):
    cell = tmp_path / "clamps.spice"
    cell.write_text(".subckt clamps vdd gnd vint on on_n nb pb tpor\n+ k=4 wide=10\n"
                    "x1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w={wide} l=0.5 m={k} mult={k}\n"
                    "x2 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
                    "x3 a b gnd sky130_fd_pr__res_high_po w=1.41 l={2*wide}\n.ends\n")
    # 4 x 10 x 0.5, one 10 x 10 plate and 1.41 x 20
    assert clamps.area_um2(cell) == pytest.approx(20 + 100 + 28.2)


def test_area_refuses_an_unsized_device(tmp_path):
    cell = tmp_path / "clamps.spice"
    cell.write_text(".subckt clamps vdd gnd vint on on_n nb pb\nx1 a b c d sky130_fd_pr__nfet_g5v0d10v5 m=2\n.ends\n")
    with pytest.raises(MeasureError, match="no w and l"):
        clamps.area_um2(cell)


# the designed clamps on the kit's models

def test_kit_clamps_hold_both_domains_at_tt():
    points = clamps.currents("tt", 27)

    # more than 10 mA at a domain of 1.95 V either way, nothing at vdd/2, and off when disabled
    assert points[1.95][0] > 10e-3
    assert points[1.35][0] < -10e-3
    assert abs(points[1.65][0]) < 1e-6
    off = clamps.currents("tt", 27, enable=0)
    assert max(abs(clamp) for clamp, _ in off.values()) < 1e-6
    assert off[1.65][1] < 1e-6 < points[1.65][1] < 400e-6


@pytest.mark.parametrize("leak", [LEAK, -LEAK])
def test_kit_clamp_loop_settles_on_the_explicit_decap(leak):
    figures = clamps.run("tt", 27, cskew=0.0, leak=leak)
    assert figures["ripple_mv"] < 1
    assert figures["idd_peak_ma"] < 2

    # a positive leak is drawn from vint, so the source clamp holds it below vdd/2
    assert (figures["vint_v"] < VDD / 2 - 0.1) == (leak > 0)
    assert (figures["vint_v"] > VDD / 2 + 0.1) == (leak < 0)
