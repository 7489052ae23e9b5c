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


def stand_in_cells(folder, monkeypatch, text, cells, cell):
    """A cells folder for coqlay.study.sim in which `cell` is the stand-in text and every other cell is empty."""
    from coqlay.study import sim

    folder.mkdir(exist_ok=True)
    for name in cells:
        (folder / f"{name}.spice").write_text(text if name == cell else "* empty\n")
    monkeypatch.setattr(sim, "CELLS", folder)


def without_echo(monkeypatch, name):
    """Make coqlay.study.sim.deck drop the bench's echo of `name`."""
    import re

    from coqlay.study import sim

    deck = sim.deck

    def dropped(*arguments):
        text = deck(*arguments)
        assert f"echo {name}" in text
        return re.sub(rf"^echo {name}.*\n", "", text, flags=re.MULTILINE)

    monkeypatch.setattr(sim, "deck", dropped)
