"""Hand figure for the on-resistance of the tg5 transmission gate at mid-rail."""

import csv
import math

from ..kit import flavour as get_flavour
from ..measure.ngspice import MeasureError, kit_library, run, traces

DECK = """* square-law point of one {model} finger
.lib {lib} {corner}
.temp {temp}
.option seed=1
x1 d g s b {model} w={w} l={l}
Vd d 0 {drain}
Vg g 0 {gate}
Vs s 0 {source}
Vb b 0 {body}
.save @m.x1.m{model}[vth] @m.x1.m{model}[id]
.op
.end
"""


def square_law_point(flavour, w, l, vdd=3.3, source=None, corner="tt", temp=27, timeout=120):
    """Vt in V and beta in A/V^2 of one finger, gate at its on rail and source at `source` (mid-rail by default).

    The finger is saturated with its drain at the far rail, and beta = 2 Id / (Vgs - Vt)^2. The body sits at
    its rail, so Vt carries the body effect of the source voltage.
    """
    fl = get_flavour(flavour)
    source = vdd / 2 if source is None else source
    if fl.polarity == "n":
        drain, gate, body = vdd, vdd, 0
    else:
        drain, gate, body = 0, 0, vdd
    deck = DECK.format(model=fl.model, lib=kit_library(), corner=corner, temp=temp, w=w, l=l, drain=drain,
                       gate=gate, source=source, body=body)
    vt, current = run(deck, lambda raw: read_point(raw, fl.model), timeout)

    overdrive = abs(gate - source) - vt
    if overdrive <= 0:
        raise MeasureError(f"{flavour} is off with its source at {source} V (Vt {vt:.3f} V)")
    return vt, 2 * current / overdrive ** 2


def read_point(raw, model):
    """|Vt| and |Id| of x1 from an operating point raw file."""
    vt, current = traces(raw, [f"v(@m.x1.m{model}[vth])", f"i(@m.x1.m{model}[id])"])
    if not len(vt) or not len(current):
        raise MeasureError(f"{raw} holds no operating point")
    vt, current = abs(float(vt[0])), abs(float(current[0]))
    if not (math.isfinite(vt) and math.isfinite(current)) or not current:
        raise MeasureError(f"{raw} gives Vt {vt} V and Id {current} A")
    return vt, current


def on_resistance(conductances):
    """Parallel resistance of triode conductances in S."""
    try:
        conductances = list(conductances)
    except TypeError:
        raise ValueError(f"{conductances!r} is no list of conductances") from None
    if not conductances or not all(isinstance(g, (int, float)) and math.isfinite(g) and g > 0
                                   for g in conductances):
        raise ValueError(f"{conductances!r}: every conductance must be a positive number")
    return 1 / sum(conductances)


def triode_conductance(beta, vgs, vt):
    """Square-law conductance beta (Vgs - Vt) of a channel with no voltage across it."""
    for value in (beta, vgs, vt):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a number")
    if beta <= 0:
        raise ValueError(f"beta {beta} must be positive")
    if vgs <= vt:
        raise ValueError(f"Vgs {vgs} V is not above Vt {vt} V")
    return beta * (vgs - vt)


def gate_ron(fingers, vgs, points):
    """On-resistance in ohm of `fingers` parallel fingers of each device, from each device's (Vt, beta)."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"{fingers!r} is not a whole number of fingers")
    try:
        points = [(vt, beta) for vt, beta in points]
    except TypeError:
        raise ValueError(f"{points!r} is no list of (Vt, beta) pairs") from None
    return on_resistance([fingers * triode_conductance(beta, vgs, vt) for vt, beta in points])


def mid_rail_ron(wn, wp, l, fingers, vdd=3.3, corner="tt", temp=27):
    """Hand on-resistance in ohm of the gate with both terminals at vdd / 2; W totals and L in um.

    The square law fitted in saturation overstates both triode conductances, so the figure reads about 20 % under
    the simulated one (104 against 133 ohm for tg5_large at tt and 27 C).
    """
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"{fingers!r} is not a whole number of fingers")
    if min(wn, wp, l, vdd) <= 0:
        raise ValueError("widths, length and vdd must be positive")
    points = [square_law_point(flavour, total / fingers, l, vdd, corner=corner, temp=temp)
              for flavour, total in (("n5", wn), ("p5", wp))]
    return gate_ron(fingers, vdd / 2, points)


def read_value(path, row, where):
    """One figure of a row at one place (such as "tt temp=27") from signoff's values.csv."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ValueError(f"{path} has no row, where and value columns")
    found = [record["value"] for record in reader if record["row"] == row and record["where"] == where]
    if len(found) != 1:
        raise ValueError(f"{path} has {len(found)} values of row {row} at {where}, not one")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{path} gives {value} for row {row} at {where}")
    return value
