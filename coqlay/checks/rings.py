import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from ..kit import GDS_LABELS as LABELS, GDS_LAYERS as LAYERS

# lower conductor, cut, upper conductor
JOINS = (
    ("ptap", "licon1", "li1"),
    ("ntap", "licon1", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
)

GDS_HEADER = b"\x00\x06\x00\x02"
SHOWN = 5


class CheckError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} can't be read: {str(error).splitlines()[0]}") from None

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        raise CheckError(f"{path} has {len(tops)} top cells ({', '.join(sorted(cell.name for cell in tops))})")
    top = tops[0]
    if top.name != path.stem:
        raise CheckError(f"top cell {top.name} is not named after the file")

    if all(db.Region(top.begin_shapes_rec(index)).is_empty() for index in layout.layer_indexes()):
        raise CheckError("no shapes")
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(number, datatype))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        # keep shapes that touch only at a corner apart, so a ring closed at a single point stays open
        region.min_coherence = True
        layers[name] = region.merged()

    # a label with no name can't tie a net to anything
    layers["labels"] = {}
    for name, pairs in LABELS.items():
        labels = db.Texts()
        for number, datatype in pairs:
            index = layout.find_layer(db.LayerInfo(number, datatype))
            if index is None:
                continue
            for text in db.Texts(top.begin_shapes_rec(index)).each():
                if text.string.strip():
                    labels.insert(text)
        layers["labels"][name] = labels
    return layout.dbu, layers


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


def within(inner, outer):
    return (inner - outer).is_empty()


def enclosing(gate, taps):
    return [db.Region(ring) for ring in taps.each() if any(within(gate, hole) for hole in holes(ring))]


def labelled(dbu, layers):
    """The tap shapes, by implant, that are joined through contacts and vias to a text label."""
    extractor = db.LayoutToNetlist("rings", dbu)

    # the extractor joins shapes that merely touch, so every conductor is shrunk by one database unit, to keep
    # shapes meeting at a corner apart, as the ring test does, and to let a cut join only what it overlaps
    conductors = {
        "ptap": layers["tap"] & layers["psdm"],
        "ntap": layers["tap"] & layers["nsdm"],
        **{name: layers[name] for name in LABELS},
    }
    conductors = {name: region.sized(-1) for name, region in conductors.items()}
    for name, region in conductors.items():
        extractor.register(region, name)
        extractor.connect(region)
    cuts = {cut: layers[cut] for _, cut, _ in JOINS}
    for name, region in cuts.items():
        extractor.register(region, name)
    for lower, cut, upper in JOINS:
        extractor.connect(conductors[lower], cuts[cut])
        extractor.connect(cuts[cut], conductors[upper])

    # a label on the edge of a shape lies one unit outside the shrunk shape, so each label is a box reaching
    # one unit each way
    marks = {}
    for name, labels in layers["labels"].items():
        marks[name] = db.Region()
        for label in labels.each():
            marks[name].insert(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
        extractor.register(marks[name], f"{name} labels")
        extractor.connect(conductors[name], marks[name])
    extractor.extract_netlist()

    taps = {"ptap": db.Region(), "ntap": db.Region()}
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            if all(extractor.shapes_of_net(net, region).is_empty() for region in marks.values()):
                continue
            for name, region in taps.items():
                region += extractor.shapes_of_net(net, conductors[name])
    return taps


def tied(rings, taps):
    return any(not taps.overlapping(ring).is_empty() for ring in rings)


def gate_type(gate, layers, p_plus):
    """(name, None) such as ("PMOS lvt", None), or (None, message) where the threshold implant can't be told."""
    under, touched = {}, {}
    for implant in ("lvtn", "hvtp"):
        under[implant] = within(gate, layers[implant])
        touched[implant] = not (gate & layers[implant]).is_empty()
        if touched[implant] and not under[implant]:
            return None, f"gate at {{}} um is partly under {implant}"
    if under["lvtn"] and under["hvtp"]:
        return None, "gate at {} um is under both lvtn and hvtp"
    if under["hvtp"] and not p_plus:
        return None, "n+ gate at {} um is under hvtp"
    thick = within(gate, layers["hvi"])
    if under["lvtn"] and thick and p_plus:
        return None, "thick-oxide p+ gate at {} um is under lvtn"
    if under["hvtp"] and thick:
        return None, "thick-oxide p+ gate at {} um is under hvtp"

    # the native NMOS (nfet_03v3_nvt) is a thick-oxide gate under lvtn
    polarity = "PMOS" if p_plus else "NMOS"
    if under["lvtn"]:
        return polarity + (" native" if thick else " lvt"), None
    if under["hvtp"]:
        return polarity + " hvt", None
    return polarity, None


def gate_problem(gate, layers, wells, tapped):
    """(kind, message) for a gate that fails or can't be judged, None for a ringed one."""
    p_plus = within(gate, layers["psdm"])
    n_plus = within(gate, layers["nsdm"])
    if p_plus and n_plus:
        return "error", "gate at {} um is under both psdm and nsdm"
    if not (p_plus or n_plus):
        return "error", "gate at {} um is not wholly under psdm or nsdm"
    name, unknown = gate_type(gate, layers, p_plus)
    if unknown:
        return "error", unknown

    well = next((well for well in wells if within(gate, well)), None)
    outside = (gate & layers["nwell"]).is_empty()
    if well is None and not outside:
        return "error", "gate at {} um straddles an n-well edge"
    if p_plus and outside:
        return "error", "p+ gate at {} um is outside every n-well"
    if n_plus and not outside:
        return "error", "n+ gate at {} um is inside an n-well"

    if p_plus:
        rings = enclosing(gate, layers["tap"] & layers["nsdm"] & well)
        if not rings:
            return "fail", f"no closed n-well ring in the n-well holding the {name} gate at {{}} um"
        if not tied(rings, tapped["ntap"]):
            return "fail", f"n-well ring in the n-well holding the {name} gate at {{}} um is tied to no labelled net"
    else:
        rings = enclosing(gate, (layers["tap"] & layers["psdm"]) - layers["nwell"])
        if not rings:
            return "fail", f"no closed p+ ring around the {name} gate at {{}} um"
        if not tied(rings, tapped["ptap"]):
            return "fail", f"p+ ring around the {name} gate at {{}} um is tied to no labelled net"
    return None


def dnwell_rings(region, nwell):
    # the edge must lie strictly inside the n-well, so a band one database unit to each side of it must be covered
    band = region.sized(1) - region.sized(-1)
    if not within(band, nwell):
        return []
    return [db.Region(loop) for loop in nwell.interacting(band).each()
            if any(not (hole & region).is_empty() for hole in holes(loop))]


def place(box, dbu):
    centre = box.center()
    return f"{centre.x * dbu:.3f}, {centre.y * dbu:.3f}"


def findings(dbu, layers):
    """Failures and undecided cases as (kind, message), the gates of one diffusion island reported together."""
    wells = [db.Region(polygon) for polygon in layers["nwell"].each()]
    diffs = [db.Region(polygon) for polygon in layers["diff"].each()]
    tapped = labelled(dbu, layers)
    groups = {}
    for polygon in (layers["poly"] & layers["diff"]).each():
        gate = db.Region(polygon)
        problem = gate_problem(gate, layers, wells, tapped)
        if problem is None:
            continue
        row = next(n for n, diff in enumerate(diffs) if within(gate, diff))
        key = problem + (row,)
        groups[key] = groups.get(key, db.Region()) + gate

    found = [(kind, message.format(place(gates.bbox(), dbu)), gates.bbox())
             for (kind, message, _), gates in groups.items()]
    for polygon in layers["dnwell"].each():
        box = polygon.bbox()
        rings = dnwell_rings(db.Region(polygon), layers["nwell"])
        if not rings:
            found.append(("fail", f"deep n-well at {place(box, dbu)} um has no n-well ring over its edge", box))
        elif not tied(rings, tapped["ntap"]):
            message = f"n-well ring over the deep n-well at {place(box, dbu)} um is tied to no labelled net"
            found.append(("fail", message, box))
    found.sort(key=lambda item: (item[2].center().x, item[2].center().y))
    return [(kind, message) for kind, message, _ in found]


def shorten(messages):
    if len(messages) <= SHOWN:
        return messages
    return messages[:SHOWN] + [f"and {len(messages) - SHOWN} more"]


def judge(path):
    """(verdict, reasons) for one GDS, the verdict being PASS, FAIL or ERROR."""
    try:
        dbu, layers = load(path)
        found = findings(dbu, layers)
    except CheckError as error:
        return "ERROR", [str(error)]
    except Exception as error:
        return "ERROR", [f"check crashed: {type(error).__name__}: {error}"]

    errors = [message for kind, message in found if kind == "error"]
    failures = [message for kind, message in found if kind == "fail"]
    if errors:
        return "ERROR", shorten(errors)
    if failures:
        return "FAIL", shorten(failures)
    if (layers["poly"] & layers["diff"]).is_empty() and layers["dnwell"].is_empty():
        return "PASS", ["no MOS gate, no deep n-well"]
    return "PASS", []


def read_bare(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"bare file can't be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError("bare file is not text") from None
    names = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if not re.fullmatch(r"[\w$.-]+", line):
            raise CheckError(f"bare file line {number} is not one cell name: {line!r}")
        names.append(line)
    return list(dict.fromkeys(names))


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m coqlay.checks.rings",
                                     description="fail a sky130A GDS whose MOS gates or deep n-wells lack guard rings "
                                                 "tied to a labelled net")
    parser.add_argument("--bare", metavar="FILE", help="cells drawn without rings, one name a line")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    arguments = parser.parse_args(argv)

    counts = {"PASS": 0, "BARE": 0, "FAIL": 0, "ERROR": 0}
    cells = 0

    def report(verdict, name, reasons):
        counts[verdict] += 1
        if verdict == "PASS":
            print(f"PASS {name}" + (f" ({'; '.join(reasons)})" if reasons else ""))
        else:
            print(f"{verdict} {name}: {'; '.join(reasons)}")

    bare = []
    if arguments.bare:
        try:
            bare = read_bare(arguments.bare)
        except CheckError as error:
            report("ERROR", arguments.bare, [str(error)])
            bare = None

    if bare is not None:
        names = [Path(path).stem for path in arguments.gds]
        for path, name in zip(arguments.gds, names):
            verdict, reasons = judge(path)
            if name in bare and verdict == "FAIL":
                verdict = "BARE"
            elif name in bare and verdict == "PASS":
                verdict, reasons = "FAIL", ["bare cell has every ring"]
            report(verdict, name, reasons)
        absent = [name for name in bare if name not in names]
        for name in absent:
            report("ERROR", name, ["bare cell has no GDS given"])
        cells = len(names) + len(absent)

    print(f"rings: {cells} cells, {counts['PASS']} passed, {counts['BARE']} bare as expected, "
          f"{counts['FAIL']} failed, {counts['ERROR']} errors")
    if counts["ERROR"]:
        return 2
    return 1 if counts["FAIL"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
