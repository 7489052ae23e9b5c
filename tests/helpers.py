import pytest

from coqlay.kit import KitError


def subckt_ports(spice):
    for line in spice.splitlines():
        if line.startswith(".subckt "):
            return line.split()[2:]
    raise AssertionError("no .subckt line")


def device_lines(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def refused(tmp_path, monkeypatch, make):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(KitError) as caught:
        make().write(tmp_path / "out")
    assert not list(tmp_path.iterdir())
    return caught.value
