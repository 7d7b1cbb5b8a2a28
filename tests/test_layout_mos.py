"""Nfet unit tests."""

import collections

import klayout.db as db
import pytest

from hagstone.layout import mos, units
from hagstone.layout.geometry import on_grid

SIZES = [(2.0, 1.0, 2), (4.0, 2.0, 4), (0.42, 0.5, 1), (20.0, 4.5, 3), (1.0, 8.0, 2)]


def region(cell, layer):
    return db.Region([db.Box(*box) for box in cell.shapes.get(layer, [])])


def bounds(cell):
    found = db.Region([db.Box(*box) for _, box in cell.boxes()]).bbox()
    return (found.left, found.bottom, found.right, found.top)


@pytest.mark.parametrize("width, length, fingers", SIZES)
def test_unit_geometry(width, length, fingers):
    unit = mos.nfet_unit("unit", width, length, fingers)
    print(f"unit w={width} l={length} nf={fingers}: {unit.width} x {unit.height} dbu")

    # check the requested size
    assert unit.gate_area == pytest.approx(width * length * fingers)
    assert unit.total_width == pytest.approx(width * fingers)
    assert (unit.fingers, unit.finger_width, unit.length) == (fingers, width, length)
    gates = (region(unit, "poly") & region(unit, "diff")).merged()
    assert gates.count() == fingers
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (round(length * 1000), round(width * 1000))

    # check the outline
    assert on_grid(unit.width, unit.height)
    assert bounds(unit) == (0, 0, unit.width, unit.height)

    # check the pins
    assert sorted(unit.pins) == ["d", "g", "s"]
    metal = region(unit, "met1")
    for terminal, (layer, pin) in unit.pins.items():
        left, bottom, right, top = pin
        assert layer == "met1", terminal
        assert 0 <= left < right <= unit.width and 0 <= bottom < top <= unit.height, terminal
        assert right - left > 0.9 * unit.width, terminal
        assert (db.Region(db.Box(*pin)) - metal).is_empty(), terminal

    # check that nothing lies above met1
    for key in ("via1", "met2", "via2", "met3", "via3", "met4"):
        assert region(unit, key).is_empty(), key


def test_unit_terminals_are_separate():
    unit = mos.nfet_unit("unit", 2.0, 1.0, 4)
    metal = region(unit, "met1").merged()
    print(f"met1 pieces: {metal.count()}")
    assert metal.count() == 3
    for piece in metal.each():
        touched = [name for name, (_, pin) in unit.pins.items() if piece.bbox().overlaps(db.Box(*pin))]
        assert len(touched) == 1


@pytest.mark.parametrize("width, length, fingers", [
    (2.0, 0.495, 2), (2.0, 8.005, 2), (0.415, 1.0, 2), (2.0, 1.0, 0), (2.0, 1.0, -2),
    (2.0, 1.002, 2), (None, 1.0, 2), (2.0, "1", 2), (2.0, 1.0, 2.0)])
def test_unit_rejects_bad_request(width, length, fingers):
    print(f"rejecting w={width!r} l={length!r} nf={fingers!r}")
    with pytest.raises(ValueError):
        mos.nfet_unit("unit", width, length, fingers)


def test_unit_accepts_limits():
    for width, length in [(0.42, 0.5), (0.42, 8.0)]:
        unit = mos.nfet_unit("unit", width, length, 1)
        print(f"accepted w={width} l={length}: {unit.width} x {unit.height} dbu")


def test_unit_by_key():
    Key = collections.namedtuple("Key", "kind width length fingers")
    unit = units.unit(Key("nfet", 10.0, 1.0, 2))
    print(f"{unit.name}: {unit.width} x {unit.height} dbu")
    assert unit.name == "nfet_10x1_2"
    assert unit.shapes == mos.nfet_unit("other", 10.0, 1.0, 2).shapes
    assert units.unit(Key("nfet", 0.42, 0.5, 1)).name == "nfet_0p42x0p5_1"
    with pytest.raises(ValueError, match="no unit cell for pfet"):
        units.unit(Key("pfet", 10.0, 1.0, 2))
