"""Hand figures for the differential pair."""

import math

from ..kit import AVT, flavour as get_flavour


def offset_sigma_mv(flavour, w, l, fingers):
    """Pelgrom spread of the input offset, in mV, of a pair with `fingers` fingers a device, W and L in um.

    The kit's models give these devices a threshold mismatch and nothing else, drawn for every finger on its own,
    so each device averages the shifts of its fingers and the offset is the difference of two such averages.
    For n18 and nnat the figure leaves out the kit's size factor given with AVT, so it reads low by that factor.
    """
    get_flavour(flavour)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers: {fingers!r} is not a positive whole number")
    if not all(isinstance(size, (int, float)) and math.isfinite(size) and size > 0 for size in (w, l)):
        raise ValueError(f"w and l must be positive lengths in um, not {w!r} and {l!r}")
    return 1000 * math.sqrt(2) * AVT[flavour] / math.sqrt(w * l * fingers)
