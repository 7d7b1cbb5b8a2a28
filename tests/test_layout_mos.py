"""Nfet unit and guard ring tests."""

import klayout.db as db
import pytest

from hagstone.layout import mos, rings
from tests.geometry import new_layout, on_grid, region


SIZES = [(2.0, 1.0, 2), (4.0, 2.0, 4), (0.42, 0.5, 1), (20.0, 4.5, 3), (1.0, 8.0, 2)]


@pytest.mark.parametrize("width, length, fingers", SIZES)
def test_unit_geometry(width, length, fingers):
    layout = new_layout()
    unit = mos.nfet_unit(layout, "unit", width, length, fingers)
    print(f"unit w={width} l={length} nf={fingers}: {unit.width} x {unit.height} um")

    # check the requested size
    assert unit.gate_area == pytest.approx(width * length * fingers)
    assert unit.total_width == pytest.approx(width * fingers)
    gates = (region(layout, unit.cell, "poly") & region(layout, unit.cell, "diff")).merged()
    assert gates.count() == fingers
    for gate in gates.each():
        box = gate.bbox()
        assert box.width() * layout.dbu == pytest.approx(length)
        assert box.height() * layout.dbu == pytest.approx(width)

    # check the outline
    assert on_grid(unit.width) and on_grid(unit.height)
    outline = db.DBox(0, 0, unit.width, unit.height)
    assert unit.cell.dbbox() == outline

    # check the pins
    assert sorted(unit.pins) == ["d", "g", "s"]
    metal = region(layout, unit.cell, "met1")
    for terminal, pin in unit.pins.items():
        assert outline.contains(pin.p1) and outline.contains(pin.p2), terminal
        assert pin.width() > 0.9 * unit.width, terminal
        assert (db.Region(pin.to_itype(layout.dbu)) - metal).is_empty(), terminal

    # check that nothing lies above met1
    for key in ("via1", "met2", "via2", "met3", "via3", "met4"):
        assert region(layout, unit.cell, key).is_empty(), key


def test_unit_terminals_are_separate():
    layout = new_layout()
    unit = mos.nfet_unit(layout, "unit", 2.0, 1.0, 4)
    metal = region(layout, unit.cell, "met1").merged()
    print(f"met1 pieces: {metal.count()}")
    assert metal.count() == 3
    for piece in metal.each():
        touched = [name for name, pin in unit.pins.items()
                   if piece.bbox().overlaps(pin.to_itype(layout.dbu))]
        assert len(touched) == 1


@pytest.mark.parametrize("width, length, fingers", [
    (2.0, 0.495, 2), (2.0, 8.005, 2), (0.415, 1.0, 2), (2.0, 1.0, 0), (2.0, 1.0, -2),
    (2.0, 1.002, 2), (None, 1.0, 2), (2.0, "1", 2), (2.0, 1.0, 2.0)])
def test_unit_rejects_bad_request(width, length, fingers):
    print(f"rejecting w={width!r} l={length!r} nf={fingers!r}")
    with pytest.raises(ValueError):
        mos.nfet_unit(new_layout(), "unit", width, length, fingers)


def test_unit_accepts_limits():
    layout = new_layout()
    for index, (width, length) in enumerate([(0.42, 0.5), (0.42, 8.0)]):
        unit = mos.nfet_unit(layout, f"unit{index}", width, length, 1)
        print(f"accepted w={width} l={length}: {unit.width} x {unit.height} um")


def test_unit_rejects_duplicate_name():
    layout = new_layout()
    mos.nfet_unit(layout, "unit", 2.0, 1.0, 2)
    with pytest.raises(ValueError):
        mos.nfet_unit(layout, "unit", 2.0, 1.0, 2)


def draw_ring(inner):
    layout = new_layout()
    cell = layout.create_cell("top")
    ring = rings.guard_ring(layout, cell, inner)
    return layout, cell, ring


def test_ring_is_closed_and_clear():
    inner = db.DBox(0, 0, 12.345, 6.0)
    layout, cell, ring = draw_ring(inner)
    tap = region(layout, cell, "tap").merged()
    print(f"ring outer {ring.outer}, tap pieces {tap.count()}")

    # one closed tap polygon with one hole around the clearance
    assert tap.count() == 1
    polygon = next(tap.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    clear = inner.enlarged(rings.CLEARANCE, rings.CLEARANCE).to_itype(layout.dbu)
    assert hole.contains(clear.p1) and hole.contains(clear.p2)

    # contacts on every side, under met1
    licon = region(layout, cell, "licon")
    mcon = region(layout, cell, "mcon")
    metal = region(layout, cell, "met1")
    for name, side in ring.sides.items():
        box = db.Region(side.to_itype(layout.dbu))
        assert (licon & box).count() > 0 and (mcon & box).count() > 0, name
        assert (box - metal).is_empty(), name

    # the planner's box equals the drawn one
    assert ring.outer == rings.ring_outer(inner)
    assert ring.outer.contains(cell.dbbox().p1) and ring.outer.contains(cell.dbbox().p2)


def test_ring_snaps_outwards():
    inner = db.DBox(0.0012, -0.0031, 5.0011, 4.0)
    _, _, ring = draw_ring(inner)
    print(f"snapped ring tap {ring.tap}")
    for value in (ring.tap.left, ring.tap.bottom, ring.tap.right, ring.tap.top):
        assert on_grid(value)
    assert ring.tap.left <= inner.left - rings.CLEARANCE - rings.RING_WIDTH


@pytest.mark.parametrize("inner", [db.DBox(0, 0, 0, 5), db.DBox(0, 0, 5, 0), db.DBox(), None])
def test_ring_rejects_empty_inner(inner):
    print(f"rejecting inner box {inner}")
    with pytest.raises(ValueError):
        draw_ring(inner)
    with pytest.raises(ValueError):
        rings.ring_outer(inner)


def test_ring_latchup_reach():
    limit = rings.max_inner_span()
    print(f"largest inner span {limit} um")
    for inner in (db.DBox(0, 0, limit, 80), db.DBox(0, 0, 80, limit)):
        draw_ring(inner)
    for inner in (db.DBox(0, 0, limit + 0.01, 80), db.DBox(0, 0, 80, limit + 0.01)):
        with pytest.raises(ValueError):
            draw_ring(inner)


def test_ring_rungs():
    inner = db.DBox(0, 0, 40.0, 50.0)
    rungs = [(16.0, 16.41), (33.0, 33.41)]
    layout = new_layout()
    cell = layout.create_cell("top")
    ring = rings.guard_ring(layout, cell, inner, rungs=rungs)
    tap = region(layout, cell, "tap").merged()
    print(f"ring with {len(ring.rungs)} rungs, tap holes {next(tap.each()).holes()}")
    assert tap.count() == 1 and next(tap.each()).holes() == 3
    licon = region(layout, cell, "licon")
    metal = region(layout, cell, "met1")
    for rung in ring.rungs:
        box = db.Region(rung.to_itype(layout.dbu))
        assert (licon & box).count() > 0
        assert (box - metal).is_empty()
    assert ring.outer == rings.ring_outer(inner, rungs=rungs)

    # the middle band is out of reach without the second rung
    with pytest.raises(ValueError):
        rings.ring_outer(inner, rungs=rungs[:1])
    with pytest.raises(ValueError):
        rings.ring_outer(inner)


@pytest.mark.parametrize("rungs", [
    [(10.0, 10.405)], [(10.0, 10.41), (10.2, 10.61)], [(-0.5, -0.09)], [(19.8, 20.21)],
    [(10.001, 10.41)], [(10.0,)], ["rung"]])
def test_ring_rejects_bad_rungs(rungs):
    print(f"rejecting rungs {rungs!r}")
    with pytest.raises(ValueError):
        rings.ring_outer(db.DBox(0, 0, 10, 20), rungs=rungs)


@pytest.mark.parametrize("width, clearance", [(0.405, 0.4), (0.41, 0.395), (0.412, 0.4), (None, 0.4)])
def test_ring_rejects_bad_section(width, clearance):
    with pytest.raises(ValueError):
        rings.ring_outer(db.DBox(0, 0, 5, 5), width, clearance)
