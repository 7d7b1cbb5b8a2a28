"""Tests of the sizer"""

import json
import math
import pathlib
import shutil

import numpy as np
import pytest

from hagstone import model, size, tables

ROOT = pathlib.Path(__file__).resolve().parent.parent
CUT = ROOT / "tests" / "cases" / "tables" / "sizer"
GRID = {"side_current": [50e-6, 60e-6], "input_density": [0.13e-6], "quad_density": [0.24e-6], "diode_ratio": [1.0]}


def sizer(limits=None, folder=CUT, say=print):
    return size.Sizer(limits or size.read_limits(), folder, ["tt"], say=say)


@pytest.fixture(scope="module")
def sized():
    print("sizing at tt on the cut table, two grid points and four local steps")
    found = sizer()
    best = found.search(grid=GRID, tries=4)
    return found, best, size.result(found, best, CUT)


def test_feasible_specification_gives_a_design_that_the_model_says_meets_every_row(sized):
    found, best, content = sized
    assert best.feasible
    predicted = content["predicted"]["tt"]
    limits = size.read_limits()
    for figures in (predicted["wiring"], {**predicted["wiring"], **predicted["physical"]}):
        print(f"tt: {figures['supply_current_ua']:.1f} uA, {figures['gain_max_db']:.2f} dB, "
              f"{figures['bandwidth_mhz']:.1f} MHz, {figures['input_noise_uv']:.1f} uV, law {figures['law_error_pct']:.2f}%")
        assert figures["supply_current_ua"] <= limits.supply
        assert figures["gain_max_db"] >= limits.gain
        assert figures["bandwidth_mhz"] >= limits.bandwidth
        assert figures["input_noise_uv"] <= limits.noise
        assert figures["law_error_pct"] <= limits.law
        assert figures["feedthrough_3sigma"] <= size.TARGETS["feedthrough_3sigma"]
    assert all(entry["slack"] >= 0 for entry in content["sizing"]["rows"].values())
    assert content["sizing"]["tightest"], "the result names its tightest rows"
    assert isinstance(content["sizing"]["binding"], dict)


def test_every_length_and_finger_width_is_the_tables(sized):
    _, best, _ = sized
    table = size.lookup.Table.load(CUT / "nfet_g5v0d10v5_tt_27.npz")
    for name, device in best.design["devices"].items():
        if "finger_width" in device:
            assert device["finger_width"] == tables.WIDTH, name
            assert any(abs(device["l"] - length) < 1e-9 for length in table.axes["l"]), name


def test_specification_just_past_the_cut_table_fails_naming_its_row(sized, tmp_path):
    _, _, content = sized
    reached = content["sizing"]["rows"]["bandwidth"]["value"]
    # a bandwidth row whose bound (the limit and the sizer's 5%) lies just past what the grid reaches
    limit = reached / (1 + size.MARGINS["bandwidth"][1]) * 1.5
    text = (ROOT / "signoff" / "gilbert.limits.toml").read_text().replace("min = 20\n", f"min = {limit:.4f}\n")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    print(f"bandwidth row raised to {limit:.2f} MHz, the grid's best reaches {reached:.2f} MHz with wiring")
    with pytest.raises(size.SizingError, match="bandwidth"):
        sizer(size.read_limits(path)).search(grid=GRID, tries=0)


@pytest.mark.parametrize("row, sense", [("supply_current", "max"), ("gain_max", "min"), ("bandwidth", "min"),
                                        ("input_noise", "max"), ("law_error", "max")])
def test_a_figure_just_inside_and_just_past_each_margin(row, sense):
    limit = {"supply_current": 200.0, "gain_max": 6.0, "bandwidth": 20.0, "input_noise": 50.0, "law_error": 2.0}[row]
    edge = size.bound(limit, sense, size.MARGINS[row])
    inwards = -1 if sense == "max" else 1
    inside = size.Check(row, "tt", edge + inwards * 1e-6, edge, sense, limit)
    past = size.Check(row, "tt", edge - inwards * 1e-6, edge, sense, limit)
    print(f"{row}: limit {limit:g}, bound {edge:g}")
    assert inside.ok and not past.ok
    assert (edge < limit) if sense == "max" else (edge > limit), "the margin lies inside the limit"


def test_margins_against_hand_values():
    assert size.bound(2.0, "max", size.MARGINS["law_error"]) == pytest.approx(1.5)
    assert size.bound(6.0, "min", size.MARGINS["gain_max"]) == pytest.approx(6.2)
    assert size.bound(20.0, "min", size.MARGINS["bandwidth"]) == pytest.approx(21.0)
    assert size.bound(200.0, "max", size.MARGINS["supply_current"]) == pytest.approx(190.0)


@pytest.mark.parametrize("target, value, ok", [("feedthrough", 0.0229, True), ("feedthrough", 0.0231, False),
                                                ("room", 0.501, True), ("room", 0.499, False)])
def test_targets_just_inside_and_just_past(target, value, ok):
    bound, sense = {"feedthrough": (size.TARGETS["feedthrough_3sigma"], "max"), "room": (size.TARGETS["room_v"], "min")}[target]
    assert size.Check(target, "ff_cold", value, bound, sense, bound).ok is ok


def candidate(supply, slack=0.1):
    point = size.Point(supply / 2, 0.13e-6, 0.24e-6, 1.0)
    check = size.Check("gain_max", "tt", 6.2 + slack, 6.2, "min", 6.0)
    return size.Verdict(point, {}, [check], supply=supply)


def test_the_search_keeps_the_lesser_current_in_both_orders():
    less, more = candidate(120e-6), candidate(140e-6)
    assert size.keep(less, more) is less
    assert size.keep(more, less) is less
    tight, loose = candidate(120e-6, 0.01), candidate(120e-6, 0.3)
    assert size.keep(tight, loose) is loose and size.keep(loose, tight) is loose
    failed = size.Verdict(less.point, {}, [size.Check("gain_max", "tt", 5.0, 6.2, "min", 6.0)], supply=100e-6)
    assert size.keep(failed, more) is more and size.keep(more, failed) is more


def test_tightest_picks_the_least_slack_of_each_row_in_both_orders():
    checks = [size.Check("gain_max", "a", 6.3, 6.2, "min", 6.0), size.Check("gain_max", "b", 6.25, 6.2, "min", 6.0)]
    for order in (checks, list(reversed(checks))):
        verdict = size.Verdict(None, {}, order, supply=1e-4)
        assert size.tightest(verdict)[0].corner == "b"


def test_binding_counts_what_stopped_each_cheaper_point():
    found = sizer()
    for corner in ("a", "b", "a"):
        failed = size.Check("bandwidth", corner, 19.0, 21.0, "min", 20.0)
        found.blocked(size.Verdict(None, {}, [failed]))
    assert found.binding == {"bandwidth at a": 2, "bandwidth at b": 1}


def run(arguments, out):
    return size.main([*arguments, "--out", str(out), "--corners", "tt"])


def test_infeasible_supply_limit_names_the_binding_row_and_leaves_the_design(tmp_path, capsys):
    out = tmp_path / "gilbert.json"
    out.write_text("untouched\n")
    assert run(["--tables", str(CUT), "--supply-limit", "50"], out) == 1
    error = capsys.readouterr().err
    print(error)
    assert "supply_current" in error and "left as it was" in error
    assert out.read_text() == "untouched\n"
    assert not list(tmp_path.glob("*.partial"))


def test_missing_table_names_the_file(tmp_path, capsys):
    out = tmp_path / "gilbert.json"
    out.write_text("untouched\n")
    assert run(["--tables", str(tmp_path / "none")], out) == 1
    error = capsys.readouterr().err
    assert "nfet_g5v0d10v5_tt_27.npz" in error and out.read_text() == "untouched\n"


def test_garbled_table_names_the_file(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "nfet_g5v0d10v5_tt_27.npz").write_bytes(b"not a table")
    out = tmp_path / "gilbert.json"
    out.write_text("untouched\n")
    assert run(["--tables", str(folder)], out) == 1
    error = capsys.readouterr().err
    print(error)
    assert str(folder / "nfet_g5v0d10v5_tt_27.npz") in error and out.read_text() == "untouched\n"


def test_table_of_another_kit_fails(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    content = dict(np.load(CUT / "nfet_g5v0d10v5_tt_27.npz"))
    content["kit"] = np.array("nokit")
    np.savez(folder / "nfet_g5v0d10v5_tt_27.npz", **content)
    with pytest.raises(size.SizingError, match="nokit"):
        sizer(folder=folder)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "gilbert.limits.toml").read_text()
    path.write_text(text.replace('name = "law_error"', 'name = "law"'))
    with pytest.raises(size.SizingError, match="law_error"):
        size.read_limits(path)


def test_two_runs_give_byte_identical_files(sized, tmp_path):
    _, best, content = sized
    again = sizer()
    second = size.result(again, again.search(grid=GRID, tries=4), CUT)
    first_text = size.write(tmp_path / "first.json", content)
    second_text = size.write(tmp_path / "second.json", second)
    assert first_text == second_text
    assert (tmp_path / "first.json").read_bytes() == (tmp_path / "second.json").read_bytes()


def test_committed_design_names_its_generator_and_holds_every_corner():
    design = json.loads((ROOT / "design" / "gilbert.json").read_text())
    assert design["generator"].startswith("hagstone size")
    assert set(design["predicted"]) == {corner.name for corner in size.corners.everything()}
    for name, figures in design["predicted"].items():
        assert {"schematic", "wiring", "physical", "physical_schematic"} <= set(figures), name
    assert design["sizing"]["binding"] and design["sizing"]["tightest"] and design["sizing"]["noise_shares_tt"]


def test_model_error_is_not_a_pass(monkeypatch):
    found = sizer()

    def broken(*arguments, **options):
        raise model.ModelError("no solution")

    monkeypatch.setattr(model.Solver, "dc", broken)
    verdict = found.evaluate(size.Point(60e-6, 0.13e-6, 0.24e-6, 1.0))
    assert not verdict.feasible and "no solution" in verdict.error


def test_noise_budget_widens_the_input_pair_and_bounds_rd(tmp_path, monkeypatch):
    text = (ROOT / "signoff" / "gilbert.limits.toml").read_text()
    point = size.Point(60e-6, 0.375e-6, 0.24e-6, 1.0)
    wide = sizer().derive(point)["devices"]["M1"]
    path = tmp_path / "limits.toml"
    path.write_text(text.replace("max = 50\n", "max = 20\n"))
    tight = sizer(size.read_limits(path))
    pair = tight.derive(point)["devices"]["M1"]
    least = tight.pair_area(pair, 60e-6)
    print(f"input device at a 20 uV row: {pair['w']:g} um x {pair['l']:g} um, least {least:.0f} um2; "
          f"at 50 uV {wide['w']:g} um")
    assert pair["w"] > wide["w"] and pair["w"] * pair["l"] >= least
    path.write_text(text.replace("max = 50\n", "max = 12\n"))
    strict = sizer(size.read_limits(path))
    # the pair's own bound would stop this row first; RD's is what is tried here
    monkeypatch.setattr(strict, "pair_area", lambda pair, side: 0.0)
    with pytest.raises(size.SizingError, match="RD of"):
        strict.derive(point)
    path.write_text(text.replace("max = 50\n", "max = 5\n"))
    with pytest.raises(size.SizingError, match="does not reach its share"):
        sizer(size.read_limits(path)).derive(point)


def test_greatest_rd_and_rl_against_hand_values():
    found = sizer()
    allowed = 45e-6 * math.sqrt(0.15)
    kt4 = 4 * 1.380649e-23 * (27 + 273.15)
    # only tt is sized here, so the hottest corner is 27 C; RD referred as (gm + gmb) / gm = 1.25
    assert found.greatest_rd(1e-3, 0.25e-3) == pytest.approx(allowed ** 2 / (kt4 * 999e3 * 1.25 ** 2), rel=1e-9)
    gain = 10 ** (6.2 / 20)
    assert found.greatest_rl() == pytest.approx(allowed ** 2 * gain ** 2 / (2 * kt4 * 999e3), rel=1e-9)
