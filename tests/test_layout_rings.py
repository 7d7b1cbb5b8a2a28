"""Guard ring tests."""

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from hagstone.layout import rings
from hagstone.layout.geometry import on_grid

ROOT = pathlib.Path(__file__).resolve().parent.parent


def region(cell, layer):
    return db.Region([db.Box(*box) for box in cell.shapes.get(layer, [])]).merged()


def test_drawing_needs_no_layout_library():
    script = "import sys, hagstone.layout.units, hagstone.layout.rings; print(sorted(m for m in sys.modules if 'klayout' in m))"
    found = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    print(f"layout libraries loaded by the units and the rings: {found.stdout.strip()}")
    assert found.stdout.strip() == "[]"


def test_ring_is_closed_and_clear():
    inner = (0, 0, 12345, 6000)
    ring = rings.guard_ring("ring", inner)
    tap = region(ring.cell, "tap")
    print(f"ring outer {ring.outer}, tap pieces {tap.count()}")

    # one closed tap polygon with one hole around the clearance
    assert tap.count() == 1
    polygon = next(tap.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert hole == db.Box(*inner).enlarged(rings.CLEARANCE_DBU, rings.CLEARANCE_DBU)
    assert ring.tap == (-920, -920, 13265, 6920)

    # psdm over the tap by PSDM_OVER_TAP on every side, square at the corners
    psdm = region(ring.cell, "psdm")
    assert (psdm ^ tap.sized(round(rings.PSDM_OVER_TAP * 1000))).is_empty()

    # contacts on every side, under li and met1
    licon, mcon = region(ring.cell, "licon"), region(ring.cell, "mcon")
    for name, side in ring.sides.items():
        box = db.Region(db.Box(*side))
        assert (licon & box).count() > 0 and (mcon & box).count() > 0, name
        for layer in ("li", "met1"):
            assert (box - region(ring.cell, layer)).is_empty(), (name, layer)

    # the planner's box equals the drawn one and holds every shape
    assert ring.outer == rings.ring_outer(inner) == (-1430, -1430, 13775, 7430)
    drawn = db.Region([db.Box(*box) for _, box in ring.cell.boxes()]).bbox()
    assert db.Box(*ring.outer).contains(drawn.p1) and db.Box(*ring.outer).contains(drawn.p2)


def test_ring_rungs():
    inner = (0, 0, 40000, 50000)
    rungs = [(33000, 33410), (16000, 16410)]
    ring = rings.guard_ring("ring", inner, rungs=rungs)
    tap = region(ring.cell, "tap")
    print(f"ring with {len(ring.rungs)} rungs, tap holes {next(tap.each()).holes()}")
    assert tap.count() == 1 and next(tap.each()).holes() == 3
    assert ring.rungs == [(-510, 16000, 40510, 16410), (-510, 33000, 40510, 33410)]
    licon, metal = region(ring.cell, "licon"), region(ring.cell, "met1")
    for rung in ring.rungs:
        box = db.Region(db.Box(*rung))
        assert (licon & box).count() > 0
        assert (box - metal).is_empty()
    assert ring.outer == rings.ring_outer(inner, rungs=rungs)
    assert (region(ring.cell, "psdm") ^ tap.sized(round(rings.PSDM_OVER_TAP * 1000))).is_empty()

    # the middle band is out of reach without the second rung
    with pytest.raises(ValueError, match="add a rung"):
        rings.ring_outer(inner, rungs=rungs[1:])
    with pytest.raises(ValueError, match="add a rung"):
        rings.ring_outer(inner)


def test_ring_latchup_reach():
    limit = rings.max_inner_span()
    print(f"largest inner span {limit} dbu")
    assert limit == 28540 and on_grid(limit)
    for inner in ((0, 0, limit, 80000), (0, 0, 80000, limit)):
        rings.guard_ring("ring", inner)
    for inner in ((0, 0, limit + 5, 80000), (0, 0, 80000, limit + 5)):
        with pytest.raises(ValueError, match="add a rung"):
            rings.guard_ring("ring", inner)


@pytest.mark.parametrize("inner, message", [
    ((0, 0, 0, 5000), "non-zero size"), ((0, 0, 5000, 0), "non-zero size"), ((5000, 0, 0, 5000), "non-zero size"),
    ((), "inner box"), (None, "inner box"), ((0, 0, 5000), "inner box"), ((0, 0, 5.0, 5000), "whole database units"),
    ((0, 0, "5000", 5000), "whole database units"), ((0, 0, 5001, 5000), "off the"), ((0, -3, 5000, 5000), "off the")])
def test_ring_rejects_bad_inner(inner, message):
    print(f"rejecting inner box {inner!r}")
    with pytest.raises(ValueError, match=message):
        rings.guard_ring("ring", inner)
    with pytest.raises(ValueError, match=message):
        rings.ring_outer(inner)


@pytest.mark.parametrize("rungs", [
    [(10000, 10405)], [(10000, 10410), (10200, 10610)], [(10000, 10410), (11425, 11835)], [(-500, -90)],
    [(19800, 20210)], [(10001, 10410)], [(10000,)], ["rung"], [(10.0, 10.41)], [None], None, 5])
def test_ring_rejects_bad_rungs(rungs):
    print(f"rejecting rungs {rungs!r}")
    with pytest.raises(ValueError):
        rings.ring_outer((0, 0, 10000, 20000), rungs=rungs)


def test_ring_accepts_rung_limits():
    # rungs at the inner box's edges and exactly two clearances apart
    rungs = [(0, 410), (1430, 1840), (19590, 20000)]
    ring = rings.guard_ring("ring", (0, 0, 10000, 20000), rungs=rungs)
    print(f"rungs at the limits: {ring.rungs}")
    assert len(ring.rungs) == 3


@pytest.mark.parametrize("width, clearance", [(405, 510), (410, 505), (412, 510), (410, 512), (None, 510),
                                              (410, 0.51), (0.41, 510)])
def test_ring_rejects_bad_section(width, clearance):
    print(f"rejecting width {width!r} and clearance {clearance!r}")
    with pytest.raises(ValueError):
        rings.ring_outer((0, 0, 5000, 5000), width=width, clearance=clearance)


def test_ring_accepts_wider_section():
    ring = rings.guard_ring("ring", (0, 0, 5000, 5000), width=500, clearance=600)
    print(f"wider ring tap {ring.tap}, outer {ring.outer}")
    assert ring.tap == (-1100, -1100, 6100, 6100) and ring.outer == (-1700, -1700, 6700, 6700)
    assert next(region(ring.cell, "tap").each()).holes() == 1
