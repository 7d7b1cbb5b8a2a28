"""Resistor segment and MIM unit tests."""

import klayout.db as db
import pytest

from hagstone.layout import passives
from tests.geometry import new_layout, on_grid, region


def covered(layout, cell, key, box):
    return (db.Region(box.to_itype(layout.dbu)) - region(layout, cell, key)).is_empty()


@pytest.mark.parametrize("width", passives.XHIGH_PO_WIDTHS)
@pytest.mark.parametrize("resistance", [25000.0, 50000.0])
def test_resistor_round_trip(width, resistance):
    length = passives.xhigh_po_length(resistance, width)
    back = passives.xhigh_po_resistance(width, length)
    print(f"{resistance:.0f} ohm at w={width}: l={length} um gives {back:.1f} ohm")
    assert on_grid(length)
    assert back == pytest.approx(resistance, rel=1e-3)


@pytest.mark.parametrize("width", passives.XHIGH_PO_WIDTHS)
def test_resistor_length_is_nearest_on_grid(width):
    # a narrow segment moves by up to 37 ohm a grid step, so only half a step is promised
    length = passives.xhigh_po_length(4400.0, width)
    step = passives.xhigh_po_resistance(width, length + 0.005) - passives.xhigh_po_resistance(width, length)
    back = passives.xhigh_po_resistance(width, length)
    print(f"4400 ohm at w={width}: l={length} um gives {back:.1f} ohm, {step:.1f} ohm a step")
    assert abs(back - 4400.0) <= step / 2 + 1e-6


def test_resistor_against_model_equations():
    # w = 1.41, l = 5: weff = 1.354, body 2000 * 4.9408 / 1.354, heads 2 * 188.2 / 2.764
    assert passives.xhigh_po_resistance(1.41, 5.0) == pytest.approx(7298.0798 + 136.1795, rel=1e-6)
    # w = 0.35 narrows the body and heads by 0.0672 * 0.34
    assert passives.xhigh_po_resistance(0.35, 5.0) == pytest.approx(36443.028 + 223.894, rel=1e-6)


def test_resistor_rejects_bad_values():
    for width in (0.5, 1.4, 0.0, -1.41):
        with pytest.raises(ValueError, match="width"):
            passives.xhigh_po_resistance(width, 5.0)
    with pytest.raises(ValueError, match="below the minimum"):
        passives.xhigh_po_resistance(1.41, 0.505)
    assert passives.xhigh_po_resistance(1.41, 0.51) > 0
    for value in (0.0, -4400.0, float("nan"), "4k", None):
        with pytest.raises(ValueError, match="resistance"):
            passives.xhigh_po_length(value, 1.41)
    # the shortest 1.41 um segment is 802.1 ohm
    with pytest.raises(ValueError, match="shorter than"):
        passives.xhigh_po_length(800.0, 1.41)
    assert passives.xhigh_po_length(805.0, 1.41) == pytest.approx(0.51)
    with pytest.raises(ValueError, match="below the minimum"):
        passives.xhigh_po_segment(new_layout(), "short", 1.41, 0.5)
    with pytest.raises(ValueError, match="width"):
        passives.xhigh_po_segment(new_layout(), "odd", 1.0, 5.0)
    print("resistor limits refused")


def test_mim_round_trip_and_model():
    # 2 fF/um2 on each side grown by 0.15 um
    assert passives.mim_capacitance(10.0, 10.0) == pytest.approx(2e-15 * 10.15 * 10.15)
    assert passives.mim_capacitance(5.0, 10.0) == pytest.approx(2e-15 * 5.15 * 10.15)
    for capacitance in (50e-15, 206.045e-15, 1e-12):
        side = passives.mim_size(capacitance)
        back = passives.mim_capacitance(side, side)
        print(f"{capacitance * 1e15:.1f} fF: side {side} um gives {back * 1e15:.2f} fF")
        assert on_grid(side)
        assert back == pytest.approx(capacitance, rel=1e-3)
    assert passives.mim_size(206.045e-15) == pytest.approx(10.0)


def test_mim_rejects_bad_values():
    for value in (0.0, -1e-13, float("inf"), "1p"):
        with pytest.raises(ValueError, match="capacitance"):
            passives.mim_size(value)
    # sides of 2 and 30 um hold 9.245 fF and 1818.0 fF
    with pytest.raises(ValueError, match="outside"):
        passives.mim_size(9.2e-15)
    assert passives.mim_size(9.25e-15) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="outside"):
        passives.mim_size(1.8185e-12)
    assert passives.mim_size(1.818e-12) == pytest.approx(30.0)
    with pytest.raises(ValueError, match="width"):
        passives.mim_capacitance(1.995, 5.0)
    with pytest.raises(ValueError, match="length"):
        passives.mim_capacitance(5.0, 30.005)
    with pytest.raises(ValueError, match="length"):
        passives.mim_unit(new_layout(), "tiny", 5.0, 1.5)
    print("MIM limits refused")


@pytest.mark.parametrize("width, length", [(0.35, 0.51), (1.41, 5.0), (5.73, 12.345)])
def test_segment_geometry(width, length):
    layout = new_layout()
    unit = passives.xhigh_po_segment(layout, "segment", width, length)
    print(f"segment w={width} l={length}: {unit.width} x {unit.height} um")

    # check the body
    assert (unit.w, unit.l) == (width, pytest.approx(length))
    body = region(layout, unit.cell, "poly_res").merged()
    assert body.count() == 1
    box = body.bbox()
    assert box.width() * layout.dbu == pytest.approx(width)
    assert box.height() * layout.dbu == pytest.approx(length)

    # check the outline
    assert on_grid(unit.width) and on_grid(unit.height)
    outline = db.DBox(0, 0, unit.width, unit.height)
    assert unit.cell.dbbox() == outline
    poly = region(layout, unit.cell, "poly").bbox().to_dtype(layout.dbu)
    assert poly.left >= passives.XHIGH_PO_SPACING / 2 - 1e-9
    assert unit.width - poly.right >= passives.XHIGH_PO_SPACING / 2 - 1e-9

    # check the pins
    assert sorted(unit.pins) == ["a", "b"]
    assert unit.pins["a"].top < box.bottom * layout.dbu + 0.1 < unit.pins["b"].bottom + 0.2
    for name, pin in unit.pins.items():
        assert outline.contains(pin.p1) and outline.contains(pin.p2), name
        assert covered(layout, unit.cell, "met1", pin), name
    for key in ("via1", "met2", "via2", "met3", "via3", "met4"):
        assert region(layout, unit.cell, key).is_empty(), key


@pytest.mark.parametrize("width, length", [(2.0, 2.0), (10.0, 10.0), (30.0, 7.5)])
def test_mim_geometry(width, length):
    layout = new_layout()
    unit = passives.mim_unit(layout, "mim", width, length)
    print(f"MIM {width} x {length}: {unit.width} x {unit.height} um")

    # check the capm
    capm = region(layout, unit.cell, "capm").bbox().to_dtype(layout.dbu)
    assert (capm.width(), capm.height()) == (pytest.approx(width), pytest.approx(length))
    assert (unit.w, unit.l) == (pytest.approx(width), pytest.approx(length))

    # check the outline
    assert on_grid(unit.width) and on_grid(unit.height)
    outline = db.DBox(0, 0, unit.width, unit.height)
    assert unit.cell.dbbox().inside(outline)
    assert capm.left >= passives.CAPM_MARGIN - 1e-9
    assert unit.height - capm.top >= passives.CAPM_MARGIN - 1e-9

    # check the pins
    assert sorted(unit.pins) == ["bottom", "top"]
    top, bottom = unit.pins["top"], unit.pins["bottom"]
    for name, pin in unit.pins.items():
        assert outline.contains(pin.p1) and outline.contains(pin.p2), name
    assert covered(layout, unit.cell, "met4", top)
    assert covered(layout, unit.cell, "met3", bottom)
    assert not bottom.overlaps(capm)
    assert capm.bottom - bottom.top >= 0.1
    for key in ("poly", "li", "met1", "met2", "via2"):
        assert region(layout, unit.cell, key).is_empty(), key


def test_layout_misuse():
    layout = new_layout()
    passives.xhigh_po_segment(layout, "twice", 1.41, 5.0)
    with pytest.raises(ValueError, match="already exists"):
        passives.mim_unit(layout, "twice", 5.0, 5.0)
    coarse = db.Layout()
    coarse.dbu = 0.005
    with pytest.raises(ValueError, match="dbu"):
        passives.xhigh_po_segment(coarse, "coarse", 1.41, 5.0)
    print("duplicate cell and wrong dbu refused")
