"""Predicted figures against ngspice and the extracted figures"""

import json
import math
import pathlib
import statistics

import pytest

from hagstone import corners, noise, predict

CASES = pathlib.Path(__file__).parent / "cases" / "predict"
DESIGN = json.loads((CASES / "design.json").read_text())

# The scaled plain deck must land this close to the deck of ideal resistors, a seventh of the 0.72 dB
# gain shift and a sixth of the 13% bandwidth shift at ss_hot_low_passives, so a missing or reversed
# scaling fails.
SCALING_GAIN_DB = 0.1
SCALING_BANDWIDTH = 0.02


def simulated_at(figure=None, corner=None, value=None):
    """Every figure at its predicted value, with one replaced."""
    simulated = {}
    for name, tolerance in predict.TOLERANCES.items():
        where = [predict.MONTE_CARLO_CORNER] if tolerance.bench == predict.MONTE_CARLO_BENCH else predict.CORNERS
        for place in where:
            simulated[name, place] = DESIGN["predicted"][place]["schematic"][name]
    if figure:
        simulated[figure, corner] = value
    return simulated


def verdict_of(verdicts, figure, corner):
    return next(verdict for verdict in verdicts if (verdict.figure, verdict.corner) == (figure, corner))


def offset(figure, corner, fraction):
    """A simulated figure that lies this fraction of its tolerance away from the prediction."""
    tolerance = predict.TOLERANCES[figure]
    predicted = DESIGN["predicted"][corner]["schematic"][figure]
    if tolerance.relative:
        return predicted * (1 + fraction * tolerance.limit)
    return predicted + fraction * tolerance.limit


# Comparison

def test_every_figure_at_its_prediction_passes():
    verdicts = predict.compare(DESIGN, simulated_at())
    print(f"{len(verdicts)} figures")
    assert len(verdicts) == 4 * 6 + 1
    assert all(verdict.passed for verdict in verdicts)


@pytest.mark.parametrize("figure", list(predict.TOLERANCES))
def test_just_inside_and_just_past_each_tolerance(figure):
    corner = predict.MONTE_CARLO_CORNER if figure == "feedthrough_sigma" else "ss_hot"
    for fraction, passes in ((0.98, True), (-0.98, True), (1.02, False), (-1.02, False)):
        value = offset(figure, corner, fraction)
        verdict = verdict_of(predict.compare(DESIGN, simulated_at(figure, corner, value)), figure, corner)
        print(f"{figure} at {corner}: simulated {value:.6g}, error {verdict.error_text()}, passed {verdict.passed}")
        assert verdict.passed is passes
        if not passes:
            assert verdict.failure().startswith(f"predict: FAIL {figure} at {corner}: predicted ")


def test_relative_error_is_taken_on_the_prediction_in_both_orders():
    low = predict.judge("degeneration_share", "tt", 0.336, 0.21)
    high = predict.judge("degeneration_share", "tt", 0.21, 0.336)
    print(low.failure())
    print(high.failure())
    assert low.failure() == ("predict: FAIL degeneration_share at tt: predicted 0.336, simulated 0.21, "
                             "error -37.5%, tolerance 10%")
    assert high.error == pytest.approx(0.6)
    assert not low.passed and not high.passed


def test_absolute_error_in_both_orders():
    above = predict.judge("gain_max_db", "tt", 8.3, 8.9)
    below = predict.judge("gain_max_db", "tt", 8.9, 8.3)
    print(above.failure())
    assert above.error == pytest.approx(0.6) and below.error == pytest.approx(-0.6)
    assert not above.passed and not below.passed
    assert "error +0.60 dB, tolerance 0.5 dB" in above.failure()


def test_tolerances_catch_rd_at_half_its_value():
    # The share s is x / (1 + x) with x = (gm + gmb) RD / 2, and Gmax falls as 1 / (1 + x).
    for corner in predict.CORNERS:
        share = DESIGN["predicted"][corner]["schematic"]["degeneration_share"]
        x = share / (1 - share)
        half_share = (x / 2) / (1 + x / 2)
        gain_shift = 20 * math.log10((1 + x) / (1 + x / 2))
        share_error = (half_share - share) / share
        print(f"{corner}: share {share:.3f} to {half_share:.3f} ({share_error:+.1%}), Gmax {gain_shift:+.2f} dB")
        assert abs(share_error) > predict.TOLERANCES["degeneration_share"].limit
        assert gain_shift > predict.TOLERANCES["gain_max_db"].limit


def test_missing_prediction_fails():
    design = json.loads(json.dumps(DESIGN))
    del design["predicted"]["ff_cold"]["schematic"]["law_error_pct"]
    verdict = verdict_of(predict.compare(design, simulated_at()), "law_error_pct", "ff_cold")
    print(verdict.failure())
    assert not verdict.passed
    with pytest.raises(predict.PredictError, match="no predicted"):
        predict.compare({"predicted": {}}, {})


# Printed figures

def test_figures_read_once_each():
    figures = predict.read_figures("Doing analysis at TEMP = 27.0\ngain_max_db         =  8.219933e+00\n"
                                   "bandwidth_mhz = 26.7391\n", ["gain_max_db", "bandwidth_mhz"])
    assert figures == {"gain_max_db": pytest.approx(8.219933), "bandwidth_mhz": pytest.approx(26.7391)}


@pytest.mark.parametrize("text, message", [
    ("bandwidth_mhz = 26.7\n", "not printed"),
    ("gain_max_db = 8.2\ngain_max_db = 8.3\n", "printed 2 times"),
    ("gain_max_db = nan\n", "not a number"),
    ("gain_max_db = 8.2.1\n", "not a number"),
    ("gain_max_db = \n", "not a number"),
])
def test_missing_repeated_or_garbled_figure_fails(text, message):
    verdicts = predict.compare(DESIGN, predict.simulated_figures(outcomes({("ac", "tt"): text})))
    verdict = verdict_of(verdicts, "gain_max_db", "tt")
    print(verdict.failure())
    assert not verdict.passed
    assert message in verdict.failure()
    assert verdict.failure().startswith("predict: FAIL gain_max_db at tt: ")


def outcomes(replaced=None, failed=(), samples=None):
    """Outcomes of a whole run that print each predicted figure, with some outputs replaced or failed."""
    if samples is None:
        spread = [seed % 5 - 2 for seed in range(1, predict.SAMPLES + 1)]
        sigma = DESIGN["predicted"][predict.MONTE_CARLO_CORNER]["schematic"]["feedthrough_sigma"]
        samples = {seed: sigma * step / statistics.stdev(spread) for seed, step in enumerate(spread, 1)}
    found = []
    for job in predict.jobs():
        if job.seed:
            text = f"feedthrough_ratio = {samples[job.seed]}\n"
        else:
            schematic = DESIGN["predicted"][job.corner.name]["schematic"]
            text = "".join(f"{tolerance.printed} = {schematic[figure]}\n"
                           for figure, tolerance in predict.TOLERANCES.items() if tolerance.bench == job.bench)
        key = (job.bench, job.seed or job.corner.name)
        text = (replaced or {}).get(key, text)
        found.append(predict.Outcome(job, text, "ngspice exit 1" if key in failed else None))
    return found


def test_failed_run_fails_its_figures():
    verdicts = predict.compare(DESIGN, predict.simulated_figures(outcomes(failed={("noise", "ss_hot")})))
    failing = [verdict.failure() for verdict in verdicts if not verdict.passed]
    print(failing)
    assert len(failing) == 1
    assert failing[0].startswith("predict: FAIL input_noise_uv at ss_hot: the noise run failed: ngspice exit 1")


def test_feedthrough_sigma_of_the_samples():
    values = {seed: 0.001 * ((seed * 7) % 11 - 5) for seed in range(1, predict.SAMPLES + 1)}
    simulated = predict.simulated_figures(outcomes(samples=values))
    sigma = statistics.stdev(values.values())
    print(f"sigma of {len(values)} samples {sigma:.5f}")
    assert simulated["feedthrough_sigma", predict.MONTE_CARLO_CORNER] == pytest.approx(sigma)


def test_failed_or_garbled_sample_fails_the_sigma():
    for found in (outcomes(failed={("feedthrough", 7)}), outcomes(replaced={("feedthrough", 12): "feedthrough_ratio = x\n"})):
        verdicts = predict.compare(DESIGN, predict.simulated_figures(found))
        verdict = verdict_of(verdicts, "feedthrough_sigma", predict.MONTE_CARLO_CORNER)
        print(verdict.failure())
        assert not verdict.passed
        assert "1 of 30 samples failed" in verdict.failure()


def test_report_lists_every_figure(tmp_path):
    verdicts = predict.compare(DESIGN, simulated_at("bandwidth_mhz", "tt", 40.0))
    predict.write_report(tmp_path / "report.md", verdicts, 12.0, 46)
    text = (tmp_path / "report.md").read_text()
    print(text)
    assert "| bandwidth_mhz | tt | 30 | 40 | +33.3% | 5% | FAIL |" in text
    assert text.count("| pass |") == len(verdicts) - 1


# Decks

def test_header_follows_the_corner():
    corner = corners.by_name("ss_hot_low_passives")
    text = predict.header(corner)
    sampled = predict.header(corners.by_name("ff_cold"), seed=9)
    print(text)
    assert "parameters_fet_ss.spice" in text and "parameters_res_low.spice" in text
    assert "rescap/res_low__cap_low__lin.spice" in text and "corners/ss/specialized_cells.spice" in text
    assert ".param MC_MM_SWITCH=0" in text and ".option seed=1" in text
    assert ".temp 85\n" in text and ".param vdd=3\n" in text
    assert ".param MC_MM_SWITCH=1" in sampled and ".option seed=9" in sampled and ".temp -40\n" in sampled
    assert "parameters_res_nom.spice" in predict.header(corners.by_name("tt"))


def test_post_script_sees_the_signoff_variables(tmp_path):
    environment = predict.signoff_environment(predict.Job("noise", corners.by_name("tt")), tmp_path)
    sampled = predict.signoff_environment(predict.Job("feedthrough", corners.by_name("ff_cold"), 4), tmp_path)
    assert (environment["SIGNOFF_RES"], environment["SIGNOFF_CAP"], environment["SIGNOFF_TEMP"]) == ("typ", "typ", "27")
    assert environment["SIGNOFF_SEED"] == "" and sampled["SIGNOFF_SEED"] == "4"
    assert (sampled["SIGNOFF_RES"], sampled["SIGNOFF_VDD"], sampled["SIGNOFF_TEMP"]) == ("low", "3.6", "-40")
    assert environment["SIGNOFF_NETLIST"] == str(tmp_path / "cells.spice")


def test_op_run_on_the_schematic(tmp_path):
    settings = predict.bench_settings()
    outcome = predict.run_job(predict.Job("op", corners.by_name("tt")), tmp_path, settings)
    assert outcome.error is None, outcome.error
    current = predict.read_figures(outcome.output, ["supply_current_ua"])["supply_current_ua"]
    print(f"supply current at tt {current} uA")
    assert 100 < current < 300
    assert (tmp_path / "op_tt" / "cells.spice").read_text() == predict.NETLIST.read_text()


def test_failing_post_script_is_reported(tmp_path):
    settings = {"op": ("benches/op.sp", "exit 3")}
    outcome = predict.run_job(predict.Job("op", corners.by_name("tt")), tmp_path, settings)
    print(outcome.error)
    assert outcome.error.startswith("post script exit 3")


def test_ngspice_error_fails_the_run(tmp_path):
    settings = {"op": ("tests/cases/predict/unknown_command.sp", None)}
    outcome = predict.run_job(predict.Job("op", corners.by_name("tt")), tmp_path, settings)
    print(outcome.error)
    assert outcome.error.startswith("ngspice exit") and "frobnicate" in outcome.error


# Extracted figures

def run_extracted(tmp_path, report=None, **replaced):
    """The extracted step on the case files, with some replaced by text, and report.json by a path."""
    files = {name: CASES / name for name in ("design.json", "report.json", "values.csv", "limits.toml", "pending")}
    for name, text in replaced.items():
        files[name.replace("_", ".")] = tmp_path / name
        (tmp_path / name).write_text(text)
    if report is not None:
        files["report.json"] = tmp_path / "absent" / "report.json"
    return predict.main(["extracted", "--design", str(files["design.json"]), "--report", str(files["report.json"]),
                         "--values", str(files["values.csv"]), "--limits", str(files["limits.toml"]),
                         "--pending", str(files["pending"]), "--configuration", str(CASES / "gilbert.toml"),
                         "--out", str(tmp_path / "extracted.md")])


def test_extracted_with_the_miss_pending_passes(tmp_path):
    assert run_extracted(tmp_path) == 0
    text = (tmp_path / "extracted.md").read_text()
    print(text)
    assert "| gain_max | ss_hot_low_passives | 6.45 dB | 6.46 dB | +0.01 dB | 5.74 dB | pending" in text
    assert "| bandwidth | ss_hot | 23.4 MHz | 23.29 MHz | -0.5% | 26.18 MHz | met |" in text
    assert "| feedthrough | ff_cold | 0.0198 | 0.01966 | -0.7% | 0.01966 | met |" in text


@pytest.mark.parametrize("pending, code", [
    ("hagstone:sizer  not built\n", 1),
    ("hagstone:physical:gain_max:*  open\n", 0),
    ("hagstone:physical:*:ss_hot_low_passives  open\n", 0),
    ("hagstone:physical:bandwidth:*  open\n", 1),
    ("hagstone:physical:gain_max:ss_hot  open\n", 1),
    ("hagstone:physical:gain_max  open\n", 1),
])
def test_extracted_physical_miss_needs_its_pending_row(tmp_path, capsys, pending, code):
    assert run_extracted(tmp_path, pending=pending) == code
    printed = capsys.readouterr().out
    print(printed)
    assert ("extracted: MISS gain_max at ss_hot_low_passives: physical 5.74 dB, below 6" in printed) == bool(code)


def test_extracted_fails_on_a_physical_miss_that_ngspice_meets(tmp_path):
    # the model's physical bandwidth at ss_hot 20% under its figure with wiring takes 23.29 MHz below 20 MHz
    design = json.loads((CASES / "design.json").read_text())
    design["predicted"]["ss_hot"]["physical"]["bandwidth_mhz"] = 0.8 * design["predicted"]["ss_hot"]["wiring"]["bandwidth_mhz"]
    assert run_extracted(tmp_path, design_json=json.dumps(design)) == 1


def test_extracted_fails_without_a_report(tmp_path, capsys):
    code = run_extracted(tmp_path, report="")
    printed = capsys.readouterr().err
    print(printed)
    assert code == 1 and "can't read the sign-off report" in printed


@pytest.mark.parametrize("text", ['{"verdict": "PASS", "checks": {', '{"checks": {"spec": {"status": "pass", "items": []}}}',
                                  '{"verdict": "PASS", "checks": {}}', "[]"])
def test_extracted_fails_on_a_garbled_report(tmp_path, text):
    assert run_extracted(tmp_path, report_json=text) == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace("gain_max,tt,8.219933", "gain_max,tt,8.2x"),
    lambda text: text.replace("bandwidth,ff_cold,31.6177,MHz,layout\n", ""),
    lambda text: text.replace("law_error,ss_hot,", "law_error,ss_cold,"),
    lambda text: text.replace("row,where,value", "row,place,value"),
    lambda text: text + "supply_current,tt,180.1,uA,layout\n",
    lambda text: text.replace(",layout\n", "\n", 1),
])
def test_extracted_fails_on_missing_or_garbled_values(tmp_path, capsys, change):
    code = run_extracted(tmp_path, values_csv=change((CASES / "values.csv").read_text()))
    print(capsys.readouterr().err)
    assert code == 1


def report_with_area(area):
    return (CASES / "report.json").read_text().replace('"gilbert.area_um2": 19601.23', f'"gilbert.area_um2": {area}')


@pytest.mark.parametrize("area, pending, code", [
    (20000, "", 0),
    (20000.01, "", 1),
    (20000.01, "hagstone:stretch:area  the floorplan is open\n", 0),
    (20000.01, "hagstone:stretch:gain_max  wrong row\n", 1),
])
def test_extracted_holds_a_met_stretch_row(tmp_path, capsys, area, pending, code):
    base = (CASES / "pending").read_text()
    assert run_extracted(tmp_path, report_json=report_with_area(area), pending=base + pending) == code
    printed = capsys.readouterr().out
    print(printed)
    assert ("extracted: MISS stretch row area: 20000.01 um2, above 20000" in printed) == bool(code)
    assert "| area | " in (tmp_path / "extracted.md").read_text()


@pytest.mark.parametrize("area", ['"20k"', "null", "true"])
def test_extracted_fails_on_a_garbled_stretch_figure(tmp_path, area):
    assert run_extracted(tmp_path, report_json=report_with_area(area)) == 1


def test_extracted_fails_without_the_stretch_figure(tmp_path, capsys):
    text = (CASES / "report.json").read_text().replace(', "gilbert.area_um2": 19601.23', "")
    assert run_extracted(tmp_path, report_json=text) == 1
    printed = capsys.readouterr().err
    print(printed)
    assert "gives no number for gilbert.area_um2" in printed


# Physical scaling

def ideal_netlist(text, corner):
    """The netlist with each res_xhigh_po segment an ideal resistor of its physical value, keeping its poly capacitance."""
    spelling = {"typical": "typ", "low": "low", "high": "high"}
    lines = []
    for line in text.splitlines():
        if noise.MODEL not in line:
            lines.append(line)
            continue
        words = line.split()
        segment = noise.parse_segment(line.lower())
        value = noise.resistance(segment, spelling[corner.res], corner.temp)
        ends, body = words[1:3], words[3]
        lines.append(f"r{words[0][1:]} {ends[0]} {ends[1]} {value.body_physical + value.heads:.9g}")
        for index, end in enumerate(ends):
            lines.append(f"{words[0]}_c{index} {end} {body} sky130_fd_pr__model__parasitic__cap_p2ps "
                         f"w={segment.width - 0.056:.6g} l={segment.length + 2.08:.6g} m=0.5")
    return "\n".join(lines) + "\n"


def test_physical_scaling_against_ideal_resistors(tmp_path):
    design = json.loads(predict.DESIGN.read_text())
    corner = corners.by_name("ss_hot_low_passives")
    predicted = design.get("predicted", {}).get(corner.name, {})
    if not all(isinstance(predicted.get(group), dict) for group in ("schematic", "physical_schematic")):
        pytest.fail(f"design/gilbert.json holds no physical set at {corner.name}: the model must write "
                    f"'schematic' and 'physical_schematic' before the scaling can be checked")
    model = {group: {figure: predict.predicted_figure(design["predicted"], corner.name, group, figure)
                     for figure in ("gain_max_db", "bandwidth_mhz")} for group in ("schematic", "physical_schematic")}

    # run the ac bench on the kit's resistors and on ideal ones
    ideal = tmp_path / "ideal.spice"
    ideal.write_text(ideal_netlist(predict.NETLIST.read_text(), corner))
    settings = predict.bench_settings()
    figures = {}
    for name, netlist in (("plain", predict.NETLIST), ("ideal", ideal)):
        outcome = predict.run_job(predict.Job("ac", corner), tmp_path / name, settings, netlist)
        assert outcome.error is None, outcome.error
        figures[name] = predict.read_figures(outcome.output, ["gain_max_db", "bandwidth_mhz"])
        assert not any(isinstance(value, Exception) for value in figures[name].values()), figures[name]

    # scale the plain figures by the model's physical over its ngspice figure
    gain = figures["plain"]["gain_max_db"] + model["physical_schematic"]["gain_max_db"] - model["schematic"]["gain_max_db"]
    bandwidth = figures["plain"]["bandwidth_mhz"] * model["physical_schematic"]["bandwidth_mhz"] / model["schematic"]["bandwidth_mhz"]
    print(f"plain {figures['plain']}, ideal {figures['ideal']}, scaled {gain:.3f} dB, {bandwidth:.3f} MHz")
    assert gain == pytest.approx(figures["ideal"]["gain_max_db"], abs=SCALING_GAIN_DB)
    assert bandwidth == pytest.approx(figures["ideal"]["bandwidth_mhz"], rel=SCALING_BANDWIDTH)
