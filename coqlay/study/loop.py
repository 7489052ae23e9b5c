"""Open-loop gain of the two-branch regulator: eq. (1) and (2) of the charge-recycling paper, and the node model.

Each amplifier drives its follower's gate, and both followers drive vint. A follower's gate sees its hold
capacitor and drain overlap to a rail, and its Cgs to vint. Eq. (1) treats each branch alone, with the other
follower holding vint, so a gate moves vint by gm_k / (gm1 + gm2) and Cgs carries the rest of the swing. With
equal followers and no hold capacitance that is the paper's w2 = 2 / (Cgs1 ro1).

The sum of the two branches has its zero at the harmonic mean of w2 and w4, 2 w2 w4 / (w2 + w4). Eq. (2) as
printed puts it at the arithmetic mean, which holds only for w2 = w4 and otherwise lies (w2 - w4)^2 / (2 (w2 +
w4)) higher, so `reduced` uses the derived zero.

Both amplifiers see the same input, so both gates move and Cgs sees less swing than eq. (1) assumes. The phase
margin is therefore taken from the node equations of g1, g2 and vint, which the behavioural deck matches. Eq. (1)
is kept for its poles; with 1 nF on vint it reads about 5 deg more margin than the nodes.
"""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq

from .bench import run_deck

# frequency grid of the phase-margin search, Hz
LOWEST, HIGHEST, PER_DECADE = 1.0, 1e11, 200


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Small-signal loop in SI units; pairs are (amp_hi and M1, amp_lo and M2)."""

    gm_amp: tuple
    ro_amp: tuple
    gm_follower: tuple
    c_follow: tuple        # gate to vint: Cgs, and Cgb where the body sits on vint
    c_hold: tuple          # gate to a rail: hold capacitor and Cgd
    c_out: float           # vint to the rails: decap and domain capacitance
    g_load: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            pair = value if isinstance(value, tuple) else (value,)
            if field.type is tuple and len(pair) != 2:
                raise LoopError(f"{field.name}: {value!r} is not a pair")
            for item in pair:
                if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                    raise LoopError(f"{field.name}: {item!r} is not a number")
                if item < 0:
                    raise LoopError(f"{field.name}: {item!r} is negative")
        for name in ("gm_amp", "ro_amp", "gm_follower"):
            if min(getattr(self, name)) <= 0:
                raise LoopError(f"{name}: {getattr(self, name)!r} must be positive")
        if self.c_out + min(self.c_follow) + min(self.c_hold) <= 0:
            raise LoopError("the loop needs some capacitance on each node")

    @property
    def gm_sum(self):
        return sum(self.gm_follower)

    @property
    def dc_gain(self):
        """Loop gain at DC: each amplifier's gain times its follower's share of vint."""
        share = [gm / (self.gm_sum + self.g_load) for gm in self.gm_follower]
        return sum(a * r * s for a, r, s in zip(self.gm_amp, self.ro_amp, share))

    def gate_capacitance(self, k):
        """Capacitance that amplifier k charges while the other follower holds vint."""
        return self.c_hold[k] + self.c_follow[k] * (1 - self.gm_follower[k] / self.gm_sum)

    def gate_pole(self, k):
        """w2 (k = 0) or w4 (k = 1) in rad/s."""
        return 1 / (self.ro_amp[k] * self.gate_capacitance(k))

    @property
    def output_pole(self):
        """(gm1 + gm2) / C in rad/s, with the gates held by their hold capacitance."""
        held = sum(cf * ch / (cf + ch) if cf + ch else 0 for cf, ch in zip(self.c_follow, self.c_hold))
        return (self.gm_sum + self.g_load) / (self.c_out + held)

    def branch_sum(self, s):
        """Eq. (1) with unequal branches: each branch's share of the gain over its gate pole and the output pole."""
        s = np.asarray(s, dtype=complex)
        share = [gm / (self.gm_sum + self.g_load) for gm in self.gm_follower]
        total = sum(a * r * sh / (1 + s / self.gate_pole(k))
                    for k, (a, r, sh) in enumerate(zip(self.gm_amp, self.ro_amp, share)))
        return total / (1 + s / self.output_pole)

    def node_matrix(self, x, closed):
        """Admittances of g1, g2 and vint at s = x; closed ties the amplifiers' input to vint."""
        (a1, a2), (r1, r2) = self.gm_amp, self.ro_amp
        (m1, m2), (f1, f2), (h1, h2) = self.gm_follower, self.c_follow, self.c_hold
        tie = (a1, a2) if closed else (0, 0)
        return np.array([
            [1 / r1 + x * (h1 + f1), 0, tie[0] - x * f1],
            [0, 1 / r2 + x * (h2 + f2), tie[1] - x * f2],
            [-(m1 + x * f1), -(m2 + x * f2), m1 + m2 + x * (f1 + f2 + self.c_out) + self.g_load],
        ])

    def nodes(self, s):
        """Loop gain -v(vint) / v(vsense) of the node equations at g1, g2 and vint."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        drive = np.array([-self.gm_amp[0], -self.gm_amp[1], 0])
        return np.array([-np.linalg.solve(self.node_matrix(x, False), drive)[2] for x in s])

    def output_impedance(self, s):
        """Closed-loop impedance at vint in ohm, vsense tied to vint."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        return np.array([np.linalg.solve(self.node_matrix(x, True), np.array([0, 0, 1]))[2] for x in s])

    def crossing(self, form="nodes"):
        """Unity-gain frequency in Hz and phase margin in degrees of the chosen form."""
        return margin(self.gain(form))

    def gain(self, form):
        forms = {"nodes": self.nodes, "branches": self.branch_sum}
        try:
            return forms[form]
        except KeyError:
            raise LoopError(f"form {form!r} is none of {', '.join(forms)}") from None


def margin(gain):
    """First unity-gain crossing in Hz and its phase margin in degrees of gain(s), searched on a log grid."""
    freqs = np.logspace(math.log10(LOWEST), math.log10(HIGHEST),
                        int(PER_DECADE * math.log10(HIGHEST / LOWEST)) + 1)
    values = gain(2j * np.pi * freqs)
    if not np.all(np.isfinite(values)):
        raise LoopError("the loop gain is not finite on the search grid")
    return crossing_of(freqs, values, exact=gain)


def crossing_of(freqs, values, exact=None):
    """First fall of |gain| through 1 and 180 deg plus the unwrapped phase there; a gain that never crosses fails."""
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != values.shape or len(freqs) < 2:
        raise LoopError("frequencies and gains must be two lists of one length, two points at least")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(values))) or np.any(np.diff(freqs) <= 0):
        raise LoopError("frequencies must rise and every value must be finite")
    magnitude = np.abs(values)
    if magnitude[0] <= 1:
        raise LoopError(f"the gain is {magnitude[0]:.3g} at {freqs[0]:.3g} Hz, already at or under unity")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falls):
        raise LoopError("the gain never falls through unity")
    k = falls[0]
    phase = np.degrees(np.unwrap(np.angle(values)))
    if exact is not None:
        log_f = brentq(lambda x: math.log(abs(complex(np.atleast_1d(exact(2j * math.pi * 10 ** x))[0]))),
                       math.log10(freqs[k]), math.log10(freqs[k + 1]), xtol=1e-12)
        fc = 10 ** log_f
        step = math.degrees(np.angle(np.atleast_1d(exact(2j * math.pi * fc))[0] / values[k]))
        return float(fc), float(180 + phase[k] + step)
    low, high = math.log(magnitude[k]), math.log(magnitude[k + 1])
    share = low / (low - high)
    log_f = math.log10(freqs[k]) + share * math.log10(freqs[k + 1] / freqs[k])
    return float(10 ** log_f), float(180 + phase[k] + share * (phase[k + 1] - phase[k]))


def branch_zero(w2, w4):
    """Zero of A/2 (1/(1 + s/w2) + 1/(1 + s/w4)): the harmonic mean 2 w2 w4 / (w2 + w4)."""
    for value in (w2, w4):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                or not math.isfinite(value):
            raise LoopError(f"pole {value!r} must be a positive frequency")
    return 2 * w2 * w4 / (w2 + w4)


def printed_zero(w2, w4):
    """Zero of eq. (2) as printed, (w2 + w4) / 2, which holds only for w2 = w4."""
    branch_zero(w2, w4)
    return (w2 + w4) / 2


def reduced(s, a, w2, w4):
    """Eq. (2) with the derived zero: A (1 + s/wz) / ((1 + s/w2)(1 + s/w4))."""
    s = np.asarray(s, dtype=complex)
    return a * (1 + s / branch_zero(w2, w4)) / ((1 + s / w2) * (1 + s / w4))


def paper_poles(gm, cgs1, cgs2, ro1, ro2, c_decap):
    """w1 to w4 of eq. (1), equal follower gm."""
    values = (gm, cgs1, cgs2, ro1, ro2, c_decap)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise LoopError(f"{values!r}: every value must be a positive number")
    return (2 * gm / (cgs1 + c_decap), 2 / (cgs1 * ro1), 2 * gm / (cgs2 + c_decap), 2 / (cgs2 * ro2))


def paper_gain(s, a, poles):
    """Eq. (1) as printed."""
    w1, w2, w3, w4 = poles
    s = np.asarray(s, dtype=complex)
    return a / 2 / ((1 + s / w1) * (1 + s / w2)) + a / 2 / ((1 + s / w3) * (1 + s / w4))


def slew_rate(i_peak, c_gate):
    """Gate slew in V/s of an amplifier that delivers at most i_peak into c_gate."""
    if not (i_peak > 0 and c_gate > 0 and math.isfinite(i_peak) and math.isfinite(c_gate)):
        raise LoopError(f"peak current {i_peak!r} and gate capacitance {c_gate!r} must be positive")
    return i_peak / c_gate


def slew_time(i_peak, c_gate, swing):
    """Time in s to move a gate by `swing` volts at the slew limit."""
    if not (math.isfinite(swing) and swing >= 0):
        raise LoopError(f"swing {swing!r} must be a voltage of zero or more")
    return swing / slew_rate(i_peak, c_gate)


def needed_gm(di, dv):
    """gm1 + gm2 that a small-signal loop needs for a step di within dv, independent of C."""
    if not (di > 0 and dv > 0):
        raise LoopError(f"step {di!r} and window {dv!r} must be positive")
    return di / dv


def peak_impedance(loop, lowest=1e3, highest=1e9):
    """Largest closed-loop |Z| at vint in ohm and its frequency in Hz."""
    freqs = np.logspace(math.log10(lowest), math.log10(highest), int(PER_DECADE * math.log10(highest / lowest)) + 1)
    magnitude = np.abs(loop.output_impedance(2j * np.pi * freqs))
    k = int(np.argmax(magnitude))
    return float(magnitude[k]), float(freqs[k])


def deck_parameters(loop):
    return {"gma1": loop.gm_amp[0], "gma2": loop.gm_amp[1], "ro1": loop.ro_amp[0], "ro2": loop.ro_amp[1],
            "gm1": loop.gm_follower[0], "gm2": loop.gm_follower[1], "cf1": loop.c_follow[0],
            "cf2": loop.c_follow[1], "ch1": loop.c_hold[0], "ch2": loop.c_hold[1], "cout": loop.c_out,
            "gload": loop.g_load}


def simulate(loop, timeout=60):
    """Unity-gain frequency in Hz, phase margin in degrees and DC gain of the behavioural deck."""
    figures = run_deck("loop_ac.sp", deck_parameters(loop), ["dc_gain", "fc_hz", "pm_deg"], timeout=timeout)
    return figures["fc_hz"], figures["pm_deg"], figures["dc_gain"]


def simulate_impedance(loop, timeout=60):
    """Peak closed-loop |Z| at vint in ohm and its frequency, from the behavioural deck closed on itself."""
    figures = run_deck("zout_ac.sp", deck_parameters(loop), ["z_peak_ohm", "f_peak_hz"], timeout=timeout)
    return figures["z_peak_ohm"], figures["f_peak_hz"]


def sweep(loop, added, form="nodes"):
    """(added capacitance, crossing in Hz, margin in degrees) with each value of `added` on vint."""
    if not len(added):
        raise LoopError("no capacitance to sweep")
    rows = []
    for extra in added:
        if isinstance(extra, bool) or not isinstance(extra, (int, float)) or not extra >= 0 \
                or not math.isfinite(extra):
            raise LoopError(f"added capacitance {extra!r} must be zero or more")
        changed = Loop(loop.gm_amp, loop.ro_amp, loop.gm_follower, loop.c_follow, loop.c_hold,
                       loop.c_out + extra, loop.g_load)
        rows.append((extra, *changed.crossing(form)))
    return rows


def least_margin(rows, limit=45.0):
    """The row of least margin and whether it meets `limit`."""
    if not rows:
        raise LoopError("no margins")
    for row in rows:
        if len(row) != 3 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in row):
            raise LoopError(f"{row!r} is no (capacitance, crossing, margin) row")
    row = min(rows, key=lambda r: r[2])
    return row, row[2] >= limit
