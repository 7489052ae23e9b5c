import math

import pytest

from coqlay.measure.ngspice import MeasureError
from coqlay.study.bench import printed, run_deck, with_parameters
from coqlay.study.corners import CornerError, header, kit_parameter, locked_corners, points


def test_locked_corners_pair_resistor_and_capacitor():
    assert locked_corners() == {"tt": ("tt", "nom", "nom"), "ss": ("ss", "high", "high"),
                                "ff": ("ff", "low", "low"), "sf": ("sf", "high", "low"),
                                "fs": ("fs", "low", "high")}
    assert len(points()) == 15


def test_header_includes_the_corner_files():
    text = header("sf", 125)
    assert "parameters_fet_sf.spice" in text and "parameters_res_high.spice" in text
    assert "parameters_cap_low.spice" in text and "res_high__cap_low__lin.spice" in text
    assert ".temp 125" in text and ".param MC_MM_SWITCH=0" in text


def test_kit_parameter_reads_the_corner_value():
    assert kit_parameter("sw_sky130_fd_pr__res_xhigh_po_rs", "low", "res") == 1700
    assert kit_parameter("sw_cap_mim_ca", "high", "cap") == pytest.approx(2.23e-15)


def test_kit_parameter_refuses_missing_lines(tmp_path):
    (tmp_path / "parameters_res_nom.spice").write_text(".param sw_other = {1.0+corner_factor*0.0}\n")
    with pytest.raises(CornerError):
        kit_parameter("sw_sky130_fd_pr__res_xhigh_po_rs", "nom", "res", tmp_path)
    with pytest.raises(MeasureError):
        kit_parameter("sw_sky130_fd_pr__res_xhigh_po_rs", "high", "res", tmp_path)


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = \"tt\"\n", "[[corner]]\nname = \"ss\"\nprocess = \"ss\"\n"
                                  "res = \"hot\"\n", "[[corner\n"])
def test_locked_corners_refuse_bad_tables(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError):
        locked_corners(path)
    with pytest.raises(CornerError):
        locked_corners(tmp_path / "missing.toml")


def test_header_refuses_unknown_corner():
    with pytest.raises(CornerError):
        header("nokit", 27)


def test_parameters_go_before_the_control_section():
    text = with_parameters("* title\n.param a=1\nr1 a 0 {a}\n.control\nop\n.endc\n.end\n", {"a": 2.5})
    lines = text.splitlines()
    assert lines.index(".param a=2.5") == lines.index(".control") - 1
    with pytest.raises(MeasureError):
        with_parameters("* title\nr1 a 0 1\n", {"a": 1})
    with pytest.raises(ValueError):
        with_parameters("* title\n.end\n", {"a": math.nan})


def test_printed_needs_each_figure_once_and_finite():
    assert printed("pm_deg = 61.5\nfc_hz = 1.2E+06\n", ["pm_deg", "fc_hz"]) == {"pm_deg": 61.5, "fc_hz": 1.2e6}
    for output in ("pm_deg = 61.5\npm_deg = 62\n", "fc_hz = 1e6\n", "pm_deg = nan\n", "pm_deg =\n"):
        with pytest.raises(MeasureError):
            printed(output, ["pm_deg"])


def test_run_deck_refuses_missing_deck():
    with pytest.raises(MeasureError):
        run_deck("nokit.sp", {}, ["x"])


def test_a_seed_draws_a_mismatch_sample():
    assert "MC_MM_SWITCH=0" in header("tt", 27) and ".option seed=1" in header("tt", 27)
    sampled = header("tt", 27, seed=7)
    assert "MC_MM_SWITCH=1" in sampled and ".option seed=7" in sampled


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "3"])
def test_a_seed_that_is_no_whole_number_of_one_or_more_is_refused(seed):
    with pytest.raises(CornerError):
        header("tt", 27, seed=seed)


def test_chosen_points_filter_by_corner_and_temperature():
    from coqlay.study.corners import chosen, points

    assert chosen() == points()
    assert chosen(["ss"], [125]) == [("ss", 125)]
    assert chosen(None, [-40]) == [(corner, -40) for corner, _ in points()[::3]]
    assert chosen(["nokit"]) == []
