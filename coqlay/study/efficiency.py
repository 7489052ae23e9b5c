"""Eq. (4) and (5) of the charge-recycling paper: instantaneous and running efficiency of the stacked domains.

The logic draws (VDD - Vint) i_top in the top domain and Vint i_bot in the bottom one. With i_bot = i_top + i_reg
that is VDD i_top + Vint i_reg, the numerator of eq. (4), for either sign of i_reg. The supply delivers VDD
(i_top + i_reg) while the regulator sources, and VDD i_top while it sinks, because M2 returns the surplus to GND.

The paper's "80 % at 3 mA of mismatch" with 22 mA of total current does not follow from eq. (4): 3 mA sourced
beside 19 mA of top current gives 93.2 %. Eq. (4) gives 80 % when the top domain draws 4.5 mA and the bottom 7.5 mA,
a mean of 6 mA, which is 0.27 of 22 mA. That fits 22 mA as the current of the same logic at full rail, since
halving both the voltage and the clock leaves about a quarter of it, and the module reads the sentence that way.
"""

import math

import numpy as np

from .bench import run_deck

PAPER_MISMATCH = 3e-3      # A
PAPER_TOTAL = 22e-3        # A
PAPER_EFFICIENCY = 0.80
PAPER_SUPPLY = 1.8         # V


class EfficiencyError(ValueError):
    pass


def number(name, value, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EfficiencyError(f"{name} {value!r} is not a number")
    if least is not None and value < least:
        raise EfficiencyError(f"{name} {value!r} is under {least}")
    return float(value)


def supply_current(i_top, i_reg, iq=0.0):
    """VDD current: the top domain, what M1 sources, and the output stage's standing current."""
    return number("i_top", i_top, 0) + max(number("i_reg", i_reg), 0.0) + number("iq", iq, 0)


def instantaneous(vdd, vint, i_top, i_reg, iq=0.0):
    """Eq. (4)."""
    vdd, vint = number("vdd", vdd), number("vint", vint)
    if not 0 < vint < vdd:
        raise EfficiencyError(f"vint {vint} V must lie between 0 and vdd {vdd} V")
    supply = supply_current(i_top, i_reg, iq)
    if supply <= 0:
        raise EfficiencyError("no current flows from VDD")
    if i_top + i_reg < 0:
        raise EfficiencyError(f"the bottom domain would draw {i_top + i_reg} A")
    return (vdd * i_top + vint * i_reg) / (vdd * supply)


def running(times, vdd, vint, i_top, i_reg, iq=0.0):
    """Eq. (5) over sampled waves from the first to the last time; vint may be a wave or a number."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2 or np.any(np.diff(times) <= 0) or not np.all(np.isfinite(times)):
        raise EfficiencyError("times must be a rising list of two finite points at least")
    waves = {}
    for name, value in (("vint", vint), ("i_top", i_top), ("i_reg", i_reg), ("iq", iq)):
        try:
            wave = np.broadcast_to(np.asarray(value, dtype=float), times.shape)
        except ValueError:
            raise EfficiencyError(f"{name} has {np.shape(value)} samples against {len(times)} times") from None
        if not np.all(np.isfinite(wave)):
            raise EfficiencyError(f"{name} holds a value that is not finite")
        waves[name] = wave
    vdd = number("vdd", vdd)
    if np.any(waves["i_top"] < 0) or np.any(waves["iq"] < 0):
        raise EfficiencyError("i_top and iq must not be negative")
    supply = waves["i_top"] + np.maximum(waves["i_reg"], 0) + waves["iq"]
    logic = np.trapezoid(vdd * waves["i_top"] + waves["vint"] * waves["i_reg"], times)
    delivered = np.trapezoid(vdd * supply, times)
    if delivered <= 0:
        raise EfficiencyError("no energy is delivered in the window")
    return float(logic / delivered)


def top_current(efficiency, i_reg, vdd, vint):
    """The i_top at which eq. (4) gives `efficiency` while the regulator sources i_reg."""
    efficiency, i_reg = number("efficiency", efficiency), number("i_reg", i_reg)
    vdd, vint = number("vdd", vdd), number("vint", vint)
    if not vint / vdd < efficiency < 1 or i_reg <= 0:
        raise EfficiencyError(f"{efficiency} is reached only between vint/vdd and 1, with i_reg sourced")
    return i_reg * (efficiency * vdd - vint) / ((1 - efficiency) * vdd)


def paper_case():
    """The paper's 80 % at 3 mA of 22 mA, read both ways."""
    vdd, vint = PAPER_SUPPLY, PAPER_SUPPLY / 2
    as_printed = instantaneous(vdd, vint, PAPER_TOTAL - PAPER_MISMATCH, PAPER_MISMATCH)
    top = top_current(PAPER_EFFICIENCY, PAPER_MISMATCH, vdd, vint)
    mean = top + PAPER_MISMATCH / 2
    return {"eta_at_22ma": as_printed, "top_ma": top * 1e3, "bottom_ma": (top + PAPER_MISMATCH) * 1e3,
            "mean_ma": mean * 1e3, "share_of_22ma": mean / PAPER_TOTAL}


def simulate(vdd, i_top, i_bot, iq=0.0, timeout=30):
    """Eq. (4) from the DC deck of two current-source domains and an ideal push-pull element."""
    parameters = {"vdd": number("vdd", vdd, 0), "itop": number("i_top", i_top, 0),
                  "ibot": number("i_bot", i_bot, 0), "iq": number("iq", iq, 0)}
    figures = run_deck("efficiency_dc.sp", parameters, ["vint_v", "ivdd_a", "eta"], timeout=timeout)
    return figures["eta"], figures["vint_v"], figures["ivdd_a"]
