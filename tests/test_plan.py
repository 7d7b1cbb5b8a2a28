"""Placement and routing plan"""

import collections
import copy
import json
import pathlib

import subprocess
import sys

import pytest

from hagstone import circuit
from hagstone.layout import grids, plan, rings
from hagstone.layout.geometry import dbu

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design/gilbert.json").read_text())
CASES = sorted((ROOT / "tests/cases/designs").glob("*.json"))
DESIGNS = {"first_cut": DESIGN, **{path.stem: json.loads(path.read_text()) for path in CASES}}


def units_of(layout_plan):
    """Outline width and height of every unit key that the plan uses, in database units."""
    return {key: (cell.width, cell.height) for key, cell in layout_plan.units.items()}


@pytest.fixture(scope="module", params=sorted(DESIGNS))
def drawn(request):
    print(f"planning {request.param}")
    design = DESIGNS[request.param]
    layout_plan = plan.build(design)
    return request.param, design, layout_plan, units_of(layout_plan)


def centre(slots, units):
    xs = [slot.x + units[slot.key][0] / 2 for slot in slots]
    ys = [slot.y + units[slot.key][1] / 2 for slot in slots]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def by_device(layout_plan):
    found = {}
    for slot in layout_plan.slots:
        found.setdefault(slot.name.split("_")[0], []).append(slot)
    return found


def test_case_designs_exist():
    print(f"{len(CASES)} case designs: {[path.stem for path in CASES]}")
    assert len(CASES) >= 3


def test_every_instance_placed_once(drawn):
    name, design, layout_plan, _ = drawn
    placed = collections.Counter(slot.name for slot in layout_plan.slots)
    wanted = {instance.name for instance in circuit.instances(design)}
    print(f"{name}: {len(wanted)} instances, {len(placed) - len(wanted)} dummies")
    assert wanted <= set(placed)
    assert all(count == 1 for count in placed.values())
    assert all(set(slot.nets.values()) == {"vss"} for slot in layout_plan.slots if slot.name not in wanted)


def test_every_unit_inside_its_ring(drawn):
    name, _, layout_plan, units = drawn
    outers = []
    for group in layout_plan.groups:
        left, bottom, right, top = group.box
        for row in group.rows:
            for slot in row:
                width, height = units[slot.key]
                assert left <= slot.x and slot.x + width <= right, (group.name, slot.name)
                assert bottom <= slot.y and slot.y + height <= top, (group.name, slot.name)

                # check that no rung runs over a unit
                for rung_bottom, rung_top in group.rungs:
                    assert (slot.y + height + dbu(rings.CLEARANCE) <= rung_bottom
                            or rung_top + dbu(rings.CLEARANCE) <= slot.y), (group.name, slot.name, rung_bottom)
        outers.append((group.name, plan.outer(group)))
    print(f"{name}: rings {outers}")

    # check that the rings' keep-outs never overlap
    for index, (first, a) in enumerate(outers):
        for second, b in outers[index + 1:]:
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (first, second)


def test_matched_groups_share_their_centroid(drawn):
    name, _, layout_plan, units = drawn
    devices = by_device(layout_plan)
    matched = [("xm1", "xm2"), ("xm7", "xm8"), ("xmd1", "xmd2")]
    if len(devices["xm3"]) % 2 == 0:
        matched.append(("xm3", "xm4", "xm5", "xm6", "xmd1"))
    for group in matched:
        centres = [centre(devices[device], units) for device in group]
        print(f"{name}: {group} {[(round(x, 3), round(y, 3)) for x, y in centres]}")
        for x, y in centres[1:]:
            assert x == pytest.approx(centres[0][0], abs=10) and y == pytest.approx(centres[0][1], abs=10)


def test_control_pairs_share_the_quad_centre(drawn):
    name, _, layout_plan, units = drawn
    devices = by_device(layout_plan)
    middle = centre(devices["xmd1"] + devices["xmd2"], units)
    for pair in (("xm3", "xm6"), ("xm4", "xm5")):
        x, y = centre(devices[pair[0]] + devices[pair[1]], units)
        print(f"{name}: {pair} at ({x:.0f}, {y:.0f}), diodes at ({middle[0]:.0f}, {middle[1]:.0f})")
        assert x == pytest.approx(middle[0], abs=10) and y == pytest.approx(middle[1], abs=10)

    # check each device's own miss, a unit pitch across and half a row pitch up over its count
    quad = next(group for group in layout_plan.groups if group.name == "quad")
    count = len(devices["xm3"])
    rows = sorted({row[0].y for row in quad.rows})
    across = (max(units[slot.key][0] for row in quad.rows for slot in row) + plan.UNIT_GAP["nfet"]) / count
    up = max(b - a for a, b in zip(rows, rows[1:])) / 2 / count
    for device in ("xm3", "xm4", "xm5", "xm6"):
        x, y = centre(devices[device], units)
        print(f"{name}: {device} misses by ({x - middle[0]:.0f}, {y - middle[1]:.0f}), bounds ({across:.0f}, {up:.0f})")
        assert abs(x - middle[0]) <= across + 10 and abs(y - middle[1]) <= up + 10


def test_every_net_is_labelled(drawn):
    name, design, layout_plan, _ = drawn
    labelled = {label.net for label in layout_plan.labels}
    print(f"{name}: {len(labelled)} labels")
    assert set(circuit.nets(design)) <= labelled


def test_risers_keep_their_pitch(drawn):
    name, _, layout_plan, _ = drawn
    risers = [route for route in layout_plan.routes if route.layer == "met2"]
    print(f"{name}: {len(risers)} risers")
    for first in risers:
        for second in risers:
            if first is second or first.box[1] > second.box[3] or second.box[1] > first.box[3]:
                continue
            gap = max(first.box[0], second.box[0]) - min(first.box[2], second.box[2])
            assert gap >= grids.RISER_PITCH - grids.RISER.width, (first, second)


def test_every_matched_group_has_a_ring(drawn):
    _, _, layout_plan, _ = drawn
    assert {group.name for group in layout_plan.groups if group.ring} == {"tail", "quad", "input", "resistors", "bypass"}


@pytest.mark.parametrize("count", range(2, 13))
@pytest.mark.parametrize("diode_slots", (1, 2, 3, 8))
def test_quad_rows_place_every_unit(count, diode_slots):
    lower, crossed = plan.quad_rows(count, diode_slots)
    upper = [list(reversed(row)) for row in reversed(lower)]
    for row_index, index in crossed:
        row = upper[len(lower) - 1 - row_index]
        row[len(row) - 1 - index] = plan.PARTNER[row[len(row) - 1 - index]]
    placed = collections.Counter(name for row in lower + upper for name in row)
    print(f"{count} quad units and {diode_slots} diode slots a row: {dict(placed)}, {len(crossed)} crossed")
    assert all(placed[name] == count for name in plan.QUAD)
    assert placed["MD1"] == placed["MD2"] == 2 * diode_slots
    assert len({len(row) for row in lower + upper}) == 1
    assert len(crossed) == 2 * (count % 2)


def test_row_nets_never_put_two_signals_side_by_side():
    ordered = plan.row_nets([plan.Slot("x", None, {"d": "outn", "g": "ctl1", "s": "xa"}),
                             plan.Slot("y", None, {"d": "outp", "g": "ctl2", "s": "xb"})], ("vss",))
    signals = [net not in plan.QUIET for net in ordered]
    assert not any(a and b for a, b in zip(signals, signals[1:]))


@pytest.mark.parametrize("counts, message", [
    ({"M1": 3, "M2": 3}, "even unit count"),
    ({"M3": 1, "M4": 1, "M5": 1, "M6": 1}, "at least 2"),
    ({"M4": 3}, "equal unit counts of M3 to M6"),
    ({"MD1": 3, "MD2": 3}, "even unit counts of MD1 and MD2"),
    ({"MD2": 4}, "even unit counts of MD1 and MD2"),
])
def test_unit_counts_the_plan_cannot_place_fail(counts, message):
    design = copy.deepcopy(DESIGN)
    for device, units in counts.items():
        design["devices"][device]["units"] = units
    print(f"counts {counts}")
    with pytest.raises(ValueError, match=message):
        plan.groups(design)


def names(row):
    return [slot.name.split("_")[0][1:].upper() if not slot.name.startswith("dummy") else "dummy" for slot in row]


def test_groups_keep_the_patterns_of_the_layout_table(drawn):
    name, _, layout_plan, _ = drawn
    rows = {group.name: [names(row) for row in group.rows] for group in layout_plan.groups}
    print(f"{name}: tail {rows['tail']}")
    for group in layout_plan.groups:
        for row in rows[group.name]:
            if group.name != "bypass":
                assert row[0] == row[-1] == "dummy", (group.name, row)

    # input pair: ABBA over BAAB
    first, second = (row[1:-1] for row in rows["input"])
    assert len(rows["input"]) == 2
    assert first == (["M1", "M2", "M2", "M1"] * len(first))[:len(first)]
    assert second == [{"M1": "M2", "M2": "M1"}[device] for device in first]

    # tail: ABBA with MB in the centre, over BAAB with MS in the centre
    lower, upper = (row[1:-1] for row in rows["tail"])
    assert lower == lower[::-1] and upper == upper[::-1]
    assert "MB" in lower[len(lower) // 2] and "MS" in upper[len(upper) // 2]
    half = [device for device in lower if device in ("M7", "M8")][: lower.count("M7")]
    assert half == (["M7", "M8", "M8", "M7"] * len(half))[:len(half)]
    assert [device for device in upper if device in ("M7", "M8")] == [
        {"M7": "M8", "M8": "M7"}[device] for device in lower if device in ("M7", "M8")]

    # loads interdigitated, degeneration segments in a row of their own, bypass halves side by side
    degeneration, loads = (row[1:-1] for row in rows["resistors"])
    assert set(degeneration) == {"RD"} and len(degeneration) == 2
    assert loads == (["RL1", "RL2", "RL2", "RL1"] * len(loads))[:len(loads)] and loads.count("RL1") == loads.count("RL2")
    assert rows["bypass"] == [["CD1", "CD2"]]


def test_every_point_is_on_its_grid(drawn):
    name, _, layout_plan, _ = drawn
    print(f"{name}: {len(layout_plan.slots)} slots, {len(layout_plan.routes)} routes, {len(layout_plan.vias)} vias")
    for slot in layout_plan.slots:
        assert slot.x % grids.PLACEMENT.pitch[0] == 0 and slot.y % grids.PLACEMENT.pitch[1] == 0, slot.name
    for route in layout_plan.routes:
        assert route.box
    for via in layout_plan.vias:
        assert grids.GRIDS[via.grid].on(via.x, via.y), via


def test_the_plan_imports_no_drawing_library():
    code = ("import json, sys; from hagstone.layout import plan; "
            "plan.build(json.load(open('design/gilbert.json'))); "
            "print(sorted(name for name in sys.modules if name.split('.')[0] in ('klayout', 'laygo2')))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    print(done.stdout)
    assert done.stdout.strip() == "[]"


def track(net, y):
    return plan.Route("risers", net, (0, y), (10000, y))


@pytest.mark.parametrize("order", [0, 1])
def test_met3_clash_holds_the_space(order):
    width = grids.TRACK.width
    for gap, clashes in ((plan.MET3_SPACE, False), (plan.MET3_SPACE - 5, True)):
        pair = [track("a", 0), track("b", width + gap)]
        if order:
            pair.reverse()
        print(f"gap {gap}: {plan.clash(*pair)}")
        assert plan.clash(*pair) is clashes
    assert not plan.clash(track("a", 0), track("a", width))


def test_a_route_off_its_grid_fails():
    with pytest.raises(ValueError, match="off the grid"):
        plan.Route("trunks", "a", (600, 0), (600, 5000)).box
    with pytest.raises(ValueError, match="not straight"):
        plan.Route("risers", "a", (0, 0), (5, 5)).box
