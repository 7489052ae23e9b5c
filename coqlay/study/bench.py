"""Behavioural and kit decks of the studies, run with their parameters set."""

import math
import re
from pathlib import Path

from ..measure.ngspice import MeasureError, run

DECKS = Path(__file__).parent / "decks"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)


def with_parameters(text, parameters):
    """The deck text with `.param` lines placed before its control section, where they override its defaults."""
    lines = text.splitlines()
    try:
        at = next(k for k, line in enumerate(lines) if line.strip().lower() in (".control", ".end"))
    except StopIteration:
        raise MeasureError("the deck has neither .control nor .end") from None
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"parameter {name} = {value!r} is not a finite number")
    overrides = [f".param {name}={value!r}" for name, value in parameters.items()]
    return "\n".join(lines[:at] + overrides + lines[at:]) + "\n"


def printed(output, names):
    """The `name = value` figures that ngspice printed, each of `names` exactly once and finite."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    values = {}
    for name in names:
        seen = found.get(name.lower(), [])
        if len(seen) != 1 or not math.isfinite(seen[0]):
            raise MeasureError(f"ngspice printed {name} {len(seen)} times ({seen}), not one finite value")
        values[name] = seen[0]
    return values


def run_deck(name, parameters, names, header="", timeout=60):
    """Figures `names` of deck `name` in the decks folder, with `header` lines after its title."""
    path = DECKS / name
    if not path.exists():
        raise MeasureError(f"no deck {path}")
    title, _, body = path.read_text().partition("\n")
    text = with_parameters(f"{title}\n{header}\n{body}" if header else f"{title}\n{body}", parameters)
    return printed(run(text, timeout=timeout), names)
