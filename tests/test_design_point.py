"""First-cut design point"""

import math

import pytest

from hagstone import corners, design_point

TT = design_point.M1_POINT["tt"]


def test_degeneration_resistor_meets_both_bounds():
    resistance = design_point.degeneration_resistor(TT, 1 / 3, 0.5)
    gm_cell, share = design_point.transconductance(TT, resistance)
    x = (TT["gm"] + TT["gmb"]) * resistance / 2
    print(f"RD {resistance:.1f} Ohm, share {share:.4f}, x {x:.4f}")
    assert share >= 1 / 3 - 1e-9 and x >= 0.5 - 1e-9
    assert min(share - 1 / 3, x - 0.5) == pytest.approx(0, abs=1e-9)


def test_degeneration_resistor_just_past_the_share_bound():
    resistance = design_point.degeneration_resistor(TT, 1 / 3, 0.5)
    _, share = design_point.transconductance(TT, resistance * 0.99)
    assert share < 1 / 3


def test_degeneration_resistor_picks_the_greater_bound_in_both_orders():
    by_share = design_point.degeneration_resistor(TT, 1 / 3, 0.0)
    by_degeneration = design_point.degeneration_resistor(TT, 0.0, 0.5)
    assert by_share != pytest.approx(by_degeneration)
    assert design_point.degeneration_resistor(TT, 1 / 3, 0.5) == pytest.approx(max(by_share, by_degeneration))
    assert design_point.degeneration_resistor(TT, 0.0, 2.0) == pytest.approx(4.0 / (TT["gm"] + TT["gmb"]))


def test_unreachable_share_fails():
    with pytest.raises(ValueError):
        design_point.degeneration_resistor(TT, 0.9, 0.5)


def test_transconductance_against_hand_value():
    # gm / (1 + (gm + gmb) RD / 2) with gm 1 mS, gmb 0.25 mS and RD 1.6 kOhm is 1 mS / 2
    gm_cell, share = design_point.transconductance({"gm": 1e-3, "gmb": 0.25e-3}, 1600)
    assert gm_cell == pytest.approx(0.5e-3)
    assert share == pytest.approx(0.4)


def test_feedthrough_against_hand_value():
    # 8.2 mV um over 10 um gives 0.82 mV; sqrt(8 + 4) * 0.82 mV / (4 * 1.45 * UT) at 27 C
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19
    hand = 3 * math.sqrt(12) * 0.82e-3 / (4 * 1.45 * ut)
    assert design_point.feedthrough_3sigma(100, 100, 27) == pytest.approx(hand, rel=1e-6)
    assert design_point.feedthrough_3sigma(100, 100, -40) > design_point.feedthrough_3sigma(100, 100, 85)


def test_design_keeps_its_rules():
    design = design_point.design()
    devices = design["devices"]
    quad, diode = devices["M3"], devices["MD1"]
    assert quad["l"] >= 1 and diode["l"] >= 1
    assert quad["w"] * quad["l"] >= 420 - 1e-6 and diode["w"] * diode["l"] >= 1400
    assert design["densities_ua_per_square"]["quad"] == pytest.approx(design["densities_ua_per_square"]["diode"], rel=0.02)
    assert design["hand"]["predicted"]["tt"]["degeneration_share"] >= 1 / 3
    assert design["hand"]["degeneration_x"] >= 0.5
    for corner in design["hand"]["predicted"].values():
        assert corner["supply_current_ua"] <= 200 and corner["gain_max_db"] >= 6 and corner["bandwidth_mhz"] >= 20


def test_committed_design_holds_the_generated_sizes():
    import json
    import pathlib
    committed = json.loads((pathlib.Path(__file__).resolve().parent.parent / "design/gilbert.json").read_text())
    generated = design_point.rounded(design_point.design())
    assert {key: committed[key] for key in generated} == json.loads(json.dumps(generated))
    print(f"the committed design holds the model's predictions at {len(committed['predicted'])} corners and crossings")
    assert set(committed["predicted"]) == {corner.name for corner in corners.everything()}
