import pytest

from coqlay.kit import FLAVOURS, KitError
from coqlay.prims import gallery
from coqlay.prims.diffpair import diffpair, row_orders
from coqlay.prims.mos_row import DUMMY, pitch_of


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def rows_of(cell):
    """Finger letters of each row, bottom to top, from the drawn gate centres."""
    fingers = sorted(((y, x, device) for device, points in cell.centres.items() for x, y in points))
    rows = {}
    for y, x, device in fingers:
        rows.setdefault(y, []).append(device)
    return ["".join(rows[y]) for y in sorted(rows)]


def pair_cases():
    for name, fl in FLAVOURS.items():
        for units in (1, 2, 3):
            yield pytest.param(name, fl.l_min, units, id=f"{name}-u{units}")


# common centroid in both directions

@pytest.mark.parametrize("flavour, l, units", list(pair_cases()))
def test_pair_common_centroid(flavour, l, units):
    cell = diffpair(flavour, 1, l / 1000, units=units)
    (ax, ay), (bx, by) = centroid(cell.centres["A"]), centroid(cell.centres["B"])
    apart = max(abs(ax - bx), abs(ay - by))
    assert apart <= 1, f"pair centroids apart by {apart} nm"


@pytest.mark.parametrize("units", [1, 2, 3])
def test_rows_cross_coupled(units):
    first, second = row_orders(units)
    assert first == first[::-1] and second == second[::-1]
    assert second == first.translate(str.maketrans("AB", "BA")), "pair rows are not ABBA over BAAB"
    assert first.count("A") == first.count("B") == 2 * units


def test_centroid_test_sees_a_lopsided_pair(monkeypatch):
    # both rows AABB: each row on its own puts A left of B
    monkeypatch.setattr("coqlay.prims.diffpair.row_orders", lambda units: ("AABB", "AABB"))
    cell = diffpair("n18", 1, 0.15)
    (ax, _), (bx, _) = centroid(cell.centres["A"]), centroid(cell.centres["B"])
    assert abs(ax - bx) > pitch_of(150)


# dummies on every side

@pytest.mark.parametrize("dummies", [1, 2])
@pytest.mark.parametrize("units", [1, 2])
def test_dummies_around(units, dummies):
    cell = diffpair("p5", 1, 0.5, units=units, dummies=dummies)
    rows = rows_of(cell)
    width = 4 * units + 2 * dummies
    assert len(rows) == 4
    assert rows[0] == rows[-1] == DUMMY * width
    for row in rows[1:-1]:
        assert row[:dummies] == row[-dummies:] == DUMMY * dummies
        assert DUMMY not in row[dummies:-dummies]
    first, second = row_orders(units)
    assert [row[dummies:-dummies] for row in rows[1:-1]] == [first, second]


def test_dummy_rows_line_up():
    cell = diffpair("n5", 1, 0.5, units=2)
    columns = {}
    for device, points in cell.centres.items():
        for x, y in points:
            columns.setdefault(y, set()).add(x)
    rows = [columns[y] for y in sorted(columns)]
    assert all(row == rows[0] for row in rows)


# netlist

@pytest.mark.parametrize("units", [1, 2])
@pytest.mark.parametrize("flavour", ["n18", "p5"])
def test_pair_devices(flavour, units):
    cell = diffpair(flavour, 1, 0.5, units=units)
    body = "vss" if FLAVOURS[flavour].polarity == "n" else "vdd"
    assert [pin.name for pin in cell.pins] == ["da", "db", "ga", "gb", "tail", body]
    a = [dev for dev in cell.devices if dev.d == "da"]
    b = [dev for dev in cell.devices if dev.d == "db"]
    assert len(a) == len(b) == 4 * units
    assert len(cell.devices) == 8 * units
    assert {(dev.g, dev.s, dev.b) for dev in a} == {("ga", "tail", body)}
    assert {(dev.g, dev.s, dev.b) for dev in b} == {("gb", "tail", body)}


def test_gallery_pairs_in_every_flavour_at_two_sizes():
    names = {cell.name for cell in gallery.cells()}
    for flavour in FLAVOURS:
        for size in ("small", "large"):
            assert f"pair_{flavour}_{size}" in names
            assert f"pair_{flavour}_{size}_ring" in names


# refused input

@pytest.mark.parametrize("units", [0, -1, 1.5, "2", True, None])
def test_units_refused(units):
    with pytest.raises(KitError) as caught:
        diffpair("n5", 1, 0.5, units=units)
    assert caught.value.parameter == "units"


@pytest.mark.parametrize("dummies", [0, 1.0, None])
def test_dummies_refused(dummies):
    with pytest.raises(KitError) as caught:
        diffpair("n5", 1, 0.5, dummies=dummies)
    assert caught.value.parameter == "dummies"


def test_pair_refuses_size_and_kit():
    for args, parameter in [(("n5", 0.415, 0.5), "w"), (("n18", 1, 0.145), "l"), (("nokit", 1, 0.5), "flavour")]:
        with pytest.raises(KitError) as caught:
            diffpair(*args)
        assert caught.value.parameter == parameter
