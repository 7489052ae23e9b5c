"""The sizing study's startup bench on the cell regenable, figures by coqlay.measure.startup."""

import argparse
import sys

from ..measure import soa
from ..measure import startup as measure
from ..measure.ngspice import MeasureError, traces
from . import sim
from .bench import printed
from .corners import CornerError, chosen

CELLS = ("followers", "regcore", "biasgen", "monbuf", "regref", "clamps", "logic", "regctl", "regenable")
BENCH = "sizing_startup"
RAMPS = (100e-9, 10e-6)
SKEWS = (-1e-9, 0.0, 330e-12, 1e-9)
TIMEOUT = 3600
STEPS = 10
TRACES = ["time", "v(vdd)", "v(vint)", "v(en)", "v(ready_top)", "v(ready_bot)", "i(vdd)", "v(xreg.run)"]
ROWS = ("vtop_max_v", "vbot_max_v", "vint_ready_mv", "step_pp_mv", "enlow_idd_ua", "enlow_idd_peak_ma",
        "enlow_ripple_mv", "t_settle_us", "soa_margin_mv", "junction_margin_mv")


def phases(schedule):
    """The phases of the bench: each ramp or en rise, with the domains' step times after the ready that follows."""
    level = schedule["startup_level_s"]
    up = [schedule["startup_t1_s"] + k * level for k in range(STEPS)]
    if schedule["startup_sequence"] < 0.5:
        return [dict(start=0.0, steps=up)]
    down = [schedule["startup_t3_s"] + k * level for k in range(STEPS)]
    last = [schedule["startup_t5_s"] + k * level for k in range(4)]
    return [dict(start=0.0, steps=up), dict(start=schedule["startup_tr1_s"], steps=down),
            dict(start=schedule["startup_tr2_s"], steps=last)]


def run(corner, temp, ramp=100e-9, cskew=0.0, seed=None, cells=CELLS, **parameters):
    """Figures of one startup run, with the device-voltage check of every kit device over the run."""
    sequence = 1 if ramp < 1e-6 else 0
    parameters = dict(parameters, ramp=ramp, cskew=cskew, sequence=sequence)
    text = sim.deck(BENCH, corner, temp, parameters, seed, cells)

    def read(folder):
        raw = folder / "startup.raw"
        stress, _ = soa.check(text, raw)
        return traces(raw, TRACES), stress

    output, (waves, stress) = sim.simulate(text, read=read, timeout=TIMEOUT)
    names = ["startup_t1_s", "startup_tr1_s", "startup_t3_s", "startup_tr2_s", "startup_t5_s", "startup_level_s",
             "startup_sequence"]
    schedule = printed(output, names)
    time, vdd, vint, en, top, bottom, current, running = waves

    # the run starts from 0 V on every node with no operating point, and its first sample is one step in
    found = phases(schedule)
    found[0]["start"] = max(found[0]["start"], float(time[0]))

    # the supply's current flows into its + node, so a delivering supply reads negative
    figures = measure.startup(time, vdd, vint, en, top, bottom, -current, running, found,
                              level=schedule["startup_level_s"])
    oxide, junction = least_margin(stress, TERMINALS), least_margin(stress, JUNCTIONS)
    figures.update(soa_margin_mv=oxide[0] * 1e3, soa_device=oxide[1], soa_which=oxide[2],
                   junction_margin_mv=junction[0] * 1e3, junction_device=junction[1],
                   soa_by_model=worst_by_model(stress))
    return figures


# the voltages judged against the rating, and the bulk junctions, which are reported beside them
TERMINALS = ("vgs", "vgd", "vds")
JUNCTIONS = ("vbs", "vbd")


def least_margin(stress, which):
    """(rating minus the largest of the named voltages, device, voltage) of the device with the least margin."""
    if not stress:
        raise MeasureError("the device-voltage check found no device")
    worst = None
    for record in stress:
        for name in which:
            margin = record.rating - getattr(record, name)
            if worst is None or margin < worst[0]:
                worst = (margin, record.name, name)
    return worst


def worst_by_model(stress, which=TERMINALS):
    """Per kit model, the largest of the named voltages over its devices, with the device and the voltage."""
    worst = {}
    for record in stress:
        for name in which:
            value = getattr(record, name)
            if record.model not in worst or value > worst[record.model][0]:
                worst[record.model] = (value, record.name, name)
    return worst


def evaluate(corner, temp, ramp, cskew):
    try:
        return run(corner, temp, ramp, cskew)
    except (MeasureError, ValueError, CornerError) as error:
        return error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--temp", action="append", type=float)
    parser.add_argument("--ramp", action="append", type=float)
    parser.add_argument("--cskew", action="append", type=float)
    arguments = parser.parse_args(argv)
    selected = chosen(arguments.corner, arguments.temp)
    jobs = [(corner, temp, ramp, cskew) for corner, temp in selected for ramp in (arguments.ramp or RAMPS)
            for cskew in (arguments.cskew or SKEWS)]
    failed = False
    for job, result in zip(jobs, sim.sweep(evaluate, jobs)):
        corner, temp, ramp, cskew = job
        if isinstance(result, Exception):
            failed = True
            print(f"{corner} {temp:g} ramp {ramp:g} cskew {cskew:g}: {result}")
            continue
        values = " ".join(f"{name} {result[name]:.4g}" if result[name] is not None else f"{name} -" for name in ROWS)
        models = " ".join(f"{model} {value:.3f} {device} {which}"
                          for model, (value, device, which) in sorted(result["soa_by_model"].items()))
        print(f"{corner} {temp:g} ramp {ramp:g} cskew {cskew:g}: {values} | {models}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
