"""One batch run of ngspice on the kit's models, in a folder of its own."""

import os
import subprocess
import tempfile

from ..kit import MODELS


class MeasureError(RuntimeError):
    pass


def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    lib = os.path.join(pdk, "sky130A", MODELS)
    if not os.path.exists(lib):
        raise MeasureError(f"no model library at {lib}")
    return lib


def run(deck, read=None, timeout=120):
    """Run the deck text; returns read(raw file) when `read` is given, else what ngspice printed."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "run.sp")
        raw = os.path.join(folder, "run.raw")
        with open(path, "w") as out:
            out.write(deck)
        command = ["ngspice", "-b"] + (["-r", raw] if read else []) + [path]
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise MeasureError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice ran past {timeout} s") from None
        if done.returncode != 0 or (read and not os.path.exists(raw)):
            raise MeasureError(f"ngspice failed: {done.stdout[-400:]}{done.stderr[-400:]}")
        return read(raw) if read else done.stdout


def traces(raw, names):
    """The first-plot waves of the named traces of a raw file, matched without regard to case."""
    # imported here, so that the bench post scripts run on the system python3 without the venv
    from spicelib import RawRead

    if not os.path.exists(raw):
        raise MeasureError(f"no raw file at {raw}")
    try:
        data = RawRead(str(raw), verbose=False)
    except Exception as error:
        raise MeasureError(f"{raw} can't be read: {error}") from None
    found = {name.lower(): name for name in data.get_trace_names()}
    try:
        return [data.get_trace(found[name.lower()]).get_wave(0) for name in names]
    except KeyError as missing:
        raise MeasureError(f"{raw} holds no {missing}") from None
