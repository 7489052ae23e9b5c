"""Ratioed current mirror in unit fingers about a common centroid."""

from ..kit import KitError, flavour as get_flavour
from . import mos_row

REF, OUT = "A", "B"


def spread(m, n):
    """m of REF and n of OUT as evenly as Bresenham spreads them."""
    seq, placed = [], 0
    for i in range(m + n):
        want = round((i + 1) * m / (m + n))
        if want > placed:
            seq.append(REF)
            placed += 1
        else:
            seq.append(OUT)
    return seq


def order(m, n):
    """Finger order, reference and output in one palindrome.

    A unit is two fingers on a shared drain. Where both counts are odd no palindrome of units
    exists, so the fingers are spread one by one and the row takes diffusion breaks instead.
    """
    if m % 2 and n % 2:
        half = spread(m, n)
        return "".join(half + half[::-1])
    centre = ""
    if m % 2:
        centre, m = REF, m - 1
    elif n % 2:
        centre, n = OUT, n - 1
    half = spread(m // 2, n // 2)
    units = half + ([centre] if centre else []) + half[::-1]
    return "".join(u * 2 for u in units)


def check_ratio(ratio):
    try:
        m, n = ratio
        m, n = int(m), int(n)
    except (TypeError, ValueError):
        raise KitError("ratio", f"{ratio!r} is not a pair of unit counts") from None
    if (m, n) != tuple(ratio):
        raise KitError("ratio", f"{ratio!r} is not a pair of whole unit counts")
    if m < 1 or n < 1:
        raise KitError("ratio", f"{m}:{n} has a side under one unit")
    return m, n


def mirror(flavour, w, l, ratio, dummies=1, name=None):
    """Diode-connected reference A and output B, m:n units of two fingers each."""
    fl = get_flavour(flavour)
    m, n = check_ratio(ratio)
    if not isinstance(dummies, int) or dummies < 1:
        raise KitError("dummies", f"{dummies!r}: at least one dummy is needed at each end")
    rail = "vss" if fl.polarity == "n" else "vdd"
    pattern = "D" * dummies + order(m, n) + "D" * dummies
    nets = {REF: ("in", "in", rail), OUT: ("out", "in", rail)}
    if name is None:
        name = f"mirror_{fl.name}_{m}x{n}"
    source = f"mirror({flavour!r}, {w}, {l}, ({m}, {n}), dummies={dummies})"
    cell, centres, _ = mos_row.draw(name, flavour, w, l, pattern, nets, body=rail,
                                    ports=["in", "out", rail], source=source)
    cell.centres = centres
    return cell
