"""Guard ring check"""

import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from hagstone.layout import plan, rings, ringcheck
from hagstone.layout.geometry import dbu
from hagstone.layout.tech import LABELS, LAYERS

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOX = (0.0, 0.0, 6.0, 4.0)
GROUP = [("pair", BOX, True)]

# the ring's bottom side around BOX, in um, as rings.guard_ring draws it
SIDE_BOTTOM = -0.8
SIDE_MIDDLE = -0.715


def layer(layout, key):
    return layout.layer(*LAYERS[key])


def label(layout, cell, text, x, y):
    cell.shapes(layout.layer(*LABELS["met1"])).insert(db.DText(text, db.DTrans(x, y)))


def vss_strip(layout, cell):
    """A met1 strip labelled vss, outside the ring's outline."""
    cell.shapes(layer(layout, "met1")).insert(db.DBox(10, 0, 11, 4))
    label(layout, cell, "vss", 10.5, 2)


def cut_out(layout, cell, key, box):
    """Remove box from every shape on the layer."""
    shapes = cell.shapes(layer(layout, key))
    remaining = db.Region(shapes) - db.Region(db.DBox(*box).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(remaining)


def bottom_cuts(layout, cell, key, gap, middle=3.0):
    """Leave the bottom side's cuts of one layer a gap apart, in um, between their edges about the middle."""
    shapes = cell.shapes(layer(layout, key))
    size = 0.17
    left, right = middle - gap / 2 - size, middle + gap / 2 + size
    doomed = [shape for shape in shapes.each()
              if abs(shape.dbbox().bottom - SIDE_BOTTOM) < 1e-6 and shape.dbbox().right > left and shape.dbbox().left < right]
    for shape in doomed:
        shapes.erase(shape)
    for x in (left, middle + gap / 2):
        shapes.insert(db.DBox(x, SIDE_BOTTOM, x + size, SIDE_BOTTOM + size))


def write_case(path, ring=True, net="vss", edit=None):
    """A ring around BOX, labelled with net on its met1, then edited."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ringcase")
    if ring:
        drawn = rings.guard_ring("ring", tuple(dbu(edge) for edge in BOX))
        for key, box in drawn.cell.boxes():
            cell.shapes(layer(layout, key)).insert(db.Box(*box))
        label(layout, cell, net, 3.0, SIDE_MIDDLE)
    if net != "vss" or not ring:
        vss_strip(layout, cell)
    if edit:
        edit(layout, cell)
    layout.write(str(path))
    return path


def faults_of(path, groups=GROUP):
    verdicts = ringcheck.check(path, groups)
    for verdict in verdicts:
        print(f"{verdict.group}: {verdict.faults or verdict.state}")
    return verdicts[0].faults


def test_closed_contacted_ring_on_vss_passes(tmp_path):
    assert faults_of(write_case(tmp_path / "ring.gds")) == []


@pytest.mark.parametrize("key", ["tap", "psdm"])
def test_ring_with_a_gap_fails(tmp_path, key):
    slit = (-1.2, 2.0, -0.2, 2.3)
    faults = faults_of(write_case(tmp_path / "gap.gds", edit=lambda layout, cell: cut_out(layout, cell, key, slit)))
    assert faults and all(fault.startswith("gap in the p+ ring") for fault in faults)
    assert "(-0.92, 2) to (-0.51, 2.3) um" in faults[0]


@pytest.mark.parametrize("key, fault", [("licon", "uncontacted: no licon from tap to li"),
                                        ("mcon", "uncontacted: no mcon from the ring's li to met1")])
def test_ring_without_its_cuts_fails(tmp_path, key, fault):
    def edit(layout, cell):
        cell.shapes(layer(layout, key)).clear()
    faults = faults_of(write_case(tmp_path / f"no_{key}.gds", edit=edit))
    assert fault in faults
    assert "not joined to vss: its net carries no label" in faults


@pytest.mark.parametrize("key", ["licon", "mcon"])
@pytest.mark.parametrize("gap, fails", [(2 * ringcheck.CONTACT_REACH - 0.01, False),
                                        (2 * ringcheck.CONTACT_REACH + 0.01, True)])
def test_contact_gap_at_the_reach(tmp_path, key, gap, fails):
    path = write_case(tmp_path / "sparse.gds", edit=lambda layout, cell: bottom_cuts(layout, cell, key, gap))
    faults = faults_of(path)
    print(f"{key} cuts {gap:.2f} um apart: {'fails' if faults else 'passes'}")
    assert bool(faults) == fails
    if fails:
        assert len(faults) == 1 and faults[0].startswith(f"uncontacted: tap more than {ringcheck.CONTACT_REACH} um from any {key}")


def test_ring_on_another_net_fails(tmp_path):
    assert faults_of(write_case(tmp_path / "outp.gds", net="outp")) == ["on another net: outp, not vss"]


def test_ring_on_vss_shorted_to_another_net_fails(tmp_path):
    path = write_case(tmp_path / "short.gds", edit=lambda layout, cell: label(layout, cell, "outp", 3.0, 4.715))
    assert faults_of(path) == ["on a net that carries outp, vss"]


def test_missing_ring_fails(tmp_path):
    faults = faults_of(write_case(tmp_path / "none.gds", ring=False))
    assert faults == ["no p+ ring around the group, (0, 0) to (6, 4) um"]


def test_group_that_the_plan_leaves_unringed_fails(tmp_path):
    faults = faults_of(write_case(tmp_path / "ring.gds"), [("pair", BOX, False)])
    assert faults == ["the plan draws no ring around it"]


def test_each_group_gets_its_own_verdict(tmp_path):
    path = write_case(tmp_path / "ring.gds")
    verdicts = ringcheck.check(path, [("far", (20.0, 0.0, 26.0, 4.0), True), ("pair", BOX, True)])
    print([(verdict.group, verdict.faults) for verdict in verdicts])
    assert [verdict.group for verdict in verdicts] == ["far", "pair"]
    assert verdicts[0].faults == ["no p+ ring around the group, (20, 0) to (26, 4) um"] and verdicts[1].faults == []


def test_missing_vss_label_fails(tmp_path):
    with pytest.raises(ringcheck.CheckError, match="no metal of the cell carries a vss label"):
        faults_of(write_case(tmp_path / "no_vss.gds", edit=lambda layout, cell: cell.shapes(layout.layer(*LABELS["met1"])).clear()))


def test_vss_on_two_nets_fails(tmp_path):
    with pytest.raises(ringcheck.CheckError, match="vss labels sit on 2 nets"):
        faults_of(write_case(tmp_path / "split.gds", edit=vss_strip))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ringcheck.CheckError, match="no such file"):
        ringcheck.check(tmp_path / "none.gds", GROUP)


@pytest.mark.parametrize("cut", [0, 12, 300])
def test_garbled_gds_fails(tmp_path, cut):
    whole = write_case(tmp_path / "ring.gds").read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(whole[:cut] if cut else b"not a stream file\n")
    with pytest.raises(ringcheck.CheckError, match="can't read"):
        ringcheck.check(path, GROUP)


def test_two_top_cells_fail(tmp_path):
    def edit(layout, cell):
        layout.create_cell("stray")
    with pytest.raises(ringcheck.CheckError, match="2 top cells"):
        faults_of(write_case(tmp_path / "two.gds", edit=edit))


def test_command_fails_on_a_missing_gds(tmp_path, capsys):
    status = ringcheck.main(["--design", str(ROOT / "design/gilbert.json"), "--gds", str(tmp_path / "none.gds")])
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "ringcheck: FAIL can't read" in out


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "gilbert.gds"
    design = ROOT / "design/gilbert.json"
    print(f"drawing {design} into {path}")
    subprocess.run([sys.executable, "-m", "hagstone", "layout", "--design", str(design), "--out", str(path)],
                   cwd=ROOT, check=True)
    return design, path


def test_committed_design_passes(built):
    design, path = built
    done = subprocess.run([sys.executable, "-m", "hagstone.layout.ringcheck", "--design", str(design), "--gds", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    names = [group.name for group in plan.groups(json.loads(design.read_text()))]
    assert done.returncode == 0 and "ringcheck: PASS" in done.stdout
    for name in names:
        assert f"ringcheck: {name} " in done.stdout


def test_committed_design_without_the_input_ring_fails_on_it_alone(built, tmp_path):
    design, path = built
    groups = ringcheck.plan_groups(json.loads(design.read_text()))
    box = next(box for name, box, _ in groups if name == "input")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    window = db.DBox(*box).enlarged(ringcheck.RING_MARGIN)
    for key in ("tap", "psdm"):
        shapes = top.shapes(layer(layout, key))
        for shape in [shape for shape in shapes.each() if shape.dbbox().inside(window)]:
            shapes.erase(shape)
    layout.write(str(tmp_path / "no_input_ring.gds"))
    verdicts = ringcheck.check(tmp_path / "no_input_ring.gds", groups)
    for verdict in verdicts:
        print(f"{verdict.group}: {verdict.faults or verdict.state}")
    assert [verdict.group for verdict in verdicts if verdict.faults] == ["input"]
    assert verdicts[[name for name, _, _ in groups].index("input")].faults[0].startswith("no p+ ring around the group")
