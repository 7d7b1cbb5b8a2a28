"""Connectivity and netlist"""

import copy
import json
import pathlib
import re

import pytest

from hagstone import circuit, netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design/gilbert.json").read_text())


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "cells/gilbert.spice").read_text() == netlist.write(DESIGN)
    assert (ROOT / "benches/bias.spice").read_text() == netlist.bias(DESIGN)


def test_no_multiplier_and_every_finger_written():
    text = netlist.write(DESIGN)
    assert not re.search(r"(?im)^x\S*\s.*\bm\s*=", text)
    fingers = sum(int(size["units"]) * int(size["fingers"]) for size in DESIGN["devices"].values() if "fingers" in size)
    assert len(re.findall(r"(?m)^x\S+ .*nfet_g5v0d10v5", text)) == fingers


def test_total_widths_match_the_design():
    text = netlist.write(DESIGN)
    for name in ("M1", "M3", "MD1", "M7", "MB"):
        widths = [float(w) for w in re.findall(rf"(?m)^x{name.lower()}_\d+_\d+ .* w=(\S+)", text)]
        assert sum(widths) == pytest.approx(DESIGN["devices"][name]["w"])


def test_control_bases_are_crossed():
    gates = {device.name: device.nets[1] for device in circuit.devices(DESIGN)}
    assert (gates["M3"], gates["M6"], gates["M4"], gates["M5"]) == ("ctl1", "ctl1", "ctl2", "ctl2")
    drains = {device.name: device.nets[0] for device in circuit.devices(DESIGN)}
    assert (drains["M3"], drains["M5"], drains["M4"], drains["M6"]) == ("outn", "outn", "outp", "outp")


def test_series_segments_chain_through_their_own_nets():
    rd = [instance.nets for instance in circuit.instances(DESIGN) if instance.device.name == "RD"]
    assert rd == [("sa", "rd_1", "vss"), ("rd_1", "sb", "vss")]


def test_finger_diffusion_splits_inner_strips():
    drain, source, _, _ = netlist.finger_diffusion(10, 0, 4)
    inner_drain, inner_source, _, _ = netlist.finger_diffusion(10, 1, 4)
    assert source == pytest.approx(2 * inner_source) and drain == pytest.approx(inner_drain)


def test_missing_device_and_bad_width_fail():
    design = copy.deepcopy(DESIGN)
    del design["devices"]["MS"]
    with pytest.raises(ValueError, match="MS"):
        netlist.write(design)
    design = copy.deepcopy(DESIGN)
    design["devices"]["RD"]["w"] = 1.0
    with pytest.raises(ValueError, match="width"):
        netlist.write(design)
    with pytest.raises(ValueError):
        netlist.bias({"bias": {"input_common_mode_v": "high"}})
