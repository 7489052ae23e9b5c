"""gm/Id of one diode-connected finger from an ngspice operating point."""

import os
import subprocess
import tempfile

from spicelib import RawRead

from ..kit import MODELS, flavour as get_flavour

DECK = """* gm/Id of one diode-connected {model} finger
.lib {lib} {corner}
.temp {temp}
.option seed=1
x1 d d 0 0 {model} w={w} l={l}
{source}
.save v(d) @m.x1.m{model}[gm] @m.x1.m{model}[id]
.op
.end
"""


class MeasureError(RuntimeError):
    pass


def gm_over_id(flavour, w, l, current, corner="tt", temp=27, timeout=120):
    """gm/Id in 1/V of one finger carrying `current` amperes."""
    fl = get_flavour(flavour)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    lib = os.path.join(pdk, "sky130A", MODELS)
    if not os.path.exists(lib):
        raise MeasureError(f"no model library at {lib}")
    if fl.polarity == "n":
        source = f"Iin 0 d {current}"
    else:
        source = f"Iin d 0 {current}"
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "gm.sp")
        raw = os.path.join(folder, "gm.raw")
        with open(deck, "w") as out:
            out.write(DECK.format(model=fl.model, lib=lib, corner=corner, temp=temp, w=w, l=l, source=source))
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
        gm = data.get_trace(names[f"@m.x1.m{model}[gm]"]).get_wave(0)[0]
        current = data.get_trace(names[f"i(@m.x1.m{model}[id])"]).get_wave(0)[0]
    except KeyError as missing:
        raise MeasureError(f"{raw} holds no {missing}") from None
    if not current or current != current or gm != gm:
        raise MeasureError(f"{raw} gives gm {gm} and Id {current}")
    return float(abs(gm / current))
