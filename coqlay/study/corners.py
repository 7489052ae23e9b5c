"""The locked process, resistor and capacitor corners, and kit decks built the way signoff builds them."""

import os
import re
import tomllib
from pathlib import Path

from ..measure.ngspice import MeasureError, kit_library

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "midrail_reg.limits.toml"
TEMPS = (-40, 27, 125)
LEVELS = {"nom": "typical", "high": "high", "low": "low"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CornerError(ValueError):
    pass


def locked_corners(path=LIMITS):
    """Corner name to (process, res, cap) from a locked limits file, in its order."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            name, process = entry["name"], entry["process"]
        except KeyError as missing:
            raise CornerError(f"{path}: a corner has no {missing}") from None
        res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
        if res not in LEVELS or cap not in LEVELS:
            raise CornerError(f"{path}: corner {name} has res {res!r} and cap {cap!r}")
        corners[name] = (process, res, cap)
    if not corners:
        raise CornerError(f"{path} lists no corners")
    return corners


def points(path=LIMITS):
    """The 15 process-temperature points as (corner, temp)."""
    return [(corner, temp) for corner in locked_corners(path) for temp in TEMPS]


def chosen(corners=None, temps=None, path=LIMITS):
    """The points of the named corners and temperatures, all of them where none are named."""
    return [(corner, temp) for corner, temp in points(path)
            if (not corners or corner in corners) and (not temps or temp in temps)]


def continuous():
    return Path(kit_library()).parent / "continuous"


def header(corner, temp, path=LIMITS, seed=None):
    """Model lines of a kit deck at a locked corner and temperature; a seed (1 or more) draws one mismatch sample."""
    try:
        process, res, cap = locked_corners(path)[corner]
    except KeyError:
        raise CornerError(f"{corner!r} is not a locked corner") from None
    kit = Path(kit_library()).parent
    rescap = f"res_{LEVELS[res]}__cap_{LEVELS[cap]}"
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise CornerError(f"seed {seed!r} is not a whole number of 1 or more")
    switches = [f"MC_MM_SWITCH={0 if seed is None else 1}", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
                "mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f".param {switch}" for switch in switches]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".option seed={seed or 1}", f".temp {temp}"]
    return "\n".join(lines)


def kit_parameter(name, level, kind, folder=None):
    """Value of `name` in the kit's parameters_{kind}_{level}.spice at corner_factor 1."""
    path = Path(folder or continuous()) / f"parameters_{kind}_{level}.spice"
    if not os.path.exists(path):
        raise MeasureError(f"no kit file {path}")
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*"
                         rf"({NUMBER})\s*\}}", re.MULTILINE)
    found = pattern.findall(path.read_text())
    if len(found) != 1:
        raise CornerError(f"{path} gives {name} {len(found)} times, not once")
    base, step = found[0]
    return float(base) + float(step)
