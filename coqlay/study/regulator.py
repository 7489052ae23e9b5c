"""The sizing study's regulator benches on the cell regstudy, figures by coqlay.measure.regulator."""

import argparse
import re
import sys
import tomllib

from ..measure import regulator as measure
from ..measure.ngspice import MeasureError, traces
from . import sim
from .bench import printed
from .corners import LIMITS, CornerError

CELLS = ("followers", "regcore", "biasgen", "monbuf", "regref", "regstudy")
KINDS = ("static", "step", "loop", "iq")

# the figure that each kind is judged by, as named in the locked limits
FIGURE = {"static": "vint_dev_mv", "step": "vint_pp_mv", "loop": "pm_deg", "iq": "iq_ua"}

# sixteen step cycles of a large design run far past the default
TIMEOUT = {"static": 900, "step": 7200, "loop": 900, "iq": 900}


class TableError(MeasureError):
    def __init__(self, message, rows):
        super().__init__(message)
        self.rows = rows


def bench_parameters(bench):
    """Names of the `.param` defaults that the bench declares."""
    path = sim.BENCHES / f"{bench}.sp"
    if not path.exists():
        raise MeasureError(f"no bench {path}")
    names = set()
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", line[len(".param"):]))
    return names


def run(kind, corner, temp, seed, parameters, read, cells=CELLS):
    bench = f"sizing_{kind}"

    # an override of a name the deck does not declare would run the defaults unnoticed
    unknown = sorted(set(name.lower() for name in parameters) - bench_parameters(bench))
    if unknown:
        raise ValueError(f"{bench} has no parameter {', '.join(unknown)}")
    text = sim.deck(bench, corner, temp, parameters, seed, cells)
    return sim.simulate(text, read=read, timeout=TIMEOUT[kind])


def static_points(output):
    """imis, vint and vdd of each `static_point` line that the static bench echoes, in its order."""
    columns = ([], [], [])
    for line in output.splitlines():
        if line.startswith("static_point"):
            words = line.split()
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"the static bench printed {line!r}") from None
            if len(values) != 3:
                raise MeasureError(f"the static bench printed {line!r}")
            for column, value in zip(columns, values):
                column.append(value)
    if not columns[0]:
        raise MeasureError("the static bench printed no static_point line")
    return columns


def static(corner, temp, seed=None, cells=CELLS, **parameters):
    """Signed vint - vdd/2 of largest magnitude over the imis sweep, in mV, and the imis where it lies."""
    output, _ = run("static", corner, temp, seed, parameters, None, cells)

    # the staircase runs up from 0 and then down, and each level is settled on its own
    imis, vint, vdd = (list(column) for column in zip(*sorted(zip(*static_points(output)))))
    result = measure.static_deviation(imis, vint, vdd)
    return {"vint_dev_mv": result.value * 1e3, "vint_dev_imis_ma": result.imis * 1e3}


def step(corner, temp, seed=None, cells=CELLS, **parameters):
    """Largest max - min of vint within one level of the step pattern, in mV, and that level's index."""
    def read(folder):
        return traces(folder / "step.raw", ["time", "v(vint)"])

    output, (time, vint) = run("step", corner, temp, seed, parameters, read, cells)
    pattern = printed(output, ["step_t0_s", "step_level_s", "step_cycles"])
    cycles = pattern["step_cycles"]
    if cycles != round(cycles):
        raise MeasureError(f"the step bench ran {cycles} cycles, not a whole number")
    result = measure.step_peak(time, vint, pattern["step_t0_s"], int(round(cycles)), pattern["step_level_s"])
    return {"vint_pp_mv": result.value * 1e3, "vint_pp_level": result.index}


def loop(corner, temp, seed=None, cells=CELLS, **parameters):
    """Phase margin at the first unity-gain crossing of the Tian probe, in degrees, and that frequency in MHz."""
    def read(folder):
        return measure.loop_margin(folder / "loop_v.raw", folder / "loop_i.raw", "v(vsense)", "i(vi)")

    _, result = run("loop", corner, temp, seed, parameters, read, cells)
    return {"pm_deg": result.degrees, "fc_mhz": result.frequency * 1e-6}


def iq(corner, temp, seed=None, cells=CELLS, **parameters):
    """VDD current averaged over 4 periods of 300 ns from the operating point, in uA, with the op figures."""
    def read(folder):
        return traces(folder / "iq.raw", ["time", "i(vdd)"])

    output, (time, current) = run("iq", corner, temp, seed, parameters, read, cells)
    point = printed(output, ["iq_ua", "m1_ua", "m2_ua"])

    # the supply's current flows into its + node, so a delivering supply reads negative
    average = -measure.iq_average(time, current, measure.CLOCK, 4)
    return {"iq_ua": average * 1e6, "iq_op_ua": point["iq_ua"], "m1_ua": point["m1_ua"], "m2_ua": point["m2_ua"]}


def evaluate(function, corner, temp, seed, parameters):
    try:
        return function(corner, temp, seed, **parameters)
    except (MeasureError, ValueError, CornerError) as error:
        return error


def table(function, points, samples=None, workers=3, parameters=None):
    """function at every (corner, temp) and, with samples, at mismatch seeds 1 to samples.

    Returns one row a run, {"corner", "temp", "seed", figures...}, in the order of points and seeds. Every run is
    finished before a failure is raised, and the TableError carries the rows with the failures in them.
    """
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 2):
        raise ValueError(f"samples {samples!r} is not a whole number of 2 or more")
    seeds = [None] if samples is None else list(range(1, samples + 1))
    jobs = [(function, corner, temp, seed, dict(parameters or {})) for corner, temp in points for seed in seeds]
    results = sim.sweep(evaluate, jobs, workers)

    rows, failures = [], []
    for (_, corner, temp, seed, _), result in zip(jobs, results):
        row = {"corner": corner, "temp": temp, "seed": seed}
        if isinstance(result, Exception):
            row["error"] = str(result)
            failures.append(f"{corner} {temp} C seed {seed}: {result}")
        else:
            row.update(result)
        rows.append(row)
    if failures:
        raise TableError(f"{len(failures)} of {len(rows)} runs failed; " + "; ".join(failures), rows)
    return rows


def locked_limits(figure, path=LIMITS):
    """min and max of the first locked row that judges the figure (BENCH.NAME)."""
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    for spec in specs:
        if spec.get("figure") == figure:
            return spec.get("min"), spec.get("max")
    raise MeasureError(f"{path} has no row for {figure}")


def limits(kind, path=LIMITS):
    """min and max of the first locked row that judges the kind's figure."""
    return locked_limits(f"{kind}.{FIGURE[kind]}", path)


def summary(kind, rows):
    """The mismatch summary of the kind's figure over rows of one point, against its locked limits."""
    low, high = limits(kind)
    return measure.mismatch_summary([row[FIGURE[kind]] for row in rows], low, high)


def setting(text):
    name, _, value = text.partition("=")
    if not re.fullmatch(r"[a-z_]\w*", name.strip(), re.IGNORECASE) or not value:
        raise argparse.ArgumentTypeError(f"{text!r} is not name=value")
    return name.strip(), measure.spice_number(value)


def parser():
    top = argparse.ArgumentParser(prog="python -m coqlay.study.regulator",
                                  description="one sizing-study bench on regstudy, figures as name = value lines")
    top.add_argument("kind", choices=KINDS)
    top.add_argument("--corner", default="tt")
    top.add_argument("--temp", type=float, default=27)
    top.add_argument("--samples", type=int, help="mismatch seeds 1 to N, summarized against the locked limits")
    top.add_argument("--set", type=setting, action="append", default=[], metavar="NAME=VALUE",
                     help="a bench parameter, for example cdom=1n or cycles=4")
    top.add_argument("--workers", type=int, default=3)
    return top


def text(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    options = parser().parse_args(argv)

    # taken from the package's module, so that worker processes can find it also when this file runs as __main__
    from . import regulator
    function = getattr(regulator, options.kind)
    temp = int(options.temp) if options.temp == int(options.temp) else options.temp
    parameters = dict(options.set)
    try:
        rows = table(function, [(options.corner, temp)], options.samples, options.workers, parameters)
    except TableError as error:
        for row in error.rows:
            if "error" in row:
                where = "" if row["seed"] is None else f"seed {row['seed']}: "
                print(f"regulator {options.kind}: {where}{row['error']}", file=sys.stderr)
        return 1
    except (MeasureError, ValueError, CornerError, OSError) as error:
        print(f"regulator {options.kind}: {error}", file=sys.stderr)
        return 1

    if options.samples is None:
        for name, value in rows[0].items():
            if name not in ("corner", "temp", "seed"):
                print(f"{name} = {text(value)}")
        return 0
    name = FIGURE[options.kind]
    for row in rows:
        print(f"{name}_seed{row['seed']} = {text(row[name])}")
    result = summary(options.kind, rows)
    print(f"{name}_mean = {text(result.mean)}")
    print(f"{name}_sigma = {text(result.sigma)}")
    print(f"{name}_upper = {text(result.upper)}")
    print(f"{name}_lower = {text(result.lower)}")
    print(f"{name}_worst = {text(result.worst)}")
    print(f"{name}_worst_seed = {result.index + 1}")
    print(f"{name}_breaks = {result.breaks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
