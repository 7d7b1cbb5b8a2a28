"""P+ substrate guard ring."""

from dataclasses import dataclass, field

import klayout.db as db

from hagstone.layout.mos import (CUT, LICON_SPACE, MCON_SPACE, as_length, cut_positions,
                                 on_grid, to_dbu, to_um)
from hagstone.layout.tech import DBU, GRID, LAYERS

# The tap is a low-voltage one outside hvi, so the ring works around any
# contents. Its clearance keeps the ring's psdm 0.38 um (psdm.1) from psdm
# that reaches the edge of the inner box, as a p+ poly resistor's does, and
# covers hvi to tap (0.18 um) and hvntm to p+ tap (0.185 um).
RING_WIDTH = 0.41
CLEARANCE = 0.51
PSDM_OVER_TAP = 0.125

# Magic's LU.2 check grows the tap contacts by 14.915 um, so an n+ diffusion
# farther than this from every contact of the ring fails DRC.
LATCHUP_REACH = 14.9


@dataclass
class Ring:
    outer: db.DBox
    tap: db.DBox
    sides: dict = field(default_factory=dict)
    rungs: list = field(default_factory=list)


def _dbox(box):
    return db.DBox(to_um(box.left), to_um(box.bottom), to_um(box.right), to_um(box.top))


def _inner_box(inner):
    """Snap the inner box outwards to the grid, in dbu."""
    if not isinstance(inner, db.DBox) or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"guard ring needs an inner box of non-zero size, got {inner}")
    grid = to_dbu(GRID)

    def down(value):
        return (to_dbu(value) // grid) * grid

    def up(value):
        return -((-to_dbu(value)) // grid) * grid

    return db.Box(down(inner.left), down(inner.bottom), up(inner.right), up(inner.top))


def _check_section(width, clearance):
    width = as_length("ring width", width)
    clearance = as_length("ring clearance", clearance)
    if width < RING_WIDTH - 1e-9:
        raise ValueError(f"ring width {width} um is below {RING_WIDTH} um")
    if clearance < CLEARANCE - 1e-9:
        raise ValueError(f"ring clearance {clearance} um is below {CLEARANCE} um")
    for name, value in (("ring width", width), ("ring clearance", clearance)):
        if not on_grid(value):
            raise ValueError(f"{name} {value} um is off the {GRID} um grid")


def _rung_boxes(inner, hole, rungs, width):
    """Check the rungs against the inner box and return them as boxes, in dbu."""
    boxes = []
    for rung in rungs:
        try:
            bottom, top = (as_length("rung edge", value) for value in rung)
        except (TypeError, ValueError) as error:
            raise ValueError(f"a rung must be a (bottom, top) pair in um, got {rung!r}") from error
        if not (on_grid(bottom) and on_grid(top)):
            raise ValueError(f"rung {rung} is off the {GRID} um grid")
        if top - bottom < width - 1e-9:
            raise ValueError(f"rung {rung} is narrower than the ring width {width} um")
        boxes.append(db.Box(hole.left, to_dbu(bottom), hole.right, to_dbu(top)))
    boxes.sort(key=lambda box: box.bottom)
    gap = hole.top - inner.top
    lowest = inner.bottom
    for box in boxes:
        if box.bottom < lowest:
            raise ValueError(f"rung {_dbox(box)} leaves the inner box or lies within "
                             f"{to_um(2 * gap)} um of another rung")
        lowest = box.top + 2 * gap
    if boxes and boxes[-1].top > inner.top:
        raise ValueError(f"rung {_dbox(boxes[-1])} leaves the inner box")
    return boxes


def max_inner_span(width=RING_WIDTH, clearance=CLEARANCE):
    """Return the largest inner box side that keeps LU.2 met with no rungs."""
    return round(2 * (LATCHUP_REACH - (width - CUT) / 2) - 2 * clearance, 3)


def _check_reach(hole, rungs, width):
    """Fail where a band between taps is out of reach in both directions."""
    limit = to_dbu(2 * (LATCHUP_REACH - (width - CUT) / 2))
    if hole.width() <= limit:
        return
    edges = [hole.bottom] + [edge for box in rungs for edge in (box.bottom, box.top)] + [hole.top]
    for bottom, top in zip(edges[0::2], edges[1::2]):
        if top - bottom > limit:
            raise ValueError(
                f"the band from {to_um(bottom)} to {to_um(top)} um inside the ring is "
                f"{to_um(hole.width())} x {to_um(top - bottom)} um, so its middle lies more than "
                f"{LATCHUP_REACH} um from the taps; add a rung")


def _layout(inner, width, clearance, rungs):
    _check_section(width, clearance)
    box = _inner_box(inner)
    hole = box.enlarged(to_dbu(clearance))
    rung_boxes = _rung_boxes(box, hole, rungs, width)
    _check_reach(hole, rung_boxes, width)
    return hole, hole.enlarged(to_dbu(width)), rung_boxes


def ring_outer(inner, width=RING_WIDTH, clearance=CLEARANCE, rungs=()):
    """Return the outer box of the ring around inner, with its outer keep-out."""
    _, tap, _ = _layout(inner, width, clearance, rungs)
    return _dbox(tap.enlarged(to_dbu(clearance)))


def guard_ring(layout, cell, inner, width=RING_WIDTH, clearance=CLEARANCE, rungs=()):
    """Draw a contacted p+ tap ring around inner into cell, with optional rungs across it."""
    hole, tap, rung_boxes = _layout(inner, width, clearance, rungs)
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"layout database unit is {layout.dbu} um, not {DBU} um")
    ring = (db.Region(tap) - db.Region(hole)) + db.Region(rung_boxes)
    ring.merge()

    layer = {key: layout.layer(*LAYERS[key]) for key in LAYERS}

    # tap, interconnect and metal
    for key in ("tap", "li", "met1"):
        cell.shapes(layer[key]).insert(ring)
    cell.shapes(layer["psdm"]).insert(ring.sized(to_dbu(PSDM_OVER_TAP)))

    # contacts along the sides and the rungs
    cut = to_dbu(CUT)
    grid = to_dbu(GRID)
    centre = (to_dbu(width) - cut) // 2 // grid * grid
    for key, space in (("licon", to_dbu(LICON_SPACE)), ("mcon", to_dbu(MCON_SPACE))):
        shapes = cell.shapes(layer[key])
        for x in cut_positions(tap.left + centre, tap.right - centre, cut, space):
            for y in (tap.bottom + centre, tap.top - centre - cut):
                shapes.insert(db.Box(x, y, x + cut, y + cut))
        for y in cut_positions(tap.bottom + centre + cut + space, tap.top - centre - cut - space,
                               cut, space):
            for x in (tap.left + centre, tap.right - centre - cut):
                shapes.insert(db.Box(x, y, x + cut, y + cut))
        for box in rung_boxes:
            y = (box.bottom + box.top - cut) // 2 // grid * grid
            for x in cut_positions(hole.left + space, hole.right - space, cut, space):
                shapes.insert(db.Box(x, y, x + cut, y + cut))

    sides = {
        "bottom": _dbox(db.Box(tap.left, tap.bottom, tap.right, hole.bottom)),
        "top": _dbox(db.Box(tap.left, hole.top, tap.right, tap.top)),
        "left": _dbox(db.Box(tap.left, tap.bottom, hole.left, tap.top)),
        "right": _dbox(db.Box(hole.right, tap.bottom, tap.right, tap.top)),
    }
    return Ring(outer=_dbox(tap.enlarged(to_dbu(clearance))), tap=_dbox(tap), sides=sides,
                rungs=[_dbox(box) for box in rung_boxes])
