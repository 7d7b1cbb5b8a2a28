"""The laygo2 layout path against the klayout.db fallback"""

import copy
import json
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect, Text

from hagstone.layout import generate, grids, laygo, plan

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGNS = {
    "first_cut": ROOT / "design/gilbert.json",
    "least": ROOT / "tests/cases/designs/least.json",
    "odd_quad": ROOT / "tests/cases/designs/odd_quad.json",
}

# Importing laygo2 is made to fail, so the generator must fall back.
FALLBACK = """
import json, sys
sys.modules["laygo2"] = None
from hagstone.layout import generate
print(generate.write(json.load(open(sys.argv[1])), sys.argv[2]))
"""


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def flat_layers(layout):
    """Each layer of the flattened layout as its merged shapes and its texts as (string, x, y)."""
    top = layout.top_cell()
    top.flatten(-1, True)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.shapes(index)
        texts = {(shape.text.string, shape.text.x, shape.text.y) for shape in shapes.each() if shape.is_text()}
        found[(info.layer, info.datatype)] = (db.Region(shapes).merged(), texts)
    return found


def differences(first, second):
    """Every layer on which two layouts differ, as (layer, datatype): (area of the XOR in um2, texts in one only)."""
    dbu = first.dbu
    if abs(second.dbu - dbu) > 1e-12:
        raise ValueError(f"database units differ: {first.dbu} and {second.dbu}")
    ours, theirs = flat_layers(first), flat_layers(second)
    empty = (db.Region(), set())
    found = {}
    for layer in sorted(set(ours) | set(theirs)):
        (shapes, texts), (other_shapes, other_texts) = ours.get(layer, empty), theirs.get(layer, empty)
        xor = shapes ^ other_shapes
        lone = sorted(texts ^ other_texts)
        if not xor.is_empty() or lone:
            found[layer] = (xor.area() * dbu * dbu, lone)
    return found


def report(found):
    for (layer, datatype), (area, lone) in found.items():
        print(f"  layer {layer}/{datatype}: XOR area {area:.6f} um2, texts in one path only: {lone}")


@pytest.fixture(scope="module")
def gds_pairs(tmp_path_factory):
    """For each design, the GDS that the generator writes through laygo2 and the one that it writes on fallback."""
    folder = tmp_path_factory.mktemp("paths")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    pairs = {}
    for name, path in DESIGNS.items():
        design = json.loads(path.read_text())
        main = folder / f"{name}_laygo2.gds"
        print(f"{name}: drawing through laygo2")
        assert generate.write(design, main) == "laygo2"

        print(f"{name}: drawing with laygo2 unimportable")
        fallback = folder / f"{name}_fallback.gds"
        run = subprocess.run([sys.executable, "-c", FALLBACK, str(path), str(fallback)], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=300)
        print(run.stdout.strip())
        assert run.returncode == 0, run.stderr
        lines = run.stdout.strip().splitlines()
        assert lines[-1] == "klayout.db"
        assert sum("laygo2 failed" in line for line in lines) == 1
        pairs[name] = (main, fallback)
    return pairs


@pytest.mark.parametrize("name", sorted(DESIGNS))
def test_fallback_matches_laygo2(gds_pairs, name):
    main, fallback = gds_pairs[name]
    layers = flat_layers(read(main))
    shapes = sum(len(region) for region, _ in layers.values())
    texts = sum(len(found) for _, found in layers.values())
    found = differences(read(main), read(fallback))
    print(f"{name}: {len(layers)} layers, {shapes} merged shapes, {texts} texts, {len(found)} layers differ")
    if found:
        report(found)
        pytest.fail(f"{name}: the laygo2 and fallback GDS differ on {len(found)} layers")


@pytest.mark.parametrize("planted_in", ["laygo2", "fallback"])
def test_planted_box_and_text_are_reported(gds_pairs, planted_in):
    main, fallback = gds_pairs["first_cut"]
    layouts = {"laygo2": read(main), "fallback": read(fallback)}
    planted = layouts[planted_in]
    top = planted.top_cell()
    right, bottom = top.bbox().right, top.bbox().bottom
    top.shapes(planted.layer(70, 20)).insert(db.Box(right + 1000, bottom, right + 3000, bottom + 500))
    top.shapes(planted.layer(71, 5)).insert(db.Text("planted", db.Trans(right + 1000, bottom)))

    found = differences(layouts["laygo2"], layouts["fallback"])
    print(f"box and text planted in the {planted_in} layout:")
    report(found)
    assert sorted(found) == [(70, 20), (71, 5)]
    assert found[(70, 20)] == (pytest.approx(1.0), [])
    assert found[(71, 5)] == (0.0, [("planted", right + 1000, bottom)])


@pytest.fixture(scope="module")
def first_cut():
    return plan.build(json.loads(DESIGNS["first_cut"].read_text()))


def lone_plan(routes=(), vias=()):
    return plan.Plan(groups=[], slots=[], routes=list(routes), vias=list(vias), labels=[], units={}, rings=[])


@pytest.mark.parametrize("offset", [0, 5])
def test_route_off_the_trunk_pitch(offset):
    x = 3 * grids.SPINE_PITCH + offset
    route = plan.Route("trunks", "ctl1", (x, 0), (x, 10 * grids.SPINE_PITCH))
    print(f"trunk at x = {x}")
    if offset:
        with pytest.raises(ValueError, match="off the trunks grid"):
            laygo.design(lone_plan([route]))
        return
    wire, = laygo.design(lone_plan([route])).rects.values()
    assert wire.bbox.tolist() == [[x, 0], [x, 10 * grids.SPINE_PITCH]]
    assert (wire.hextension, wire.vextension) == (grids.SPINE.width // 2, grids.SPINE.extension)


def test_via_off_the_trunk_pitch():
    via = plan.Via("trunks", "ctl1", grids.SPINE_PITCH + 5, 0)
    with pytest.raises(ValueError, match="off the trunks grid"):
        laygo.design(lone_plan(vias=[via]))


def test_route_not_straight():
    route = plan.Route("risers", "outp", (0, 0), (1000, 1000))
    with pytest.raises(ValueError, match="not straight"):
        laygo.design(lone_plan([route]))


def test_slot_off_the_placement_grid(first_cut):
    moved = copy.deepcopy(first_cut)
    moved.slots[0].x += 1
    print(f"slot {moved.slots[0].name} moved to x = {moved.slots[0].x}")
    with pytest.raises(ValueError, match="off the placement grid"):
        laygo.design(moved)


def probe(first_cut, transform):
    """A laygo2 design of one unit at (10000, 20000) with the transform, and the unit's geometry cell."""
    cell = next(iter(first_cut.units.values()))
    instance = laygo.templates(first_cut)[cell.name].generate(name="probe", transform=transform)
    instance.xy = [10000, 20000]
    found = Design(name="probe", libname=laygo.LIBRARY)
    found.append(instance)
    return found, cell


@pytest.mark.parametrize("transform", sorted(laygo.TRANSFORMS))
def test_known_transforms_match_laygo2(first_cut, transform):
    found, cell = probe(first_cut, transform)
    layout = laygo.to_klayout(found, first_cut, "probe")
    instance, = layout.cell("probe").each_inst()
    outline = db.Box(0, 0, cell.width, cell.height).transformed(instance.trans)
    (left, bottom), (right, top) = found.instances["probe"].bbox.tolist()
    print(f"{transform}: klayout.db {outline}, laygo2 {(left, bottom, right, top)}")
    assert outline == db.Box(left, bottom, right, top)


@pytest.mark.parametrize("transform", ["R90", "X"])
def test_unknown_transform_raises(first_cut, transform):
    found, _ = probe(first_cut, "R0")
    found.instances["probe"].transform = transform
    with pytest.raises(ValueError, match="no klayout.db translation of the transform"):
        laygo.to_klayout(found, first_cut, "probe")


def test_unknown_cell_layer_and_object_raise(first_cut):
    found, _ = probe(first_cut, "R0")
    found.instances["probe"].cellname = "nocell"
    with pytest.raises(ValueError, match="no cell hagstone/nocell"):
        laygo.to_klayout(found, first_cut, "probe")

    found = Design(name="probe", libname=laygo.LIBRARY)
    found.append(Rect(xy=[[0, 0], [100, 100]], layer=["met9", "drawing"]))
    with pytest.raises(ValueError, match="no layer met9"):
        laygo.to_klayout(found, first_cut, "probe")

    found = Design(name="probe", libname=laygo.LIBRARY)
    found.append(Text(xy=[0, 0], layer=["met1", "label"], text="vss"))
    with pytest.raises(ValueError, match="Text has no klayout.db translation"):
        laygo.to_klayout(found, first_cut, "probe")
