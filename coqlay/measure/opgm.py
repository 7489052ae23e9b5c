"""gm/Id of one diode-connected finger from ngspice."""

from ..kit import flavour as get_flavour
from .ngspice import MeasureError, kit_library, run, traces

# two sweep points 1 % apart give a finite-difference gm beside the model's own
STEP = 0.01

DECK = """* gm/Id of one diode-connected {model} finger
.lib {lib} {corner}
.temp {temp}
.option seed=1
x1 d d 0 0 {model} w={w} l={l}
Iin {plus} {minus} {current}
.save v(d) @m.x1.m{model}[gm] @m.x1.m{model}[id]
.dc Iin {current} {upper} {step}
.end
"""


def gm_over_id(flavour, w, l, current, corner="tt", temp=27, timeout=120):
    """gm/Id in 1/V of one finger carrying `current` amperes: the model's, and a finite difference."""
    fl = get_flavour(flavour)
    lib = kit_library()
    plus, minus = ("0", "d") if fl.polarity == "n" else ("d", "0")
    deck = DECK.format(model=fl.model, lib=lib, corner=corner, temp=temp, w=w, l=l, plus=plus, minus=minus,
                       current=current, upper=current * (1 + STEP), step=current * STEP)
    return run(deck, lambda raw: read_gm_over_id(raw, fl.model), timeout)


def read_gm_over_id(raw, model):
    gm, current, volts = traces(raw, [f"@m.x1.m{model}[gm]", f"i(@m.x1.m{model}[id])", "v(d)"])
    if len(gm) < 2 or len(current) < 2 or len(volts) < 2:
        raise MeasureError(f"{raw} holds {len(gm)} sweep points, not 2")
    dv = abs(volts[1] - volts[0])
    if not current[0] or not dv or any(v != v for v in (gm[0], current[0], dv)):
        raise MeasureError(f"{raw} gives gm {gm[0]}, Id {current[0]} and a step of {dv} V")
    model_value = float(abs(gm[0] / current[0]))
    difference = float(abs(current[1] - current[0]) / dv / abs(current[0]))
    return model_value, difference
