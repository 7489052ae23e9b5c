import math
from pathlib import Path

import numpy as np
import pytest

from coqlay.measure.ngspice import MeasureError, traces
from coqlay.study import regulator, sim
from helpers import stand_in_cells

CASES = Path(__file__).parent / "cases" / "study"

# the load stand-in holds vint at vdd/2 + 1 mV behind 20 ohm
OFFSET, ROUT = 1e-3, 20.0


def stand_in(folder, monkeypatch, case, replace=()):
    """Cells folder whose regstudy is a stand-in from the cases and whose other cells are empty."""
    text = (CASES / case).read_text()
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    stand_in_cells(folder, monkeypatch, text, regulator.CELLS, "regstudy")


@pytest.fixture
def load(tmp_path, monkeypatch):
    stand_in(tmp_path / "cells", monkeypatch, "regulator_load.sp")


@pytest.fixture
def looped(tmp_path, monkeypatch):
    stand_in(tmp_path / "cells", monkeypatch, "regulator_loop.sp")


# step pattern

def pattern_run(cycles):
    text = sim.deck("sizing_step", "tt", 27, {"cycles": cycles}, cells=regulator.CELLS)
    output, waves = sim.simulate(text, read=lambda folder: traces(folder / "step.raw",
                                                                  ["time", "v(pattern)", "v(vint)"]))
    return output, waves


def test_step_pattern_is_built_in_the_deck(load):
    output, (time, pattern, vint) = pattern_run(2)
    assert "step_cycles = 2" in output
    t0, level, edge = 200e-9, 300e-9, 1e-9
    assert time[-1] == pytest.approx(t0 + 8 * level, rel=1e-9)

    def at(moment):
        return float(np.interp(moment, time, pattern))

    assert at(0.5 * t0) == 0
    assert at(t0) == pytest.approx(0, abs=1e-9)
    assert at(t0 + edge / 2) == pytest.approx(0.5e-3, rel=0.05)
    for k in range(8):
        start = t0 + k * level
        held = (1e-3, 0, -1e-3, 0)[k % 4]
        assert at(start + edge) == pytest.approx(held, abs=1e-9)
        assert at(start + level / 2) == pytest.approx(held, abs=1e-9)
        assert at(start + level - 1e-12) == pytest.approx(held, abs=1e-9)

    # the level is drawn out of vint
    middle = np.abs(time - (t0 + level / 2)).argmin()
    assert vint[middle] - 3.3 / 2 == pytest.approx(OFFSET - ROUT * 1e-3, abs=1e-6)


def test_step_figure_is_the_largest_level_swing(load):
    figures = regulator.step("tt", 27, cycles=2)
    assert figures["vint_pp_mv"] == pytest.approx(ROUT * 1e-3 * 1e3, rel=1e-3)
    assert 0 <= figures["vint_pp_level"] < 8
    doubled = regulator.step("tt", 27, cycles=1, istep=2e-3)
    assert doubled["vint_pp_mv"] == pytest.approx(2 * ROUT * 1e-3 * 1e3, rel=1e-3)


# static

@pytest.mark.parametrize("vdd", [3.3, 3.0])
def test_static_takes_the_signed_largest_deviation(load, vdd):
    figures = regulator.static("tt", 27, vdd=vdd)
    assert figures["vint_dev_mv"] == pytest.approx((OFFSET + ROUT * 10e-3) * 1e3, rel=1e-6)
    assert figures["vint_dev_imis_ma"] == pytest.approx(-10)


# iq

def test_iq_is_the_supply_current_with_both_followers(load):
    figures = regulator.iq("tt", 27)
    assert figures["m1_ua"] > 1 and figures["m2_ua"] > 1
    assert figures["iq_op_ua"] == pytest.approx(3.3 / 11e3 * 1e6 + figures["m1_ua"] + figures["m2_ua"], rel=1e-4)
    assert figures["iq_ua"] == pytest.approx(figures["iq_op_ua"], rel=1e-4)


def test_iq_has_no_mismatch_parameter(load):
    with pytest.raises(ValueError, match="no parameter imis"):
        regulator.iq("tt", 27, imis=1e-3)


# loop

def test_loop_margin_of_a_known_two_pole_loop(looped):
    gain, pole1, pole2 = 1000.0, 2 * math.pi * 10e3, 2 * math.pi * 10e6
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))

    figures = regulator.loop("tt", 27, imis=1e-3, cdom=1e-9)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["fc_mhz"] == pytest.approx(crossing / (2 * math.pi) * 1e-6, rel=0.02)


def test_loop_without_a_crossing_fails(tmp_path, monkeypatch):
    stand_in(tmp_path / "cells", monkeypatch, "regulator_loop.sp", [("gm=1m", "gm=0.5n")])
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        regulator.loop("tt", 27)


# failures

def test_ngspice_error_raises(tmp_path, monkeypatch):
    stand_in(tmp_path / "cells", monkeypatch, "regulator_load.sp", [("standin_core\n", "standin_missing\n")])
    with pytest.raises(MeasureError):
        regulator.static("tt", 27)


def test_unknown_parameter_is_refused(load):
    with pytest.raises(ValueError, match="no parameter cdomain"):
        regulator.static("tt", 27, cdomain=1e-9)


def test_table_finishes_every_run_before_it_fails(load):
    rows = regulator.table(regulator.static, [("tt", 27), ("ff", -40)], workers=1)
    assert [(row["corner"], row["temp"], row["seed"]) for row in rows] == [("tt", 27, None), ("ff", -40, None)]
    with pytest.raises(regulator.TableError) as caught:
        regulator.table(regulator.static, [("tt", 27), ("xx", 27)], samples=2, workers=1)
    rows = caught.value.rows
    assert [row["seed"] for row in rows] == [1, 2, 1, 2]
    assert "vint_dev_mv" in rows[1] and "error" in rows[2]


def test_command_line_prints_figures(load, capsys):
    assert regulator.main(["static", "--set", "vdd=3.0"]) == 0
    out = capsys.readouterr().out
    assert "vint_dev_mv = 201" in out and "vint_dev_imis_ma = -10" in out
    assert regulator.main(["static", "--samples", "2"]) == 0
    out = capsys.readouterr().out
    assert "vint_dev_mv_seed2 = 201" in out and "vint_dev_mv_breaks = 2" in out
    assert regulator.main(["static", "--set", "cdomain=1n"]) == 1


# the real cells, one tt 27 C run of each bench

def test_real_static():
    # the staircase stays on the live solution, where the dead one reads vint about 2.5 V low
    figures = regulator.static("tt", 27)
    assert abs(figures["vint_dev_mv"]) < 30
    assert figures["vint_dev_imis_ma"] == pytest.approx(max(-10, min(10, figures["vint_dev_imis_ma"])), abs=1e-9)


def test_real_step():
    figures = regulator.step("tt", 27, cycles=1)
    assert 1 < figures["vint_pp_mv"] < 1000


def test_real_loop():
    figures = regulator.loop("tt", 27)
    assert 0 < figures["pm_deg"] < 180


def test_real_iq():
    figures = regulator.iq("tt", 27)
    assert figures["m1_ua"] > 10 and figures["m2_ua"] > 10
    assert figures["iq_op_ua"] > figures["m1_ua"]
    assert figures["iq_ua"] == pytest.approx(figures["iq_op_ua"], rel=0.01)


def test_static_points_in_order():
    imis, vint, vdd = regulator.static_points("x\nstatic_point -0.01 1.64 3.3\nstatic_point 0.01 1.66 3.3\n")
    assert imis == [-0.01, 0.01] and vint == [1.64, 1.66] and vdd == [3.3, 3.3]


@pytest.mark.parametrize("output", ["no points here\n", "static_point -0.01 1.64\n", "static_point -0.01 nan? 3.3\n",
                                    "static_point -0.01 1.64 3.3 7\n"])
def test_static_points_refuse_missing_or_garbled_lines(output):
    with pytest.raises(MeasureError):
        regulator.static_points(output)
