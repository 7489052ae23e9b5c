"""The followers' own floor with their gates held still, and their capacitances on vint, on the kit at each point."""

import argparse
import math
import re
import sys
from pathlib import Path

from ..measure import mimcap
from ..measure.ngspice import MeasureError, kit_library
from ..measure.regulator import decap_sum
from . import regulator, sim
from .bench import printed
from .corners import LIMITS, CornerError, continuous, locked_corners, points

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM = 8.8541878128e-12

FOLLOWERS = sim.CELLS / "followers.spice"
SUBCKT = {"hi": "follower_hi", "lo": "follower_lo"}
FLOOR = ("vgs_hi_v", "vsg_lo_v", "iq_pair_ua", "vint_err_mv", "floor_source_mv", "floor_sink_mv")
STEP = ("pp_source_mv", "pp_sink_mv", "pp_return_mv", "step_pp_mv")
CGG = ("vgs_hi_v", "vsg_lo_v", "cgg_hi_pf", "cgg_lo_pf", "cgg_hi_bare_pf", "cgg_lo_bare_pf", "hold_hi_pf",
       "hold_lo_pf", "cbs_hi_pf", "cbs_lo_pf", "css_hi_pf", "css_lo_pf", "dec_pf")

# held-gate floors of the architecture table in mV, + / - at tt 27 C, tt 125 C and ff -40 C, taken with M2 at 8/0.5
TABLE_POINTS = (("tt", 27), ("tt", 125), ("ff", -40))
ARCHITECTURE = {(800, 200e-6): ((74, 94), (93, 108), (62, 76)),
        (800, 250e-6): ((65, 82), (82, 95), (55, 66)),
        (800, 300e-6): ((59, 73), (73, 85), (50, 59)),
        (3200, 250e-6): ((61, 79), (78, 85), (50, 67)),
        (3200, 300e-6): ((55, 70), (70, 76), (45, 59)),
        (6400, 300e-6): ((53, 67), (68, 72), (44, 60))}
PLAN_M2 = (8, 0.5)

# the regulator's mim units of 30 um: explicit decap on vint, and the hold capacitors on g1 and g2
MIM = (30, 30)
DECAP_UNITS = 3


def hold_units(path=None):
    """The hold capacitors' units on g1 and g2, the defaults of regcore's ch1 and ch2."""
    text = (path or sim.CELLS / "regcore.spice").read_text()
    found = [re.findall(rf"^\+.*\b{name}=(\d+)\b", text, re.MULTILINE) for name in ("ch1", "ch2")]
    if any(len(units) != 1 for units in found):
        raise MeasureError(f"regcore gives ch1 and ch2 {found}, not once each")
    return tuple(int(units[0]) for units in found)


class FloorError(MeasureError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


# cells

def follower_lines(text, side):
    body = re.search(rf"^\.subckt\s+{SUBCKT[side]}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise FloorError(f"the followers cell has no subckt {SUBCKT[side]}")
    lines = [line for line in body.group(0).splitlines()[1:] if line.lower().startswith("x")]
    if not lines:
        raise FloorError(f"{SUBCKT[side]} draws no device")
    return lines


def sizes(line):
    return dict(field.split("=", 1) for field in line.split() if "=" in field)


def finger(side, text=None):
    """Device, width and length in m of one finger of a follower, as the cell draws it."""
    text = FOLLOWERS.read_text() if text is None else text
    line = follower_lines(text, side)[0]
    fields, size = line.split(), sizes(line)
    try:
        return fields[5], float(size["w"]) * 1e-6, float(size["l"]) * 1e-6
    except (IndexError, KeyError, ValueError):
        raise FloorError(f"no device, w and l in {line.strip()!r}") from None


def resized(text, side, width, length):
    """The followers cell with one side's fingers redrawn at width and length in um, diffusions kept as long."""
    lines = follower_lines(text, side)
    for line in lines:
        size = sizes(line)
        try:
            old = float(size["w"])
            extent = float(size["ad"]) / old
        except (KeyError, ValueError, ZeroDivisionError):
            raise FloorError(f"no w and ad in {line.strip()!r}") from None
        new = {"w": width, "l": length, "ad": extent * width, "as": extent * width, "pd": width + 2 * extent,
               "ps": width + 2 * extent}
        redrawn = line
        for name, value in new.items():
            redrawn = re.sub(rf"(?<=\s){name}=\S+", f"{name}={value:.6g}", redrawn)
        text = text.replace(line, redrawn)
    return text


def deck(bench, corner, temp, settings, m2=None):
    """The bench's deck on the followers cell, with M2 redrawn at m2 = (w, l) in um when given."""
    text = sim.deck(bench, corner, temp, settings, cells=(FOLLOWERS.stem,))
    if m2 is None:
        return text
    include = f".include {FOLLOWERS}\n"
    if text.count(include) != 1:
        raise FloorError(f"the {bench} deck does not include {FOLLOWERS} once")
    return text.replace(include, resized(FOLLOWERS.read_text(), "lo", *m2) + "\n")


# benches

def read_floor(output, iq, transient=False):
    """The floor bench's figures, refused when the frozen gates do not give iq at imis = 0."""
    values = printed(output, FLOOR + (STEP if transient else ()))
    if abs(values["iq_pair_ua"] * 1e-6 / iq - 1) > 1e-3:
        raise FloorError(f"the pair carries {values['iq_pair_ua']} uA at imis = 0, not {iq * 1e6:g} uA")
    if abs(values["vint_err_mv"]) > 0.1:
        raise FloorError(f"vint sits {values['vint_err_mv']} mV from vdd/2 at imis = 0")
    for name in ("floor_source_mv", "floor_sink_mv") + (STEP if transient else ()):
        if not 0 < values[name] < 1000:
            raise FloorError(f"{name} = {values[name]} is not a floor")
    return values


def read_cgg(output):
    """The Cgg bench's figures in pF, refused unless every capacitance is positive and each part sits in its whole."""
    values = printed(output, CGG)
    for name in CGG[2:]:
        if not 0.01 < values[name] < 1e3:
            raise FloorError(f"{name} = {values[name]} is not a capacitance in pF")
    for side in ("hi", "lo"):
        if not values[f"cgg_{side}_bare_pf"] < values[f"cgg_{side}_pf"]:
            raise FloorError(f"the sense copy of follower_{side} adds no gate capacitance")
        if not values[f"cbs_{side}_pf"] < values[f"css_{side}_pf"]:
            raise FloorError(f"the body of follower_{side} takes more than the whole source capacitance")
    return values


def floor(corner, temp, fingers=800, iq=250e-6, di=1e-3, transient=False, m2=None, **parameters):
    settings = dict(parameters, fingers=fingers, iq=iq, di=di, transient=int(transient))
    output, _ = sim.simulate(deck("sizing_floor", corner, temp, settings, m2))
    return read_floor(output, iq, transient)


def cgg(corner, temp, fingers=800, iq_hi=250e-6, iq_lo=250e-6, holds=None, units=DECAP_UNITS, **parameters):
    holds = holds or hold_units()
    settings = dict(parameters, fingers=fingers, iq_hi=iq_hi, iq_lo=iq_lo, ch1=holds[0], ch2=holds[1],
                    dec_units=units)
    output, _ = sim.simulate(deck("sizing_cgg", corner, temp, settings))
    return read_cgg(output)


def operating_point(corner, temp):
    """M1's and M2's drain currents in A in the regulator at imis = 0."""
    found = regulator.iq(corner, temp)
    currents = found["m1_ua"] * 1e-6, found["m2_ua"] * 1e-6
    if not all(10e-6 < current < 2e-3 for current in currents):
        raise FloorError(f"the regulator runs M1 and M2 at {found['m1_ua']} and {found['m2_ua']} uA")
    return currents


# hand figures

def weak_floor(di, iq, n, temp):
    """n UT asinh(di / 2 Iq) in V: two followers in weak inversion with their gates held."""
    return n * thermal_voltage(temp) * math.asinh(di / (2 * iq))


def slope(corner, temp, fingers=800, iq=250e-6, ratio=1.1):
    """n of each follower from its Vgs at iq / ratio and iq * ratio, the local subthreshold slope at Iq."""
    low = floor(corner, temp, fingers, iq / ratio)
    high = floor(corner, temp, fingers, iq * ratio)
    span = thermal_voltage(temp) * 2 * math.log(ratio)
    return {"hi": (high["vgs_hi_v"] - low["vgs_hi_v"]) / span, "lo": (high["vsg_lo_v"] - low["vsg_lo_v"]) / span}


def series(first, second):
    return first * second / (first + second)


def oxide(device, path=None):
    """Cox in F/m2 of a kit device, from the toxe and epsrox of its model bins, refused if the bins differ."""
    path = Path(path or Path(kit_library()).parent / "continuous" / "models_fet.spice")
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(device)}\s", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise FloorError(f"{path} has no subckt {device}")
    end = text.lower().find(".ends", start.end())
    body = text[start.end():end if end > 0 else None]
    toxe = {float(value) for value in re.findall(r"\btoxe\s*=\s*([0-9.eE+-]+)", body)}
    epsrox = {float(value) for value in re.findall(r"\bepsrox\s*=\s*([0-9.eE+-]+)", body)}
    if len(toxe) != 1 or len(epsrox) != 1:
        raise FloorError(f"{device} has toxe {sorted(toxe)} and epsrox {sorted(epsrox)}, not one of each")
    return epsrox.pop() * VACUUM / toxe.pop()


def gate_area_capacitance(side, fingers, path=None):
    """Cox W L times the fingers of a follower, in F, without its sense copy."""
    device, width, length = finger(side)
    return oxide(device, path) * width * length * fingers


def mim_unit(corner, folder=None):
    """One 30 um cap_mim_m3_1 unit in pF at the corner's cap level, from the kit's ca (w + dw)(l + dw)."""
    try:
        level = locked_corners()[corner][2]
    except KeyError:
        raise CornerError(f"{corner!r} is not a locked corner") from None
    path = Path(folder or continuous()) / f"parameters_cap_{level}.spice"
    try:
        ca, dw = mimcap.parameters(path.read_text())
    except (OSError, mimcap.FormulaError) as error:
        raise FloorError(f"{path}: {error}") from None
    return mimcap.formula_ff(ca, dw, [MIM]) / 1e3


# decap row

def decap_parts(explicit, holds, gates, bodies=None):
    """The row's figure (explicit decap plus each hold in series with its Cgg) and, with bodies, the same plus
    each follower's body-to-source capacitance, in the unit given, with every part named."""
    if len(holds) != 2 or len(gates) != 2 or (bodies is not None and len(bodies) != 2):
        raise FloorError("the decap needs a hold, a gate and a body capacitance for each of g1 and g2")
    row = decap_sum(explicit, {"g1": (holds[0], gates[0]), "g2": (holds[1], gates[1])})
    parts = dict(row.parts, total=row.total)
    if bodies is not None:
        for name, body in zip(("m1_body", "m2_body"), bodies):
            if isinstance(body, bool) or not isinstance(body, (int, float)) or not 0 < body < math.inf:
                raise FloorError(f"{name} {body!r} is not a capacitance")
            parts[name] = float(body)
        parts["with_bodies"] = math.fsum([row.total, *bodies])
    return parts


def decap(corner, temp, operating=None, fingers=800, units=DECAP_UNITS, holds=None):
    """Both decap figures in pF for the regulator as designed, at its operating point unless one is given."""
    holds = holds or hold_units()
    iq_hi, iq_lo = operating or operating_point(corner, temp)
    found = cgg(corner, temp, fingers, iq_hi, iq_lo, holds, units)
    unit = mim_unit(corner)
    hold = [count * unit for count in holds]
    parts = decap_parts(units * unit, hold, (found["cgg_hi_pf"], found["cgg_lo_pf"]),
                        (found["cbs_hi_pf"], found["cbs_lo_pf"]))

    # the bench drives the same mim units and the same gates through their holds, so the sum must agree with it
    for name, figure in (("explicit", found["dec_pf"]), ("g1", found["hold_hi_pf"]), ("g2", found["hold_lo_pf"])):
        if abs(parts[name] / figure - 1) > 0.01:
            raise FloorError(f"{corner} {temp} C: the {name} part is {parts[name]:.4g} pF by the formula and "
                             f"{figure:.4g} pF in the bench")
    return dict(parts, m1_ua=iq_hi * 1e6, m2_ua=iq_lo * 1e6, hold_g1=hold[0], hold_g2=hold[1],
                cgg_hi=found["cgg_hi_pf"], cgg_lo=found["cgg_lo_pf"])


def decap_limit(path=LIMITS):
    high = regulator.locked_limits("decap.cdec_pf", path)[1]
    if high is None:
        raise FloorError(f"{path} has no maximum for decap.cdec_pf")
    return float(high)


# tables

def attempt(function, *arguments, **settings):
    try:
        return function(*arguments, **settings)
    except (MeasureError, CornerError, ValueError) as error:
        return error


def floor_job(corner, temp, fingers, iq, transient=False, m2=None):
    return attempt(floor, corner, temp, fingers, iq, transient=transient, m2=m2)


def slope_job(corner, temp, fingers, iq):
    return attempt(slope, corner, temp, fingers, iq)


def cgg_job(corner, temp):
    def run():
        iq_hi, iq_lo = operating_point(corner, temp)
        return dict(cgg(corner, temp, iq_hi=iq_hi, iq_lo=iq_lo), m1_ua=iq_hi * 1e6, m2_ua=iq_lo * 1e6)
    return attempt(run)


def decap_job(corner, temp):
    return attempt(decap, corner, temp)


def run_all(function, jobs, workers):
    results = sim.sweep(function, jobs, workers)
    failures = [f"{job}: {result}" for job, result in zip(jobs, results) if isinstance(result, Exception)]
    if failures:
        raise FloorError("; ".join(failures))
    return dict(zip(jobs, results))


def pair(source, sink):
    return f"{round(source, 1) + 0.0:.1f} / {round(sink, 1) + 0.0:.1f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def architecture_table(workers=2, m2=None):
    jobs = [(corner, temp, fingers, iq, False, m2) for fingers, iq in ARCHITECTURE for corner, temp in TABLE_POINTS]
    found = run_all(floor_job, jobs, workers)
    rows = []
    for (fingers, iq), listed in ARCHITECTURE.items():
        row = [fingers, f"{iq * 1e6:.0f}"]
        for (corner, temp), (source, sink) in zip(TABLE_POINTS, listed):
            figures = found[(corner, temp, fingers, iq, False, m2)]
            row.append(pair(figures["floor_source_mv"], figures["floor_sink_mv"]))
            row.append(pair(figures["floor_source_mv"] - source, figures["floor_sink_mv"] - sink))
        rows.append(row)
    header = ["fingers", "Iq (uA)"]
    for corner, temp in TABLE_POINTS:
        header += [f"{corner} {temp} C + / -", "against architecture"]
    return table(header, rows)


def points_table(settings, workers=2, m2=None):
    jobs = [(corner, temp, fingers, iq, False, m2) for fingers, iq in settings for corner, temp in points()]
    found = run_all(floor_job, jobs, workers)
    corners = list(dict.fromkeys(corner for corner, _ in points()))
    temps = list(dict.fromkeys(temp for _, temp in points()))
    rows = []
    for fingers, iq in settings:
        for corner in corners:
            row = [fingers, f"{iq * 1e6:.0f}", corner]
            for temp in temps:
                figures = found[(corner, temp, fingers, iq, False, m2)]
                row.append(pair(figures["floor_source_mv"], figures["floor_sink_mv"]))
            rows.append(row)
    return table(["fingers", "Iq (uA)", "corner"] + [f"{temp} C + / -" for temp in temps], rows)


def step_table(fingers=800, iq=250e-6, workers=2, m2=None):
    jobs = [(corner, temp, fingers, iq, True, m2) for corner, temp in TABLE_POINTS]
    found = run_all(floor_job, jobs, workers)
    rows = []
    for job in jobs:
        figures = found[job]
        rows.append([job[0], job[1], pair(figures["floor_source_mv"], figures["floor_sink_mv"]),
                     pair(figures["pp_source_mv"], figures["pp_sink_mv"]), f"{figures['step_pp_mv']:.1f}"])
    return table(["corner", "temp (C)", "ideal hold, DC + / -", "36 pF hold, level + / -", "largest level"], rows)


def hand_table(fingers=800, iq=250e-6, workers=2):
    jobs = [(corner, temp, fingers, iq) for corner, temp in TABLE_POINTS]
    slopes = run_all(slope_job, jobs, workers)
    floors = run_all(floor_job, [job + (False, None) for job in jobs], workers)
    rows = []
    for job in jobs:
        n, figures = slopes[job], floors[job + (False, None)]
        hand = weak_floor(di=1e-3, iq=iq, n=(n["hi"] + n["lo"]) / 2, temp=job[1]) * 1e3
        mean = (figures["floor_source_mv"] + figures["floor_sink_mv"]) / 2
        rows.append([job[0], job[1], f"{n['hi']:.2f}", f"{n['lo']:.2f}", f"{hand:.1f}", f"{mean:.1f}"])
    return table(["corner", "temp (C)", "n M1", "n M2", "n UT asinh (mV)", "mean of + and - (mV)"], rows)


def cgg_table(workers=2):
    jobs = points()
    found = run_all(cgg_job, jobs, workers)
    rows = []
    for job in jobs:
        figures = found[job]
        rows.append([job[0], job[1], f"{figures['m1_ua']:.0f}", f"{figures['m2_ua']:.0f}"]
                    + [f"{figures[name]:.2f}" for name in ("cgg_hi_bare_pf", "cgg_hi_pf", "cgg_lo_bare_pf",
                                                             "cgg_lo_pf", "cbs_hi_pf", "cbs_lo_pf")])
    return table(["corner", "temp (C)", "M1 (uA)", "M2 (uA)", "Cgg M1 (pF)", "M1 and M3 (pF)", "Cgg M2 (pF)",
                  "M2 and M6 (pF)", "Cbs M1 and M3 (pF)", "Cbs M2 and M6 (pF)"], rows)


def decap_rows(workers, names):
    """One row a point: corner, temp and each named part of decap_job in pF."""
    jobs = points()
    found = run_all(decap_job, jobs, workers)
    return [[job[0], job[1]] + [f"{found[job][name]:.2f}" for name in names] for job in jobs], found


def hold_table(workers=2):
    rows, found = decap_rows(workers, ("hold_g1", "cgg_hi", "g1", "hold_g2", "cgg_lo", "g2"))
    for row, job in zip(rows, points()):
        row.append(f"{found[job]['g1'] + found[job]['g2']:.2f}")
    return table(["corner", "temp (C)", "hold g1 (pF)", "Cgg M1 and M3 (pF)", "g1 part (pF)", "hold g2 (pF)",
                  "Cgg M2 and M6 (pF)", "g2 part (pF)", "hold part (pF)"], rows)


def decap_table(workers=2):
    rows, found = decap_rows(workers, ("explicit", "g1", "g2", "total", "m1_body", "m2_body", "with_bodies"))
    jobs = points()
    limit = decap_limit()
    lines = [table(["corner", "temp (C)", "explicit (pF)", "g1 part (pF)", "g2 part (pF)", "row figure (pF)",
                    "Cbs M1 (pF)", "Cbs M2 (pF)", "with bodies (pF)"], rows), ""]
    for name, label in (("total", "row figure"), ("with_bodies", "with bodies")):
        worst = max(jobs, key=lambda job: found[job][name])
        lines.append(f"worst {label}: {found[worst][name]:.2f} pF at {worst[0]} {worst[1]} C, "
                     f"{limit - found[worst][name]:.2f} pF under the {limit:g} pF limit")
    return "\n".join(lines)


def m2_size(text):
    match = re.fullmatch(r"\s*([0-9.]+)\s*/\s*([0-9.]+)\s*", text)
    if not match or not float(match.group(1)) > 0 or not float(match.group(2)) > 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not W/L in um")
    return float(match.group(1)), float(match.group(2))


# tables that take an m2 run the followers with M2 redrawn; the capacitance tables describe the regulator as designed
TABLES = {
    "architecture": lambda workers, m2: architecture_table(workers, m2),
    "points": lambda workers, m2: points_table([(800, iq) for iq in (250e-6, 300e-6)], workers, m2),
    "widths": lambda workers, m2: points_table([(400, 250e-6), (1600, 250e-6)], workers, m2),
    "step": lambda workers, m2: step_table(workers=workers, m2=m2),
    "hand": lambda workers, m2: hand_table(workers=workers),
    "cgg": lambda workers, m2: cgg_table(workers),
    "hold": lambda workers, m2: hold_table(workers),
    "decap": lambda workers, m2: decap_table(workers),
}
REDRAWN = ("architecture", "points", "widths", "step")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coqlay.study.floor",
                                     description="held-gate floor and capacitance tables of the followers")
    parser.add_argument("table", choices=sorted(TABLES))
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once, at most 2")
    parser.add_argument("--m2", type=m2_size, metavar="W/L",
                        help=f"M2 fingers redrawn at W/L in um, for example {PLAN_M2[0]}/{PLAN_M2[1]} as the "
                             f"architecture table was taken")
    options = parser.parse_args(argv)
    if options.m2 and options.table not in REDRAWN:
        parser.error(f"--m2 applies to {', '.join(REDRAWN)} only")
    try:
        print(TABLES[options.table](max(1, min(options.workers, 2)), options.m2))
    except (MeasureError, CornerError, OSError) as error:
        print(f"floor {options.table}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
