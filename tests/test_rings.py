import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from coqlay.checks import rings
from coqlay.checks.rings import LABELS, LAYERS, judge, main

CASES = Path(__file__).parent / "cases" / "rings"
ROOT = Path(__file__).parent.parent


def shapes(case):
    """(gds layer, box or text) for each line, a rectangle being "layer x1 y1 x2 y2" and a label "label layer text x y"
    or "pin layer text x y"."""
    found = []
    for number, line in enumerate((CASES / f"{case}.txt").read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) == 5 and fields[0] in LAYERS:
            found.append((LAYERS[fields[0]], db.DBox(*map(float, fields[1:]))))
        elif len(fields) == 5 and fields[0] in ("label", "pin") and fields[1] in LABELS:
            text, pin = LABELS[fields[1]]
            position = db.DTrans(db.DVector(float(fields[3]), float(fields[4])))
            found.append((pin if fields[0] == "pin" else text, db.DText(fields[2], position)))
        else:
            raise ValueError(f"{case}.txt line {number} is not a rectangle or a label: {line!r}")
    return found


def draw(case, folder, name=None, offset=None):
    """Write a case as a Magic-like GDS whose top cell is named after the file, optionally one level down."""
    name = name or case
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    holder = top
    if offset is not None:
        holder = layout.create_cell(f"{name}_inner")
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(db.DVector(*offset))))
    for layer, shape in shapes(case):
        holder.shapes(layout.layer(*layer)).insert(shape)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def run(argv, capsys):
    status = main([str(arg) for arg in argv])
    return status, capsys.readouterr().out.splitlines()


# verdicts from the case files
@pytest.mark.parametrize("case", ["nmos_ring", "nmos_closed", "pmos_ring", "dnwell_ring", "nmos_tied", "nmos_stack",
                                  "nested_inner_tied", "nested_outer_tied", "nmos_lvt_ring", "pmos_lvt_ring",
                                  "pmos_hvt_ring"])
def test_ringed_cases_pass(case, tmp_path):
    assert judge(draw(case, tmp_path)) == ("PASS", [])


@pytest.mark.parametrize("case, message", [
    ("nmos_bare", "no closed p+ ring around the NMOS gate at 0.750, 0.500 um"),
    ("nmos_gap", "no closed p+ ring around the NMOS gate at 0.750, 0.500 um"),
    ("nmos_short", "no closed p+ ring around the NMOS gate at 0.750, 0.500 um"),
    ("nmos_corner", "no closed p+ ring around the NMOS gate at 0.750, 0.500 um"),
    ("pmos_split_well", "no closed n-well ring in the n-well holding the PMOS gate at 0.750, 0.500 um"),
    ("dnwell_bare", "deep n-well at 6.000, 6.000 um has no n-well ring over its edge"),
    ("dnwell_inside", "deep n-well at 6.000, 6.000 um has no n-well ring over its edge"),
    ("dnwell_flooded", "deep n-well at 6.000, 6.000 um has no n-well ring over its edge"),
    ("two_ringed_first", "no closed p+ ring around the NMOS gate at 10.750, 0.500 um"),
    ("two_bare_first", "no closed p+ ring around the NMOS gate at 0.750, 0.500 um"),
    ("nmos_lvt_bare", "no closed p+ ring around the NMOS lvt gate at 0.750, 0.500 um"),
    ("pmos_lvt_bare", "no closed n-well ring in the n-well holding the PMOS lvt gate at 0.750, 0.500 um"),
    ("pmos_hvt_bare", "no closed n-well ring in the n-well holding the PMOS hvt gate at 0.750, 0.500 um"),
    ("native_bare", "no closed p+ ring around the NMOS native gate at 0.750, 0.500 um"),
])
def test_missing_rings_fail(case, message, tmp_path):
    assert judge(draw(case, tmp_path)) == ("FAIL", [message])


# rings tied to no labelled net
@pytest.mark.parametrize("case, message", [
    ("nmos_cut", "p+ ring around the NMOS gate at 0.750, 0.500 um is tied to no labelled net"),
    ("nmos_island", "p+ ring around the NMOS gate at 0.750, 0.500 um is tied to no labelled net"),
    ("nmos_uncontacted", "p+ ring around the NMOS gate at 0.750, 0.500 um is tied to no labelled net"),
    ("nmos_corner_tie", "p+ ring around the NMOS gate at 0.750, 0.500 um is tied to no labelled net"),
    ("nmos_cut_beside", "p+ ring around the NMOS gate at 0.750, 0.500 um is tied to no labelled net"),
    ("two_tied_first", "p+ ring around the NMOS gate at 10.750, 0.500 um is tied to no labelled net"),
    ("two_untied_first", "p+ ring around the NMOS gate at 0.750, 0.500 um is tied to no labelled net"),
    ("pmos_untied", "n-well ring in the n-well holding the PMOS gate at 0.750, 0.500 um is tied to no labelled net"),
    ("dnwell_untied", "n-well ring over the deep n-well at 6.000, 6.000 um is tied to no labelled net"),
    ("dnwell_tapless", "n-well ring over the deep n-well at 6.000, 6.000 um is tied to no labelled net"),
])
def test_untied_rings_fail(case, message, tmp_path):
    assert judge(draw(case, tmp_path)) == ("FAIL", [message])


def relabel(case, folder, layer, name):
    """Draw a case with its one label replaced by a text named name on the given gds layer."""
    path = draw(case, folder)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = [(index, shape) for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()]
    assert len(labels) == 1
    index, shape = labels[0]
    text = shape.text
    top.shapes(index).erase(shape)
    top.shapes(layout.layer(*layer)).insert(db.Text(name, text.trans))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("layer, name, verdict", [
    ((68, 5), "vss", "PASS"),
    ((68, 16), "vss", "PASS"),
    ((68, 5), "  ", "FAIL"),
    ((65, 5), "vss", "FAIL"),
    ((68, 0), "vss", "FAIL"),
])
def test_only_named_texts_on_routing_label_layers_count(layer, name, verdict, tmp_path):
    assert judge(relabel("nmos_tied", tmp_path, layer, name))[0] == verdict


def test_shapes_are_taken_through_the_hierarchy(tmp_path):
    assert judge(draw("nmos_ring", tmp_path, offset=(3, 4))) == ("PASS", [])
    verdict, reasons = judge(draw("nmos_bare", tmp_path, offset=(3, 4)))
    assert (verdict, reasons) == ("FAIL", ["no closed p+ ring around the NMOS gate at 3.750, 4.500 um"])


def test_messages_are_capped(tmp_path):
    verdict, reasons = judge(draw("seven_bare", tmp_path))
    assert verdict == "FAIL"
    assert len(reasons) == 6
    assert reasons[0] == "no closed p+ ring around the NMOS gate at 0.750, 0.500 um"
    assert reasons[-1] == "and 2 more"


def test_nothing_to_ring_passes_with_a_note(tmp_path, capsys):
    status, lines = run([draw("metal_only", tmp_path)], capsys)
    assert status == 0
    assert lines[0] == "PASS metal_only (no MOS gate, no deep n-well)"


# undecided cases
@pytest.mark.parametrize("case, message", [
    ("no_implant", "gate at 0.750, 0.500 um is not wholly under psdm or nsdm"),
    ("both_implants", "gate at 0.750, 0.500 um is under both psdm and nsdm"),
    ("p_outside_well", "p+ gate at 0.750, 0.500 um is outside every n-well"),
    ("n_inside_well", "n+ gate at 0.750, 0.500 um is inside an n-well"),
    ("lvt_partial", "gate at 0.750, 0.500 um is partly under lvtn"),
    ("lvt_and_hvt", "gate at 0.750, 0.500 um is under both lvtn and hvtp"),
    ("nmos_hvt", "n+ gate at 0.750, 0.500 um is under hvtp"),
    ("pmos_thick_lvt", "thick-oxide p+ gate at 0.750, 0.500 um is under lvtn"),
])
def test_undecided_gates_are_errors(case, message, tmp_path, capsys):
    path = draw(case, tmp_path)
    assert judge(path) == ("ERROR", [message])
    status, lines = run([path], capsys)
    assert status == 2
    assert lines == [f"ERROR {case}: {message}", "rings: 1 cells, 0 passed, 0 bare as expected, 0 failed, 1 errors"]


def two_tops(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("two_tops", "stray"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["met1"])).insert(db.DBox(0, 0, 1, 1))
    path = folder / "two_tops.gds"
    layout.write(str(path))
    return path


def empty(folder):
    layout = db.Layout()
    layout.create_cell("empty")
    path = folder / "empty.gds"
    layout.write(str(path))
    return path


def no_cells(folder):
    path = folder / "no_cells.gds"
    db.Layout().write(str(path))
    return path


def garbage(folder):
    path = folder / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 4)
    return path


def truncated(folder):
    whole = draw("nmos_ring", folder).read_bytes()
    path = folder / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


def renamed(folder):
    source = draw("nmos_ring", folder)
    path = folder / "other_name.gds"
    path.write_bytes(source.read_bytes())
    return path


@pytest.mark.parametrize("make, reason", [
    (lambda folder: folder / "absent.gds", "no GDS at"),
    (garbage, "is not a GDS file"),
    (truncated, "can't be read"),
    (no_cells, "has no top cell"),
    (two_tops, "has 2 top cells (stray, two_tops)"),
    (empty, "no shapes"),
    (renamed, "top cell nmos_ring is not named after the file"),
])
def test_unjudged_files_are_errors(make, reason, tmp_path, capsys):
    path = make(tmp_path)
    verdict, reasons = judge(path)
    assert verdict == "ERROR"
    assert reason in reasons[0]
    status, lines = run([path], capsys)
    assert status == 2
    assert lines[0].startswith(f"ERROR {path.stem}: ")


def test_a_crash_is_an_error(tmp_path, monkeypatch):
    def crash(dbu, layers):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr(rings, "findings", crash)
    assert judge(draw("nmos_ring", tmp_path)) == ("ERROR", ["check crashed: ZeroDivisionError: division by zero"])


# command line
def test_one_failure_fails_the_run(tmp_path, capsys):
    status, lines = run([draw("nmos_ring", tmp_path), draw("nmos_gap", tmp_path)], capsys)
    assert status == 1
    assert lines == [
        "PASS nmos_ring",
        "FAIL nmos_gap: no closed p+ ring around the NMOS gate at 0.750, 0.500 um",
        "rings: 2 cells, 1 passed, 0 bare as expected, 1 failed, 0 errors",
    ]


def test_an_error_outranks_a_failure(tmp_path, capsys):
    status, lines = run([draw("nmos_gap", tmp_path), tmp_path / "absent.gds"], capsys)
    assert status == 2
    assert lines[-1] == "rings: 2 cells, 0 passed, 0 bare as expected, 1 failed, 1 errors"


def test_bare_cell_failing_is_expected(tmp_path, capsys):
    bare = tmp_path / "bare.list"
    bare.write_text("# rows drawn for a block-level ring\n\nnmos_bare\n  pmos_split_well  # n+ ring apart\n")
    paths = [draw(case, tmp_path) for case in ("nmos_ring", "nmos_bare", "pmos_split_well")]
    status, lines = run(["--bare", bare, *paths], capsys)
    assert status == 0
    assert lines == [
        "PASS nmos_ring",
        "BARE nmos_bare: no closed p+ ring around the NMOS gate at 0.750, 0.500 um",
        "BARE pmos_split_well: no closed n-well ring in the n-well holding the PMOS gate at 0.750, 0.500 um",
        "rings: 3 cells, 1 passed, 2 bare as expected, 0 failed, 0 errors",
    ]


def test_bare_cell_with_rings_fails(tmp_path, capsys):
    bare = tmp_path / "bare.list"
    bare.write_text("nmos_ring\n")
    status, lines = run(["--bare", bare, draw("nmos_ring", tmp_path)], capsys)
    assert status == 1
    assert lines[0] == "FAIL nmos_ring: bare cell has every ring"


def test_bare_cell_that_cannot_be_judged_stays_an_error(tmp_path, capsys):
    bare = tmp_path / "bare.list"
    bare.write_text("no_implant\n")
    status, lines = run(["--bare", bare, draw("no_implant", tmp_path)], capsys)
    assert status == 2
    assert lines[0].startswith("ERROR no_implant: ")


@pytest.mark.parametrize("content, reason", [
    (None, "bare file can't be read"),
    ("nmos_bare\nrow_n5_small\n", "row_n5_small: bare cell has no GDS given"),
    ("nmos_bare row_n5_small\n", "bare file line 1 is not one cell name"),
    (b"\xff\xfe\x00garbage", "bare file is not text"),
])
def test_bad_bare_file_is_an_error(content, reason, tmp_path, capsys):
    bare = tmp_path / "bare.list"
    if isinstance(content, str):
        bare.write_text(content)
    elif content is not None:
        bare.write_bytes(content)
    status, lines = run(["--bare", bare, draw("nmos_bare", tmp_path)], capsys)
    assert status == 2
    assert any(line.startswith("ERROR ") and reason in line for line in lines), lines


def test_no_gds_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code == 2


def test_module_runs_from_the_shell(tmp_path):
    bare = tmp_path / "bare.list"
    bare.write_text("nmos_bare\n")
    paths = [draw(case, tmp_path) for case in ("nmos_ring", "nmos_bare")]
    run = subprocess.run([sys.executable, "-m", "coqlay.checks.rings", "--bare", str(bare), *map(str, paths)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "rings: 2 cells, 1 passed, 1 bare as expected, 0 failed, 0 errors"
