"""Hand figures for the current sense."""

import math
import re
from pathlib import Path

from ..kit import MIM_MODEL, flavour as get_flavour
from ..measure.mimcap import FormulaError, parameters
from ..measure.ngspice import MeasureError, run
from .bench import printed
from .corners import TEMPS, continuous, header, locked_corners
from .mirror import ratio_sigma_pct

VDD = 3.3
T_INT = 150e-9
CINT = 0.4e-12
CENTRE = 2.0e-3
WINDOW = (1.4e-3, 2.6e-3)
FIRST_RATIO = 50
SECOND_RATIO = 16
FINGER_CURRENT = 2.5e-6
GRID = 0.005
MIM_SIDE_MIN = 1.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the paper's case: 3 mA on a 1.8 V supply, 150 ns on 400 fF
PAPER_TRIP = 3e-3
PAPER_PRINTED_CURRENT = 3.5e-6
PAPER_SUPPLY = 1.8

# follower and copy fingers of each side (M1 and M3, M2 and M6)
HIGH_COPY = ("n18", 4, 0.5)
LOW_COPY = ("p18", 8, 0.5)


def number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise ValueError(f"{name}: {value!r} must be positive")
    return float(value)


def gain(first_ratio, second_ratio, error):
    """Copy current over follower current."""
    first_ratio = number("first_ratio", first_ratio)
    second_ratio = number("second_ratio", second_ratio)
    error = number("error", error, positive=False)
    if error <= -1:
        raise ValueError(f"error: {error} leaves no copy current")
    return (1 + error) / (first_ratio * second_ratio)


def trip_current(cint, vref, t_int, first_ratio=FIRST_RATIO, second_ratio=SECOND_RATIO, error=0.0):
    """Follower current in A at which the integrated copy reaches vref in t_int.

    `error` is the copy's systematic error (copy current over its nominal, less 1). vref is the swing, so the
    low side passes VDD - vrefl.
    """
    cint, vref, t_int = (number(name, value) for name, value in (("cint", cint), ("vref", vref),
                                                                 ("t_int", t_int)))
    return cint * vref / (t_int * gain(first_ratio, second_ratio, error))


def reference(trip, cint, t_int, first_ratio=FIRST_RATIO, second_ratio=SECOND_RATIO, error=0.0):
    """Swing in V that the copy of `trip` amperes integrates on cint in t_int."""
    trip, cint, t_int = (number(name, value) for name, value in (("trip", trip), ("cint", cint),
                                                                 ("t_int", t_int)))
    return trip * t_int * gain(first_ratio, second_ratio, error) / cint


def paper_references():
    """The charge-recycling paper's thresholds (Section II-A) recomputed on its 1.8 V supply.

    The paper prints vrefh = 1.4 V and vrefl = 0.4 V from 3.5 uA. 3 mA / 800 is 3.75 uA, which gives 1.406 V,
    while 3.5 uA gives 1.3125 V.
    """
    vrefh = reference(PAPER_TRIP, CINT, T_INT)
    printed_vrefh = PAPER_PRINTED_CURRENT * T_INT / CINT
    return {"copy_current": PAPER_TRIP / (FIRST_RATIO * SECOND_RATIO), "vrefh": vrefh,
            "vrefl": PAPER_SUPPLY - vrefh, "vrefh_printed_current": printed_vrefh,
            "vrefl_printed_current": PAPER_SUPPLY - printed_vrefh}


def thresholds(error_high=0.0, error_low=0.0, cint=CINT, trip=CENTRE, vdd=VDD):
    """Coqlay's vrefh and vrefl in V, each side's copy error folded in."""
    vdd = number("vdd", vdd)
    vrefh = reference(trip, cint, T_INT, error=error_high)
    swing = reference(trip, cint, T_INT, error=error_low)
    if max(vrefh, swing) >= vdd:
        raise ValueError(f"a swing of {max(vrefh, swing):.3f} V does not fit in {vdd} V")
    return vrefh, vdd - swing


def inside_window(trip, low=WINDOW[0], high=WINDOW[1]):
    """Whether a trip in A meets the trip rows."""
    return number("low", low) <= number("trip", trip) <= number("high", high)


def cap_parameters(level, folder=None):
    """ca in F/um^2 and dw in um of the kit's parameters_cap_{level}.spice."""
    path = Path(folder or continuous()) / f"parameters_cap_{level}.spice"
    if not path.exists():
        raise MeasureError(f"no kit file {path}")
    try:
        return parameters(path.read_text())
    except FormulaError as error:
        raise FormulaError(f"{path}: {error}") from None


def cap_value(ca, dw, side):
    return ca * (side + dw) ** 2


def cint_side(target=CINT, folder=None):
    """Side in um, on the 5 nm grid, of the square MIM unit whose nominal model value is nearest target."""
    target = number("target", target)
    ca, dw = cap_parameters("nom", folder)
    exact = math.sqrt(target / ca) - dw
    steps = math.floor(exact / GRID)
    side = min((round(k * GRID, 3) for k in (steps, steps + 1)),
               key=lambda s: abs(cap_value(ca, dw, s) - target))
    if side < MIM_SIDE_MIN:
        raise ValueError(f"target: {target} F needs a {side} um unit, under the {MIM_SIDE_MIN} um minimum")
    return side


def cint_corners(side, folder=None):
    """Level to (model value in F, change from nominal) of a square unit, for nom, high and low."""
    side = number("side", side)
    values = {level: cap_value(*cap_parameters(level, folder), side) for level in ("nom", "high", "low")}
    return {level: (value, value / values["nom"] - 1) for level, value in values.items()}


CINT_DECK = """* {model} unit of {side} um at {corner}
{header}
x1 top 0 {model} w={side} l={side}
v1 top 0 dc 0 ac 1
.control
ac lin 1 1e6 1e6
let cint = -imag(i(v1)) / (2 * pi * 1e6)
echo cint = $&cint
.endc
.end
"""


def simulated_cint(side, corner, temp=27, timeout=60):
    """The unit's capacitance in F from an AC run on a locked corner's kit deck."""
    side = number("side", side)
    deck = CINT_DECK.format(model=MIM_MODEL, side=side, corner=corner, header=header(corner, temp))
    return printed(run(deck, timeout=timeout), ["cint"])["cint"]


def mim_matching(folder=None):
    """sw_mm_cmim of the kit's models_global.spice, the relative MIM spread of a 1 um^2 unit."""
    path = Path(folder or continuous()) / "models_global.spice"
    if not path.exists():
        raise MeasureError(f"no kit file {path}")
    found = re.findall(rf"^\+?\s*sw_mm_cmim\s*=\s*({NUMBER})", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path} gives sw_mm_cmim {len(found)} times, not once")
    return number("sw_mm_cmim", float(found[0]))


COPY_DECK = """* {model} copy at {vds_copy} V against its follower at {vds_follower} V
{header}
x1 follower gate 0 0 {model} w={w} l={l}
x3 copy gate 0 0 {model} w={w} l={l}
vfollower {follower} {vds_follower}
vcopy {copy} {vds_copy}
vgate {gate} 0
.control
{steps}
.endc
.end
"""

STEP = """option temp={temp}
dc vgate 0 {top} 0.5m
let follower_current = -i(vfollower)
let copy_current = -i(vcopy)
meas dc copy_{k} find copy_current when follower_current={current}
let error_{k} = copy_{k} / {current} - 1
echo error_{k} = $&error_{k}"""


def copy_errors(corner, temps=TEMPS, vds_copy=0.3, vds_follower=1.65, flavour=HIGH_COPY[0], w=HIGH_COPY[1],
                l=HIGH_COPY[2], current=FINGER_CURRENT, timeout=60):
    """Temperature to the copy's systematic error at a locked corner, from one kit run.

    Follower and copy share gate and source, with the body tied to the source. The gate is swept in 0.5 mV steps,
    and the copy's current is read where the follower carries `current`.
    """
    fl = get_flavour(flavour)
    vds_copy, vds_follower, w, l, current = (number(name, value) for name, value in (
        ("vds_copy", vds_copy), ("vds_follower", vds_follower), ("w", w), ("l", l), ("current", current)))
    try:
        temps = list(temps)
    except TypeError:
        raise ValueError(f"temps: {temps!r} is no list of temperatures") from None
    for temp in temps:
        number("temp", temp, positive=False)
    if not temps:
        raise ValueError("temps: no temperature")
    top = 3.3 if fl.thick else 1.8
    if max(vds_copy, vds_follower) > top:
        raise ValueError(f"a drain voltage of {max(vds_copy, vds_follower)} V is past the {top} V of {flavour}")

    # a p device keeps its source at 0 with its drain and gate below it, so every source reads a magnitude
    def nodes(node):
        return f"{node} 0" if fl.polarity == "n" else f"0 {node}"

    steps = "\n".join(STEP.format(temp=temp, top=top, current=current, k=k) for k, temp in enumerate(temps))
    deck = COPY_DECK.format(model=fl.model, vds_copy=vds_copy, vds_follower=vds_follower, w=w, l=l,
                            header=header(corner, temps[0]), follower=nodes("follower"), copy=nodes("copy"),
                            gate=nodes("gate"), steps=steps)
    values = printed(run(deck, timeout=timeout), [f"error_{k}" for k in range(len(temps))])
    return {temp: values[f"error_{k}"] for k, temp in enumerate(temps)}


def copy_error(corner, temp, vds_copy=0.3, vds_follower=1.65, **options):
    """The copy's systematic error at one corner and temperature."""
    return copy_errors(corner, [temp], vds_copy, vds_follower, **options)[temp]


def trip_sigma_pct(stages, cint_side=None, folder=None):
    """Pelgrom spread of the trip in %, the rss of the mirror steps and of Cint's MIM mismatch.

    Each stage is (flavour, w, l, gm_id, reference_fingers, output_fingers). Cint is one square unit, and the
    kit draws its mismatch on ca as sw_mm_cmim / sqrt(wc lc) with wc and lc the unit's sides plus dw.
    """
    try:
        stages = [tuple(stage) for stage in stages]
    except TypeError:
        raise ValueError(f"stages: {stages!r} is no list of mirror steps") from None
    if not stages:
        raise ValueError("stages: no mirror step")
    terms = []
    for stage in stages:
        if len(stage) != 6:
            raise ValueError(f"stages: {stage!r} is not (flavour, w, l, gm_id, reference, output)")
        flavour, w, l, gm_id, reference_fingers, output_fingers = stage
        for name, value in (("w", w), ("l", l), ("gm_id", gm_id)):
            number(name, value)
        for name, value in (("reference_fingers", reference_fingers), ("output_fingers", output_fingers)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"{name}: {value!r} is not a positive whole number")
        terms.append(ratio_sigma_pct(flavour, w, l, gm_id, reference_fingers, output_fingers))
    if cint_side is not None:
        side = number("cint_side", cint_side)
        _, dw = cap_parameters("nom", folder)
        terms.append(100 * mim_matching(folder) / (side + dw))
    return math.sqrt(sum(term ** 2 for term in terms))


def corner_trips(side=None, errors=None, fold=None, copy=HIGH_COPY, folder=None):
    """(corner, temp) to the trip in A of one side, vref set at the centre with the fold.

    `errors` maps (corner, temp) to the error of `copy` (flavour, w, l) and is run on the kit when not given.
    The fold defaults to the error at tt and 27 C, and the reference is set on Cint's nominal model value.
    """
    side = cint_side(folder=folder) if side is None else number("side", side)
    capacitance = cint_corners(side, folder)
    corners = locked_corners()
    flavour, w, l = copy
    if errors is None:
        errors = {(corner, temp): error for corner in corners
                  for temp, error in copy_errors(corner, flavour=flavour, w=w, l=l).items()}
    errors = dict(errors)
    if not errors:
        raise ValueError("errors: no corner")
    if fold is None:
        if ("tt", 27) not in errors:
            raise ValueError("errors: no tt point at 27 C to fold")
        fold = errors[("tt", 27)]
    vref = reference(CENTRE, capacitance["nom"][0], T_INT, error=fold)
    trips = {}
    for (corner, temp), error in errors.items():
        if corner not in corners:
            raise ValueError(f"errors: {corner!r} is not a locked corner")
        level = corners[corner][2]
        trips[(corner, temp)] = trip_current(capacitance[level][0], vref, T_INT, error=error)
    return trips


def window(trips, sigma_pct, centre=CENTRE, corner_budget=25.0, mismatch_budget=28.0, spread=2.5, typical="tt"):
    """The lowest and highest trips with their places, judged against both budgets.

    The corner rows carry no mismatch, so every trip must stay within corner_budget % of the centre. The
    mismatch rows run at the typical corner, so each typical trip's deviation plus `spread` sigma must stay
    within mismatch_budget %.
    """
    try:
        trips = dict(trips)
    except (TypeError, ValueError):
        raise ValueError(f"trips: {trips!r} is no set of places and trips") from None
    if not trips:
        raise ValueError("trips: no trip")
    for place, trip in trips.items():
        number(f"trip at {place}", trip)
    sigma_pct = number("sigma_pct", sigma_pct, positive=False)
    if sigma_pct < 0:
        raise ValueError(f"sigma_pct: {sigma_pct} is negative")
    centre = number("centre", centre)

    deviation = {place: 100 * (trip / centre - 1) for place, trip in trips.items()}
    lowest = min(trips.items(), key=lambda item: item[1])
    highest = max(trips.items(), key=lambda item: item[1])
    corner_pct = max(abs(value) for value in deviation.values())

    typical_places = [place for place in trips if isinstance(place, tuple) and place and place[0] == typical]
    if not typical_places:
        raise ValueError(f"trips: no place at the {typical} corner for the mismatch budget")
    mismatch_pct = max(abs(deviation[place]) for place in typical_places) + spread * sigma_pct

    return {"lowest": lowest, "highest": highest, "corner_pct": corner_pct,
            "corner_pass": corner_pct <= corner_budget, "mismatch_pct": mismatch_pct,
            "mismatch_pass": mismatch_pct <= mismatch_budget,
            "inside": all(inside_window(trip) for trip in trips.values())}
