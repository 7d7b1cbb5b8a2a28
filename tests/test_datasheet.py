"""Datasheet writer"""

import hashlib
import importlib.util
import json
import pathlib
import re
import shutil

import pytest

from hagstone import datasheet
from hagstone.datasheet import DatasheetError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
TABLE = ROOT / "tests" / "cases" / "tables" / "nfet_g5v0d10v5_tt_27.npz"
CORNERS = ["tt", "ss_hot", "ff_cold"]


@pytest.fixture
def world(tmp_path):
    """A copy of the small case with its logs written out and the cut table in place, and the writer's arguments."""
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    for name, text in json.loads((case / "logs.json").read_text()).items():
        path = case / "signoff" / "spec" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    shutil.copyfile(TABLE, case / "tables" / TABLE.name)
    out = tmp_path / "doc" / "datasheet.md"
    arguments = ["--signoff", case / "signoff", "--design", case / "design.json", "--configuration",
                 case / "gilbert.toml", "--limits", case / "limits.toml", "--crossings-configuration",
                 case / "crossings.toml", "--pending", case / "pending", "--crossings", case / "crossings.csv",
                 "--studies", case / "studies", "--layout", case / "layout.png", "--tables", case / "tables",
                 "--out", out]
    return case, out, [str(argument) for argument in arguments]


def fails(world, capsys, message):
    """Run the writer, and check that it fails with one line naming the fault and leaves no page behind."""
    case, out, arguments = world
    code = datasheet.main(arguments)
    error = capsys.readouterr().err.strip()
    print(f"exit {code}: {error}")
    assert code == 1
    assert len(error.splitlines()) == 1 and message in error
    assert not out.exists() and not (out.parent / "datasheet").exists()
    assert not list(out.parent.glob(".datasheet-*")) if out.parent.exists() else True


def case_results():
    values = datasheet.read_values(CASE / "signoff" / "spec" / "values.csv")
    limits = datasheet.read_limits(CASE / "limits.toml")
    return {result.row: result for result in datasheet.spec_results(values, limits, CORNERS)}, limits


# Corner table

def test_corner_table_and_margins_against_a_hand_count():
    results, limits = case_results()
    expected = {
        "supply_current": (160, "ss_hot", 200 - 160),
        "gain_max": (7, "ss_hot", 7 - 6),
        "bandwidth": (22, "ss_hot", 22 - 20),
        "input_noise": (13, "ss_hot", 50 - 13),
        "law_error": (1.5, "ff_cold", 2 - 1.5),
        "feedthrough": (0.028, "tt", 0.031623 - 0.028),
        "area": (19000, "the bounding box of gilbert", 20000 - 19000),
    }
    for row, (worst, where, margin) in expected.items():
        result = results[row]
        print(f"{row}: worst {result.worst:g} at {result.where}, margin {result.margin:g} (hand {margin:g})")
        assert result.worst == pytest.approx(worst) and result.where == where
        assert result.margin == pytest.approx(margin, abs=1e-9)
    assert results["feedthrough"].values["ss_hot"] == [-0.01, 0.02]
    assert results["gain_max"].values == {"tt": [8.0], "ss_hot": [7.0], "ff_cold": [9.0]}

    physical = datasheet.physical_results(list(results.values()), case_design())
    lines = datasheet.results_table(type("Sheet", (), {"results": list(results.values()), "physical": physical}),
                                    CORNERS)
    print("\n".join(lines))
    assert "| Gmax | at least 6 dB | 8 | 7 | 9 | 6.231 dB at ss_hot | 0.2307 dB |" in lines
    assert "| bandwidth | at least 20 MHz | 25 | 22 | 30 | 25.11 MHz at tt | 5.11 MHz |" in lines
    assert "| supply current | at most 200 uA | 150 | 160 | 155 | 160 uA at ss_hot | 40 uA |" in lines
    assert "| feedthrough | -0.031623 to 0.031623 | -0.026 to +0.028 | -0.01 to +0.02 | -0.006 to +0.006 | " \
           "0.028 at tt | 0.003623 |" in lines


def case_design():
    return json.loads((CASE / "design.json").read_text())


def test_physical_figures_against_a_hand_count():
    results, _ = case_results()
    physical = {result.row: result for result in datasheet.physical_results(list(results.values()), case_design())}
    # Gmax moves by the model's physical less wiring figure in dB, bandwidth and noise scale by their ratio
    expected = {
        "gain_max": ({"tt": 8 + 8.76054 - 8.78333, "ss_hot": 7 + 7.81995 - 8.5893, "ff_cold": 9 + 9.83102 - 9.17918},
                     "ss_hot", 7 + 7.81995 - 8.5893 - 6),
        "bandwidth": ({"tt": 25 * 27.6511 / 27.5297, "ss_hot": 22 * 27.701 / 24.0737, "ff_cold": 30 * 28.3152 / 32.438},
                      "tt", 25 * 27.6511 / 27.5297 - 20),
        "input_noise": ({"tt": 11 * 11.097 / 11.1087, "ss_hot": 13 * 12.3358 / 12.7275,
                         "ff_cold": 9 * 9.59764 / 9.25651}, "ss_hot", 50 - 13 * 12.3358 / 12.7275),
        "supply_current": ({"tt": 150, "ss_hot": 160, "ff_cold": 155}, "ss_hot", 40),
        "law_error": ({"tt": 1, "ss_hot": 0.5, "ff_cold": 1.5}, "ff_cold", 0.5),
    }
    for row, (values, where, margin) in expected.items():
        found = physical[row]
        print(f"{row}: {found.values}, worst at {found.where}, margin {found.margin:.6g} (hand {margin:.6g})")
        for corner, value in values.items():
            assert found.values[corner] == [pytest.approx(value, rel=1e-9)]
        assert found.where == where and found.margin == pytest.approx(margin, rel=1e-9)
    # the ngspice figures put the least bandwidth at ss_hot; with the coefficient it is at tt
    assert results["bandwidth"].where == "ss_hot"
    assert physical["feedthrough"].values == results["feedthrough"].values
    assert physical["area"].values == results["area"].values


def test_worst_figure_in_both_orders():
    rows = {"min": {"name": "gain_max", "min": 6}, "max": {"name": "supply_current", "max": 200},
            "both": {"name": "feedthrough", "min": -0.031623, "max": 0.031623}}
    cases = [("min", [7.0, 8.0], 7.0), ("max", [150.0, 160.0], 160.0), ("both", [-0.02, 0.025], 0.025),
             ("both", [-0.025, 0.02], -0.025)]
    for kind, numbers, worst in cases:
        for order in (numbers, numbers[::-1]):
            values = {f"corner_{index}": [value] for index, value in enumerate(order)}
            value, where, margin = datasheet.worst_of(values, rows[kind])
            print(f"{kind} row, values {order}: worst {value:g} at {where}, margin {margin:g}")
            assert value == worst and values[where] == [worst]


def crossing(name, figures, physical):
    corner = type("Corner", (), {"name": name})
    return datasheet.Crossing(corner, figures, physical)


def test_least_physical_crossing_in_both_orders():
    rows = {"ac.gain_max_db": {"name": "gain_max", "min": 6},
            "noise.input_noise_uv": {"name": "input_noise", "max": 50},
            "ac.bandwidth_mhz": {"name": "bandwidth", "min": 20}}
    cases = [("ac.gain_max_db", (7.2, 6.9), 6.9), ("noise.input_noise_uv", (12.0, 12.5), 12.5),
             ("ac.bandwidth_mhz", (20.95, 23.9), 20.95)]
    for figure, numbers, worst in cases:
        for order in (numbers, numbers[::-1]):
            # the ngspice figures are set the other way round, so a pick from them would fail
            crossings = [crossing(f"crossing_{index}", {figure: numbers[0] + numbers[1] - value}, {figure: value})
                         for index, value in enumerate(order)]
            name, value, margin = datasheet.least_physical(crossings, figure, rows[figure])
            print(f"{figure}, physical {order}: least margin {margin:.6g} at {name}")
            assert value == worst and name == f"crossing_{order.index(worst)}"


def test_crossing_physical_against_a_hand_count():
    limits = datasheet.read_limits(CASE / "limits.toml")
    crossing_corners = datasheet.corners.crossings(CASE / "crossings.toml")
    _, figures, crossings = datasheet.read_crossings(CASE / "crossings.csv", limits, crossing_corners,
                                                     CASE / "gilbert.toml")
    datasheet.add_crossing_physical(crossings, figures, case_design())
    found = crossings[0].physical
    print(f"ss_cold physical: {found}")
    # the case's model at ss_cold: Gmax 9.5 dB with wiring and 10 dB physical, bandwidth 28 and 21 MHz, noise 10
    # and 11 uV
    assert found["ac.gain_max_db"] == pytest.approx(9 + 0.5)
    assert found["ac.bandwidth_mhz"] == pytest.approx(27 * 21 / 28)
    assert found["noise.input_noise_uv"] == pytest.approx(10 * 11 / 10)
    assert found["op.supply_current_ua"] == 150 and found["law.law_error_pct"] == 0.5
    sheet = type("Sheet", (), {"crossing_figures": figures, "crossings": crossings})
    lines = datasheet.crossings_table(sheet)
    print("\n".join(lines))
    assert lines[-1].startswith("| least margin, physical |  | 50 at ss_cold (150) | 3.5 at ss_cold (9.5) | "
                                "0.25 at ss_cold (20.25) | 39 at ss_cold (11) |")
    words = datasheet.crossings_words(sheet)[0]
    print(words)
    assert "the least bandwidth is 20.25 MHz at ss_cold" in words and "Every row is met" in words


def test_crossing_just_past_its_row_with_the_coefficient_is_a_miss():
    limits = datasheet.read_limits(CASE / "limits.toml")
    crossing_corners = datasheet.corners.crossings(CASE / "crossings.toml")
    _, figures, crossings = datasheet.read_crossings(CASE / "crossings.csv", limits, crossing_corners,
                                                     CASE / "gilbert.toml")
    design = case_design()
    # 27 MHz scaled by 21 / 28.36 is 19.99 MHz, by 21 / 28.34 it is 20.01 MHz
    for wiring, met in ((28.36, False), (28.34, True)):
        design["predicted"]["ss_cold"]["wiring"]["bandwidth_mhz"] = wiring
        datasheet.add_crossing_physical(crossings, figures, design)
        words = datasheet.crossings_words(type("Sheet", (), {"crossing_figures": figures, "crossings": crossings}))[0]
        print(f"wiring {wiring} MHz: {words}")
        assert ("Every row is met" in words) == met
        assert ("bandwidth at ss_cold miss their rows" in words) == (not met)


def test_report_and_values_of_two_runs_fail():
    results, _ = case_results()
    report = json.loads((CASE / "signoff" / "report.json").read_text())
    report["figures"]["spec.gain_max"] = 7.5
    with pytest.raises(DatasheetError, match="not of one run"):
        datasheet.check_report(report, list(results.values()), CORNERS)


# The whole page

def test_page_from_the_case(world, capsys):
    case, out, arguments = world
    code = datasheet.main(arguments)
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert code == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("Generated by `make datasheet` (hagstone/datasheet.py)")
    for wanted in ("| Gmax | at least 6 dB | 8 | 7 | 9 | 6.231 dB at ss_hot | 0.2307 dB |", "abc1234",
                   "tools/study_bypass.py at commit abc1234", "| M1 | nfet_g5v0d10v5 |", "seeds 1 to 5",
                   "| ss_cold | ss, -40 C, 3 V |"):
        assert wanted in text, wanted
    figures = sorted(path.name for path in (out.parent / "datasheet").glob("*.png"))
    print(f"figures: {figures}")
    assert figures == ["devices.png", "feedthrough.png", "frequency.png", "law.png", "noise.png"]
    for path in (out.parent / "datasheet").glob("*.png"):
        assert path.stat().st_size < 100_000
    assert not list(out.parent.glob(".datasheet-*"))


def test_input_gate_against_a_hand_count(world, capsys):
    case, out, arguments = world
    assert datasheet.main(arguments) == 0
    text = out.read_text()
    gate = float(re.search(r"Each input presents the gate of M1 or M2, ([0-9.]+) pF at tt", text)[1])
    # the kit's nfet_g5v0d10v5 has toxe = 11.6 nm; a saturated device holds between half and all of W L Cox
    oxide = 3.9 * 8.854e-12 / 11.6e-9
    area = 560e-12
    print(f"M1 gate {gate} pF, W L Cox {area * oxide * 1e12:.3f} pF")
    assert 0.5 * area * oxide < gate * 1e-12 < area * oxide
    assert "as in every testbench" in text and "fails the bandwidth row" in text


def window_page(world, capsys, gain):
    """The page with the case's Gmax at the low end of the ss_hot window set to gain."""
    case, out, arguments = world
    garble(case / "studies" / "window.csv", "ss_hot,extracted,1.3,150,7.5,", f"ss_hot,extracted,1.3,150,{gain},")
    assert datasheet.main(arguments) == 0
    capsys.readouterr()
    return out.read_text()


@pytest.mark.parametrize("gain, fails_row", [(6.769, True), (6.770, False)])
def test_window_end_just_past_gmax_with_the_coefficient(world, capsys, gain, fails_row):
    # the case's model moves Gmax at ss_hot by 7.81995 - 8.5893 = -0.76935 dB
    text = window_page(world, capsys, gain)
    line = next(line for line in text.splitlines() if line.startswith("| ss_hot | 1.3 V to 1.5 V |"))
    print(line)
    assert line.endswith(" and 6.731 |")
    assert ("fails the 6 dB row at 1.3 V at ss_hot" in text) == fails_row
    assert ("holds its row at both ends of every window below" in text) == (not fails_row)


def rewrite_design(case, change):
    """Change the case's design and record its new sha256 in the sign-off report, as a run of it would."""
    path = case / "design.json"
    design = json.loads(path.read_text())
    change(design)
    path.write_text(json.dumps(design, indent=1) + "\n")
    report = json.loads((case / "signoff" / "report.json").read_text())
    report["inputs"]["design/gilbert.json"] = hashlib.sha256(path.read_bytes()).hexdigest()
    (case / "signoff" / "report.json").write_text(json.dumps(report, indent=1))


def test_design_without_the_sizers_rows_fails(world, capsys):
    rewrite_design(world[0], lambda design: design["sizing"]["rows"].pop("gain_max"))
    fails(world, capsys, "holds no sizing.rows.gain_max")


def test_design_without_a_crossings_physical_set_fails(world, capsys):
    rewrite_design(world[0], lambda design: design["predicted"]["ss_cold"].pop("physical"))
    fails(world, capsys, "the design predicts no physical gain_max_db at ss_cold")


# Missing and garbled inputs

def drop_lines(path, start):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(start)) + "\n")


def test_missing_corner_fails(world, capsys):
    drop_lines(world[0] / "signoff" / "spec" / "values.csv", "gain_max,ss_hot,")
    fails(world, capsys, "values.csv holds no gain_max at ss_hot")


def test_missing_row_fails(world, capsys):
    drop_lines(world[0] / "signoff" / "spec" / "values.csv", "law_error,")
    fails(world, capsys, "values.csv holds no row law_error")


def test_missing_frequency_corner_fails(world, capsys):
    drop_lines(world[0] / "studies" / "frequency.csv", "ff_cold,")
    fails(world, capsys, "holds no response at ff_cold")


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


GARBLED = [
    ("signoff/spec/values.csv", "bandwidth,tt,25,", "bandwidth,tt,fast,", "'fast' is not a number"),
    ("signoff/report.json", '"verdict": "PASS",', '"verdict": "PASS"', "is no JSON"),
    ("studies/window.csv", "ss_hot,extracted,1.4,", "ss_hot,extracted,wide,", "vcm_v is no finite number"),
    ("studies/frequency.csv", "tt,1000,", "tt,1000,loud,", "is not a corner and three numbers"),
    ("crossings.csv", "ss_cold,ac.gain_max_db,9,min 6,", "ss_cold,ac.gain_max_db,9,min 7,", "gives the limit"),
    ("design.json", '"input_common_mode_v": 1.4', '"input_common_mode_v": 1.45', "not the design of the sign-off"),
    ("signoff/spec/feedthrough/ss_hot_sample_2/run.log", "gain_split_5 = 0.01", "gain_split_5 = 0.02",
     "feedthrough samples at ss_hot give"),
    ("signoff/spec/law/tt/run.log", "gain_split_3 = 0.8", "gain_split_3 = eight", "is not a number"),
]


@pytest.mark.parametrize("name, old, new, message", GARBLED, ids=[entry[0] for entry in GARBLED])
def test_garbled_input_fails(world, capsys, name, old, new, message):
    garble(world[0] / name, old, new)
    fails(world, capsys, message)


MISSING = [
    ("signoff/spec/law/ss_hot/run.log", "can't read the law log"),
    ("studies/settling.csv", "the settling study's results file"),
    ("studies/feedthrough_calibration.md", "can't read the calibration summary"),
    ("layout.png", "the layout picture"),
    ("tables/nfet_g5v0d10v5_tt_27.npz", "no device table"),
]


@pytest.mark.parametrize("name, message", MISSING, ids=[entry[0] for entry in MISSING])
def test_missing_source_fails(world, capsys, name, message):
    (world[0] / name).unlink()
    fails(world, capsys, message)


def test_no_page_left_after_a_late_failure(world, capsys, monkeypatch):
    case, out, arguments = world
    out.parent.mkdir(parents=True)
    out.write_text("the page before\n")
    (out.parent / "datasheet").mkdir()
    (out.parent / "datasheet" / "law.png").write_bytes(b"before")

    def broken(*arguments):
        raise DatasheetError("the law figure can't be drawn")

    monkeypatch.setattr(datasheet, "figure_law", broken)
    code = datasheet.main(arguments)
    error = capsys.readouterr().err.strip()
    print(f"exit {code}: {error}")
    assert code == 1 and error == "datasheet: error: the law figure can't be drawn"
    assert out.read_text() == "the page before\n"
    assert [path.name for path in (out.parent / "datasheet").iterdir()] == ["law.png"]
    assert not list(out.parent.glob(".datasheet-*"))


# Frequency response

def test_frequency_reader_on_a_known_pole():
    source, curves = datasheet.read_frequency(CASE / "studies" / "frequency.csv", CORNERS, ROOT)
    # a single pole falls by 3 dB at sqrt(10^0.3 - 1) of its frequency
    for name, pole in (("tt", 25e6), ("ss_hot", 22e6), ("ff_cold", 30e6)):
        expected = pole * (10 ** 0.3 - 1) ** 0.5 / 1e6
        found = curves[name]["bandwidth_mhz"]
        print(f"{name}: bandwidth {found:.4f} MHz, single pole {expected:.4f} MHz")
        assert found == pytest.approx(expected, rel=0.01)
        assert curves[name]["peaking_db"] == pytest.approx(0.0, abs=1e-9)
    assert source.commit == "abc1234"


def study_frequency():
    spec = importlib.util.spec_from_file_location("study_frequency", ROOT / "tools" / "study_frequency.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_frequency_study_reads_its_sweep_and_refuses_a_short_one(tmp_path):
    module = study_frequency()
    start, stop, per_decade = module.SWEEP
    count = round(6 * per_decade) + 1
    rows = [f"{start * 10 ** (index / per_decade):.7e} {-index * 0.01:.7e} {-index * 0.1:.7e}"
            for index in range(count)]
    path = tmp_path / "response.txt"
    path.write_text(" frequency gain phase\n" + "\n".join(rows) + "\n")
    points = module.read_response(path)
    print(f"{len(points)} points from {points[0][0]:g} Hz to {points[-1][0]:g} Hz")
    assert len(points) == count and points[-1][0] == pytest.approx(stop)
    garbled = "\n".join(rows).replace(rows[3].split()[1], "x", 1)
    for text, message in (("\n".join(rows[:-1]), "holds 600 points"), (garbled, "is no three numbers")):
        path.write_text(" frequency gain phase\n" + text + "\n")
        with pytest.raises(module.FrequencyError, match=message):
            module.read_response(path)


def test_calibration_that_doesnt_hold_the_model_fails(world, capsys):
    path = world[0] / "studies" / "feedthrough_calibration_1.csv"
    lines = path.read_text().splitlines()
    scaled = []
    for line in lines:
        words = line.split(",")
        if line.startswith("#") or words[0] == "sample":
            scaled.append(line)
        else:
            scaled.append(",".join(words[:2] + [repr(3 * float(words[2]))]))
    path.write_text("\n".join(scaled) + "\n")
    fails(world, capsys, "doesn't hold 1, so FEEDTHROUGH_CALIBRATION in hagstone/model.py must be set")
