"""Resistor and MIM unit cells."""

import dataclasses
import math

from hagstone.layout.geometry import STEP, Cell, dbu, um
from hagstone.layout.mos import cut_positions
from hagstone.layout.tech import snap

# res_xhigh_po widths that have a model of their own, in um
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Magic reads the body as the marker less 0.08 um at each end and holds it to
# the 0.35 um resistor width rule, so 0.51 um is the least length that passes,
# above the 0.5 um of the kit's device generator.
XHIGH_PO_MIN_LENGTH = 0.51

# res_xhigh_po model terms at the typical corner and zero bias
XHIGH_PO_SHEET = 2000.0
XHIGH_PO_HEAD = 188.2
XHIGH_PO_HEAD_FACTOR = 1.0
POLY_CD = 0.0
XHIGH_PO_LENGTH_LOSS = 0.0592
XHIGH_PO_WIDTH_LOSS = 0.056
XHIGH_PO_CROWDING = 0.0672
XHIGH_PO_CROWDING_WIDTH = 0.69
XHIGH_PO_HEAD_WIDTH = 1.41

# res_xhigh_po head, from the body marker outwards
HEAD_LENGTH = 2.08
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
SLOT_SPACE = 0.52
SLOT_BORDER = 0.08
MCON_SIZE = 0.17
MCON_SPACE = 0.19
MCON_BORDER = 0.08

# res_xhigh_po placement, poly to poly and poly to diffusion or tap
XHIGH_PO_SPACING = 0.48
XHIGH_PO_DIFF_SPACING = 0.48
XHIGH_PO_TAP_CLEARANCE = XHIGH_PO_DIFF_SPACING - XHIGH_PO_SPACING / 2
URPM_MIN_WIDTH = 1.27

# cap_mim_m3_1 model terms at the typical corner
MIM_AREA_CAP = 2e-15
MIM_GROWTH = 0.15
MIM_MIN_SIDE = 2.0
MIM_MAX_SIDE = 30.0

# cap_mim_m3_1 drawing
CAPM_MARGIN = 0.74
MET3_MARGIN = 0.6
CAPM_MET3_ENCLOSURE = 0.14
MIM_TAB = 0.5
MIM_CONTACT_INSET = 0.2
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
VIA3_BORDER = 0.06
MET4_OVER_CONTACT = 0.005

# cap_mim_m3_1 placement, capm to unrelated met3 and outline to unrelated met3
MIM_MET3_SPACING = 1.34
MIM_MET3_CLEARANCE = MIM_MET3_SPACING - CAPM_MARGIN


@dataclasses.dataclass
class PassiveUnit(Cell):
    """A resistor segment's or MIM unit's cell, with the device's drawn w and l in um."""

    w: float = 0.0
    l: float = 0.0


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def _standard_width(width):
    width = _positive("width", width)
    for standard in XHIGH_PO_WIDTHS:
        if abs(width - standard) < 1e-9:
            return standard
    raise ValueError(
        f"res_xhigh_po width {width} um is not one of {XHIGH_PO_WIDTHS}")


def _effective_width(width):
    weff = width - XHIGH_PO_WIDTH_LOSS + 2 * POLY_CD
    return weff - XHIGH_PO_CROWDING * max(XHIGH_PO_CROWDING_WIDTH - width, 0.0)


def _heads(width, head_factor=XHIGH_PO_HEAD_FACTOR):
    conductive = _effective_width(width)
    return 2 * XHIGH_PO_HEAD * head_factor / (conductive + XHIGH_PO_HEAD_WIDTH)


def xhigh_po_parts(width, length, sheet=XHIGH_PO_SHEET, head_factor=XHIGH_PO_HEAD_FACTOR):
    """Body and both heads of one segment, in ohm, at tnom and zero bias, for any drawn width and length.

    The kit's resistor corners move the sheet resistance and the head factor together.
    """
    body_width = _effective_width(width)
    body_length = length - XHIGH_PO_LENGTH_LOSS
    if body_width <= 0 or body_length <= 0:
        raise ValueError(f"res_xhigh_po of w={width} l={length} um has no body")
    return sheet * body_length / body_width, _heads(width, head_factor)


def _body_length(length):
    length = _positive("length", length)
    if length < XHIGH_PO_MIN_LENGTH - 1e-9:
        raise ValueError(
            f"res_xhigh_po length {length} um is below the minimum "
            f"of {XHIGH_PO_MIN_LENGTH} um")
    return length


def xhigh_po_resistance(width, length):
    """Resistance in ohm of one segment at the typical corner and zero bias."""
    body, heads = xhigh_po_parts(_standard_width(width), _body_length(length))
    return body + heads


def xhigh_po_length(resistance, width):
    """Body length in um, on the grid, for a segment of this resistance."""
    resistance = _positive("resistance", resistance)
    width = _standard_width(width)
    body = resistance - _heads(width)
    length = body * _effective_width(width) / XHIGH_PO_SHEET + XHIGH_PO_LENGTH_LOSS
    if length < XHIGH_PO_MIN_LENGTH - 1e-9:
        shortest = xhigh_po_resistance(width, XHIGH_PO_MIN_LENGTH)
        raise ValueError(
            f"{resistance:.1f} ohm needs a res_xhigh_po body shorter than "
            f"{XHIGH_PO_MIN_LENGTH} um at width {width} um "
            f"(the least is {shortest:.1f} ohm)")
    return snap(length)


def mim_capacitance(width, length):
    """Capacitance in F of a cap_mim_m3_1 of this capm size in um."""
    for name, value in (("width", width), ("length", length)):
        value = _positive(name, value)
        if not MIM_MIN_SIDE - 1e-9 <= value <= MIM_MAX_SIDE + 1e-9:
            raise ValueError(
                f"cap_mim_m3_1 {name} {value} um is outside "
                f"{MIM_MIN_SIDE} to {MIM_MAX_SIDE} um")
    return MIM_AREA_CAP * (width + MIM_GROWTH) * (length + MIM_GROWTH)


def mim_size(capacitance):
    """Side in um, on the grid, of a square cap_mim_m3_1."""
    capacitance = _positive("capacitance", capacitance)
    side = math.sqrt(capacitance / MIM_AREA_CAP) - MIM_GROWTH
    if not MIM_MIN_SIDE - 1e-9 <= side <= MIM_MAX_SIDE + 1e-9:
        raise ValueError(
            f"{capacitance:.4g} F needs a cap_mim_m3_1 side of {side:.3f} um, "
            f"outside {MIM_MIN_SIDE} to {MIM_MAX_SIDE} um")
    return snap(side)


def _row(start, stop, size, space, border):
    """Lower edges of equal cuts centred between start and stop."""
    found = cut_positions(start + border, stop - border, size, space)
    if not found:
        raise ValueError(f"no room for a {um(size)} um cut in {um(stop - start)} um")
    return found


def _head(cell, left, right, marker_edge, outwards):
    """Draw one contact head, outwards (+1 or -1) from the body marker's edge, and return its met1 pad."""
    slot_far = marker_edge + outwards * dbu(SLOT_LENGTH)
    pad_near = marker_edge - outwards * dbu(SLOT_BORDER)
    pad_far = marker_edge + outwards * dbu(HEAD_LENGTH)

    # cut the slot contacts
    slot = dbu(SLOT_WIDTH)
    for x in _row(left, right, slot, dbu(SLOT_SPACE), dbu(SLOT_BORDER)):
        cell.add("licon", x, min(marker_edge, slot_far), x + slot, max(marker_edge, slot_far))

    # cover the head with li and met1
    low, high = min(pad_near, pad_far), max(pad_near, pad_far)
    cell.add("li", left, low, right, high)
    cut, space, border = dbu(MCON_SIZE), dbu(MCON_SPACE), dbu(MCON_BORDER)
    for x in _row(left, right, cut, space, border):
        for y in _row(low, high, cut, space, border):
            cell.add("mcon", x, y, x + cut, y + cut)
    return cell.add("met1", left, low, right, high)


def xhigh_po_segment(name, width, length):
    """One res_xhigh_po segment, vertical, with met1 pads a (bottom) and b (top).

    The outline holds the implants and markers edge to edge, so segments
    abutted at their outlines are DRC clean and share one implant.
    """
    width = _standard_width(width)
    length = snap(_body_length(length))
    cell = PassiveUnit(name, w=width, l=length)

    # size the outline
    margin = dbu(XHIGH_PO_SPACING) // 2
    head = dbu(HEAD_LENGTH)
    cell.width = max(dbu(width) + dbu(XHIGH_PO_SPACING), dbu(URPM_MIN_WIDTH))
    cell.height = dbu(length) + 2 * head + dbu(XHIGH_PO_SPACING)
    left = (cell.width - dbu(width)) // 2 // STEP * STEP
    right = left + dbu(width)
    bottom_marker = margin + head
    top_marker = bottom_marker + dbu(length)

    # draw the poly and the body marker
    cell.add("poly", left, margin, right, top_marker + head)
    cell.add("poly_res", left, bottom_marker, right, top_marker)

    # fill the outline with the implants
    for layer in ("urpm", "psdm", "npc"):
        cell.add(layer, 0, 0, cell.width, cell.height)

    # add the contact heads
    cell.pin("a", "met1", _head(cell, left, right, bottom_marker, -1))
    cell.pin("b", "met1", _head(cell, left, right, top_marker, +1))
    return cell


def mim_unit(name, width, length):
    """One cap_mim_m3_1, top plate on met4 and bottom plate on met3.

    The met3 bottom plate runs MIM_TAB below the capm as the bottom pin,
    so a via2 or a met3 wire can land there. Units abutted at their
    outlines keep the bottom-plate and capm spacings.
    """
    # check the size against the model range
    mim_capacitance(width, length)
    width, length = snap(width), snap(length)
    cell = PassiveUnit(name, w=width, l=length)

    # place the capm inside the outline
    margin = dbu(CAPM_MARGIN)
    enclosure = dbu(CAPM_MET3_ENCLOSURE)
    capm_left, capm_right = margin, margin + dbu(width)
    capm_bottom = dbu(MET3_MARGIN) + dbu(MIM_TAB) + enclosure
    capm_top = capm_bottom + dbu(length)
    cell.width = capm_right + margin
    cell.height = capm_top + margin
    cell.add("capm", capm_left, capm_bottom, capm_right, capm_top)

    # draw the bottom plate, its tab below the capm apart as the pin
    plate_left, plate_right = dbu(MET3_MARGIN), cell.width - dbu(MET3_MARGIN)
    tab_top = dbu(MET3_MARGIN) + dbu(MIM_TAB)
    cell.pin("bottom", "met3", cell.add("met3", plate_left, dbu(MET3_MARGIN), plate_right, tab_top))
    cell.add("met3", plate_left, tab_top, plate_right, capm_top + enclosure)

    # tile the top plate contacts
    inset = dbu(MIM_CONTACT_INSET)
    contact = (capm_left + inset, capm_bottom + inset, capm_right - inset, capm_top - inset)
    via, space, border = dbu(VIA3_SIZE), dbu(VIA3_SPACE), dbu(VIA3_BORDER)
    for x in _row(contact[0], contact[2], via, space, border):
        for y in _row(contact[1], contact[3], via, space, border):
            cell.add("via3", x, y, x + via, y + via)

    # cover the contacts with met4
    over = dbu(MET4_OVER_CONTACT)
    cell.pin("top", "met4", cell.add("met4", contact[0] - over, contact[1] - over,
                                     contact[2] + over, contact[3] + over))
    return cell
