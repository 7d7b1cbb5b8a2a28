"""Crossings script: limits, values and judging"""

import importlib.util
import pathlib
import tomllib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "tools" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LIMITS = """
kind = "analog"
[[spec]]
name = "supply_current"
figure = "op.supply_current_ua"
max = 200
[[spec]]
name = "gain_max"
figure = "ac.gain_max_db"
min = 6
[[spec]]
name = "input_noise"
figure = "noise.input_noise_uv"
max = 50
[[spec]]
name = "law_error"
figure = "law.law_error_pct"
max = 2
[[spec]]
name = "feedthrough"
figure = "feedthrough.feedthrough_ratio"
min = -0.031623
max = 0.031623
samples = 30
statistic = "3sigma"
[[spec]]
name = "area"
figure = "gilbert.area_um2"
max = 20000
stretch = true
"""
NAMES = ["ss_cold", "fs"]
HEADER = "row,where,value,unit,netlist"


def values(**changed):
    """values.csv as signoff sim writes it, every row met at both crossings, with some values changed."""
    figures = {"supply_current": 150.0, "gain_max": 8.0, "input_noise": 12.0, "law_error": 0.5}
    lines = [HEADER]
    for crossing in NAMES:
        for name, value in figures.items():
            lines.append(f"{name},{crossing},{changed.get(f'{name}_{crossing}', value)},,layout")
        low, high = changed.get(f"feedthrough_{crossing}", (-0.02, 0.018))
        lines += [f'feedthrough,"{crossing}, 3sigma of 30 samples",{value},,layout' for value in (low, high)]
    return "\n".join(lines) + "\n"


def judged(text):
    return {(crossing, figure): (value, margin) for crossing, figure, value, _, margin in
            crossings.judge(text, crossings.rows(LIMITS), NAMES)}


def test_rows_of_the_limits():
    rows = crossings.rows(LIMITS)
    print("rows:", [row["name"] for row in rows])
    assert [row["name"] for row in rows] == ["supply_current", "gain_max", "input_noise", "law_error", "feedthrough"]
    assert rows[-1]["samples"] == 30 and rows[-1]["statistic"] == "3sigma"


def test_garbled_limits_fail():
    with pytest.raises(crossings.CrossingError, match="can't read"):
        crossings.rows(LIMITS + "[[spec]\n")
    with pytest.raises(crossings.CrossingError, match="no min or max"):
        crossings.rows(LIMITS.replace("max = 2\n", ""))
    with pytest.raises(crossings.CrossingError, match="measured by law"):
        crossings.rows(LIMITS.replace("law.law_error_pct", "other.law_error_pct"))


def test_crossings_become_corners():
    text = (pathlib.Path(__file__).resolve().parent.parent / "signoff" / "crossings.toml").read_text()
    entries = tomllib.loads(crossings.corner_entries(text))["corner"]
    print("corners:", [entry["name"] for entry in entries])
    assert entries == tomllib.loads(text)["crossing"]


def test_every_row_met():
    found = judged(values())
    print("judged:", len(found), "figures")
    assert len(found) == 10
    assert found["fs", "op.supply_current_ua"] == (150.0, 50.0)
    assert not crossings.faults(crossings.judge(values(), crossings.rows(LIMITS), NAMES))


def test_just_inside_and_just_past_a_limit():
    rows = crossings.rows(LIMITS)
    inside = crossings.judge(values(gain_max_fs=6.001, input_noise_ss_cold=49.999), rows, NAMES)
    past = crossings.judge(values(gain_max_fs=5.999), rows, NAMES)
    print("inside:", crossings.faults(inside), "past:", crossings.faults(past))
    assert not crossings.faults(inside)
    assert crossings.faults(past) == ["ac.gain_max_db at fs missed"]
    assert crossings.faults(crossings.judge(values(input_noise_ss_cold=50.001), rows, NAMES)) == ["noise.input_noise_uv at ss_cold missed"]


def test_feedthrough_takes_the_bound_nearer_its_limit_in_both_orders():
    first = judged(values(feedthrough_fs=(-0.025, 0.02)))["fs", "feedthrough.feedthrough_ratio"]
    second = judged(values(feedthrough_fs=(0.025, -0.02)))["fs", "feedthrough.feedthrough_ratio"]
    print("feedthrough:", first, second)
    assert first == (-0.025, pytest.approx(0.006623))
    assert second == (0.025, pytest.approx(0.006623))
    rows = crossings.rows(LIMITS)
    assert crossings.faults(crossings.judge(values(feedthrough_ss_cold=(-0.0317, 0.01)), rows, NAMES)) == [
        "feedthrough.feedthrough_ratio at ss_cold missed"]
    assert crossings.faults(crossings.judge(values(feedthrough_ss_cold=(-0.01, 0.0317)), rows, NAMES)) == [
        "feedthrough.feedthrough_ratio at ss_cold missed"]


def test_missing_figure_fails():
    text = "\n".join(line for line in values().splitlines() if not line.startswith("law_error,fs"))
    results = crossings.judge(text, crossings.rows(LIMITS), NAMES)
    print("missing:", crossings.faults(results))
    assert ("fs", "law.law_error_pct", None, "max 2", None) in results
    assert crossings.faults(results) == ["law.law_error_pct at fs not measured"]
    assert crossings.faults(crossings.unmeasured("fs", crossings.rows(LIMITS)))[0] == "op.supply_current_ua at fs not measured"
    one_bound = "\n".join(values().splitlines()[:-1])
    with pytest.raises(crossings.CrossingError, match="feedthrough_ratio at fs has 1 values, not 2"):
        judged(one_bound)
    with pytest.raises(crossings.CrossingError, match="not its header"):
        judged("")


@pytest.mark.parametrize("wrong, right", [
    ("input_noise,ss_cold,12.0,,layout", "input_noise,ss_cold,12.0,layout"),
    ("input_noise,ss_cold,12.0,,layout", "input_noise,ss_cold,twelve,,layout"),
    ("input_noise,ss_cold,12.0,,layout", "input_noise,ss_cold,nan,,layout"),
    ("input_noise,ss_cold,12.0,,layout", "input_noise,ss_cold,12.0,,schematic"),
    ("input_noise,ss_cold,12.0,,layout", "input_noise,tt,12.0,,layout"),
    ("ss_cold, 3sigma of 30 samples", "ss_cold, 3sigma of 20 samples"),
    ("ss_cold, 3sigma of 30 samples", "ss_cold"),
])
def test_garbled_line_fails(wrong, right):
    text = values().replace(wrong, right, 1)
    assert text != values()
    print("garbled:", right)
    with pytest.raises(crossings.CrossingError, match="values.csv line"):
        judged(text)


def test_results_file(tmp_path):
    path = tmp_path / "crossings.csv"
    rows = crossings.rows(LIMITS)
    measured = [result for result in crossings.judge(values(), rows, NAMES) if result[0] == "ss_cold"]
    crossings.write(path, measured + crossings.unmeasured("fs", rows[:1]), "abc1234")
    lines = path.read_text().splitlines()
    print(lines[0])
    assert lines[0].startswith("# written by tools/crossings.py outside CI, on abc1234")
    assert lines[1] == "crossing,figure,value,limit,margin"
    assert lines[2] == "ss_cold,op.supply_current_ua,150,max 200,50"
    assert lines[-1] == "fs,op.supply_current_ua,not measured,max 200,not measured"
    assert len(lines) == 8


def test_scratch_inside_the_project_fails():
    with pytest.raises(crossings.CrossingError, match="inside the project"):
        crossings.copy(crossings.ROOT, crossings.ROOT / "doc")
