import math
from pathlib import Path

import pytest

from coqlay.measure.opgm import MeasureError, gm_over_id
from coqlay.prims import gallery
from coqlay.study.mirror import ratio_sigma_pct, read_values, short_output_error_pct, sigma_interval

HERE = Path(__file__).parent
VALUES = HERE / "fixtures" / "primitives_values.csv"

# the characterised gallery mirror: n5, 2 um by 4 um fingers, 1:4 units of two fingers, 10 uA a unit
W, L, REFERENCE, OUTPUT, FINGER_CURRENT = 2, 4, 2, 8, 5e-6


@pytest.fixture(scope="module")
def gm_pair():
    return gm_over_id("n5", W, L, FINGER_CURRENT)


@pytest.fixture(scope="module")
def gm_id(gm_pair):
    return gm_pair[0]


def test_sizes_are_the_gallery_mirror():
    cell = next(cell for cell in gallery.cells() if cell.name == "mirror_n5_1x4")
    assert {(device.w, device.l) for device in cell.devices} == {(W * 1000, L * 1000)}
    assert sum(device.d == "in" for device in cell.devices) == REFERENCE
    assert sum(device.d == "out" for device in cell.devices) == OUTPUT


def test_gm_id_is_moderate_inversion(gm_id):
    # weak inversion would be near 25 /V
    assert 2 < gm_id < 10


def test_gm_id_matches_finite_difference(gm_pair):
    model, difference = gm_pair
    assert difference == pytest.approx(model, rel=0.03)


def test_hand_spread_matches_mismatch_run(gm_id):
    hand = ratio_sigma_pct("n5", W, L, gm_id, REFERENCE, OUTPUT)
    sigma, low, high = sigma_interval(read_values(VALUES, "mirror_ratio_mc"))
    assert low <= hand <= high, (hand, sigma, low, high)


def test_factor_two_is_caught(gm_id):
    hand = ratio_sigma_pct("n5", W, L, gm_id, REFERENCE, OUTPUT)
    _, low, high = sigma_interval(read_values(VALUES, "mirror_ratio_mc"))
    assert not low <= 2 * hand <= high
    assert not low <= hand / 2 <= high


def test_corner_rows_have_no_systematic_error():
    # identical fingers at equal drain voltage: the extracted netlist carries no stress terms
    assert all(abs(v) < 0.01 for v in read_values(VALUES, "mirror_ratio"))


def test_spread_formula():
    # 8.2 mV um over sqrt(8 um^2) is 2.899 mV; times 4 /V and sqrt(1/2 + 1/8)
    assert ratio_sigma_pct("n5", 2, 4, 4.0, 2, 8) == pytest.approx(100 * 4 * 8.2e-3 / math.sqrt(8) * math.sqrt(0.625))


def test_spread_orders():
    assert ratio_sigma_pct("n5", 2, 4, 4, 2, 8) == ratio_sigma_pct("n5", 2, 4, 4, 8, 2)
    assert ratio_sigma_pct("p5", 2, 4, 4, 2, 8) > ratio_sigma_pct("n5", 2, 4, 4, 2, 8)


@pytest.mark.parametrize("args", [(2, 4, 0, 2, 8), (2, 0, 4, 2, 8), (2, 4, 4, 0, 8), (-2, 4, 4, 2, 8),
                                  (2, 4, math.nan, 2, 8), (2, 4, 4, 2.5, 8), (2, 4, 4, 2, "8")])
def test_spread_refuses_bad_sizes(args):
    with pytest.raises(ValueError):
        ratio_sigma_pct("n5", *args)


def test_spread_refuses_unknown_flavour():
    with pytest.raises(ValueError):
        ratio_sigma_pct("nokit", 2, 4, 4, 2, 8)


def test_short_output():
    assert short_output_error_pct(8) == -12.5
    assert short_output_error_pct(8, 2) == -25
    for bad in [(8, 0), (8, 8), (1, 1)]:
        with pytest.raises(ValueError):
            short_output_error_pct(*bad)


def test_interval_edges():
    values = [1.0, -1.0] * 20
    sigma, low, high = sigma_interval(values)
    assert low < sigma < high
    assert sigma_interval(values, 0.5)[1] > low
    with pytest.raises(ValueError):
        sigma_interval([1.0])


def test_read_values_garbled(tmp_path):
    missing = tmp_path / "none.csv"
    with pytest.raises(FileNotFoundError):
        read_values(missing, "mirror_ratio_mc")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\nmirror_ratio_mc,tt sample 1,abc\n")
    with pytest.raises(ValueError):
        read_values(garbled, "mirror_ratio_mc")
    headless = tmp_path / "headless.csv"
    headless.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        read_values(headless, "mirror_ratio_mc")
    with pytest.raises(ValueError):
        read_values(VALUES, "no_such_row")


def test_gm_run_fails_without_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(MeasureError):
        gm_over_id("n5", W, L, FINGER_CURRENT)
