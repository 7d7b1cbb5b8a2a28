"""Resistor segment and MIM unit tests."""

import collections

import klayout.db as db
import pytest

from hagstone.layout import passives, units
from hagstone.layout.geometry import on_grid as on_dbu_grid
from tests.geometry import on_grid

Key = collections.namedtuple("Key", "kind width length fingers")


def region(cell, layer):
    return db.Region([db.Box(*box) for box in cell.shapes.get(layer, [])])


def bounds(cell):
    found = db.Region([db.Box(*box) for _, box in cell.boxes()]).bbox()
    return (found.left, found.bottom, found.right, found.top)


def covered(cell, layer, box):
    return (db.Region(db.Box(*box)) - region(cell, layer)).is_empty()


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
        passives.xhigh_po_segment("short", 1.41, 0.5)
    with pytest.raises(ValueError, match="width"):
        passives.xhigh_po_segment("odd", 1.0, 5.0)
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
        passives.mim_unit("tiny", 5.0, 1.5)
    print("MIM limits refused")


@pytest.mark.parametrize("width, length", [(0.35, 0.51), (1.41, 5.0), (5.73, 12.345)])
def test_segment_geometry(width, length):
    unit = passives.xhigh_po_segment("segment", width, length)
    print(f"segment w={width} l={length}: {unit.width} x {unit.height} dbu")

    # check the body
    assert (unit.w, unit.l) == (width, pytest.approx(length))
    body = region(unit, "poly_res").merged()
    assert body.count() == 1
    box = body.bbox()
    assert (box.width(), box.height()) == (round(width * 1000), round(length * 1000))

    # check the outline
    assert on_dbu_grid(unit.width, unit.height)
    assert bounds(unit) == (0, 0, unit.width, unit.height)
    poly = region(unit, "poly").bbox()
    assert poly.left >= passives.XHIGH_PO_SPACING / 2 * 1000
    assert unit.width - poly.right >= passives.XHIGH_PO_SPACING / 2 * 1000

    # check the pins
    assert sorted(unit.pins) == ["a", "b"]
    (_, pin_a), (_, pin_b) = unit.pins["a"], unit.pins["b"]
    assert pin_a[3] < box.bottom + 100 < pin_b[1] + 200
    for name, (layer, pin) in unit.pins.items():
        assert layer == "met1", name
        assert 0 <= pin[0] < pin[2] <= unit.width and 0 <= pin[1] < pin[3] <= unit.height, name
        assert covered(unit, "met1", pin), name
    for key in ("via1", "met2", "via2", "met3", "via3", "met4"):
        assert region(unit, key).is_empty(), key


@pytest.mark.parametrize("width, length", [(2.0, 2.0), (10.0, 10.0), (30.0, 7.5)])
def test_mim_geometry(width, length):
    unit = passives.mim_unit("mim", width, length)
    print(f"MIM {width} x {length}: {unit.width} x {unit.height} dbu")

    # check the capm
    capm = region(unit, "capm").bbox()
    assert (capm.width(), capm.height()) == (round(width * 1000), round(length * 1000))
    assert (unit.w, unit.l) == (pytest.approx(width), pytest.approx(length))

    # check the outline
    assert on_dbu_grid(unit.width, unit.height)
    left, bottom, right, top = bounds(unit)
    assert 0 <= left and 0 <= bottom and right <= unit.width and top <= unit.height
    assert capm.left >= passives.CAPM_MARGIN * 1000
    assert unit.height - capm.top >= passives.CAPM_MARGIN * 1000

    # check the pins
    assert sorted(unit.pins) == ["bottom", "top"]
    assert [unit.pins[name][0] for name in ("top", "bottom")] == ["met4", "met3"]
    (_, top), (_, bottom) = unit.pins["top"], unit.pins["bottom"]
    for name, (layer, pin) in unit.pins.items():
        assert 0 <= pin[0] < pin[2] <= unit.width and 0 <= pin[1] < pin[3] <= unit.height, name
        assert covered(unit, layer, pin), name
    assert not db.Box(*bottom).overlaps(capm)
    assert capm.bottom - bottom[3] >= 100
    for key in ("poly", "li", "met1", "met2", "via2"):
        assert region(unit, key).is_empty(), key


def test_routed_mim():
    core = passives.mim_unit("core", 17.84, 17.84)
    unit = units.unit(Key("mim", 17.84, 17.84, 1))
    print(f"{unit.name}: {unit.width} x {unit.height} dbu, core {core.width} x {core.height} dbu")
    assert unit.name == "mim_17p84x17p84_1"

    # the core's shapes, with the island, strap and via3 added
    for layer, boxes in core.shapes.items():
        assert unit.shapes[layer][:len(boxes)] == boxes, layer
    assert {layer: len(unit.shapes[layer]) - len(core.shapes.get(layer, [])) for layer in unit.shapes} == {
        "capm": 0, "met3": 1, "via3": 1, "met4": 1}

    # both pins on met3, the island clear of the core's outline by the met3 keep-out
    assert unit.pins["bottom"] == core.pins["bottom"]
    layer, island = unit.pins["top"]
    assert layer == "met3"
    assert island[1] - core.height == round(passives.MIM_MET3_CLEARANCE * 1000)
    assert unit.height == island[3] + 100 and unit.width == core.width

    # the island meets the top plate through met4 and the via3
    met4 = region(unit, "met4").merged()
    assert met4.count() == 1
    via = region(unit, "via3") & db.Region(db.Box(*island))
    assert via.count() == 1 and (via - met4).is_empty()
    assert bounds(unit)[3] <= unit.height
