import pytest

from coqlay.measure import ngspice
from coqlay.measure.ngspice import MeasureError
from coqlay.measure.opgm import read_gm_over_id
from coqlay.study.tg5 import read_point

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
READERS = [lambda raw: read_gm_over_id(raw, MODEL), lambda raw: read_point(raw, MODEL),
           lambda raw: ngspice.traces(raw, ["v(d)"])]


@pytest.mark.parametrize("read", READERS, ids=["gm_over_id", "point", "traces"])
def test_readers_refuse_missing_and_garbled(tmp_path, read):
    with pytest.raises(MeasureError):
        read(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing\nthis is no raw file\n")
    with pytest.raises(MeasureError):
        read(garbled)


def test_trace_not_in_raw_fails(tmp_path):
    waves = ngspice.run("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.end\n",
                        lambda raw: ngspice.traces(raw, ["v(b)"]))
    assert waves[0][0] == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        ngspice.run("* divider\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n", lambda raw: ngspice.traces(raw, ["v(b)"]))


def test_failed_deck_fails():
    with pytest.raises(MeasureError):
        ngspice.run("* broken\nX1 a b no_such_subckt\n.op\n.end\n")


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(MeasureError):
        ngspice.run("* empty\n.end\n")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(MeasureError):
        ngspice.kit_library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError):
        ngspice.kit_library()
