import random
import shutil
from pathlib import Path

import pytest

from coqlay.measure import ngspice
from coqlay.measure.ngspice import MeasureError
from coqlay.measure.soa import check, flatten, main
from coqlay.study.sim import deck, simulate

CASES = Path(__file__).parent / "cases" / "soa"
STAGES = CASES / "stages.spice"
REGULATOR_CELLS = ("followers", "regcore", "biasgen", "monbuf", "regref", "regstudy")


def kit_run(bench, folder, names=("run.raw",), parameters=None, cells=()):
    text = deck(bench, "tt", 27, parameters, cells=cells)

    def keep(found):
        for name in names:
            shutil.copy(found / name, folder / name)

    simulate(text, read=keep)
    return text


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The block bench run once for each set of gate peaks, as its deck text and the folder of its raw files."""
    runs = {}

    def run(**gates):
        key = tuple(sorted(gates.items()))
        if key not in runs:
            folder = tmp_path_factory.mktemp("block")
            runs[key] = kit_run(CASES / "block.sp", folder, ("run.raw", "part.raw"), gates, [STAGES]), folder
        return runs[key]

    return run


# margins

def test_margins_take_their_sign_from_the_rating(block):
    text, folder = block()
    records, summary = check(text, folder / "run.raw")
    margins = {record.name: record.margin for record in records}
    assert margins == pytest.approx({"xreg.xa.xm1": -0.02, "xreg.xb.xm1": 0.02, "xreg.xc.xm1": 0.1,
                                     "xreg.xd.xm1": 0.1, "xflip.xm1": 0.02}, abs=1e-4)

    assert (summary.device, summary.which) == ("xreg.xa.xm1", "vgs")
    assert summary.margin == pytest.approx(-0.02, abs=1e-4)
    assert summary.time == pytest.approx(1e-9, abs=1e-12)
    assert summary.unrated == 1

    # gate and drain sit 1.96 V below the source and the well, which move together
    pmos = next(record for record in records if record.name == "xflip.xm1")
    assert (pmos.vgs, pmos.vgd, pmos.vds, pmos.vbs, pmos.vbd) == pytest.approx((1.96, 0, 1.96, 0, 1.96), abs=1e-6)
    assert (pmos.which, pmos.rating) == ("vgs", 1.98)
    assert pmos.time == pytest.approx(3e-9, abs=1e-12)


@pytest.mark.parametrize("gates, worst", [({}, "xreg.xa.xm1"), ({"gate_a": 1.96, "gate_b": 2.0}, "xreg.xb.xm1")],
                         ids=["worse_first", "worse_second"])
def test_the_worse_device_is_named_in_either_order(block, gates, worst):
    text, folder = block(**gates)
    _, summary = check(text, folder / "run.raw")
    assert summary.device == worst
    assert summary.margin == pytest.approx(-0.02, abs=1e-4)


def test_thick_oxide_devices_are_rated_at_5_5_volts(block):
    text, folder = block(gate_a=1.96, gate_d=5.6)
    records, summary = check(text, folder / "run.raw")
    margins = {record.name: record.margin for record in records}
    assert margins["xreg.xc.xm1"] == pytest.approx(0.1, abs=1e-4)
    assert (summary.device, summary.which) == ("xreg.xd.xm1", "vgs")
    assert summary.margin == pytest.approx(-0.1, abs=1e-4)


def test_skipped_top_instances_are_not_judged(block):
    text, folder = block()
    records, summary = check(text, folder / "run.raw", top_skip=("XREG",))
    assert [record.name for record in records] == ["xflip.xm1"]
    assert summary.unrated == 0
    with pytest.raises(MeasureError, match="xnone"):
        check(text, folder / "run.raw", top_skip=("xnone",))


# flattening

def test_block_nets_are_named_as_ngspice_names_them(block):
    text, _ = block()
    nets = {device.name: device.nets for device in flatten(text)}
    assert nets["xreg.xa.xm1"] == ("0", "xreg.xa.g", "0", "0")
    assert nets["xreg.xd.xm1"] == ("0", "xreg.xd.g", "0", "0")
    assert nets["xflip.xm1"] == ("0", "0", "f", "well")
    assert nets["xreg.xcap"] == ("a", "0")


def test_regulator_cell_flattens_to_its_devices():
    text = deck(CASES / "regstudy.sp", "tt", 27, cells=REGULATOR_CELLS)
    devices = flatten(text)

    # from the cell files: in regref 4 bias copies, 21 in biasgen, the filter bypass and 8 in each of 3 monbufs; in
    # regcore the 40 of part 1, the well switch, 3 that hold it off and 4 pull devices; and 21 resistors and capacitors
    assert len(devices) == 119
    assert sum("fet" in device.model for device in devices) == 98
    assert len({device.name for device in devices}) == 119

    nets = {device.name: device.nets for device in devices}
    assert nets["xreg.xcore.xf1.xm1"] == ("vdd", "xreg.xcore.g1", "vint", "xreg.xcore.x")
    assert nets["xreg.xref.xmon_hi.xamp.xm5"] == ("vhi_mon", "xreg.xref.xmon_hi.xamp.gate", "vdd", "vdd")
    assert nets["xreg.xref.xgen.xs3.xs1"] == ("xreg.xref.xgen.kick", "xreg.xref.xgen.n1", "xreg.xref.xgen.xs3.mid", "0")


def test_regulator_run_holds_every_net(tmp_path):
    text = kit_run(CASES / "regstudy.sp", tmp_path, cells=REGULATOR_CELLS)
    records, summary = check(text, tmp_path / "run.raw")
    assert len(records) == 98
    assert summary.unrated == 21


# refusals

def test_missing_garbled_and_partial_raw_files_are_refused(block, tmp_path):
    text, folder = block()
    with pytest.raises(MeasureError, match="no raw file"):
        check(text, tmp_path / "none.raw")

    junk = tmp_path / "junk.raw"
    junk.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(MeasureError, match="can't be read"):
        check(text, junk)

    # a readable header over a body cut short
    header = (folder / "run.raw").read_bytes().split(b"Binary:\n")[0] + b"Binary:\n"
    cut = tmp_path / "cut.raw"
    cut.write_bytes(header + random.Random(7).randbytes(100))
    with pytest.raises(MeasureError, match="can't be read"):
        check(text, cut)

    with pytest.raises(MeasureError, match=r"holds no v\(xreg\.xb\.g\), which xreg\.xb\.xm1 needs"):
        check(text, folder / "part.raw")

    operating = tmp_path / "operating.raw"
    ngspice.run("* operating point\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", read=lambda raw: shutil.copy(raw, operating))
    with pytest.raises(MeasureError, match="not a transient"):
        check(text, operating)


def test_unknown_kit_mos_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="sky130_fd_pr__nfet_nokit"):
        check((CASES / "nokit.sp").read_text(), tmp_path / "none.raw")


def test_undefined_subckt_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="lost_stage, which is never defined"):
        check((CASES / "undefined.sp").read_text(), tmp_path / "none.raw", folder=CASES)


@pytest.mark.parametrize("text, message", [
    (".subckt open a\nxm1 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1\nxopen a open\n", "no .ends"),
    (".subckt two a b\n.ends\nxtwo a two\n", "gives 1 nodes"),
    (".subckt loop a\nxin a loop\n.ends\nxloop a loop\n", "calls itself"),
    (".subckt twice a\n.ends\n.subckt twice a\n.ends\n", "defined twice"),
    ("xm1 a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n", "not d g s b"),
    (".include no_such_cells.spice\n", "can't be read"),
], ids=["no_ends", "port_count", "recursion", "twice", "three_nodes", "lost_include"])
def test_malformed_decks_are_refused(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        check("* malformed\n" + text, tmp_path / "none.raw", folder=tmp_path)


# command line

def test_command_line(block, tmp_path, capsys):
    text, folder = block()
    bench = tmp_path / "block.sp"
    bench.write_text(text)
    assert main([str(bench), str(folder / "run.raw")]) == 0
    lines = capsys.readouterr().out.splitlines()
    name, value = lines[0].split(" = ")
    assert name == "soa_margin_mv" and float(value) == pytest.approx(-20, abs=0.1)
    assert lines[1] == "soa_worst = xreg.xa.xm1 nfet_01v8 vgs 2 V at 1e-09 s, rated 1.98 V"
    assert lines[2] == "soa_unrated = 1"

    assert main([str(bench), str(tmp_path / "none.raw")]) == 1
    assert "no raw file" in capsys.readouterr().err
