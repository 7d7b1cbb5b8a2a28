"""Command line"""

import json

import pytest

from hagstone import __main__ as command


def test_netlist_from_a_garbled_design_fails(tmp_path):
    design = tmp_path / "gilbert.json"
    design.write_text("{ not json")
    with pytest.raises(SystemExit, match="can't read the design"):
        command.main(["netlist", "--design", str(design), "--out", str(tmp_path / "x.spice"), "--bias", str(tmp_path / "b.spice")])


def test_netlist_from_a_missing_design_fails(tmp_path):
    with pytest.raises(SystemExit, match="can't read the design"):
        command.main(["netlist", "--design", str(tmp_path / "none.json"), "--out", str(tmp_path / "x.spice")])


def outputs(tmp_path):
    """Every file of the netlist step, in tmp_path."""
    return ["--out", str(tmp_path / "x.spice"), "--bias", str(tmp_path / "b.spice"),
            "--segments", str(tmp_path / "s.spice"), "--segments-control", str(tmp_path / "s.control"),
            "--probes", str(tmp_path / "p.control")]


def test_design_without_devices_fails(tmp_path):
    design = tmp_path / "gilbert.json"
    design.write_text(json.dumps({"bias": {}}))
    with pytest.raises(SystemExit, match="devices.*no file was written"):
        command.main(["netlist", "--design", str(design), *outputs(tmp_path)])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gilbert.json"]


def test_design_without_nodes_writes_no_netlist(tmp_path):
    from tests import spice
    design = json.loads((spice.ROOT / "design/gilbert.json").read_text())
    del design["predicted"]
    path = tmp_path / "gilbert.json"
    path.write_text(json.dumps(design))
    with pytest.raises(SystemExit, match="node.*no file was written"):
        command.main(["netlist", "--design", str(path), *outputs(tmp_path)])
    print("no nodes: no file of the netlist step was written")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gilbert.json"]
