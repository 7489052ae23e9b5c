"""Hand figures for the ratioed mirror."""

import csv
import math

import numpy as np
from scipy.stats import chi2

from ..kit import AVT, flavour as get_flavour


def ratio_sigma_pct(flavour, w, l, gm_id, reference_fingers, output_fingers):
    """Pelgrom spread of the output to reference ratio, in %, threshold mismatch only.

    The kit's models carry no other mismatch term for these devices. Each finger is an independent
    device, so the reference and output each average their own fingers' offsets. For n18 and nnat the
    figure leaves out the kit's size factor given with AVT, so it reads low by that factor.
    """
    get_flavour(flavour)
    sizes = (w, l, gm_id)
    fingers = (reference_fingers, output_fingers)
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0
               for x in sizes):
        raise ValueError(f"w, l and gm/Id must be positive numbers, not {sizes!r}")
    if not all(isinstance(n, int) and not isinstance(n, bool) and n >= 1 for n in fingers):
        raise ValueError(f"finger counts must be whole and positive, not {fingers!r}")
    sigma_vt = AVT[flavour] / math.sqrt(w * l)
    return 100 * gm_id * sigma_vt * math.sqrt(1 / reference_fingers + 1 / output_fingers)


def short_output_error_pct(output_fingers, missing=1):
    """Ratio error when `missing` output fingers are left out."""
    if not 0 < missing < output_fingers:
        raise ValueError("missing fingers must be at least one and fewer than the output's")
    return -100 * missing / output_fingers


def sigma_interval(values, confidence=0.99):
    """Sample sigma of `values` and the chi-square interval of the true sigma."""
    values = np.asarray(values, dtype=float)
    n = len(values)
    if n < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs two finite values at least")
    sigma = float(np.std(values, ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt((n - 1) / chi2.ppf(1 - tail, n - 1))
    high = sigma * math.sqrt((n - 1) / chi2.ppf(tail, n - 1))
    return sigma, low, high


def read_values(path, row):
    """The figures of one row from signoff's values.csv."""
    values = []
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
        raise ValueError(f"{path} has no row and value columns")
    for record in reader:
        if record["row"] == row:
            values.append(float(record["value"]))
    if not values:
        raise ValueError(f"{path} has no values of row {row}")
    return values
