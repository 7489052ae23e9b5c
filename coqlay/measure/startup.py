from .ngspice import MeasureError
from .regulator import at, increasing, number, span_check, wave, window

LEVEL = 300e-9
VMID = 1.65
VDD_FINAL = 3.3

# below 1 V of VDD the logic levels mean nothing, and below 1 V across its own domain neither does a ready
# signal, so their edges are not read there
LIVE = 1.0

# final share of VDD, settling band, en-low tail, current average
FINAL = 0.99
BAND = 30e-3
TAIL = 5e-6
AVERAGE = 10e-9
LEAST = 2


def startup(time, vdd, vint, en, ready_top, ready_bot, idd, run, phases, level=LEVEL, vmid=VMID,
            vdd_final=VDD_FINAL):
    """Figures of one run of the startup bench, with where each worst case occurs, as a flat dict.

    Each phase is a dict of its start (the start of a VDD ramp or an en rise) and its load steps, the times at
    which the domains step after ready rises. A phase ends where the next one starts, the last at the end of the
    run. `idd` is the current that the VDD source delivers, and `run` is the logic node that falls when the
    followers' hold ends. The en-low figures are None when en never falls, and the step figures when no phase
    has steps.
    """
    import numpy as np

    time = increasing("time", time)
    count = len(time)
    vdd = wave("vdd", vdd, count)
    vint = wave("vint", vint, count)
    en = wave("en", en, count)
    top = wave("ready_top", ready_top, count)
    bottom = wave("ready_bot", ready_bot, count)
    idd = wave("idd", idd, count)
    run = wave("run", run, count)
    level = number("level", level)
    vmid = number("vmid", vmid)
    vdd_final = number("vdd_final", vdd_final)
    starts, steps = schedule(phases, time, level)
    ends = starts[1:] + [float(time[-1])]

    # edges
    live = vdd > LIVE
    en_rises, en_falls = edges(time, en - vdd / 2, live)
    _, holds = edges(time, run - vdd / 2, live)

    figures = {}

    # device stress
    gap = vdd - vint
    k, j = int(np.argmax(gap)), int(np.argmax(vint))
    figures.update(vtop_max_v=float(gap[k]), vtop_max_time_s=float(time[k]),
                   vbot_max_v=float(vint[j]), vbot_max_time_s=float(time[j]))

    # ready
    rises = []
    for which, signal, low, high in (("ready_top", top, vint, vdd), ("ready_bot", bottom, 0, vint)):
        span = high - low
        ratio = np.divide(signal - low, span, out=np.zeros(count), where=span > 0)
        rises += ready_rises(which, time, vdd, vint, ratio - 0.5, live & (span > LIVE), starts, ends, steps, en_falls,
                             level, vmid, vdd_final)
    rises.sort(key=lambda rise: rise[2])
    worst = max(rises, key=lambda rise: rise[3])
    figures.update(vint_ready_mv=worst[3], vint_ready_time_s=worst[2], ready_rises=rises)

    # settling after the ramp
    stop = steps[0][0] if steps[0] else ends[0]
    figures["t_settle_us"] = settling(time, vdd, vint, starts[0], stop, vdd_final) * 1e6

    # en low
    figures.update(enlow(time, vint, idd, en_rises, en_falls, holds))

    # steps
    worst = None
    for p, times in enumerate(steps):
        for k, start in enumerate(times):
            _, values = window(time, vint, start, start + level, LEAST)
            swing = float(values.max() - values.min())
            if worst is None or swing > worst[0]:
                worst = (swing, p, k)
    if worst is None:
        figures.update(step_pp_mv=None, step_phase=None, step_level=None)
    else:
        figures.update(step_pp_mv=worst[0] * 1e3, step_phase=worst[1], step_level=worst[2])
    return figures


def schedule(phases, time, level):
    try:
        phases = list(phases)
    except TypeError:
        raise MeasureError("the phases are not a list") from None
    if not phases:
        raise MeasureError("no phase")

    starts, steps = [], []
    for p, phase in enumerate(phases):
        try:
            start, times = phase["start"], list(phase["steps"])
        except (TypeError, KeyError):
            raise MeasureError(f"phase {p} is not a start and a list of steps") from None
        start = number(f"the start of phase {p}", start, positive=False)
        times = [number(f"step {k} of phase {p}", moment, positive=False) for k, moment in enumerate(times)]
        if starts and start <= starts[-1]:
            raise MeasureError(f"phase {p} starts at {start:.6g} s, not after phase {p - 1} at {starts[-1]:.6g} s")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise MeasureError(f"the steps of phase {p} are not increasing")
        starts.append(start)
        steps.append(times)

    slack = 1e-6 * level
    span_check(time, starts[0], starts[-1], slack)
    ends = starts[1:] + [float(time[-1])]
    for p, (start, end, times) in enumerate(zip(starts, ends, steps)):
        if not times:
            continue
        if times[0] <= start:
            raise MeasureError(f"phase {p} steps at {times[0]:.6g} s, not after its start at {start:.6g} s")
        for moment in times:
            span_check(time, moment, moment + level, slack)
        if times[-1] + level > end + slack:
            raise MeasureError(f"the last step window of phase {p} ends at {times[-1] + level:.6g} s, after the "
                               f"phase ends at {end:.6g} s")
    return starts, steps


def edges(time, signal, live):
    """Times where signal crosses zero upward and downward, between neighbouring samples that are both live."""
    import numpy as np

    high = signal >= 0
    pair = live[:-1] & live[1:]
    up = np.nonzero(pair & ~high[:-1] & high[1:])[0]
    down = np.nonzero(pair & high[:-1] & ~high[1:])[0]

    def crossing(index):
        share = -signal[index] / (signal[index + 1] - signal[index])
        return time[index] + share * (time[index + 1] - time[index])

    return crossing(up), crossing(down)


def ready_rises(which, time, vdd, vint, signal, live, starts, ends, steps, en_falls, level, vmid, vdd_final):
    """(phase, which, time, |vint - vmid| in mV) of the one rise of a ready signal in each phase."""
    up, down = edges(time, signal, live)
    if len(up) and up[0] < starts[0]:
        raise MeasureError(f"{which} rises at {up[0]:.6g} s, before phase 0 starts at {starts[0]:.6g} s")

    rises = []
    for p, (start, end, times) in enumerate(zip(starts, ends, steps)):
        inside = up[up >= start] if p == len(starts) - 1 else up[(up >= start) & (up < end)]
        if not len(inside):
            raise MeasureError(f"{which} does not rise in phase {p}, from {start:.6g} to {end:.6g} s")
        if len(inside) > 1:
            moments = ", ".join(f"{moment:.6g}" for moment in inside)
            raise MeasureError(f"{which} rises {len(inside)} times in phase {p}, at {moments} s")
        moment = float(inside[0])
        if moment <= start:
            raise MeasureError(f"{which} rises at {moment:.6g} s, at the start of phase {p}")
        first = times[0] if times else end
        if moment >= first:
            raise MeasureError(f"{which} rises at {moment:.6g} s, at or after the first step of phase {p} at "
                               f"{first:.6g} s")
        supply = at(time, vdd, moment)
        if supply < FINAL * vdd_final:
            raise MeasureError(f"{which} rises at {moment:.6g} s in phase {p} with VDD at {supply:.4g} V, below "
                               f"{FINAL:g} of {vdd_final:g} V")
        rises.append((p, which, moment, abs(at(time, vint, moment) - vmid) * 1e3))

        # the en fall that ends the phase lets ready fall, even inside a late window
        falls = en_falls[(en_falls > start) & (en_falls < end)]
        cut = falls[0] if len(falls) else end
        for k, step in enumerate(times):
            fallen = down[(down >= step) & (down < min(step + level, cut))]
            if len(fallen):
                raise MeasureError(f"{which} falls at {fallen[0]:.6g} s, inside step window {k} of phase {p}")
    return rises


def settling(time, vdd, vint, start, stop, vdd_final):
    """Time from VDD first reaching 0.99 of its final value to the last moment before stop at which vint is more
    than 30 mV from vdd/2, or 0 when there is none."""
    import numpy as np

    threshold = FINAL * vdd_final
    final = start
    if at(time, vdd, start) < threshold:
        reached = np.nonzero((time > start) & (vdd >= threshold))[0]
        if not len(reached):
            raise MeasureError(f"VDD never reaches {FINAL:g} of {vdd_final:g} V in phase 0")
        j = int(reached[0])
        share = (threshold - vdd[j - 1]) / (vdd[j] - vdd[j - 1])
        final = float(time[j - 1] + share * (time[j] - time[j - 1]))
    if final >= stop:
        raise MeasureError(f"VDD reaches {FINAL:g} of {vdd_final:g} V at {final:.6g} s, not before phase 0 steps "
                           f"at {stop:.6g} s")

    moments, deviation = window(time, vint - vdd / 2, final, stop, 0)
    outside = np.nonzero(np.abs(deviation) > BAND)[0]
    if not len(outside):
        return 0.0
    k = int(outside[-1])
    if k == len(moments) - 1:
        raise MeasureError(f"vint is {deviation[k] * 1e3:.4g} mV from vdd/2 when phase 0 steps at {stop:.6g} s, so "
                           "it never settles")
    edge = BAND if deviation[k] > 0 else -BAND
    share = (edge - deviation[k]) / (deviation[k + 1] - deviation[k])
    return float(moments[k] + share * (moments[k + 1] - moments[k]) - final)


def enlow(time, vint, idd, en_rises, en_falls, holds):
    """The worst figures over the en-low intervals, each from an en fall to the next en rise, and their intervals."""
    import numpy as np

    charge = np.concatenate(([0.0], np.cumsum((idd[1:] + idd[:-1]) * np.diff(time) / 2)))
    averages, peaks, ripples = [], [], []
    for fall in en_falls:
        later = en_rises[en_rises > fall]
        if not len(later):
            raise MeasureError(f"en falls at {fall:.6g} s and never rises")
        rise = float(later[0])
        if rise - fall < TAIL + AVERAGE:
            raise MeasureError(f"en is low for {(rise - fall) * 1e6:.6g} us from {fall:.6g} s, shorter than "
                               f"{(TAIL + AVERAGE) * 1e6:g} us")
        ends = holds[(holds > fall) & (holds < rise)]
        if not len(ends):
            raise MeasureError(f"run does not fall between the en fall at {fall:.6g} s and the en rise at "
                               f"{rise:.6g} s")
        hold = float(ends[0])
        if rise - hold < AVERAGE:
            raise MeasureError(f"the hold ends at {hold:.6g} s, less than {AVERAGE * 1e9:g} ns before en rises at "
                               f"{rise:.6g} s")

        # last 5 us
        moments, current = window(time, idd, rise - TAIL, rise, LEAST)
        averages.append(float(np.sum((current[1:] + current[:-1]) * np.diff(moments)) / 2 / TAIL))
        _, values = window(time, vint, rise - TAIL, rise, LEAST)
        ripples.append(float(values.max() - values.min()))

        # 10 ns average, windows on both edges
        inside = time[(time >= hold) & (time <= rise)]
        begins = np.concatenate(([hold, rise - AVERAGE], inside, inside - AVERAGE))
        begins = begins[(begins >= hold) & (begins <= rise - AVERAGE)]
        flow = np.interp(begins + AVERAGE, time, charge) - np.interp(begins, time, charge)
        peaks.append(float(np.max(flow)) / AVERAGE)

    if not averages:
        return dict(enlow_idd_ua=None, enlow_interval=None, enlow_idd_peak_ma=None, enlow_idd_peak_interval=None,
                    enlow_ripple_mv=None, enlow_ripple_interval=None)
    average, peak, ripple = (int(np.argmax(values)) for values in (averages, peaks, ripples))
    return dict(enlow_idd_ua=averages[average] * 1e6, enlow_interval=average,
                enlow_idd_peak_ma=peaks[peak] * 1e3, enlow_idd_peak_interval=peak,
                enlow_ripple_mv=ripples[ripple] * 1e3, enlow_ripple_interval=ripple)
