"""Quiescent current of the output stage against the amplifiers' offset difference, and the iq budget by corner.

In the class-AB stage an NMOS replica of M1 and a PMOS replica of M2 carry Ib in series between the two gates, and
the four devices form a translinear loop, so Iq = (W1/Wb1) Ib at balance. The gates draw no current at DC, so the
two amplifiers' output currents are equal and opposite. Each then stands at an error that gives
gm_hi gm_lo / (gm_hi + gm_lo) dVos, which flows through the replicas beside Ib and moves Iq in proportion.

The fallback drives each gate straight from an amplifier of gain A whose load holds a replica of its follower.
Then Vg1 - Vg2 carries A dVos, and in weak inversion Iq grows as exp(A dVos / (2 n UT)).
"""

import math
import re

from .bench import run_deck
from .corners import continuous, header, kit_parameter, locked_corners

BOLTZMANN_OVER_Q = 8.617333262e-5     # V/K
IQ_LIMIT = 400e-6
MISMATCH_SIGMAS = 2.8
RESISTOR = "sky130_fd_pr__res_xhigh_po"
RESISTOR_HEAD = 0.0592                # um of each end that the model leaves out of the body

# the budget at the worst corner, A; "generator" branches follow the bias current, "divider" follows 1/R,
# and "clocked" is charge per cycle, which neither moves
BRANCHES = {
    "output stage": (260e-6, "generator"),
    "sense copies": (6e-6, "generator"),
    "class-AB bias": (25e-6, "generator"),
    "amplifier tails and drain regulators": (40e-6, "generator"),
    "bias generator": (10e-6, "generator"),
    "divider": (4.9e-6, "divider"),
    "comparators and clock logic": (5e-6, "clocked"),
    "monitors, ready and clamps": (15e-6, "generator"),
}
BUDGET_TOTAL = 380e-6

# the named generator: a diode-connected nfet_g5v0d10v5 of 50 by 2 um across 400 um of 1 um res_xhigh_po
GENERATOR = {"w": 50, "l": 2, "rw": 1, "rl": 400}


class QuiescentError(ValueError):
    pass


def number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise QuiescentError(f"{name} {value!r} is not a number")
    if positive and value <= 0:
        raise QuiescentError(f"{name} {value!r} must be positive")
    return float(value)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (number("temp", temp) + 273.15)


def standing_error_current(gm_hi, gm_lo, dvos):
    """Current that each amplifier delivers at balance when their offsets differ by dvos."""
    gm_hi, gm_lo = number("gm_hi", gm_hi, True), number("gm_lo", gm_lo, True)
    return gm_hi * gm_lo / (gm_hi + gm_lo) * number("dvos", dvos)


def class_ab_iq(iq0, ib, gm_hi, gm_lo, dvos):
    """Iq of the class-AB stage; fails once a replica would carry no current."""
    iq0, ib = number("iq0", iq0, True), number("ib", ib, True)
    floating = ib + standing_error_current(gm_hi, gm_lo, dvos)
    if floating <= 0:
        raise QuiescentError(f"the replicas carry {floating:.3g} A, so the floating bias has lost Iq")
    return iq0 * floating / ib


def class_ab_sigma(iq0, ib, gm_hi, gm_lo, sigma_dvos):
    """Spread of Iq from the spread of dVos; the stage is linear in dVos."""
    if number("sigma_dvos", sigma_dvos) < 0:
        raise QuiescentError(f"sigma_dvos {sigma_dvos!r} is negative")
    return number("iq0", iq0, True) * standing_error_current(gm_hi, gm_lo, sigma_dvos) / number("ib", ib, True)


def least_bias(gm_hi, gm_lo, sigma_dvos, sigmas=3):
    """Ib that keeps both replicas on at `sigmas` of the offset difference."""
    return standing_error_current(gm_hi, gm_lo, sigmas * number("sigma_dvos", sigma_dvos, True))


def fallback_iq(iq0, gain, dvos, slope, temp):
    """Iq of the fallback, both followers in weak inversion with slope factor n."""
    exponent = number("gain", gain, True) * number("dvos", dvos) / (2 * number("slope", slope, True)
                                                                      * thermal_voltage(temp))
    if exponent > 50:
        raise QuiescentError(f"an exponent of {exponent:.3g} is past any operating point")
    return number("iq0", iq0, True) * math.exp(exponent)


def mismatch_margin(nominal, sigma, limit=IQ_LIMIT, sigmas=MISMATCH_SIGMAS):
    """limit - (nominal + 2.8 sigma): negative when the mismatch row would miss."""
    if number("sigma", sigma) < 0:
        raise QuiescentError(f"sigma {sigma!r} is negative")
    return number("limit", limit, True) - (number("nominal", nominal, True) + sigmas * sigma)


def simulate_class_ab(iq0, ib, gm_hi, gm_lo, vos_hi, vos_lo, slope=1.3, temp=27, timeout=30):
    """Iq of the behavioural class-AB deck with exponential followers and replicas."""
    parameters = {"ib": number("ib", ib, True), "ratio": number("iq0", iq0, True) / ib,
                  "gma1": number("gm_hi", gm_hi, True), "gma2": number("gm_lo", gm_lo, True),
                  "vos1": number("vos_hi", vos_hi), "vos2": number("vos_lo", vos_lo),
                  "slope": number("slope", slope, True), "ut": thermal_voltage(temp)}
    return run_deck("class_ab_dc.sp", parameters, ["iq_a", "vint_v"], timeout=timeout)["iq_a"]


def simulate_fallback(iq0, gain, vos_hi, vos_lo, slope=1.3, temp=27, ratio=13, scale=1e-12, timeout=30):
    """Iq of the behavioural fallback deck; the open-loop levels give iq0 at zero offset."""
    ut = thermal_voltage(temp)
    vgs = number("slope", slope, True) * ut * math.log(number("iq0", iq0, True) / (ratio * scale))
    parameters = {"gain": number("gain", gain, True), "vos1": number("vos_hi", vos_hi),
                  "vos2": number("vos_lo", vos_lo), "slope": slope, "ut": ut, "ratio": ratio, "is": scale,
                  "v01": 1.65 + vgs, "v02": 1.65 - vgs}
    return run_deck("fallback_dc.sp", parameters, ["iq_a", "vint_v"], timeout=timeout)["iq_a"]


def resistor_temperature(level, temp):
    """Body resistance at `temp` over that at the model's tnom, from the declared tc1 and tc2 of the kit's model."""
    text = (continuous() / "models_resistors.spice").read_text()
    body = re.search(rf"^\.subckt\s+{RESISTOR}\s.*?^\.ends\s+{RESISTOR}\b", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise QuiescentError(f"no subcircuit {RESISTOR} in the kit's resistor models")
    number_pattern = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    model = re.search(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({number_pattern})\s*([-+]\s*{number_pattern})"
                      rf"\s*\*\s*sw_{RESISTOR}_rs\s*\}}\s+tc2\s*=\s*({number_pattern})\s+tnom\s*=\s*"
                      rf"({number_pattern})", body.group(0), re.MULTILINE)
    if not model:
        raise QuiescentError(f"the body model of {RESISTOR} has no tc1, tc2 and tnom in the expected form")
    base, per_sheet, tc2, tnom = (float(model.group(k).replace(" ", "")) for k in range(1, 5))
    sheet = kit_parameter(f"sw_{RESISTOR}_rs", level, "res")
    tc1 = base + per_sheet * sheet
    step = number("temp", temp) - tnom
    return 1 + tc1 * step + tc2 * step ** 2


def resistor_ratio(level, temp):
    """Body resistance at a level and temperature over that at nominal and 27 C."""
    nominal = kit_parameter(f"sw_{RESISTOR}_rs", "nom", "res")
    sheet = kit_parameter(f"sw_{RESISTOR}_rs", level, "res")
    return sheet / nominal * resistor_temperature(level, temp) / resistor_temperature("nom", 27)


def generator_currents(generator=GENERATOR, timeout=60):
    """Bias current in A of the named generator at the 15 points, from one kit run per corner."""
    currents = {}
    for corner, (_, res, _) in locked_corners().items():
        lengths = {}
        for name, temp in (("cold", -40), ("room", 27), ("hot", 125)):
            # the kit's run holds the body at its tnom value, so the length carries the temperature factor
            factor = resistor_temperature(res, temp)
            lengths[f"rl_{name}"] = (generator["rl"] - RESISTOR_HEAD) * factor + RESISTOR_HEAD
        parameters = {"w": generator["w"], "l": generator["l"], "rw": generator["rw"], **lengths}
        found = run_deck("vgs_over_r.sp", parameters, ["i_cold", "i_room", "i_hot"], header=header(corner, 27),
                         timeout=timeout)
        for name, temp in (("cold", -40), ("room", 27), ("hot", 125)):
            currents[(corner, temp)] = number(f"current at {corner} {temp} C", found[f"i_{name}"], True)
    return currents


def budget(currents, branches=BRANCHES):
    """Each branch and the total in A at every point, each branch at its budget where it is largest.

    `currents` maps (corner, temp) to the generator's current. A generator branch scales with it, the divider
    with 1 / R of the corner's resistor level, and the clocked branch stays.
    """
    if not currents:
        raise QuiescentError("no generator currents")
    levels = {corner: res for corner, (_, res, _) in locked_corners().items()}
    for place, value in currents.items():
        number(f"current at {place}", value, True)
        if place[0] not in levels:
            raise QuiescentError(f"{place[0]!r} is not a locked corner")
    conductance = {place: 1 / resistor_ratio(levels[place[0]], place[1]) for place in currents}
    scales = {"generator": currents, "divider": conductance, "clocked": {place: 1.0 for place in currents}}
    table = {}
    for place in currents:
        row = {}
        for name, (largest, rule) in branches.items():
            if rule not in scales:
                raise QuiescentError(f"branch {name} follows {rule!r}, which is no rule")
            scale = scales[rule]
            row[name] = largest * scale[place] / max(scale.values())
        row["total"] = sum(row.values())
        table[place] = row
    return table


def worst(table, branch="total", pick=max):
    """The place and value of the largest (or with pick=min, the least) figure of a branch."""
    if not table:
        raise QuiescentError("no points")
    try:
        place = pick(table, key=lambda p: table[p][branch])
    except KeyError:
        raise QuiescentError(f"no branch {branch!r}") from None
    return place, table[place][branch]
