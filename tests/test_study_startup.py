import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from coqlay.measure.ngspice import MeasureError, traces
from coqlay.measure.soa import Stress
from coqlay.study import sim, startup
from coqlay.study.bench import printed
from helpers import stand_in_cells, without_echo

CASES = Path(__file__).parent / "cases" / "study"

# the stand-in holds vint at vdd/2 behind 5 ohm, delays en into run by 300 ns, and both readys rise as run
# passes 3.25 V; its idle nfet_01v8 has its drain on vint and its body at -0.1 V
VDD, ROUT, RDIVIDER, TAU, THRESHOLD, BODY, RATING = 3.3, 5.0, 10.0, 300e-9, 3.25, -0.1, 1.98
LEAK = 50e-6

# the bench's default schedule
RAMP, SLOW, WAIT, LEVEL, LOW, EDGE, STOP = 100e-9, 10e-6, 25e-6, 300e-9, 20e-6, 1e-9, 100e-9
T1 = RAMP + WAIT
TF1 = T1 + 10 * LEVEL
TR1 = TF1 + LOW
T3 = TR1 + WAIT
TF2 = T3 + 10 * LEVEL
TR2 = TF2 + LOW
T5 = TR2 + WAIT
NAMES = ["startup_t1_s", "startup_tr1_s", "startup_t3_s", "startup_tr2_s", "startup_t5_s", "startup_level_s",
         "startup_sequence"]


def stand_in(folder, monkeypatch, replace=()):
    """Cells folder whose regenable is the stand-in from the cases and whose other cells are empty."""
    text = (CASES / "startup_regenable.sp").read_text()
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    stand_in_cells(folder, monkeypatch, text, startup.CELLS, "regenable")


@pytest.fixture
def regenable(tmp_path, monkeypatch):
    stand_in(tmp_path / "cells", monkeypatch)


def vint(imis):
    return VDD / 2 - ROUT * imis


def ready_delay(ramp):
    """Time from the start of an en rise to run passing the ready threshold."""
    if ramp > 10 * TAU:
        lag = VDD / ramp * TAU
        return ramp + TAU * math.log(lag / (VDD - THRESHOLD))
    return ramp / 2 + TAU * math.log(VDD / (VDD - THRESHOLD))


# phases

def test_phases_of_the_full_sequence():
    schedule = dict(startup_t1_s=1.0, startup_tr1_s=2.0, startup_t3_s=3.0, startup_tr2_s=4.0, startup_t5_s=5.0,
                    startup_level_s=0.01, startup_sequence=1.0)
    found = startup.phases(schedule)
    assert [phase["start"] for phase in found] == [0.0, 2.0, 4.0]
    assert found[0]["steps"] == pytest.approx([1.00, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06, 1.07, 1.08, 1.09])
    assert found[1]["steps"] == pytest.approx([3.00, 3.01, 3.02, 3.03, 3.04, 3.05, 3.06, 3.07, 3.08, 3.09])
    assert found[2]["steps"] == pytest.approx([5.00, 5.01, 5.02, 5.03])


def test_phases_of_the_ramp_alone():
    schedule = dict(startup_t1_s=1.0, startup_tr1_s=2.0, startup_t3_s=3.0, startup_tr2_s=4.0, startup_t5_s=5.0,
                    startup_level_s=0.01, startup_sequence=0.0)
    found = startup.phases(schedule)
    assert len(found) == 1
    assert found[0]["start"] == 0.0
    assert found[0]["steps"] == pytest.approx([1.00, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06, 1.07, 1.08, 1.09])


def test_bench_schedule_and_imis_pattern(regenable):
    text = sim.deck(startup.BENCH, "tt", 27, {"ramp": RAMP, "sequence": 1, "leak": LEAK}, cells=startup.CELLS)
    output, (time, pattern) = sim.simulate(
        text, read=lambda folder: traces(folder / "startup.raw", ["time", "v(pattern)"]))
    schedule = printed(output, NAMES)
    assert [schedule[name] for name in NAMES] == pytest.approx([T1, TR1, T3, TR2, T5, LEVEL, 1])
    assert time[-1] == pytest.approx(T5 + 4 * LEVEL + 200e-9, rel=1e-9)

    def at(moment):
        return float(np.interp(moment, time, pattern))

    assert at(T1 / 2) == pytest.approx(0, abs=1e-9)
    for k in range(10):
        assert at(T1 + (k + 0.5) * LEVEL) == pytest.approx((k + 1) * 1e-3, abs=1e-9)

    # the last level holds until 100 ns after en falls, then the leak is left
    assert at(TF1 + STOP / 2) == pytest.approx(10e-3, abs=1e-9)
    assert at((TF1 + STOP + EDGE + T3) / 2) == pytest.approx(LEAK, abs=1e-9)

    # after an en low the 1 mA steps are taken on top of the leak
    for k in range(10):
        assert at(T3 + (k + 0.5) * LEVEL) == pytest.approx(LEAK - (k + 1) * 1e-3, abs=1e-9)
    assert at(TF2 + STOP / 2) == pytest.approx(LEAK - 10e-3, abs=1e-9)
    assert at((TF2 + STOP + EDGE + T5) / 2) == pytest.approx(-LEAK, abs=1e-9)
    for k, held in enumerate((1e-3, 0, -1e-3, 0)):
        assert at(T5 + (k + 0.5) * LEVEL) == pytest.approx(held - LEAK, abs=1e-9)


# figures

@pytest.mark.parametrize("leak, interval", [(LEAK, 0), (-LEAK, 1)])
def test_fast_ramp_figures(regenable, leak, interval):
    figures = startup.run("tt", 27, ramp=RAMP, leak=leak)

    # the extremes sit on the +10 mA and -10 mA levels
    assert figures["vtop_max_v"] == pytest.approx(VDD - vint(10e-3), abs=1e-4)
    assert T1 + 9 * LEVEL < figures["vtop_max_time_s"] < TF1 + STOP + EDGE
    assert figures["vbot_max_v"] == pytest.approx(vint(leak - 10e-3), abs=1e-4)
    assert T3 + 9 * LEVEL < figures["vbot_max_time_s"] < TF2 + STOP + EDGE

    # every step after ready is 1 mA, the leak included
    assert figures["step_pp_mv"] == pytest.approx(ROUT * 1e-3 * 1e3, rel=0.01)

    # en low: the divider's current with +50 uA drawn from vint, which is the first interval for a positive leak
    drawn = (VDD - vint(LEAK)) / RDIVIDER
    assert figures["enlow_idd_ua"] == pytest.approx(drawn * 1e6, abs=1)
    assert figures["enlow_interval"] == interval
    assert figures["enlow_idd_peak_ma"] == pytest.approx(drawn * 1e3, abs=1e-3)
    assert figures["enlow_idd_peak_interval"] == interval
    assert figures["enlow_ripple_mv"] == pytest.approx(0, abs=1e-3)

    # ready
    assert figures["vint_ready_mv"] == pytest.approx(ROUT * LEAK * 1e3, abs=1e-3)
    rises = figures["ready_rises"]
    assert [(p, which) for p, which, _, _ in rises] == [
        (0, "ready_top"), (0, "ready_bot"), (1, "ready_top"), (1, "ready_bot"), (2, "ready_top"), (2, "ready_bot")]
    expected = [ready_delay(RAMP)] * 2 + [TR1 + ready_delay(EDGE)] * 2 + [TR2 + ready_delay(EDGE)] * 2
    assert [moment for _, _, moment, _ in rises] == pytest.approx(expected, abs=10e-9)
    assert [deviation for _, _, _, deviation in rises] == pytest.approx([0, 0] + [ROUT * LEAK * 1e3] * 4, abs=5e-3)
    assert figures["t_settle_us"] == 0

    # the idle device's gate-drain voltage peaks on the -10 mA level, its body-drain junction 0.1 V higher
    worst = vint(leak - 10e-3)
    assert figures["soa_margin_mv"] == pytest.approx((RATING - worst) * 1e3, abs=0.1)
    assert (figures["soa_device"], figures["soa_which"]) == ("xreg.xdummy", "vgd")
    assert figures["junction_margin_mv"] == pytest.approx((RATING - worst + BODY) * 1e3, abs=0.1)
    assert figures["junction_device"] == "xreg.xdummy"
    assert figures["soa_by_model"] == {"nfet_01v8": (pytest.approx(worst, abs=1e-4), "xreg.xdummy", "vgd")}


def test_slow_ramp_figures(regenable):
    figures = startup.run("tt", 27, ramp=SLOW, leak=LEAK)
    start = SLOW + WAIT

    assert figures["vtop_max_v"] == pytest.approx(VDD - vint(10e-3), abs=1e-4)
    assert start + 9 * LEVEL < figures["vtop_max_time_s"] <= start + 10 * LEVEL
    assert figures["vbot_max_v"] == pytest.approx(VDD / 2, abs=1e-4)
    assert figures["step_pp_mv"] == pytest.approx(ROUT * 1e-3 * 1e3, rel=0.01)
    assert figures["step_phase"] == 0

    for name in ("enlow_idd_ua", "enlow_interval", "enlow_idd_peak_ma", "enlow_idd_peak_interval",
                 "enlow_ripple_mv", "enlow_ripple_interval"):
        assert figures[name] is None, name

    rises = figures["ready_rises"]
    assert [(p, which) for p, which, _, _ in rises] == [(0, "ready_top"), (0, "ready_bot")]
    assert [moment for _, _, moment, _ in rises] == pytest.approx([ready_delay(SLOW)] * 2, abs=10e-9)
    assert figures["vint_ready_mv"] == pytest.approx(0, abs=1e-2)
    assert figures["t_settle_us"] == 0

    worst = VDD / 2
    assert figures["soa_margin_mv"] == pytest.approx((RATING - worst) * 1e3, abs=0.1)
    assert figures["junction_margin_mv"] == pytest.approx((RATING - worst + BODY) * 1e3, abs=0.1)
    assert figures["soa_by_model"] == {"nfet_01v8": (pytest.approx(worst, abs=1e-4), "xreg.xdummy", "vgd")}


# ready failures

@pytest.mark.parametrize("replace, parameters, match", [
    ([("-3.25)", "-5)")], dict(ramp=RAMP), "ready_top does not rise in phase 0"),
    ([("vglitch glitch gnd 0", "vglitch glitch gnd pwl(0 0 5u 0 5.01u 1 6u 1 6.01u 0)")], dict(ramp=RAMP),
     "ready_top rises 2 times in phase 0"),
    ([], dict(ramp=RAMP, wait=1e-6), "ready_top rises at .* at or after the first step of phase 0"),
    ([("-3.25)", "-2.5)")], dict(ramp=SLOW), "ready_top rises at .* in phase 0 with VDD at .* below 0.99"),
], ids=["never", "twice", "late", "early"])
def test_ready_out_of_order_fails(tmp_path, monkeypatch, replace, parameters, match):
    stand_in(tmp_path / "cells", monkeypatch, replace)
    with pytest.raises(MeasureError, match=match):
        startup.run("tt", 27, **parameters)


# worst by model

def record(name, model, **peaks):
    values = [peaks.get(which, 0.0) for which in ("vgs", "vgd", "vds", "vbs", "vbd")]
    which = max(peaks, key=peaks.get)
    return Stress(name, model, RATING, *values, RATING - peaks[which], which, 1e-6)


# xa has the larger vgs, xb the larger peak of all five
RECORDS = [record("xa", "nfet_01v8", vgs=1.25, vds=1.2), record("xb", "nfet_01v8", vgs=1.1, vbd=1.3),
           record("xp", "pfet_01v8", vgd=0.7, vds=0.4)]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_by_model_takes_the_largest(order):
    chosen = [RECORDS[k] for k in order]
    assert startup.worst_by_model(chosen) == {"nfet_01v8": (1.25, "xa", "vgs"), "pfet_01v8": (0.7, "xp", "vgd")}
    found = startup.worst_by_model(chosen, startup.JUNCTIONS)
    assert found["nfet_01v8"] == (1.3, "xb", "vbd")


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_least_margin_takes_the_smallest(order):
    chosen = [RECORDS[k] for k in order]
    assert startup.least_margin(chosen, startup.TERMINALS) == (pytest.approx(RATING - 1.25), "xa", "vgs")
    assert startup.least_margin(chosen, startup.JUNCTIONS) == (pytest.approx(RATING - 1.3), "xb", "vbd")


def test_least_margin_of_nothing_fails():
    with pytest.raises(MeasureError, match="no device"):
        startup.least_margin([], startup.TERMINALS)


def test_worst_by_model_of_nothing():
    assert startup.worst_by_model([]) == {}


# garbled runs

def test_missing_schedule_echo_fails(regenable, monkeypatch):
    without_echo(monkeypatch, "startup_t3_s")
    with pytest.raises(MeasureError, match="startup_t3_s 0 times"):
        startup.run("tt", 27)


def test_doubled_schedule_echo_fails(regenable, monkeypatch):
    deck = sim.deck

    def doubled(*arguments):
        return deck(*arguments).replace("echo startup_level_s = $&startup_level\n",
                                        "echo startup_level_s = $&startup_level\n" * 2)

    monkeypatch.setattr(sim, "deck", doubled)
    with pytest.raises(MeasureError, match="startup_level_s 2 times"):
        startup.run("tt", 27)


def test_stand_in_without_run_fails(tmp_path, monkeypatch):
    stand_in(tmp_path / "cells", monkeypatch, [("en run 1k", "en late 1k"), ("cdelay run", "cdelay late"),
                                               ("v(run)", "v(late)")])
    with pytest.raises(MeasureError, match=re.escape("holds no 'v(xreg.run)'")):
        startup.run("tt", 27)


def test_stand_in_without_kit_device_fails(tmp_path, monkeypatch):
    stand_in(tmp_path / "cells", monkeypatch, [("xdummy vint gnd gnd body sky130_fd_pr__nfet_01v8 w=1 l=1\n", "")])
    with pytest.raises(MeasureError, match="no kit MOS device"):
        startup.run("tt", 27)
