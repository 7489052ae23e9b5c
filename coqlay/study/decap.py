"""Eq. (3) of the charge-recycling paper: the decap that holds vint beyond the loop's bandwidth."""

import csv
import math

# the paper's worked case, Section II-A
PAPER_STEP = 1e-3          # A
PAPER_WINDOW = 0.090       # V
PAPER_BANDWIDTH = 130e6    # Hz
PAPER_DECAP = 13e-12       # printed, F
PAPER_RESPONSE = 7.5e-9    # printed, s


class DecapError(ValueError):
    pass


def positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise DecapError(f"{name} {value!r} must be a positive number")


def decap(step, window, bandwidth):
    """C = di / (dV 2 pi f-3dB) in F."""
    positive(step=step, window=window, bandwidth=bandwidth)
    return step / (window * 2 * math.pi * bandwidth)


def bandwidth(step, window, capacitance):
    """Closed-loop f-3dB in Hz that eq. (3) asks of the loop with `capacitance` on vint."""
    positive(step=step, window=window, capacitance=capacitance)
    return step / (window * 2 * math.pi * capacitance)


def response_time(bandwidth):
    """T_R = 1 / f-3dB, as the paper approximates it."""
    positive(bandwidth=bandwidth)
    return 1 / bandwidth


def needed_gm(step, window):
    """gm1 + gm2 for which the output pole reaches eq. (3)'s bandwidth; C cancels."""
    positive(step=step, window=window)
    return step / window


def paper_case():
    """The worked case recomputed, beside the figures the paper prints."""
    c = decap(PAPER_STEP, PAPER_WINDOW, PAPER_BANDWIDTH)
    return {"decap_pf": c * 1e12, "printed_decap_pf": PAPER_DECAP * 1e12,
            "response_ns": response_time(PAPER_BANDWIDTH) * 1e9, "printed_response_ns": PAPER_RESPONSE * 1e9,
            "target_ohm": PAPER_WINDOW / PAPER_STEP}


def coqlay_case(capacitance, gm_sum, step=1e-3, window=0.090):
    """Eq. (3) at Coqlay's decap: the bandwidth it asks, its response time, and the output pole of the followers."""
    positive(capacitance=capacitance, gm_sum=gm_sum)
    f = bandwidth(step, window, capacitance)
    pole = gm_sum / (2 * math.pi * capacitance)
    return {"bandwidth_mhz": f / 1e6, "response_ns": response_time(f) * 1e9,
            "needed_gm_ms": needed_gm(step, window) * 1e3, "output_pole_mhz": pole / 1e6,
            "time_constant_ns": capacitance / gm_sum * 1e9}


def least_decap(path, row="decap"):
    """The smallest value of the decap row in signoff's values.csv, in F, with where it was read."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise DecapError(f"{path}: {error}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DecapError(f"{path} has no row, where, value and unit columns")
    found = []
    for record in reader:
        if record["row"] != row:
            continue
        if record["unit"] != "pF":
            raise DecapError(f"{path}: row {row} at {record['where']} is in {record['unit']!r}, not pF")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise DecapError(f"{path}: row {row} at {record['where']} has no number") from None
        if not math.isfinite(value) or value <= 0:
            raise DecapError(f"{path}: row {row} at {record['where']} reads {value}")
        found.append((value, record["where"]))
    if not found:
        raise DecapError(f"{path} has no values of row {row}")
    value, where = min(found)
    return value * 1e-12, where
