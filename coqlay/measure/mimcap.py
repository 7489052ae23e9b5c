"""The kit's cap_mim_m3_1 formula, C = ca (w + dw)(l + dw), against the arrays a bench measured."""

import os
import re
import sys
from pathlib import Path

from ..kit import MIM_MODEL as MODEL
from .ngspice import kit_library, run

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER = re.compile(rf"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*"
                       rf"({NUMBER})\s*\}}", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S*parameters_cap_(?:nom|high|low)\.spice)\s*$", re.MULTILINE)
FACTOR = re.compile(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})\s*$", re.MULTILINE)
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")


class FormulaError(ValueError):
    pass


def parameters(text, corner_factor=1.0):
    """ca in F/um^2 and dw in um from the text of a parameters_cap_*.spice file."""
    found = {}
    for name, base, step in PARAMETER.findall(text):
        if name in found:
            raise FormulaError(f"{name} is given twice")
        found[name] = float(base) + corner_factor * float(step)
    missing = {"sw_cap_mim_ca", "sw_cap_mim_dw"} - set(found)
    if missing:
        raise FormulaError(f"no {', '.join(sorted(missing))} in the capacitor parameters")
    ca, dw = found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6
    if not 0 < ca < 1e-13 or not -1 < dw < 1:
        raise FormulaError(f"ca {ca} F/um^2 or dw {dw} um is out of any sensible range")
    return ca, dw


def formula_ff(ca, dw, units):
    """The model's capacitance in fF of (w, l) units in um."""
    if not units:
        raise FormulaError("no units")
    total = 0.0
    for w, l in units:
        if w <= 0 or l <= 0:
            raise FormulaError(f"unit {w} by {l} um is no size")
        total += ca * (w + dw) * (l + dw)
    return total * 1e15


def drawn_units(text, cell):
    """(w, l) in um of every unit of `cell` whose plates are on two nets, from its netlist."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise FormulaError(f"no subcircuit {cell}")
    units = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3] != MODEL:
            continue
        sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        try:
            w, l = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise FormulaError(f"{cell}: unit without w and l: {line.strip()}") from None
        if fields[1] != fields[2]:
            units.append((w, l))
    if not units:
        raise FormulaError(f"{cell} has no capacitor between two nets")
    return units


def run_parameters(deck):
    """The capacitor parameter file and corner factor that a run's deck includes."""
    files = INCLUDE.findall(deck)
    factors = FACTOR.findall(deck)
    if len(files) != 1:
        raise FormulaError(f"the run includes {len(files)} capacitor parameter files, not one")
    if len(set(factors)) != 1:
        raise FormulaError("the run sets no single corner_factor")
    return Path(files[0]), float(factors[0])


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def tag(cell):
    return cell.removeprefix("mimcap_")


def compare(run, folder, cells):
    """Lines of formula and error for each array, from a run folder and the folder of the netlists."""
    run = Path(run)
    deck = (run / "run.sp").read_text()
    path, factor = run_parameters(deck)
    ca, dw = parameters(path.read_text(), factor)
    measured = figures((run / "run.log").read_text())
    lines = []
    for cell in cells:
        units = drawn_units((Path(folder) / f"{cell}.spice").read_text(), cell)
        expected = formula_ff(ca, dw, units) / 1000
        name = f"c_{tag(cell)}_pf"
        if name not in measured:
            raise FormulaError(f"the run printed no {name}")
        lines.append(f"formula_{tag(cell)}_pf = {expected:.6g}")
        lines.append(f"err_{tag(cell)}_pct = {100 * (measured[name] / expected - 1):.4g}")
    return lines


DECK = """* {model} units at 1 MHz
.lib {lib} {section}
{units}
.control
ac lin 1 1e6 1e6
{measures}
.endc
.end
"""


def simulate_ff(units, section, timeout=60):
    """The capacitance in fF of each (w, l) unit from one ngspice AC run on the kit's library section."""
    lines, measures = [], []
    for k, (w, l) in enumerate(units):
        lines += [f"x{k} top{k} 0 {MODEL} w={w} l={l}", f"V{k} top{k} 0 dc 0 ac 1"]
        measures += [f"let c{k} = -imag(i(v{k})) / (2 * pi * 1e6) * 1e15", f"echo c{k}_ff = $&c{k}"]
    deck = DECK.format(model=MODEL, lib=kit_library(), section=section, units="\n".join(lines),
                       measures="\n".join(measures))
    values = figures(run(deck, timeout=timeout))
    names = [f"c{k}_ff" for k in range(len(units))]
    missing = [name for name in names if name not in values]
    if missing:
        raise FormulaError(f"ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m coqlay.measure.mimcap NETLIST_FOLDER CELL ...", file=sys.stderr)
        return 2
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = compare(run, argv[1], argv[2:])
    except (OSError, FormulaError) as error:
        print(f"mimcap formula: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
