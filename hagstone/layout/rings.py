"""P+ substrate guard ring."""

import dataclasses

from hagstone.layout.geometry import STEP, Cell, dbu, on_grid, um
from hagstone.layout.mos import CUT, LICON_SPACE, MCON_SPACE, cut_positions
from hagstone.layout.tech import GRID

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

# the same in database units
RING_WIDTH_DBU = dbu(RING_WIDTH)
CLEARANCE_DBU = dbu(CLEARANCE)
LATCHUP_REACH_DBU = dbu(LATCHUP_REACH)


@dataclasses.dataclass
class Ring:
    """A drawn ring: its cell, in the inner box's own coordinates, and its boxes in database units."""

    cell: Cell
    outer: tuple
    tap: tuple
    sides: dict = dataclasses.field(default_factory=dict)
    rungs: list = dataclasses.field(default_factory=list)


def _box_um(box):
    return tuple(um(value) for value in box)


def _enlarged(box, by):
    left, bottom, right, top = box
    return (left - by, bottom - by, right + by, top + by)


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _inner_box(inner):
    """Check the inner box: four edges in database units on the grid, of non-zero size."""
    try:
        left, bottom, right, top = inner
    except (TypeError, ValueError) as error:
        raise ValueError(f"guard ring needs an inner box (left, bottom, right, top), got {inner!r}") from error
    if not all(_whole(value) for value in inner):
        raise ValueError(f"guard ring needs an inner box in whole database units, got {inner!r}")
    if left >= right or bottom >= top:
        raise ValueError(f"guard ring needs an inner box of non-zero size, got {inner!r}")
    if not on_grid(left, bottom, right, top):
        raise ValueError(f"inner box {_box_um(inner)} um is off the {GRID} um grid")
    return (left, bottom, right, top)


def _check_section(width, clearance):
    for name, value in (("ring width", width), ("ring clearance", clearance)):
        if not _whole(value):
            raise ValueError(f"{name} must be a whole number of database units, got {value!r}")
    if width < RING_WIDTH_DBU:
        raise ValueError(f"ring width {um(width)} um is below {RING_WIDTH} um")
    if clearance < CLEARANCE_DBU:
        raise ValueError(f"ring clearance {um(clearance)} um is below {CLEARANCE} um")
    for name, value in (("ring width", width), ("ring clearance", clearance)):
        if not on_grid(value):
            raise ValueError(f"{name} {um(value)} um is off the {GRID} um grid")


def _rung_boxes(inner, hole, rungs, width):
    """Check the rungs against the inner box and return them as boxes across the hole."""
    try:
        rungs = list(rungs)
    except TypeError as error:
        raise ValueError(f"rungs must be a list of (bottom, top) pairs, got {rungs!r}") from error
    boxes = []
    for rung in rungs:
        try:
            bottom, top = rung
        except (TypeError, ValueError) as error:
            raise ValueError(f"a rung must be a (bottom, top) pair in database units, got {rung!r}") from error
        if not (_whole(bottom) and _whole(top)):
            raise ValueError(f"a rung must be a (bottom, top) pair in database units, got {rung!r}")
        if not on_grid(bottom, top):
            raise ValueError(f"rung {_box_um(rung)} um is off the {GRID} um grid")
        if top - bottom < width:
            raise ValueError(f"rung {_box_um(rung)} um is narrower than the ring width {um(width)} um")
        boxes.append((hole[0], bottom, hole[2], top))
    boxes.sort(key=lambda box: box[1])
    gap = hole[3] - inner[3]
    lowest = inner[1]
    for box in boxes:
        if box[1] < lowest:
            raise ValueError(f"rung {_box_um(box)} um leaves the inner box or lies within "
                             f"{um(2 * gap)} um of another rung")
        lowest = box[3] + 2 * gap
    if boxes and boxes[-1][3] > inner[3]:
        raise ValueError(f"rung {_box_um(boxes[-1])} um leaves the inner box")
    return boxes


def _reach(width):
    """The widest band between two taps whose middle stays within LU.2 reach of a contact."""
    return 2 * LATCHUP_REACH_DBU - (width - dbu(CUT))


def max_inner_span(width=RING_WIDTH_DBU, clearance=CLEARANCE_DBU):
    """The largest inner box side, in database units, that keeps LU.2 met with no rungs."""
    return _reach(width) - 2 * clearance


def _check_reach(hole, rungs, width):
    """Fail where a band between taps is out of reach in both directions."""
    limit = _reach(width)
    span = hole[2] - hole[0]
    if span <= limit:
        return
    edges = [hole[1]] + [edge for box in rungs for edge in (box[1], box[3])] + [hole[3]]
    for bottom, top in zip(edges[0::2], edges[1::2]):
        if top - bottom > limit:
            raise ValueError(
                f"the band from {um(bottom)} to {um(top)} um inside the ring is "
                f"{um(span)} x {um(top - bottom)} um, so its middle lies more than "
                f"{LATCHUP_REACH} um from the taps; add a rung")


def _layout(inner, rungs, width, clearance):
    _check_section(width, clearance)
    box = _inner_box(inner)
    hole = _enlarged(box, clearance)
    rung_boxes = _rung_boxes(box, hole, rungs, width)
    _check_reach(hole, rung_boxes, width)
    return hole, _enlarged(hole, width), rung_boxes


def ring_outer(inner, rungs=(), width=RING_WIDTH_DBU, clearance=CLEARANCE_DBU):
    """The outer box of the ring around inner, with its outer keep-out, in database units."""
    _, tap, _ = _layout(inner, rungs, width, clearance)
    return _enlarged(tap, clearance)


def guard_ring(name, inner, rungs=(), width=RING_WIDTH_DBU, clearance=CLEARANCE_DBU):
    """A contacted p+ tap ring around inner, with optional rungs across it, as a cell placed at the origin."""
    hole, tap, rung_boxes = _layout(inner, rungs, width, clearance)
    sides = {
        "bottom": (tap[0], tap[1], tap[2], hole[1]),
        "top": (tap[0], hole[3], tap[2], tap[3]),
        "left": (tap[0], tap[1], hole[0], tap[3]),
        "right": (hole[2], tap[1], tap[2], tap[3]),
    }
    outer = _enlarged(tap, clearance)
    cell = Cell(name, outer[2] - outer[0], outer[3] - outer[1])

    # tap, interconnect and metal, with the implant around them
    for box in list(sides.values()) + rung_boxes:
        for layer in ("tap", "li", "met1"):
            cell.add(layer, *box)
        cell.add("psdm", *_enlarged(box, dbu(PSDM_OVER_TAP)))

    # contacts along the sides and the rungs
    cut = dbu(CUT)
    centre = (width - cut) // 2 // STEP * STEP
    for layer, space in (("licon", dbu(LICON_SPACE)), ("mcon", dbu(MCON_SPACE))):
        for x in cut_positions(tap[0] + centre, tap[2] - centre, cut, space):
            for y in (tap[1] + centre, tap[3] - centre - cut):
                cell.add(layer, x, y, x + cut, y + cut)
        for y in cut_positions(tap[1] + centre + cut + space, tap[3] - centre - cut - space, cut, space):
            for x in (tap[0] + centre, tap[2] - centre - cut):
                cell.add(layer, x, y, x + cut, y + cut)
        for box in rung_boxes:
            y = (box[1] + box[3] - cut) // 2 // STEP * STEP
            for x in cut_positions(hole[0] + space, hole[2] - space, cut, space):
                cell.add(layer, x, y, x + cut, y + cut)

    return Ring(cell=cell, outer=outer, tap=tap, sides=sides, rungs=rung_boxes)
