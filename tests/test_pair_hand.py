import math
from pathlib import Path

import numpy as np
import pytest

from coqlay.kit import FLAVOURS
from coqlay.prims import gallery
from coqlay.study.mirror import read_values, sigma_interval
from coqlay.study.pair import offset_sigma_mv

HERE = Path(__file__).parent
VALUES = HERE / "fixtures" / "primitives_values.csv"

# the characterised gallery pairs: cell, W and L in um, fingers a device
PAIRS = {"n5": ("pair_n5_large_ring", 4, 1, 8), "p18": ("pair_p18_large_ring", 4, 0.5, 8),
         "p18lvt": ("pair_p18lvt_large_ring", 4, 1, 12)}


@pytest.fixture(scope="module")
def cells():
    return {cell.name: cell for cell in gallery.cells()}


def hand(flavour):
    return offset_sigma_mv(flavour, *PAIRS[flavour][1:])


def samples(flavour):
    return read_values(VALUES, f"pair_{flavour}.vos_mv")


@pytest.mark.parametrize("flavour", PAIRS)
def test_sizes_are_the_gallery_pairs(cells, flavour):
    name, w, l, fingers = PAIRS[flavour]
    devices = cells[name].devices
    assert {(device.model, device.w, device.l) for device in devices} == {
        (FLAVOURS[flavour].model, round(w * 1000), round(l * 1000))}
    assert sum(device.d == "da" and device.g == "ga" for device in devices) == fingers
    assert sum(device.d == "db" and device.g == "gb" for device in devices) == fingers
    assert len(devices) == 2 * fingers


@pytest.mark.parametrize("flavour", PAIRS)
def test_samples_are_those_signoff_judged(flavour):
    values = samples(flavour)
    assert len(values) == 40
    (judged,) = read_values(VALUES, f"pair_offset_{flavour}")
    assert sigma_interval(values)[0] == pytest.approx(judged, rel=1e-5)


@pytest.mark.parametrize("flavour", PAIRS)
def test_hand_sigma_matches_mismatch_run(flavour):
    sigma, low, high = sigma_interval(samples(flavour))
    assert low <= hand(flavour) <= high, (hand(flavour), sigma, low, high)


@pytest.mark.parametrize("flavour", PAIRS)
def test_factor_two_is_caught(flavour):
    _, low, high = sigma_interval(samples(flavour))
    assert not low <= 2 * hand(flavour) <= high
    assert not low <= hand(flavour) / 2 <= high


@pytest.mark.parametrize("flavour", PAIRS)
def test_mean_offset_is_zero(flavour):
    # a systematic offset of the bench, such as drains held apart, moves the mean and leaves the spread
    values = np.array(samples(flavour))
    sigma = np.std(values, ddof=1)
    assert abs(values.mean()) <= 3 * sigma / math.sqrt(len(values))


def test_offset_formula():
    # sqrt(2) 8.2 mV um over sqrt(4 um x 1 um x 8) is 8.2 / 4 = 2.05 mV
    assert offset_sigma_mv("n5", 4, 1, 8) == pytest.approx(2.05, rel=1e-9)
    # sqrt(2) 5.856 mV um over sqrt(4 um x 0.5 um x 8) is 5.856 sqrt(2) / 4 = 2.0704 mV
    assert offset_sigma_mv("p18", 4, 0.5, 8) == pytest.approx(2.0704, abs=1e-4)
    # sqrt(2) 10.89 mV um over sqrt(4 um x 1 um x 12) is 2.2229 mV
    assert offset_sigma_mv("p18lvt", 4, 1, 12) == pytest.approx(2.2229, abs=1e-4)


def test_offset_orders():
    assert offset_sigma_mv("n5", 4, 1, 8) > offset_sigma_mv("p18", 4, 1, 8)
    assert offset_sigma_mv("n5", 4, 1, 16) < offset_sigma_mv("n5", 4, 1, 8)
    assert offset_sigma_mv("n5", 4, 1, 32) == pytest.approx(offset_sigma_mv("n5", 4, 1, 8) / 2)
    assert offset_sigma_mv("n5", 4, 1, 8) == pytest.approx(offset_sigma_mv("n5", 1, 4, 8))


@pytest.mark.parametrize("args", [(0, 1, 8), (4, 0, 8), (-4, 1, 8), (4, 1, 0), (4, 1, -2), (4, 1, 2.5),
                                  (4, 1, True), (math.nan, 1, 8), (4, math.inf, 8), ("4", 1, 8)])
def test_offset_refuses_bad_sizes(args):
    with pytest.raises(ValueError):
        offset_sigma_mv("n5", *args)


def test_offset_refuses_unknown_flavour():
    with pytest.raises(ValueError):
        offset_sigma_mv("nokit", 4, 1, 8)
