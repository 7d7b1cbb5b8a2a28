"""Hand-calculated design point against the op and ac testbenches"""

import json
import math

import pytest

from tests import spice

DESIGN = json.loads((spice.ROOT / "design/gilbert.json").read_text())
HAND = DESIGN["hand"]["predicted"]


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
