"""Hand calculation of the sized design against the op and ac testbenches"""

import json
import math

import pytest

from hagstone import lookup
from tests import spice

DESIGN = json.loads((spice.ROOT / "design/gilbert.json").read_text())


def hand():
    """Supply, Gmax and degeneration share at tt from the hand equations, with gm and gmb of M1 from the tt table
    at its own bias: the source fed by the side current, the gate at the common mode and the drain at the model's xa."""
    bias, devices = DESIGN["bias"], DESIGN["devices"]
    side = bias["side_current_ua"] * 1e-6
    pair = devices["M1"]
    table = lookup.Table.open("nfet_g5v0d10v5", "tt_27")
    point = table.source_fed(pair["w"], pair["l"], side, bias["input_common_mode_v"],
                             DESIGN["predicted"]["tt"]["nodes"]["xa"], pair["fingers"])
    rd, rl = devices["RD"]["ohms"], devices["RL1"]["ohms"]
    x = (point.gm + point.gmb) * rd / 2
    return {
        "supply_current_ua": 2 * bias["side_current_ua"] + bias["control_current_ua"] + bias["reference_current_ua"],
        "gain_max_db": 20 * math.log10(rl * point.gm / (1 + x)),
        "degeneration_share": point.gm * rd / 2 / (1 + x),
    }


HAND = {"tt": hand()}


def test_supply_current_against_op_bench(tmp_path):
    print("running the op testbench on the schematic at tt")
    figures = spice.run(tmp_path, "benches/op.sp")
    hand = HAND["tt"]["supply_current_ua"]
    print(f"hand {hand} uA, ngspice {figures['supply_current_ua']:.2f} uA")
    assert figures["supply_current_ua"] == pytest.approx(hand, rel=0.05)


def test_gmax_against_ac_bench(tmp_path):
    print("running the ac testbench on the schematic at tt")
    figures = spice.run(tmp_path, "benches/ac.sp")
    hand = 10 ** (HAND["tt"]["gain_max_db"] / 20)
    simulated = 10 ** (figures["gain_max_db"] / 20)
    print(f"hand Gmax {hand:.3f}, ngspice {simulated:.3f}")
    # 15% catches a factor of 2 or a lost degeneration, and leaves room for the hand model's gm
    assert simulated == pytest.approx(hand, rel=0.15)
    assert math.isfinite(figures["bandwidth_mhz"])


def test_degeneration_share_against_simulation(tmp_path):
    print("running the degeneration share deck on the schematic at tt")
    figures = spice.run(tmp_path, "tests/cases/degeneration_share.sp")
    hand = HAND["tt"]["degeneration_share"]
    print(f"hand share {hand:.4f}, ngspice {figures['degeneration_share']:.4f}")
    # halving RD takes the share from 0.34 to 0.21, so 10% tells the two apart
    assert figures["degeneration_share"] == pytest.approx(hand, rel=0.10)
