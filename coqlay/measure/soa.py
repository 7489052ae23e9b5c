import argparse
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

from .ngspice import MeasureError
from .regulator import located, wave

KIT = "sky130_fd_pr__"
RATINGS = {
    "nfet_01v8": 1.98, "pfet_01v8": 1.98, "nfet_01v8_lvt": 1.98, "pfet_01v8_lvt": 1.98, "pfet_01v8_hvt": 1.98,
    "nfet_g5v0d10v5": 5.5, "pfet_g5v0d10v5": 5.5,
    "nfet_03v3_nvt": 3.63,
}
WHICH = ("vgs", "vgd", "vds", "vbs", "vbd")

# ngspice takes a node named gnd as ground anywhere, even a subckt port or an internal net
GROUND = ("0", "gnd")

INLINE_COMMENT = re.compile(r"(\s\$|;).*")
EQUALS = re.compile(r"\s*=\s*")

Instance = namedtuple("Instance", "name nodes cell")
Device = namedtuple("Device", "name model nets")
Stress = namedtuple("Stress", "name model rating vgs vgd vds vbs vbd margin which time")
Summary = namedtuple("Summary", "margin device which time unrated")


# deck text

def kit_file(path):
    """A file of the kit's, under $PDK_ROOT or in a sky130A folder, which is not read because its devices are leaves."""
    root = os.environ.get("PDK_ROOT")
    if root and path.resolve().is_relative_to(Path(root).resolve()):
        return True
    return "sky130A" in path.resolve().parts


def statements(text, folder, title=True, opened=()):
    """Logical lines of a deck with the continuations joined, and the non-kit files it includes spliced in."""
    physical = text.splitlines()[1 if title else 0:]
    joined = []
    for line in physical:
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"continuation line {line!r} follows nothing")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        keyword = line.split()[0].lower()
        if keyword == ".end":
            return
        if keyword not in (".include", ".inc"):
            yield EQUALS.sub("=", line.lower())
            continue
        name = line.split(None, 1)[1].strip("\"' ") if len(line.split()) > 1 else ""
        if not name:
            raise MeasureError("an .include names no file")
        path = Path(os.path.expanduser(name))
        if not path.is_absolute():
            path = Path(folder) / path
        if kit_file(path):
            continue
        if path.resolve() in opened:
            raise MeasureError(f"{path} includes itself")
        try:
            content = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"included file {path} can't be read: {error}") from None
        yield from statements(content, path.parent, False, opened + (path.resolve(),))


def fields(words):
    """Nodes and names ahead of the first parameter."""
    found = []
    for word in words:
        if "=" in word or word == "params:":
            break
        found.append(word)
    return found


def netlist(text, folder=None):
    """Subckt name to (ports, instances), the top level's instances, and the global nodes."""
    cells, top, nodes = {}, [], set()
    open_cells = []
    control = False
    for line in statements(text, folder or os.getcwd()):
        words = line.split()
        keyword = words[0]
        if control:
            control = keyword != ".endc"
        elif keyword == ".control":
            control = True
        elif keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError("a .subckt line names no subckt")
            open_cells.append((words[1], fields(words[2:]), []))
        elif keyword == ".ends":
            if not open_cells:
                raise MeasureError(f"{line!r} closes no subckt")
            name, ports, instances = open_cells.pop()
            if name in cells:
                raise MeasureError(f"subckt {name} is defined twice")
            cells[name] = (ports, instances)
        elif keyword == ".global":
            nodes.update(words[1:])
        elif keyword.startswith("x"):
            parts = fields(words[1:])
            if not parts:
                raise MeasureError(f"instance {keyword} names no subckt")
            instance = Instance(keyword, parts[:-1], parts[-1])
            (open_cells[-1][2] if open_cells else top).append(instance)
    if open_cells:
        raise MeasureError(f"subckt {open_cells[-1][0]} has no .ends")
    return cells, top, nodes


# flattening

def flatten(text, top_skip=(), folder=None):
    """Every kit device reached from the top level, with its hierarchical name and nets named as ngspice names them.

    Ground nets come out as 0. `top_skip` names top-level instances whose devices are left out.
    """
    cells, top, nodes = netlist(text, folder)
    skip = {top_skip.lower()} if isinstance(top_skip, str) else {name.lower() for name in top_skip}
    unknown = skip - {instance.name for instance in top}
    if unknown:
        raise MeasureError(f"no top-level instance {', '.join(sorted(unknown))} to skip")

    def net(node, ports, prefix):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        if node in nodes:
            return node
        return prefix + node

    devices = []

    def visit(instances, ports, prefix, calls):
        for instance in instances:
            name = prefix + instance.name
            nets = tuple(net(node, ports, prefix) for node in instance.nodes)
            if instance.cell.startswith(KIT):
                devices.append(Device(name, instance.cell[len(KIT):], nets))
                continue
            if instance.cell not in cells:
                raise MeasureError(f"{name} calls subckt {instance.cell}, which is never defined")
            if instance.cell in calls:
                raise MeasureError(f"subckt {instance.cell} calls itself through {name}")
            formal, body = cells[instance.cell]
            if len(formal) != len(nets):
                raise MeasureError(f"{name} gives {len(nets)} nodes to subckt {instance.cell}, "
                                   f"which has {len(formal)} ports")
            visit(body, dict(zip(formal, nets)), name + ".", calls + (instance.cell,))

    visit([instance for instance in top if instance.name not in skip], {}, "", ())
    return devices


# raw file

def node_waves(raw, users):
    """Time and the wave of every net in `users` (net to a device that needs it) from a transient's raw file."""
    import numpy as np
    from spicelib import RawRead

    if not os.path.exists(raw):
        raise MeasureError(f"no raw file at {raw}")
    try:
        data = RawRead(str(raw), verbose=False)
        plot = data.get_plot_name()
        found = {name.lower(): name for name in data.get_trace_names()}
    except Exception as error:
        raise MeasureError(f"{raw} can't be read: {error}") from None
    if "transient" not in plot.lower() or "time" not in found:
        raise MeasureError(f"{raw} opens with a {plot or 'nameless'} plot, not a transient")

    def read(name, label, length=None):
        try:
            values = data.get_trace(name).get_wave(0)
        except Exception as error:
            raise MeasureError(f"{raw}: {label} can't be read: {error}") from None
        return wave(label, values, length)

    time = read(found["time"], "time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{raw}: time runs backwards")

    # ngspice names a node's trace v(node), older raw files the bare node
    voltages = {"0": np.zeros(len(time))}
    for net, device in users.items():
        name = found.get(f"v({net})", found.get(net))
        if name is None:
            raise MeasureError(f"{raw} holds no v({net}), which {device} needs")
        voltages[net] = read(name, f"v({net})", len(time))
    return time, voltages


# margins

def stress(device, time, voltages):
    import numpy as np

    drain, gate, source, body = (voltages[net] for net in device.nets)
    differences = {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source, "vbs": body - source,
                   "vbd": body - drain}
    peaks = {}
    for which, difference in differences.items():
        k = int(np.argmax(np.abs(difference)))
        peaks[which] = (abs(float(difference[k])), float(time[k]))
    worst = max(WHICH, key=lambda which: peaks[which][0])
    rating = RATINGS[device.model]
    return Stress(device.name, device.model, rating, *(peaks[which][0] for which in WHICH),
                  rating - peaks[worst][0], worst, peaks[worst][1])


def check(deck_text, raw_path, top_skip=(), folder=None):
    """Per kit MOS device its largest |Vgs|, |Vgd|, |Vds|, |Vbs| and |Vbd| over a transient, its rating and margin,
    and a summary: the smallest margin, its device, which voltage, the time, and the count of kit devices not rated.

    Includes are followed except the kit's, relative ones from `folder` (the current folder when None).
    """
    rated, unrated = [], 0
    for device in flatten(deck_text, top_skip, folder):
        if "fet" not in device.model:
            unrated += 1
            continue
        if device.model not in RATINGS:
            raise MeasureError(f"{device.name}: no rating for kit device {KIT}{device.model}")
        if len(device.nets) != 4:
            raise MeasureError(f"{device.name} has {len(device.nets)} nodes, not d g s b")
        rated.append(device)
    if not rated:
        raise MeasureError("the deck holds no kit MOS device")

    users = {}
    for device in rated:
        for net in device.nets:
            if net != "0":
                users.setdefault(net, device.name)
    time, voltages = node_waves(raw_path, users)

    records = [stress(device, time, voltages) for device in rated]
    worst = min(records, key=lambda record: record.margin)
    return records, Summary(worst.margin, worst.name, worst.which, worst.time, unrated)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coqlay.measure.soa",
                                     description="smallest margin of the kit MOS devices' voltages against their "
                                                 "ratings over a transient; relative paths are taken in "
                                                 "$SIGNOFF_DIR when it is set")
    parser.add_argument("deck", help="the deck, whose non-kit includes are followed")
    parser.add_argument("raw", help="raw file of the deck's transient with every node saved")
    parser.add_argument("--skip", action="append", default=[], help="top-level instance not judged")
    options = parser.parse_args(argv)
    try:
        deck = Path(located(options.deck))
        try:
            text = deck.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"deck {deck} can't be read: {error}") from None
        records, summary = check(text, located(options.raw), options.skip, deck.parent)
    except (MeasureError, ImportError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    worst = next(record for record in records if record.name == summary.device)
    print(f"soa_margin_mv = {summary.margin * 1e3:.6g}")
    print(f"soa_worst = {worst.name} {worst.model} {worst.which} {getattr(worst, worst.which):.4g} V "
          f"at {worst.time:.6g} s, rated {worst.rating:g} V")
    print(f"soa_unrated = {summary.unrated}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
