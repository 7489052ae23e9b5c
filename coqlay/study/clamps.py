"""The domain clamps alone on vint: the clamp loop's ripple and VDD current from the explicit decap to 1 nF."""

import argparse
import sys

import numpy as np

from ..measure import startup as measure
from ..measure.ngspice import MeasureError, traces
from . import sim
from .bench import printed
from .corners import CornerError, chosen

CELLS = ("clamps",)
BENCH = "sizing_clamps"
SKEWS = (0.0, 330e-12, 1.03e-9, -330e-12, -1.03e-9)
LEAKS = (50e-6, -50e-6)

# vint at which each domain holds 1.95 V and 1.74 V, and the middle
LEVELS = (1.35, 1.56, 1.65, 1.74, 1.95)


def run(corner, temp, cskew=0.0, leak=50e-6, seed=None, cells=CELLS, **parameters):
    """Ripple and VDD current over the last 5 us, and the largest 10 ns average of the VDD current over the run."""
    parameters = dict(parameters, cskew=cskew, leak=leak)
    text = sim.deck(BENCH, corner, temp, parameters, seed, cells)
    output, (time, vint, current) = sim.simulate(
        text, read=lambda folder: traces(folder / "clamps.raw", ["time", "v(vint)", "i(vdd)"]), timeout=900)
    stop = printed(output, ["clamps_stop_s"])["clamps_stop_s"]

    # the run is one en-low interval from its start; the supply's current flows into its + node
    figures = measure.enlow(time, vint, -current, np.array([stop]), np.array([0.0]), np.array([time[1]]))
    return dict(ripple_mv=figures["enlow_ripple_mv"], idd_ua=figures["enlow_idd_ua"],
                idd_peak_ma=figures["enlow_idd_peak_ma"], vint_v=float(vint[-1]))


def currents(corner, temp, enable=1, seed=None, cells=CELLS):
    """Current that the clamps draw from vint (a sink positive, a source negative) and the VDD current, in A, at
    each forced vint level."""
    output, _ = sim.simulate(sim.deck("sizing_clampiv", corner, temp, {"enable": enable}, seed, cells), timeout=300)
    points = {}
    for line in output.splitlines():
        if not line.startswith("clamp_point"):
            continue
        try:
            level, clamp, supply = (float(word) for word in line.split()[1:])
        except ValueError:
            raise MeasureError(f"the clamp bench printed {line!r}") from None
        points[round(level, 3)] = (clamp, supply)
    if sorted(points) != sorted(LEVELS):
        raise MeasureError(f"the clamp bench printed levels {sorted(points)}, not {sorted(LEVELS)}")
    return points


def area_um2(path=None):
    """Gate, plate and resistor body area of the clamps at their default sizes, um^2."""
    text = (path or sim.CELLS / "clamps.spice").read_text()
    joined = [line for line in text.replace("\n+", " ").splitlines() if not line.startswith("*")]
    header = next((line for line in joined if line.lower().startswith(".subckt clamps")), None)
    if header is None:
        raise MeasureError("no .subckt clamps")
    names = {}
    for word in header.split():
        if "=" in word:
            key, value = word.split("=", 1)
            names[key] = float(value)
    total = 0.0
    for line in joined:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        sizes = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    sizes[key] = float(eval(value.strip("{}"), {"__builtins__": {}}, names))
                except Exception:
                    raise MeasureError(f"can't read {word!r} in {line!r}") from None
        if not {"w", "l"} <= set(sizes):
            raise MeasureError(f"no w and l in {line!r}")
        total += sizes["w"] * sizes["l"] * sizes.get("m", 1)
    return total


def evaluate(corner, temp, cskew, leak):
    try:
        return run(corner, temp, cskew, leak)
    except (MeasureError, ValueError, CornerError) as error:
        return error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--temp", action="append", type=float)
    parser.add_argument("--cskew", action="append", type=float)
    parser.add_argument("--currents", action="store_true", help="clamp current at 1.95 and 1.74 V, and the area")
    arguments = parser.parse_args(argv)
    selected = chosen(arguments.corner, arguments.temp)
    if arguments.currents:
        print(f"area {area_um2():.0f} um2")
        for corner, temp in selected:
            on, off = currents(corner, temp, 1), currents(corner, temp, 0)
            values = " ".join(f"{level:g}: {on[level][0] * 1e3:.4g} mA" for level in LEVELS)
            leak = max(abs(clamp) for clamp, _ in off.values())
            print(f"{corner} {temp:g}: {values}; vdd current on {on[1.65][1] * 1e6:.1f} uA, "
                  f"off {off[1.65][1] * 1e6:.3f} uA, largest off clamp {leak * 1e9:.2f} nA")
        return 0
    jobs = [(corner, temp, cskew, leak) for corner, temp in selected for cskew in (arguments.cskew or SKEWS)
            for leak in LEAKS]
    failed = False
    for (corner, temp, cskew, leak), result in zip(jobs, sim.sweep(evaluate, jobs)):
        if isinstance(result, Exception):
            failed = True
            print(f"{corner} {temp:g} cskew {cskew:g} leak {leak:g}: {result}")
            continue
        print(f"{corner} {temp:g} cskew {cskew:g} leak {leak:g}: ripple_mv {result['ripple_mv']:.4g} "
              f"idd_ua {result['idd_ua']:.4g} idd_peak_ma {result['idd_peak_ma']:.4g} vint_v {result['vint_v']:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
