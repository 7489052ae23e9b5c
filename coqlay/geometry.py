"""Rectangles in integer nanometres."""

from dataclasses import dataclass

GRID = 5


def half(length):
    """Half a length, rounded down to the grid, so that a centred shape stays on the grid."""
    return GRID * (length // (2 * GRID))


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @classmethod
    def centred(cls, cx, cy, width, height):
        x0, y0 = cx - half(width), cy - half(height)
        return cls(x0, y0, x0 + width, y0 + height)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def um(self):
        return tuple(v / 1000 for v in (self.x0, self.y0, self.x1, self.y1))


def bounds(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles")
    box = rects[0]
    for r in rects[1:]:
        box = box.union(r)
    return box


def uncovered(targets, cover):
    """The parts of the rectangles `targets` that no rectangle of `cover` overlaps, as rectangles."""
    left = []
    for target in targets:
        xs = sorted({target.x0, target.x1} | {v for r in cover for v in (r.x0, r.x1) if target.x0 < v < target.x1})
        ys = sorted({target.y0, target.y1} | {v for r in cover for v in (r.y0, r.y1) if target.y0 < v < target.y1})
        for x0, x1 in zip(xs, xs[1:]):
            for y0, y1 in zip(ys, ys[1:]):
                if not any(r.x0 <= x0 and x1 <= r.x1 and r.y0 <= y0 and y1 <= r.y1 for r in cover):
                    left.append(Rect(x0, y0, x1, y1))
    return left
