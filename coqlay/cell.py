"""A generated cell and its three views."""

import os
from dataclasses import dataclass, field

from . import magic, netlist
from .geometry import Rect, bounds

DIRECTIONS = {"input": "input", "output": "output", "inout": "bidirectional"}


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    layer: str
    rect: Rect

    @property
    def magic_class(self):
        return DIRECTIONS[self.direction]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int


@dataclass(frozen=True)
class Cap:
    name: str
    model: str
    top: str
    bottom: str
    w: int
    l: int


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


@dataclass
class Cell:
    name: str
    source: str
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    subcells: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    ring: object = None

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))

    def pin(self, name, direction, layer, rect):
        if direction not in DIRECTIONS:
            raise ValueError(f"pin {name}: direction '{direction}' is not one of {', '.join(DIRECTIONS)}")
        if any(p.name == name for p in self.pins):
            raise ValueError(f"pin {name} is given twice")
        self.pins.append(Pin(name, direction, layer, rect))

    def device(self, *args, **kwargs):
        self.devices.append(Device(*args, **kwargs))

    def cap(self, *args, **kwargs):
        self.caps.append(Cap(*args, **kwargs))

    def place(self, other, dx, dy, prefix, nets=None):
        """Copy another cell's shapes, devices and capacitors in flat, moved by dx, dy, with nets renamed by `nets`.

        Its pins are left out.
        """
        nets = nets or {}
        for layer, rect in other.shapes:
            self.paint(layer, rect.moved(dx, dy))
        for dev in other.devices:
            d, g, s, b = (nets.get(net, net) for net in (dev.d, dev.g, dev.s, dev.b))
            self.devices.append(Device(f"{prefix}{dev.name}", dev.model, d, g, s, b, dev.w, dev.l))
        for cap in other.caps:
            top, bottom = (nets.get(net, net) for net in (cap.top, cap.bottom))
            self.caps.append(Cap(f"{prefix}{cap.name}", cap.model, top, bottom, cap.w, cap.l))

    @property
    def bbox(self):
        return bounds(rect for _, rect in self.shapes)

    def pin_lines(self):
        return "".join(f"{p.name} {p.direction} {p.layer} "
                       f"{' '.join(f'{v:.3f}' for v in p.rect.um())}\n" for p in self.pins)

    def views(self):
        return {
            f"{self.name}.tcl": magic.render(self),
            f"{self.name}.spice": netlist.render(self),
            f"{self.name}.pins": self.pin_lines(),
        }

    def write(self, folder):
        # every view is rendered before any file is touched, and each file is renamed into place whole
        views = self.views()
        os.makedirs(folder, exist_ok=True)
        for name, text in views.items():
            temp = os.path.join(folder, f".tmp-{os.getpid()}-{name}")
            if os.path.lexists(temp):
                os.unlink(temp)
            # the umask sets the mode, as for any new file, where mkstemp would give 0600
            handle = os.open(temp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
            try:
                with os.fdopen(handle, "w") as out:
                    out.write(text)
                os.replace(temp, os.path.join(folder, name))
            except BaseException:
                if os.path.exists(temp):
                    os.unlink(temp)
                raise
        return [os.path.join(folder, name) for name in views]
