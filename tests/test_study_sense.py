import math
import shutil

import pytest

from coqlay.kit import KitError
from coqlay.measure.mimcap import FormulaError, simulate_ff
from coqlay.measure.ngspice import MeasureError, run
from coqlay.study import sense
from coqlay.study.bench import printed
from coqlay.study.corners import CornerError, continuous, header

NAN = float("nan")

# the high side's two steps: M3 against M1, then a p5 16:1 mirror
STAGES = [("n18", 4, 0.5, 20.0, 800, 16), ("p5", 4, 4, 5.0, 16, 1)]
LOW_STAGES = [("p18", 8, 0.5, 16.0, 800, 16), ("n5", 4, 4, 8.0, 16, 1)]


@pytest.fixture(scope="module")
def side():
    return sense.cint_side()


@pytest.fixture(scope="module")
def errors():
    return sense.copy_errors("tt")


# the follower's gate found by a feedback loop in one operating point, the copy's current in another
LOOP = """* follower gate by feedback
{header}
x1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
vdrain drain sense 1.65
vsense sense 0 0
iset 0 gate 2.5e-6
fsense gate 0 vsense -1
rgate gate 0 1e12
.control
op
let gate = v(gate)
echo gate = $&gate
.endc
.end
"""

COPY = """* copy at a fixed gate
{header}
x3 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
vdrain drain 0 0.3
vgate gate 0 {gate}
.control
op
let current = -i(vdrain)
echo current = $&current
.endc
.end
"""


@pytest.fixture(scope="module")
def operating_point_error():
    gate = printed(run(LOOP.format(header=header("tt", 27))), ["gate"])["gate"]
    current = printed(run(COPY.format(header=header("tt", 27), gate=gate)), ["current"])["current"]
    return current / 2.5e-6 - 1


# thresholds

def test_paper_references():
    paper = sense.paper_references()
    assert paper["copy_current"] == pytest.approx(3.75e-6)
    assert paper["vrefh"] == pytest.approx(1.40625)
    assert paper["vrefh_printed_current"] == pytest.approx(1.3125)
    assert paper["vrefl"] == pytest.approx(1.8 - 1.40625)
    assert paper["vrefl_printed_current"] == pytest.approx(1.8 - 1.3125)
    # the printed 1.4 V and 0.4 V fit 3.75 uA, not 3.5 uA
    assert abs(paper["vrefh"] - 1.4) < 0.01 < abs(paper["vrefh_printed_current"] - 1.4)
    assert abs(paper["vrefl"] - 0.4) < 0.01 < abs(paper["vrefl_printed_current"] - 0.4)


def test_coqlay_thresholds():
    assert sense.thresholds() == pytest.approx((0.9375, 3.3 - 0.9375))
    assert sense.thresholds(-0.2, -0.1) == pytest.approx((0.75, 3.3 - 0.84375))


def test_trip_by_hand():
    # 800 x 0.4 pF x 1 V / 150 ns
    assert sense.trip_current(0.4e-12, 1.0, 150e-9) == pytest.approx(2.1333e-3, rel=1e-4)
    assert sense.trip_current(0.4e-12, 0.9375, 150e-9) == pytest.approx(2.0e-3)
    assert sense.trip_current(0.4e-12, 0.9375, 150e-9, error=-0.2) == pytest.approx(2.5e-3)
    assert sense.trip_current(0.4e-12, 0.9375, 150e-9, first_ratio=25) == pytest.approx(1.0e-3)


def test_reference_inverts_trip():
    vref = sense.reference(2.2e-3, 0.41e-12, 150e-9, error=-0.18)
    assert sense.trip_current(0.41e-12, vref, 150e-9, error=-0.18) == pytest.approx(2.2e-3)


@pytest.mark.parametrize("trip, inside", [(1.3999e-3, False), (1.4001e-3, True), (2.5999e-3, True),
                                          (2.6001e-3, False)])
def test_window_ends(trip, inside):
    vref = sense.reference(trip, 0.4e-12, 150e-9)
    assert sense.inside_window(sense.trip_current(0.4e-12, vref, 150e-9)) is inside


# cint

def test_cint_side(side):
    assert side == 13.99
    ca, dw = sense.cap_parameters("nom")
    assert sense.cap_value(ca, dw, side) == pytest.approx(0.4e-12, rel=5e-4)
    for neighbour in (side - 0.005, side + 0.005):
        assert abs(sense.cap_value(ca, dw, neighbour) - 0.4e-12) > abs(sense.cap_value(ca, dw, side) - 0.4e-12)


def test_cint_corner_changes(side):
    corners = sense.cint_corners(side)
    assert 100 * corners["high"][1] == pytest.approx(13.0, abs=0.3)
    assert 100 * corners["low"][1] == pytest.approx(-12.2, abs=0.3)


def test_cint_against_kit(side):
    corners = sense.cint_corners(side)
    assert simulate_ff([(side, side)], "tt")[0] * 1e-15 == pytest.approx(corners["nom"][0], rel=0.005)
    for corner, level in (("ss", "high"), ("ff", "low")):
        assert sense.simulated_cint(side, corner) == pytest.approx(corners[level][0], rel=0.005)


# the copy's error

def test_copy_error_sign(errors):
    assert list(errors) == [-40, 27, 125]
    assert all(-0.25 < error < -0.1 for error in errors.values())


def test_copy_error_against_operating_points(errors, operating_point_error):
    error = errors[27]
    assert error == pytest.approx(operating_point_error, abs=0.005)
    assert 2 * error != pytest.approx(operating_point_error, abs=0.005)
    assert -error != pytest.approx(operating_point_error, abs=0.005)


def test_copy_error_one_point(errors):
    assert sense.copy_error("tt", 125) == pytest.approx(errors[125])


# spread

def test_sigma_by_hand(side):
    first = 20.0 * 3.356e-3 / math.sqrt(2) * math.sqrt(1 / 800 + 1 / 16)
    second = 5.0 * 12e-3 / 4 * math.sqrt(1 / 16 + 1)
    mim = 4.7e-3 / (side + 0.15)
    hand = 100 * math.sqrt(first ** 2 + second ** 2)
    assert sense.trip_sigma_pct(STAGES) == pytest.approx(hand)
    assert sense.trip_sigma_pct(STAGES, side) == pytest.approx(100 * math.sqrt(first ** 2 + second ** 2 + mim ** 2))
    assert sense.trip_sigma_pct(STAGES[1:]) == pytest.approx(100 * second)


def test_sigma_factor_two_and_order():
    hand = sense.trip_sigma_pct(STAGES)
    doubled = [(fl, w, l, 2 * gm_id, reference, output) for fl, w, l, gm_id, reference, output in STAGES]
    assert sense.trip_sigma_pct(doubled) == pytest.approx(2 * hand)
    assert sense.trip_sigma_pct(STAGES[::-1]) == pytest.approx(hand)
    swapped = [(fl, w, l, gm_id, output, reference) for fl, w, l, gm_id, reference, output in STAGES]
    assert sense.trip_sigma_pct(swapped) == pytest.approx(hand)


# corners and budgets

def test_unfolded_fs_corner(side):
    # fs at 27 C, Cint +13 % and a copy error of -18.5 %, with nothing folded
    trips = sense.corner_trips(side, {("tt", 27): -0.185, ("fs", 27): -0.185}, fold=0.0)
    assert trips[("fs", 27)] == pytest.approx(2.77e-3, rel=0.005)
    assert sense.corner_trips(side, {("tt", 27): -0.185})[("tt", 27)] == pytest.approx(2.0e-3)


@pytest.mark.parametrize("copy, stages", [(sense.HIGH_COPY, STAGES), (sense.LOW_COPY, LOW_STAGES)])
def test_kit_corners_meet_budget(side, copy, stages):
    judged = sense.window(sense.corner_trips(side, copy=copy), sense.trip_sigma_pct(stages, side))
    assert judged["corner_pass"] and judged["mismatch_pass"] and judged["inside"]


def test_window_picks_worst_in_either_order():
    trips = [(("tt", 27), 2.0e-3), (("ss", -40), 2.3e-3), (("ff", 125), 1.7e-3), (("fs", 27), 2.2e-3)]
    for order in (trips, trips[::-1], sorted(trips, key=lambda item: item[1])):
        judged = sense.window(order, 2.0)
        assert judged["lowest"] == (("ff", 125), 1.7e-3)
        assert judged["highest"] == (("ss", -40), 2.3e-3)
        assert judged["corner_pct"] == pytest.approx(15.0)


@pytest.mark.parametrize("trip, passes", [(2.4998e-3, True), (2.5002e-3, False), (1.5002e-3, True),
                                          (1.4998e-3, False)])
def test_corner_budget_edges(trip, passes):
    assert sense.window({("tt", 27): 2.0e-3, ("ss", 27): trip}, 0.0)["corner_pass"] is passes


@pytest.mark.parametrize("sigma, passes", [(9.99, True), (10.01, False)])
def test_mismatch_budget_edges(sigma, passes):
    # 3 % at tt plus 2.5 sigma against 28 %
    for trip in (2.06e-3, 1.94e-3):
        assert sense.window({("tt", 27): trip}, sigma)["mismatch_pass"] is passes


# refused input

@pytest.mark.parametrize("args", [(NAN, 0.9375, 150e-9), (0, 0.9375, 150e-9), (0.4e-12, -1, 150e-9),
                                  (0.4e-12, 0.9375, 0), (0.4e-12, 0.9375, 150e-9, 0),
                                  (0.4e-12, 0.9375, 150e-9, 50, NAN), (0.4e-12, 0.9375, 150e-9, 50, 16, -1),
                                  (0.4e-12, 0.9375, 150e-9, 50, 16, NAN)])
def test_trip_and_reference_refuse(args):
    with pytest.raises(ValueError):
        sense.trip_current(*args)
    with pytest.raises(ValueError):
        sense.reference(*args)


@pytest.mark.parametrize("stages", [[], [("nokit", 4, 0.5, 20.0, 800, 16)], [("n18", 4, 0.5, NAN, 800, 16)],
                                    [("n18", 0, 0.5, 20.0, 800, 16)], [("n18", 4, 0.5, 20.0, 0, 16)],
                                    [("n18", 4, 0.5, 20.0, 800)], None])
def test_sigma_refuses(stages):
    with pytest.raises(ValueError):
        sense.trip_sigma_pct(stages)


@pytest.mark.parametrize("trips", [{}, {("tt", 27): NAN}, {("tt", 27): 0.0}, {("ss", 27): 2.0e-3}, None])
def test_window_refuses(trips):
    with pytest.raises(ValueError):
        sense.window(trips, 2.0)


def test_cint_refuses():
    for target in (NAN, 0, -0.4e-12, 1e-16):
        with pytest.raises(ValueError):
            sense.cint_side(target)
    with pytest.raises(ValueError):
        sense.cint_corners(0)


def test_copy_error_refuses():
    with pytest.raises(KitError):
        sense.copy_errors("tt", flavour="nokit")
    with pytest.raises(CornerError):
        sense.copy_errors("xx")
    for options in ({"temps": []}, {"temps": [NAN]}, {"temps": None}, {"vds_copy": 0}, {"current": -2.5e-6},
                    {"vds_follower": 2.5}):
        with pytest.raises(ValueError):
            sense.copy_errors("tt", **options)
    with pytest.raises(MeasureError, match="error_0"):
        sense.copy_errors("tt", [27], current=1.0)


def test_kit_files_missing_lines(tmp_path):
    for level in ("nom", "high", "low"):
        shutil.copy(continuous() / f"parameters_cap_{level}.spice", tmp_path)
    high = tmp_path / "parameters_cap_high.spice"
    high.write_text("".join(line for line in high.read_text().splitlines(True) if "sw_cap_mim_dw" not in line))
    with pytest.raises(FormulaError, match="sw_cap_mim_dw"):
        sense.cint_corners(13.99, tmp_path)
    with pytest.raises(MeasureError, match="models_global"):
        sense.trip_sigma_pct(STAGES, 13.99, tmp_path)
    (tmp_path / "models_global.spice").write_text(".param\n+ sw_mm_cvpp = 9.000e-03\n")
    with pytest.raises(MeasureError, match="sw_mm_cmim"):
        sense.mim_matching(tmp_path)
