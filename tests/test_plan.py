"""Placement and routing plan"""

import collections
import copy
import json
import pathlib

import pytest

from hagstone import circuit
from hagstone.layout import draw, plan

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design/gilbert.json").read_text())


@pytest.fixture(scope="module")
def drawn():
    print("drawing the cell")
    return draw.draw(DESIGN)


def test_every_instance_placed_once(drawn):
    _, layout_plan = drawn
    placed = collections.Counter(slot.name for slot in layout_plan.slots)
    wanted = {instance.name for instance in circuit.instances(DESIGN)}
    assert wanted <= set(placed)
    assert all(count == 1 for count in placed.values())
    assert all(set(slot.nets.values()) == {"vss"} for slot in layout_plan.slots if slot.name not in wanted)


def test_matched_groups_share_their_centroid(drawn):
    _, layout_plan = drawn
    units = {}
    for slot in layout_plan.slots:
        units.setdefault(slot.name.split("_")[0], []).append(slot)
    for group in (("xm1", "xm2"), ("xm3", "xm4", "xm5", "xm6", "xmd1", "xmd2"), ("xm7", "xm8")):
        centres = []
        for name in group:
            xs = [slot.x for slot in units[name]]
            ys = [slot.y for slot in units[name]]
            centres.append((sum(xs) / len(xs), sum(ys) / len(ys)))
        print(group, centres)
        for x, y in centres[1:]:
            assert x == pytest.approx(centres[0][0], abs=3.0) and y == pytest.approx(centres[0][1], abs=0.01)


def test_every_net_is_labelled(drawn):
    _, layout_plan = drawn
    labelled = {net for net, _, _ in layout_plan.labels}
    assert set(circuit.nets(DESIGN)) <= labelled


def test_risers_keep_their_pitch(drawn):
    _, layout_plan = drawn
    risers = [wire for wire in layout_plan.wires if wire.layer == "met2"]
    for first in risers:
        for second in risers:
            if first is second or first.box[1] > second.box[3] or second.box[1] > first.box[3]:
                continue
            gap = max(first.box[0], second.box[0]) - min(first.box[2], second.box[2])
            assert gap >= plan.RISER_PITCH - plan.RISER_WIDTH - 1e-6, (first, second)


def test_every_matched_group_has_a_ring(drawn):
    _, layout_plan = drawn
    assert {group.name for group in layout_plan.groups if group.ring} == {"tail", "quad", "input", "resistors", "bypass"}


def test_row_nets_never_put_two_signals_side_by_side():
    ordered = plan.row_nets([plan.Slot("x", None, {"d": "outn", "g": "ctl1", "s": "xa"}),
                             plan.Slot("y", None, {"d": "outp", "g": "ctl2", "s": "xb"})], ("vss",))
    signals = [net not in plan.QUIET for net in ordered]
    assert not any(a and b for a, b in zip(signals, signals[1:]))


def test_a_pattern_that_asks_for_too_many_units_fails():
    design = copy.deepcopy(DESIGN)
    design["devices"]["M1"]["units"] = 3
    with pytest.raises(ValueError):
        plan.groups(design)
