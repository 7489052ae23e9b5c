import numpy as np
import pytest

from coqlay.measure.ngspice import MeasureError
from coqlay.measure.startup import startup

U = 1e-6


class Bench:
    """A startup run drawn as breakpoints in us and V, sampled on a non-uniform grid that holds every breakpoint.

    VDD ramps from 1 to 11 us, and en is low over each interval, after which a new phase starts at the en rise.
    Each ready rises 2 or 3 us into its phase and falls 0.2 or 0.3 us after en falls, the domains step 5 us into
    the phase (19 us into the ramp), and run falls 0.5 us into each interval.
    """

    def __init__(self, intervals=((25, 45), (55, 75)), end=85, swings=None):
        self.end = end
        self.intervals = [list(pair) for pair in intervals]
        self.starts = [1] + [rise for _, rise in intervals]
        self.rises = {"top": [16] + [rise + 2 for _, rise in intervals],
                      "bot": [17] + [rise + 3 for _, rise in intervals]}
        self.falls = {"top": [fall + 0.2 for fall, _ in intervals], "bot": [fall + 0.3 for fall, _ in intervals]}
        self.holds = [fall + 0.5 for fall, _ in intervals]
        self.steps = [[start + (19 if p == 0 else 5) + 0.3 * k for k in range(4)]
                      for p, start in enumerate(self.starts)]
        self.edges = {"top": [], "bot": []}
        self.sparse = []

        # vint - vdd/2: the settling after the ramp, a bump in each step window, ripple and a decoy before it
        self.deviation = [[(1, 0), (11, 0.06), (15, 0)]]
        swings = swings or [[10e-3, 20e-3, 15e-3, 5e-3]] + [[5e-3] * 4 for _ in intervals]
        for times, heights in zip(self.steps, swings):
            for moment, height in zip(times, heights):
                self.bump(moment + 0.1, height, 0.05)
        for _, rise in intervals:
            self.bump(rise - 2.5, 8e-3, 0.5)
            self.bump(rise - 5.05, 50e-3, 0.04)

        # VDD current: 600 uA until the last 5 us of en low, then a ramp about the average
        self.idd = []
        for fall, rise in intervals:
            self.idd.append([(fall, 0), (fall + 0.01, 500e-6), (rise - 5.001, 500e-6), (rise - 5, 100e-6),
                             (rise, 200e-6), (rise + 0.01, 0)])

        self.en = [[(fall - 0.005, 0), (fall + 0.005, -3.3), (rise - 0.005, -3.3), (rise + 0.005, 0)]
                   for fall, rise in intervals]
        self.run = [[(hold - 0.005, 0), (hold + 0.005, -3.3), (rise + 0.495, -3.3), (rise + 0.505, 0)]
                    for hold, (_, rise) in zip(self.holds, intervals)]

    def bump(self, moment, height, width=0.1):
        self.deviation.append([(moment - width, 0), (moment, height), (moment + width, 0)])

    def spike(self, moment, height, width=0.01):
        self.idd.append([(moment, 0), (moment + 1e-6, height), (moment + width - 1e-6, height),
                         (moment + width, 0)])

    def state(self, which):
        pieces = [[(moment - 0.005, 0), (moment, 0.5), (moment + 0.005, 1)] for moment in self.rises[which]]
        pieces += [[(moment - 0.005, 0), (moment + 0.005, -1)] for moment in self.falls[which]]
        return pieces + self.edges[which]

    def traces(self):
        tops, bottoms = self.state("top"), self.state("bot")
        ramp = [[(1, 0), (11, 3.3)]]
        every = [ramp, self.deviation, self.idd, self.en, self.run, tops, bottoms]

        pattern = np.array([13, 29, 7, 41, 17]) * 1e-3
        base = np.cumsum(np.resize(pattern, int(self.end / pattern.mean()) + 10))
        for low, high in self.sparse:
            base = base[(base <= low) | (base >= high)]
        points = [moment for pieces in every for piece in pieces for moment, _ in piece]
        grid = np.unique(np.round(np.concatenate(([0, self.end], base, points)) * 1e9)) / 1e9
        grid = grid[(grid >= 0) & (grid <= self.end)]

        def value(base, pieces):
            total = np.full_like(grid, base)
            for piece in pieces:
                total += np.interp(grid, [t for t, _ in piece], [v for _, v in piece])
            return total

        vdd = value(0, ramp)
        vint = vdd / 2 + value(0, self.deviation)
        self.states = {"top": value(0, tops), "bot": value(0, bottoms)}
        return dict(time=grid * U, vdd=vdd, vint=vint, en=value(3.3, self.en),
                    ready_top=vint + self.states["top"] * (vdd - vint), ready_bot=self.states["bot"] * vint,
                    idd=value(100e-6, self.idd), run=value(3.3, self.run),
                    phases=[{"start": start * U, "steps": [moment * U for moment in times]}
                            for start, times in zip(self.starts, self.steps)])

    def figures(self):
        return startup(**self.traces())


def refused(bench, match):
    with pytest.raises(MeasureError, match=match):
        bench.figures()


# clean run

def test_clean_run_figures():
    result = Bench().figures()
    assert result["vtop_max_v"] == pytest.approx(1.65)
    assert result["vbot_max_v"] == pytest.approx(1.71)
    assert result["vbot_max_time_s"] == pytest.approx(11 * U)
    assert result["vint_ready_mv"] == pytest.approx(0, abs=1e-9)
    assert result["t_settle_us"] == pytest.approx(2.1)
    assert result["enlow_idd_ua"] == pytest.approx(250)
    assert result["enlow_idd_peak_ma"] == pytest.approx(0.6)
    assert result["enlow_ripple_mv"] == pytest.approx(8)
    assert (result["step_pp_mv"], result["step_phase"], result["step_level"]) == (pytest.approx(20), 0, 1)
    assert [(p, which) for p, which, _, _ in result["ready_rises"]] == [
        (0, "ready_top"), (0, "ready_bot"), (1, "ready_top"), (1, "ready_bot"), (2, "ready_top"), (2, "ready_bot")]
    assert [moment for _, _, moment, _ in result["ready_rises"]] == pytest.approx(
        np.array([16, 17, 47, 48, 77, 78]) * U)


def test_figures_are_plain_numbers():
    result = Bench().figures()
    for name in ("vtop_max_v", "vbot_max_v", "vint_ready_mv", "t_settle_us", "enlow_idd_ua", "enlow_idd_peak_ma",
                 "enlow_ripple_mv", "step_pp_mv", "vtop_max_time_s", "vbot_max_time_s", "vint_ready_time_s"):
        assert type(result[name]) is float, name
    for name in ("enlow_interval", "enlow_idd_peak_interval", "enlow_ripple_interval", "step_phase", "step_level"):
        assert type(result[name]) is int, name


# device stress

@pytest.mark.parametrize("height, top, bottom", [
    (0.331, 1.65, 1.981),
    (0.329, 1.65, 1.979),
    (-0.331, 1.981, 1.71),
    (-0.329, 1.979, 1.71),
])
def test_stress_just_past_and_inside(height, top, bottom):
    bench = Bench()
    bench.bump(22, height)
    result = bench.figures()
    assert result["vtop_max_v"] == pytest.approx(top, abs=1e-9)
    assert result["vbot_max_v"] == pytest.approx(bottom, abs=1e-9)
    assert result["vtop_max_time_s" if height < 0 else "vbot_max_time_s"] == pytest.approx(22 * U)


# ready

@pytest.mark.parametrize("which, phase, height, expected", [
    ("top", 0, 31e-3, 31),
    ("top", 0, 29e-3, 29),
    ("bot", 1, -31e-3, 31),
    ("bot", 1, -29e-3, 29),
])
def test_vint_at_ready_just_past_and_inside(which, phase, height, expected):
    bench = Bench()
    moment = bench.rises[which][phase]
    bench.bump(moment, height)
    result = bench.figures()
    assert result["vint_ready_mv"] == pytest.approx(expected, abs=1e-6)
    assert result["vint_ready_time_s"] == pytest.approx(moment * U)


@pytest.mark.parametrize("first, second, expected, moment", [
    (25e-3, -20e-3, 25, 16),
    (20e-3, -25e-3, 25, 78),
])
def test_vint_at_ready_takes_the_largest(first, second, expected, moment):
    bench = Bench()
    bench.bump(16, first)
    bench.bump(78, second)
    result = bench.figures()
    assert result["vint_ready_mv"] == pytest.approx(expected, abs=1e-6)
    assert result["vint_ready_time_s"] == pytest.approx(moment * U)
    found = {(p, which): deviation for p, which, _, deviation in result["ready_rises"]}
    assert found[0, "ready_top"] == pytest.approx(abs(first) * 1e3, abs=1e-6)
    assert found[2, "ready_bot"] == pytest.approx(abs(second) * 1e3, abs=1e-6)


def test_vint_at_ready_is_interpolated_between_samples():
    # vint climbs 2 mV across a 10 ns edge that has no sample inside, and the ratio is 0.5 at 47.0001 us
    bench = Bench()
    bench.sparse.append((46.5, 47.5))
    bench.rises["top"].remove(47)
    bench.edges["top"].append([(46.9951, 0), (47.0051, 1)])
    bench.bump(47.1, 40e-3, 0.2)
    time = bench.traces()["time"] / U
    assert not np.any((time > 46.9951 + 1e-6) & (time < 47.0051 - 1e-6))
    result = bench.figures()
    moment = [rise[2] for rise in result["ready_rises"] if rise[:2] == (1, "ready_top")][0]
    assert moment == pytest.approx(47.0001 * U, abs=1e-15)
    assert result["vint_ready_mv"] == pytest.approx(20.02, abs=1e-9)


def test_falling_ready_is_not_a_rise():
    bench = Bench()
    bench.bump(25.2, 0.1)
    bench.bump(55.3, -0.1)
    result = bench.figures()
    assert result["vint_ready_mv"] == pytest.approx(0, abs=1e-9)
    assert len(result["ready_rises"]) == 6


def test_ready_is_not_read_below_one_volt():
    # vdd is 0.66 to 0.83 V over the glitch
    bench = Bench()
    bench.rises["top"].append(3)
    bench.falls["top"].append(3.5)
    assert bench.figures()["t_settle_us"] == pytest.approx(2.1)


def test_ready_glitch_above_one_volt_is_a_rise():
    bench = Bench()
    bench.rises["top"].append(8)
    bench.falls["top"].append(8.5)
    refused(bench, "rises 2 times in phase 0")


def test_ready_glitch_below_one_volt_across_its_domain_is_not_read():
    # at 5 us vdd is 1.32 V, so each domain holds 0.66 V
    bench = Bench()
    bench.rises["top"].append(5)
    bench.falls["top"].append(5.5)
    bench.rises["bot"].append(5)
    bench.falls["bot"].append(5.5)
    assert bench.figures()["vint_ready_mv"] == pytest.approx(Bench().figures()["vint_ready_mv"])


def test_ready_top_is_read_against_vint_and_vdd():
    bench = Bench()
    traces = bench.traces()
    with pytest.raises(MeasureError, match="ready_top does not rise in phase 0"):
        startup(**dict(traces, ready_top=bench.states["top"] * traces["vint"]))


def test_ready_bot_is_read_against_gnd_and_vint():
    bench = Bench()
    traces = bench.traces()
    swing = traces["vdd"] - traces["vint"]
    with pytest.raises(MeasureError, match="ready_bot does not rise in phase 0"):
        startup(**dict(traces, ready_bot=traces["vint"] + bench.states["bot"] * swing))


def test_missing_rise():
    bench = Bench()
    bench.rises["bot"].remove(48)
    bench.falls["bot"].remove(55.3)
    refused(bench, "ready_bot does not rise in phase 1")


def test_double_rise():
    bench = Bench()
    bench.falls["top"].append(18)
    bench.rises["top"].append(19)
    refused(bench, "ready_top rises 2 times in phase 0")


@pytest.mark.parametrize("moment, ok", [(10, False), (10.88, False), (10.92, True)])
def test_rise_before_vdd_is_final(moment, ok):
    bench = Bench()
    bench.rises["top"][0] = moment
    if ok:
        # vint is measured against 1.65 V, not against half of the unfinished VDD
        expected = (1.65 * 0.992 + 0.06 * 0.992 - 1.65) * 1e3
        assert bench.figures()["vint_ready_mv"] == pytest.approx(expected, abs=1e-6)
    else:
        refused(bench, "ready_top rises .* with VDD at .* below 0.99")


@pytest.mark.parametrize("moment, ok", [(49.9, True), (50, False), (50.1, False)])
def test_rise_at_or_after_the_first_step(moment, ok):
    bench = Bench()
    bench.rises["bot"][1] = moment
    if ok:
        bench.figures()
    else:
        refused(bench, "ready_bot rises .* at or after the first step of phase 1")


def test_rise_at_the_phase_start():
    bench = Bench()
    bench.starts[1] = 47
    refused(bench, "ready_top rises at 4.7e-05 s, at the start of phase 1")


def test_rise_before_the_first_phase():
    bench = Bench()
    bench.starts[0] = 16.5
    refused(bench, "ready_top rises .* before phase 0 starts")


@pytest.mark.parametrize("moment, window", [(20.5, 1), (21.19, 3), (21.25, None)])
def test_ready_fall_inside_a_step_window(moment, window):
    bench = Bench()
    bench.falls["top"][0] = moment
    if window is None:
        bench.figures()
    else:
        refused(bench, f"ready_top falls at .* inside step window {window} of phase 0")


def test_ready_may_fall_after_en_inside_a_step_window():
    bench = Bench(intervals=((20.6, 45), (55, 75)))
    assert bench.falls["top"][0] == pytest.approx(20.8)
    bench.figures()
    bench.falls["top"][0] = 20.5
    refused(bench, "ready_top falls at .* inside step window 1 of phase 0")


# settling

@pytest.mark.parametrize("peak, expected", [(0.06, 2.1), (-0.06, 2.1), (0.04, 1.1), (0.02, 0.0)])
def test_settling_after_the_ramp(peak, expected):
    # vint leaves the 30 mV band where the straight fall from the peak at 11 us to 0 at 15 us crosses it
    bench = Bench()
    bench.deviation[0] = [(1, 0), (11, peak), (15, 0)]
    assert bench.figures()["t_settle_us"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("height, expected", [(35e-3, 18 + 0.1 * 5 / 35 - 10.9), (29e-3, 2.1),
                                              (-35e-3, 18 + 0.1 * 5 / 35 - 10.9)])
def test_settling_counts_a_late_excursion(height, expected):
    bench = Bench()
    bench.bump(18, height)
    assert bench.figures()["t_settle_us"] == pytest.approx(expected, abs=1e-9)


def test_settling_ignores_the_steps():
    bench = Bench()
    bench.bump(20.2, 50e-3, 0.05)
    result = bench.figures()
    assert result["t_settle_us"] == pytest.approx(2.1)
    assert result["step_pp_mv"] == pytest.approx(50)


def test_settling_must_end_before_the_first_step():
    bench = Bench()
    bench.deviation.append([(18, 0), (19, 40e-3), (21, 40e-3), (22, 0)])
    refused(bench, "never settles")


def test_settling_starts_at_the_first_phase_when_vdd_is_already_final():
    # 45 mV at 12 us, back to 30 mV at 13 us
    bench = Bench()
    bench.starts[0] = 12
    assert bench.figures()["t_settle_us"] == pytest.approx(1.0, abs=1e-9)


def test_settling_without_steps_runs_to_the_phase_end():
    bench = Bench(intervals=(), end=40)
    bench.steps[0] = []
    bench.bump(30, 35e-3)
    assert bench.figures()["t_settle_us"] == pytest.approx(30 + 0.1 * 5 / 35 - 10.9, abs=1e-9)


# en low

@pytest.mark.parametrize("averages, expected, interval", [
    ((300e-6, 250e-6), 300, 0),
    ((250e-6, 300e-6), 300, 1),
    ((-400e-6, 300e-6), 300, 1),
    ((401e-6, 100e-6), 401, 0),
    ((100e-6, 399e-6), 399, 1),
])
def test_enlow_current(averages, expected, interval):
    bench = Bench()
    for piece, average in zip(bench.idd, averages):
        piece[3:5] = [(piece[3][0], average - 150e-6), (piece[4][0], average - 50e-6)]
    result = bench.figures()
    assert result["enlow_idd_ua"] == pytest.approx(expected, abs=1e-6)
    assert result["enlow_interval"] == interval


def test_enlow_current_keeps_its_sign():
    bench = Bench()
    traces = bench.traces()
    result = startup(**dict(traces, idd=-traces["idd"]))
    assert result["enlow_idd_ua"] == pytest.approx(-250)
    assert result["enlow_idd_peak_ma"] == pytest.approx(-0.2, abs=1e-3)


def test_enlow_current_keeps_to_the_last_5_us():
    # 600 uA falls to 200 uA from 39.9 to 40.1 us with no sample between, so the window opens at 400 uA
    bench = Bench()
    bench.sparse.append((39.5, 40.5))
    bench.idd[0][2:4] = [(39.9, 500e-6), (40.1, 100e-6)]
    result = bench.figures()
    assert result["enlow_idd_ua"] == pytest.approx((300 * 0.1 + 250 * 4.9) / 5, abs=1e-6)
    assert result["enlow_interval"] == 0


@pytest.mark.parametrize("ripples, expected, interval", [
    ((12e-3, 8e-3), 12, 0),
    ((8e-3, 12e-3), 12, 1),
    ((-12e-3, 0), 20, 0),
    ((20.1e-3, 0), 20.1, 0),
    ((0, 19.9e-3), 19.9, 1),
])
def test_enlow_ripple(ripples, expected, interval):
    bench = Bench()
    for (_, rise), ripple in zip(bench.intervals, ripples):
        bench.bump(rise - 1, ripple, 0.5)
    result = bench.figures()
    assert result["enlow_ripple_mv"] == pytest.approx(expected, abs=1e-6)
    assert result["enlow_ripple_interval"] == interval


def test_enlow_ripple_keeps_to_the_last_5_us():
    # a dip of 40 mV at 39.999 us is half gone when the window opens at 40 us
    bench = Bench()
    bench.bump(39.999, -40e-3, 0.002)
    bench.bump(40.5, 10e-3)
    assert bench.figures()["enlow_ripple_mv"] == pytest.approx(30, abs=1e-6)


def test_enlow_peak_of_a_10_ns_spike():
    bench = Bench()
    bench.spike(30, 4.4e-3)
    result = bench.figures()
    assert result["enlow_idd_peak_ma"] == pytest.approx(0.6 + 4.4 * (1 - 1e-4), abs=1e-6)
    assert result["enlow_idd_peak_interval"] == 0


@pytest.mark.parametrize("height, expected", [(1.41e-3, 2.01), (1.39e-3, 1.99)])
def test_enlow_peak_just_past_and_inside(height, expected):
    bench = Bench()
    bench.spike(60, height, 0.02)
    assert bench.figures()["enlow_idd_peak_ma"] == pytest.approx(expected, abs=1e-8)


@pytest.mark.parametrize("heights, expected, interval", [
    ((4.4e-3, 2.4e-3), 5, 0),
    ((2.4e-3, 4.4e-3), 5, 1),
])
def test_enlow_peak_takes_the_largest(heights, expected, interval):
    bench = Bench()
    bench.spike(30, heights[0], 0.02)
    bench.spike(60, heights[1], 0.02)
    result = bench.figures()
    assert result["enlow_idd_peak_ma"] == pytest.approx(expected)
    assert result["enlow_idd_peak_interval"] == interval


def test_enlow_peak_starts_at_the_hold_end():
    # the hold ends at 25.5 us, halfway through the second spike, and the third spike is negative
    bench = Bench()
    bench.spike(25.2, 4.4e-3)
    bench.spike(25.495, 4.4e-3)
    bench.spike(56, -4.4e-3)
    result = bench.figures()
    assert result["enlow_idd_peak_ma"] == pytest.approx(0.6 + 4.4 * 0.49995, abs=1e-6)
    assert result["enlow_idd_peak_interval"] == 0


def test_enlow_peak_between_samples():
    # 1 mA, then 10 mA for 4 ns, with no sample from 104 ns to 300 ns or from 0 to 100 ns after 30 us; only a
    # window that ends on the fall sees the 6 ns of 1 mA ahead of it
    bench = Bench()
    bench.sparse.append((29.999, 30.4))
    bench.idd.append([(29.9999, 0), (30, 400e-6), (30.1, 400e-6), (30.100001, 9.4e-3), (30.104, 9.4e-3),
                      (30.104001, -600e-6), (30.3, -600e-6), (30.3001, 0)])
    time = bench.traces()["time"] / U
    assert len(time[(time > 30) & (time < 30.3)]) == 4
    assert bench.figures()["enlow_idd_peak_ma"] == pytest.approx((5.999 + 0.0055 + 39.99 + 0.005) / 10, abs=1e-6)


def test_no_en_low_interval():
    result = Bench(intervals=(), end=24).figures()
    for name in ("enlow_idd_ua", "enlow_idd_peak_ma", "enlow_ripple_mv", "enlow_interval"):
        assert result[name] is None
    assert result["step_pp_mv"] == pytest.approx(20)


def test_en_rise_does_not_start_an_interval():
    # en is low through the ramp and rises at 12 us
    bench = Bench()
    bench.en.append([(0, -3.3), (11.995, -3.3), (12.005, 0)])
    result = bench.figures()
    assert result["enlow_idd_ua"] == pytest.approx(250)
    assert result["enlow_idd_peak_ma"] == pytest.approx(0.6)


@pytest.mark.parametrize("low, expected, interval", [(1.7, 250, 0), (1.6, 300, 1)])
def test_en_is_read_against_half_of_vdd(low, expected, interval):
    bench = Bench()
    bench.idd[1][3:5] = [(70, 150e-6), (75, 250e-6)]
    middle = max(low, 1.65) - 3.3
    bench.en[1] = [(54.995, 0), (55, middle), (55.005, low - 3.3), (74.995, low - 3.3), (75, middle), (75.005, 0)]
    result = bench.figures()
    assert result["enlow_idd_ua"] == pytest.approx(expected)
    assert result["enlow_interval"] == interval


def test_no_run_fall_in_an_interval():
    bench = Bench()
    bench.run.pop(1)
    refused(bench, "run does not fall between the en fall at 5.5e-05 s")


def test_run_fall_before_en_is_not_the_hold_end():
    bench = Bench()
    bench.run[1] = [(54.495, 0), (54.505, -3.3), (75.495, -3.3), (75.505, 0)]
    refused(bench, "run does not fall")


@pytest.mark.parametrize("rise, ok", [(30.005, False), (30.02, True)])
def test_short_interval(rise, ok):
    bench = Bench(intervals=((25, rise), (55, 75)))
    if ok:
        bench.figures()
    else:
        refused(bench, "shorter than 5.01 us")


def test_hold_ending_at_the_en_rise():
    bench = Bench()
    bench.run[0] = [(44.99, 0), (45, -3.3), (45.495, -3.3), (45.505, 0)]
    refused(bench, "less than 10 ns before en rises")


def test_en_never_rises_after_a_fall():
    bench = Bench()
    bench.en.append([(81.995, 0), (82.005, -3.3)])
    refused(bench, "en falls at 8.2e-05 s and never rises")


# steps

@pytest.mark.parametrize("heights, expected, phase, level", [
    ((90.1e-3, 0), 90.1, 1, 2),
    ((0, 89.9e-3), 89.9, 2, 3),
    ((40e-3, 35e-3), 40, 1, 2),
    ((35e-3, -40e-3), 40, 2, 3),
])
def test_step_windows_of_two_phases(heights, expected, phase, level):
    bench = Bench(swings=[[10e-3, 20e-3, 15e-3, 5e-3], [5e-3, 5e-3, heights[0], 5e-3],
                          [5e-3, 5e-3, 5e-3, heights[1]]])
    result = bench.figures()
    assert (result["step_pp_mv"], result["step_phase"], result["step_level"]) == (
        pytest.approx(expected, abs=1e-6), phase, level)


@pytest.mark.parametrize("step, offset, expected", [
    (2, -0.001, (30, 2, 1)),
    (2, 0.001, (30, 2, 2)),
    (0, -0.001, (20, 0, 1)),
    (3, 0.301, (20, 0, 1)),
])
def test_step_window_starts_at_its_own_edge(step, offset, expected):
    bench = Bench()
    bench.bump(bench.steps[2][step] + offset, 30e-3, 0.001)
    result = bench.figures()
    assert (result["step_pp_mv"], result["step_phase"], result["step_level"]) == (
        pytest.approx(expected[0]), *expected[1:])


def test_phase_without_steps():
    bench = Bench(swings=[[10e-3, 20e-3, 15e-3, 5e-3], [30e-3, 5e-3, 5e-3, 5e-3], [5e-3] * 4])
    bench.steps[0] = []
    result = bench.figures()
    assert (result["step_pp_mv"], result["step_phase"], result["step_level"]) == (pytest.approx(30), 1, 0)
    bench.steps = [[], [], []]
    result = bench.figures()
    assert result["step_pp_mv"] is None and result["step_phase"] is None and result["step_level"] is None


@pytest.mark.parametrize("change, match", [
    ("past_end", "not inside"),
    ("past_phase", "after the phase ends"),
    ("before_start", "not after its start"),
    ("unordered_steps", "not increasing"),
    ("unordered_phases", "not after phase 1"),
    ("no_phase", "no phase"),
    ("before_run", "not inside"),
])
def test_schedule_is_checked(change, match):
    bench = Bench()
    if change == "past_end":
        bench.steps[2] = [84.5 + 0.3 * k for k in range(4)]
    elif change == "past_phase":
        bench.steps[1][-1] = 74.9
    elif change == "before_start":
        bench.steps[1][0] = 44
    elif change == "unordered_steps":
        bench.steps[0][1], bench.steps[0][2] = bench.steps[0][2], bench.steps[0][1]
    elif change == "unordered_phases":
        bench.starts[1], bench.starts[2] = bench.starts[2], bench.starts[1]
        bench.steps[1], bench.steps[2] = bench.steps[2], bench.steps[1]
    elif change == "before_run":
        bench.starts[0] = -1
    traces = bench.traces()
    if change == "no_phase":
        traces["phases"] = []
    with pytest.raises(MeasureError, match=match):
        startup(**traces)


# garbled input

@pytest.mark.parametrize("change", ["short", "nan", "inf", "backwards", "still", "text", "flat", "phase_keys",
                                    "phase_text", "level0"])
def test_garbled_input_is_refused(change):
    traces = Bench().traces()
    if change == "short":
        traces["vint"] = traces["vint"][:-1]
    elif change == "nan":
        traces["idd"][1000] = np.nan
    elif change == "inf":
        traces["run"][10] = np.inf
    elif change == "backwards":
        traces["time"][[500, 501]] = traces["time"][[501, 500]]
    elif change == "still":
        traces["time"][500] = traces["time"][499]
    elif change == "text":
        traces["en"] = [str(value) for value in traces["en"]]
    elif change == "flat":
        traces["vdd"] = np.stack((traces["vdd"], traces["vdd"]))
    elif change == "phase_keys":
        traces["phases"][1] = {"start": 45 * U}
    elif change == "phase_text":
        traces["phases"][1]["start"] = "45u"
    else:
        traces["level"] = 0
    with pytest.raises(MeasureError):
        startup(**traces)
