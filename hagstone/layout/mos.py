"""Thick-oxide nfet finger group."""

import dataclasses
import numbers

from hagstone.layout.geometry import STEP, Cell, dbu
from hagstone.layout.tech import GRID

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"

# request limits, in um
MIN_LENGTH = 0.5
MAX_LENGTH = 8.0
MIN_WIDTH = 0.42

# Edge-to-edge gaps between unit outlines, in um. hvi, hvntm and nsdm fill
# each outline, so the gap is the hvi and hvntm spacing (hvi.2a, hvntm.2).
UNIT_GAP_X = 0.7
UNIT_GAP_Y = 0.7

# contact cuts and their enclosures, in um
CUT = 0.17
LICON_SPACE = 0.17
MCON_SPACE = 0.19
LICON_TO_GATE = 0.06
DIFF_OVER_LICON = 0.06
LI_OVER_LICON = 0.08
POLY_OVER_LICON = 0.08
NPC_OVER_LICON = 0.1
MET1_OVER_MCON_SIDE = 0.03
MET1_OVER_MCON_END = 0.06

# unit floor plan, in um
SOURCE_DRAIN = LICON_TO_GATE + CUT + LICON_TO_GATE
ENDCAP = 0.13
STRAP = 0.34
STRAP_GAP = 0.21
STRAP_TO_DIFF = 0.2
MARKER_OVER_DIFF = 0.2  # hvntm over n+ diffusion is 0.185 um (hvntm.3)
STRAP_INSET = 0.05
EDGE = 0.08
GATE_BAR = CUT + 2 * POLY_OVER_LICON


def on_grid(value):
    """Tell whether a length in um lies on the manufacturing grid."""
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def cut_positions(start, stop, size, space):
    """Place as many cuts as fit in [start, stop], centred on the grid."""
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    offset = ((stop - start - used) // 2) // STEP * STEP
    return [start + offset + index * (size + space) for index in range(count)]


@dataclasses.dataclass
class NfetUnit(Cell):
    """A finger group's cell, with the device's sizes in um as the kit's model takes them."""

    fingers: int = 0
    finger_width: float = 0.0
    length: float = 0.0
    gate_area: float = 0.0
    total_width: float = 0.0


def as_length(name, value):
    """Return a length in um as a float, or raise ValueError naming it."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or value != value:
        raise ValueError(f"{name} must be a number in um, got {value!r}")
    return float(value)


def _check(width, length, fingers):
    width = as_length("finger width", width)
    length = as_length("gate length", length)
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise ValueError(f"finger count must be a positive integer, got {fingers!r}")
    if not MIN_LENGTH - 1e-9 <= length <= MAX_LENGTH + 1e-9:
        raise ValueError(f"gate length {length} um is outside {MIN_LENGTH} to {MAX_LENGTH} um")
    if width < MIN_WIDTH - 1e-9:
        raise ValueError(f"finger width {width} um is below the kit minimum of {MIN_WIDTH} um")
    for name, value in (("finger width", width), ("gate length", length)):
        if not on_grid(value):
            raise ValueError(f"{name} {value} um is off the {GRID} um grid")


def nfet_unit(name, width, length, fingers):
    """A finger group of the kit's thick-oxide nfet, with met1 straps d, g and s across it."""
    _check(width, length, fingers)
    fingers = int(fingers)
    cell = NfetUnit(name, fingers=fingers, finger_width=width, length=length,
                    gate_area=round(fingers * width * length, 6), total_width=round(fingers * width, 6))
    box = cell.add

    cut = dbu(CUT)
    strip = dbu(SOURCE_DRAIN)
    gate = dbu(length)
    finger = dbu(width)
    strap = dbu(STRAP)

    # columns along x
    diff_left = dbu(MARKER_OVER_DIFF)
    pitch = strip + gate
    strip_left = [diff_left + index * pitch for index in range(fingers + 1)]
    gate_left = [left + strip for left in strip_left[:-1]]
    diff_right = strip_left[-1] + strip
    outline_right = diff_right + dbu(MARKER_OVER_DIFF)

    # rows along y
    gate_mid = dbu(EDGE) + strap // 2
    source_bottom = gate_mid + strap // 2 + dbu(STRAP_GAP)
    source_top = source_bottom + strap
    diff_bottom = source_top + dbu(STRAP_TO_DIFF)
    diff_top = diff_bottom + finger
    drain_bottom = diff_top + dbu(STRAP_TO_DIFF)
    drain_top = drain_bottom + strap
    outline_top = drain_top + dbu(EDGE)

    # markers and implant over the whole outline
    for key in ("hvi", "nsdm", "hvntm"):
        box(key, 0, 0, outline_right, outline_top)

    # diffusion and gates
    box("diff", diff_left, diff_bottom, diff_right, diff_top)
    bar_half = dbu(GATE_BAR) // 2
    for left in gate_left:
        box("poly", left, gate_mid - bar_half, left + gate, diff_top + dbu(ENDCAP))
    bar_left, bar_right = gate_left[0], gate_left[-1] + gate
    box("poly", bar_left, gate_mid - bar_half, bar_right, gate_mid + bar_half)

    # gate contacts along the bar
    inset = dbu(POLY_OVER_LICON)
    licons = cut_positions(bar_left + inset, bar_right - inset, cut, dbu(LICON_SPACE))
    for x in licons:
        box("licon", x, gate_mid - cut // 2, x + cut, gate_mid + cut // 2)
    npc = dbu(NPC_OVER_LICON)
    box("npc", licons[0] - npc, gate_mid - cut // 2 - npc, licons[-1] + cut + npc,
        gate_mid + cut // 2 + npc)
    box("li", bar_left, gate_mid - bar_half, bar_right, gate_mid + bar_half)
    for x in cut_positions(bar_left + inset, bar_right - inset, cut, dbu(MCON_SPACE)):
        box("mcon", x, gate_mid - cut // 2, x + cut, gate_mid + cut // 2)

    # source and drain contacts
    licon_bottom = diff_bottom + dbu(DIFF_OVER_LICON)
    licon_top = diff_top - dbu(DIFF_OVER_LICON)
    licon_rows = cut_positions(licon_bottom, licon_top, cut, dbu(LICON_SPACE))
    mcon_rows = cut_positions(licon_bottom, licon_top, cut, dbu(MCON_SPACE))
    li_bottom = min(licon_rows[0], mcon_rows[0]) - dbu(LI_OVER_LICON)
    li_top = max(licon_rows[-1], mcon_rows[-1]) + cut + dbu(LI_OVER_LICON)
    side = dbu(MET1_OVER_MCON_SIDE)
    end = dbu(MET1_OVER_MCON_END)
    for index, left in enumerate(strip_left):
        x = left + dbu(LICON_TO_GATE)
        for y in licon_rows:
            box("licon", x, y, x + cut, y + cut)
        box("li", x, li_bottom, x + cut, li_top)
        for y in mcon_rows:
            box("mcon", x, y, x + cut, y + cut)
        if index % 2 == 0:
            box("met1", x - side, source_bottom, x + cut + side, mcon_rows[-1] + cut + end)
        else:
            box("met1", x - side, mcon_rows[0] - end, x + cut + side, drain_top)

    # terminal straps across the unit
    strap_left = dbu(STRAP_INSET)
    strap_right = outline_right - dbu(STRAP_INSET)
    rows = {
        "g": (gate_mid - strap // 2, gate_mid + strap // 2),
        "s": (source_bottom, source_top),
        "d": (drain_bottom, drain_top),
    }
    for terminal, (bottom, top) in rows.items():
        cell.pin(terminal, "met1", box("met1", strap_left, bottom, strap_right, top))

    cell.width, cell.height = outline_right, outline_top
    return cell
