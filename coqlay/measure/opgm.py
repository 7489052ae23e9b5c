"""gm/Id of one diode-connected finger from ngspice."""

import os
import subprocess
import tempfile

from spicelib import RawRead

from ..kit import MODELS, flavour as get_flavour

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


class MeasureError(RuntimeError):
    pass


def gm_over_id(flavour, w, l, current, corner="tt", temp=27, timeout=120):
    """gm/Id in 1/V of one finger carrying `current` amperes: the model's, and a finite difference."""
    fl = get_flavour(flavour)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    lib = os.path.join(pdk, "sky130A", MODELS)
    if not os.path.exists(lib):
        raise MeasureError(f"no model library at {lib}")
    plus, minus = ("0", "d") if fl.polarity == "n" else ("d", "0")
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "gm.sp")
        raw = os.path.join(folder, "gm.raw")
        with open(deck, "w") as out:
            out.write(DECK.format(model=fl.model, lib=lib, corner=corner, temp=temp, w=w, l=l, plus=plus,
                                  minus=minus, current=current, upper=current * (1 + STEP),
                                  step=current * STEP))
        try:
            run = subprocess.run(["ngspice", "-b", "-r", raw, deck], cwd=folder, capture_output=True,
                                 text=True, timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise MeasureError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice ran past {timeout} s") from None
        if run.returncode != 0 or not os.path.exists(raw):
            raise MeasureError(f"ngspice failed: {run.stdout[-400:]}{run.stderr[-400:]}")
        return read_gm_over_id(raw, fl.model)


def read_gm_over_id(raw, model):
    if not os.path.exists(raw):
        raise MeasureError(f"no raw file at {raw}")
    try:
        data = RawRead(str(raw), verbose=False)
    except Exception as error:
        raise MeasureError(f"{raw} can't be read: {error}") from None
    names = {name.lower(): name for name in data.get_trace_names()}
    try:
        gm = data.get_trace(names[f"@m.x1.m{model}[gm]"]).get_wave(0)
        current = data.get_trace(names[f"i(@m.x1.m{model}[id])"]).get_wave(0)
        volts = data.get_trace(names["v(d)"]).get_wave(0)
    except KeyError as missing:
        raise MeasureError(f"{raw} holds no {missing}") from None
    if len(gm) < 2 or len(current) < 2 or len(volts) < 2:
        raise MeasureError(f"{raw} holds {len(gm)} sweep points, not 2")
    dv = abs(volts[1] - volts[0])
    if not current[0] or not dv or any(v != v for v in (gm[0], current[0], dv)):
        raise MeasureError(f"{raw} gives gm {gm[0]}, Id {current[0]} and a step of {dv} V")
    model_value = float(abs(gm[0] / current[0]))
    difference = float(abs(current[1] - current[0]) / dv / abs(current[0]))
    return model_value, difference
