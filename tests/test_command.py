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


def test_design_without_devices_fails(tmp_path):
    design = tmp_path / "gilbert.json"
    design.write_text(json.dumps({"bias": {}}))
    with pytest.raises(ValueError, match="devices"):
        command.main(["netlist", "--design", str(design), "--out", str(tmp_path / "x.spice"), "--bias", str(tmp_path / "b.spice")])
