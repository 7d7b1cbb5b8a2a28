"""Datasheet of the signed-off synapse"""

import argparse
import csv
import dataclasses
import hashlib
import importlib.util
import json
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from hagstone import circuit, corners, model, noise, post, predict, studies  # noqa: E402
from hagstone.lookup import Table, TableError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = "`make datasheet` (hagstone/datasheet.py)"
NFET = "nfet_g5v0d10v5"
STUDIES = ("bypass", "settling", "large_signal", "window")
FREQUENCY_SCRIPT = "tools/study_frequency.py"
FREQUENCY_COLUMNS = ["corner", "frequency_hz", "gain_db", "phase_deg"]
CROSSINGS_COLUMNS = ["crossing", "figure", "value", "limit", "margin"]
CALIBRATION_SUMMARY = "feedthrough_calibration.md"
NOISE_FIGURES = ("input_noise_uv", "input_noise_ngspice_uv", "input_noise_physical_uv")
FIGURE_DEVICES = ("M1", "M3")
HISTORY = 200
DPI = 90

# The post scripts print every figure to six significant figures, and values.csv and the 3-sigma bounds are formed
# from those prints, so a figure formed again here from the same run's logs agrees within this share of itself.
AGREEMENT = 1e-5

KINDS = {"nfet": "nfet_g5v0d10v5", "res": "res_xhigh_po", "mim": "cap_mim_m3_1"}
ROLES = {
    "M1": "input device on inp", "M2": "input device on inn",
    "RD": "degeneration between sa and sb",
    "CD1": "bypass of RD, top plate on sa", "CD2": "bypass of RD, top plate on sb",
    "M7": "tail sink on sa", "M8": "tail sink on sb", "MB": "diode that mirrors iref into the tails",
    "M3": "quad device, xa to outn, gate ctl1", "M4": "quad device, xa to outp, gate ctl2",
    "M5": "quad device, xb to outn, gate ctl2", "M6": "quad device, xb to outp, gate ctl1",
    "MD1": "control diode of Ib1", "MD2": "control diode of Ib2",
    "MS": "level diode under the control diodes (cs)",
    "RL1": "load from vdd to outn", "RL2": "load from vdd to outp",
}
PINS = (
    ("vdd, vss", "supply", "supply and ground"),
    ("inp, inn", "input", "differential input at the input common mode, from an ideal voltage source in every "
                          "testbench"),
    ("outp, outn", "output", "differential output, specified with 1 pF from each side to ground"),
    ("ctl1", "input", "control current Ib1, flowing into the cell from vdd"),
    ("ctl2", "input", "control current Ib2, flowing into the cell from vdd"),
    ("iref", "input", "reference current of the tails, flowing into the cell from vdd"),
)
ROW_NAMES = {
    "supply_current": "supply current", "gain_max": "Gmax", "bandwidth": "bandwidth",
    "input_noise": "input noise", "law_error": "law error", "feedthrough": "feedthrough", "area": "area",
}
STUDY_LABELS = {
    "cd_scale": "CD over the rule", "cd_pf": "CD (pF)", "gain_max_db": "Gmax (dB)", "bandwidth_mhz": "bandwidth (MHz)",
    "peaking_db": "peaking (dB)", "edge": "split step", "start": "from", "settling_us": "settling to 1% (us)",
    "initial_mv": "output before (mV)", "final_mv": "output after (mV)", "gain_db": "small-signal gain (dB)",
    "compression_mv": "1 dB compression, input (mV peak)", "compression_check_db": "compression at that input (dB)",
    "thd_pct": "THD (%)", "hd2_pct": "HD2 (%)", "hd3_pct": "HD3 (%)", "thd_fourier_pct": "THD, ngspice fourier (%)",
    "thd_quasistatic_pct": "THD, quasi-static (%)", "vcm_v": "common mode (V)",
    "supply_current_ua": "supply current (uA)", "input_noise_uv": "input noise (uV)",
    "law_error_pct": "law error (%)", "missed": "rows missed", "corner": "corner", "netlist": "netlist",
}
# The window study sweeps only its own corners, so this sentence is fixed text, to be checked again when the design
# changes. The ac bench, run once outside the studies at ff_hot and 1.85 V on the extracted netlist of a whole sign-off
# run on the tree of commit c857789, gave 2.98 dB with ngspice's resistors and 2.17 dB with each body's length scaled
# to its value with the coefficient.
UNSWEPT_WINDOW = ("At ff_hot (ff, 85 C, 3 V), which the sweep does not run, M1 leaves saturation below 1.85 V, and "
                  "Gmax fails the row at 1.85 V even with ngspice's resistor values.")
WINDOW_FIGURES = {"supply_current_ua": "op.supply_current_ua", "gain_max_db": "ac.gain_max_db",
                  "bandwidth_mhz": "ac.bandwidth_mhz", "input_noise_uv": "noise.input_noise_uv",
                  "law_error_pct": "law.law_error_pct"}


class DatasheetError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Paths:
    signoff: pathlib.Path = ROOT / "build" / "signoff" / "gilbert"
    design: pathlib.Path = ROOT / "design" / "gilbert.json"
    configuration: pathlib.Path = corners.CONFIGURATION
    limits: pathlib.Path = predict.LIMITS
    crossings_configuration: pathlib.Path = corners.CROSSINGS
    pending: pathlib.Path = predict.PENDING
    crossings: pathlib.Path = ROOT / "doc" / "crossings.csv"
    studies: pathlib.Path = ROOT / "doc" / "studies"
    layout: pathlib.Path = ROOT / "doc" / "layout.png"
    tables: pathlib.Path = ROOT / "build" / "tables"
    calibration_script: pathlib.Path = ROOT / "tools" / "calibrate_feedthrough.py"
    out: pathlib.Path = ROOT / "doc" / "datasheet.md"
    root: pathlib.Path = ROOT

    @property
    def figures(self):
        return self.out.parent / self.out.stem

    @property
    def spec(self):
        return self.signoff / "spec"


# Reading

def read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"can't read {what} {path}: {error}") from error


def read_json(path, what):
    text = read_text(path, what)
    try:
        return json.loads(text)
    except ValueError as error:
        raise DatasheetError(f"{what} {path} is no JSON: {error}") from error


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{what} is no finite number: {value!r}")
    return float(value)


def digest(path):
    try:
        return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from error


def agrees(value, reference):
    return math.isclose(value, reference, rel_tol=AGREEMENT, abs_tol=1e-12)


def shown(path, root=ROOT):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


# Git

def git(root, *words):
    try:
        done = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(words)} failed in {root}: {error}") from error
    return done.stdout


def head(root):
    return git(root, "rev-parse", "--short", "HEAD").strip()


def tree(root, commit, paths):
    """{path: blob} of the paths that a commit holds."""
    found = {}
    for line in git(root, "ls-tree", "-r", commit, "--", *paths).splitlines():
        info, _, path = line.partition("\t")
        found[path] = info.split()[2]
    return found


def run_commit(inputs, root):
    """The newest commit whose files equal, by sha256, every input of a run that HEAD tracks, and those of the
    inputs that differ at HEAD. The commit is None when none of the last HISTORY commits holds them all."""
    hashes = {}

    def blob_digest(blob):
        if blob not in hashes:
            try:
                content = subprocess.run(["git", "-C", str(root), "cat-file", "blob", blob], capture_output=True,
                                         check=True).stdout
            except (OSError, subprocess.CalledProcessError) as error:
                raise DatasheetError(f"git can't read blob {blob}: {error}") from error
            hashes[blob] = hashlib.sha256(content).hexdigest()
        return hashes[blob]

    at_head = tree(root, "HEAD", sorted(inputs))
    considered = sorted(at_head)
    changed = [path for path in considered if blob_digest(at_head[path]) != inputs[path]]
    for commit in git(root, "log", "--format=%h", "-n", str(HISTORY)).split():
        files = tree(root, commit, considered)
        if all(path in files and blob_digest(files[path]) == inputs[path] for path in considered):
            return commit, changed
    return None, changed


def last_change(root, path):
    """The commit that last changed a file, and whether the work tree holds it changed since."""
    if not pathlib.Path(path).resolve().is_relative_to(pathlib.Path(root).resolve()):
        return None, False
    commit = git(root, "log", "-1", "--format=%h", "--", str(path)).strip()
    dirty = bool(git(root, "status", "--porcelain", "--", str(path)).strip())
    return commit or None, dirty


# Sign-off run

def read_report(path):
    report = read_json(path, "the sign-off report")
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} holds no verdict")
    for key in ("figures", "checks", "inputs"):
        if not isinstance(report.get(key), dict):
            raise DatasheetError(f"{path} holds no {key}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} holds no spec check with items")
    for name, value in report["inputs"].items():
        if not isinstance(value, str) or not re.fullmatch(r"[0-9a-f]{64}", value):
            raise DatasheetError(f"{path} gives input {name} no sha256: {value!r}")
    for name in ("gilbert.area_um2", "gilbert.wiring_fF"):
        finite(report["figures"].get(name), f"{path} figure {name}")
    return report


def read_values(path):
    try:
        return predict.read_values(path)
    except predict.PredictError as error:
        raise DatasheetError(str(error)) from error


def read_limits(path):
    try:
        limits = predict.read_limits(path)
    except (predict.PredictError, corners.CornerError) as error:
        raise DatasheetError(str(error)) from error
    for name, spec in limits.items():
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: row {name} has no min or max")
        for bound in ("min", "max"):
            if bound in spec:
                finite(spec[bound], f"{path}: the {bound} of row {name}")
    return limits


@dataclasses.dataclass
class Result:
    row: str
    spec: dict
    values: dict
    worst: float
    where: str
    margin: float

    @property
    def unit(self):
        return self.spec.get("unit", "")


def margin_of(value, spec):
    """Distance to the nearer bound of a row, positive inside it."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise DatasheetError(f"row {spec.get('name')} has no min or max")
    return min(margins)


def worst_of(values, spec):
    """The value of least margin as (value, place, margin) from {place: [values]}, the first one on a tie."""
    found = None
    for place, numbers in values.items():
        for value in numbers:
            margin = margin_of(value, spec)
            if found is None or margin < found[2]:
                found = (value, place, margin)
    if found is None:
        raise DatasheetError(f"row {spec.get('name')} holds no value")
    return found


def spec_results(values, limits, corner_names):
    """Every row of the specification at every one of its corners, with its worst figure and margin."""
    grouped = {}
    for entry in values:
        row = entry["row"]
        if row not in limits:
            raise DatasheetError(f"values.csv row {row} is not in the specification")
        spec = limits[row]
        if entry["unit"] != spec.get("unit", ""):
            raise DatasheetError(f"values.csv gives {row} in {entry['unit']!r}, the specification in "
                                 f"{spec.get('unit', '')!r}")
        if spec.get("stretch"):
            place = entry["where"]
        else:
            place = predict.where_corner(entry["where"])
            if place is None:
                raise DatasheetError(f"values.csv place {entry['where']!r} of {row} names no corner")
            if place not in spec.get("corners", corner_names):
                raise DatasheetError(f"values.csv holds {row} at {place}, which is not a corner of the row")
        grouped.setdefault(row, {}).setdefault(place, []).append(entry["value"])

    results = []
    for row, spec in limits.items():
        if row not in grouped:
            raise DatasheetError(f"values.csv holds no row {row}")
        found = grouped[row]
        places = list(found) if spec.get("stretch") else list(spec.get("corners", corner_names))
        if spec.get("stretch") and len(places) != 1:
            raise DatasheetError(f"values.csv holds the stretch row {row} at {len(places)} places")
        expected = 2 if "samples" in spec else 1
        for place in places:
            if place not in found:
                raise DatasheetError(f"values.csv holds no {row} at {place}")
            if len(found[place]) != expected:
                raise DatasheetError(f"values.csv holds {row} at {place} {len(found[place])} times, not {expected}")
        ordered = {place: sorted(found[place]) for place in places}
        worst, where, margin = worst_of(ordered, spec)
        results.append(Result(row, spec, ordered, worst, where, margin))
    return results


def result_of(results, row):
    for result in results:
        if result.row == row:
            return result
    raise DatasheetError(f"the specification has no row {row}")


def check_report(report, results, corner_names):
    """The report's worst figure of every row and its corners must be those of values.csv."""
    for result in results:
        name = f"spec.{result.row}"
        value = finite(report["figures"].get(name), f"report.json figure {name}")
        if not agrees(value, result.worst):
            raise DatasheetError(f"report.json gives {name} = {value:g}, but the worst of values.csv is "
                                 f"{result.worst:g}, so they are not of one run")
    listed = [item.get("text") for item in report["checks"]["spec"]["items"] if item.get("name") == "corners"]
    if not listed or [name.strip() for name in str(listed[0]).split(",")] != list(corner_names):
        raise DatasheetError(f"report.json ran the corners {listed[0] if listed else 'of no list'}, "
                             f"not those of the configuration, {', '.join(corner_names)}")


# Physical figures

def physical_of(row, value, predicted, place):
    """A figure with the res_xhigh_po bodies' temperature coefficient, formed as the extracted step forms the
    verdict's: scaled by the model's physical figure over its figure with wiring at the same place, or moved by their
    difference for Gmax in dB. A row that the model does not scale is taken as it is."""
    if row not in predict.PHYSICAL_SCALING:
        return value
    figure = predict.ROW_FIGURES[row]
    try:
        wiring = predict.predicted_figure(predicted, place, "wiring", figure)
        physical = predict.predicted_figure(predicted, place, "physical", figure)
        return predict.physical_figure(row, value, wiring, physical)
    except predict.PredictError as error:
        raise DatasheetError(str(error)) from error


def physical_results(results, design):
    """Every row at every one of its corners with the coefficient, with its worst figure and margin."""
    try:
        predicted = predict.predictions(design)
    except predict.PredictError as error:
        raise DatasheetError(str(error)) from error
    found = []
    for result in results:
        values = result.values
        if not result.spec.get("stretch"):
            values = {place: sorted(physical_of(result.row, value, predicted, place) for value in numbers)
                      for place, numbers in result.values.items()}
        worst, where, margin = worst_of(values, result.spec)
        found.append(Result(result.row, result.spec, values, worst, where, margin))
    return found


# Logs of the sign-off run

def bench_log(paths, bench, name, log="run.log"):
    return read_text(paths.spec / bench / name / log, f"the {bench} log")


def law_gains(paths, corner_name, results):
    """The signed gain at each split from the law bench's log, checked against the run's law error."""
    try:
        gains = post.read_gains(bench_log(paths, "law", corner_name))
        error, _ = post.law_error(gains)
    except post.BenchError as problem:
        raise DatasheetError(f"the law log at {corner_name}: {problem}") from problem
    recorded = result_of(results, "law_error").values[corner_name][0]
    if not agrees(error, recorded):
        raise DatasheetError(f"the law log at {corner_name} gives {error:.6g} %, values.csv {recorded:.6g} %")
    return [gains[step] for step in range(post.SPLITS)]


def feedthrough_samples(paths, spec, result):
    """The ratio of every Monte Carlo sample at each corner of the row, checked against its 3-sigma bounds."""
    samples = int(spec.get("samples", 0))
    if samples < 2:
        raise DatasheetError(f"the feedthrough row names {samples} samples")
    found = {}
    for corner_name in result.values:
        values = []
        for sample in range(1, samples + 1):
            name = f"{corner_name}_sample_{sample}"
            try:
                values.append(post.feedthrough(post.read_gains(bench_log(paths, "feedthrough", name))))
            except post.BenchError as problem:
                raise DatasheetError(f"the feedthrough log of {name}: {problem}") from problem
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        low, high = result.values[corner_name]
        if not (agrees(mean - 3 * sigma, low) and agrees(mean + 3 * sigma, high)):
            raise DatasheetError(f"the {samples} feedthrough samples at {corner_name} give {mean - 3 * sigma:.6g} to "
                                 f"{mean + 3 * sigma:.6g}, values.csv {low:.6g} to {high:.6g}")
        found[corner_name] = values
    return found


def operating_point(paths, corner_name):
    """The node voltages that the op bench printed, each once."""
    try:
        nodes = post.read_nodes(bench_log(paths, "op", corner_name))
    except post.BenchError as problem:
        raise DatasheetError(f"the op log at {corner_name}: {problem}") from problem
    twice = [name for name, values in nodes.items() if len(values) != 1]
    if twice:
        raise DatasheetError(f"the op log at {corner_name} prints node_{twice[0]} {len(nodes[twice[0]])} times")
    return {name: values[0] for name, values in nodes.items()}


def noise_split(paths, corner_names, results):
    """The noise bench's figures at each corner: ngspice's, with the resistor bodies, and with their coefficient."""
    recorded = result_of(results, "input_noise")
    found = {}
    for corner_name in corner_names:
        text = bench_log(paths, "noise", corner_name, "post.log")
        figures = predict.read_figures(text, NOISE_FIGURES)
        for name, value in figures.items():
            if isinstance(value, Exception):
                raise DatasheetError(f"the noise post log at {corner_name}: {value}")
        if not agrees(figures["input_noise_uv"], recorded.values[corner_name][0]):
            raise DatasheetError(f"the noise post log at {corner_name} gives {figures['input_noise_uv']:g} uV, "
                                 f"values.csv {recorded.values[corner_name][0]:g} uV")
        found[corner_name] = figures
    return found


# Design

def read_design(path, report):
    design = read_json(path, "the design")
    if not isinstance(design, dict):
        raise DatasheetError(f"{path} holds no design")
    recorded = report["inputs"].get("design/gilbert.json")
    if recorded is None:
        raise DatasheetError("report.json names no design/gilbert.json among its inputs")
    if digest(path) != recorded:
        raise DatasheetError(f"{path} is not the design of the sign-off run (its sha256 differs from report.json's)")
    try:
        devices = circuit.devices(design)
    except (ValueError, TypeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    extra = sorted(set(design["devices"]) - {device.name for device in devices})
    if extra:
        raise DatasheetError(f"{path} sizes {', '.join(extra)}, which the cell's connectivity does not hold")
    needed = {"nfet": ("w", "l", "fingers", "finger_width", "units"), "res": ("w", "l", "units", "ohms"),
              "mim": ("w", "l", "farads")}
    for device in devices:
        for key in needed[device.kind]:
            finite(device.size.get(key), f"{path}: {device.name} {key}")
    bias = design.get("bias")
    if not isinstance(bias, dict):
        raise DatasheetError(f"{path} holds no bias")
    for key in ("side_current_ua", "control_current_ua", "reference_current_ua", "input_common_mode_v"):
        finite(bias.get(key), f"{path}: bias {key}")
    sizing = design.get("sizing")
    shares = sizing.get("noise_shares_tt") if isinstance(sizing, dict) else None
    if not isinstance(shares, dict) or not shares:
        raise DatasheetError(f"{path} holds no sizing.noise_shares_tt")
    for group, share in shares.items():
        if not isinstance(share, dict):
            raise DatasheetError(f"{path}: the noise share of {group} is no table")
        for key in ("of_total", "allowed"):
            finite(share.get(key), f"{path}: the noise share of {group} {key}")
    rows = sizing.get("rows")
    for name in ("gain_max", "saturation:M1"):
        entry = rows.get(name) if isinstance(rows, dict) else None
        if not isinstance(entry, dict) or not isinstance(entry.get("corner"), str) \
                or len(entry["corner"].split("/")) != 3:
            raise DatasheetError(f"{path} holds no sizing.rows.{name} with a corner of three parts")
        finite(entry.get("value"), f"{path}: sizing.rows.{name} value")
    window = sizing.get("common_mode_window_v")
    if not isinstance(window, list) or len(window) != 2:
        raise DatasheetError(f"{path} holds no sizing.common_mode_window_v of two values")
    for value in window:
        finite(value, f"{path}: sizing.common_mode_window_v")
    return design, devices


# Crossings run

@dataclasses.dataclass
class Crossing:
    corner: corners.Corner
    values: dict
    physical: dict = dataclasses.field(default_factory=dict)


def limit_text(spec):
    words = []
    if "min" in spec:
        words.append(f"min {spec['min']:g}")
    if "max" in spec:
        words.append(f"max {spec['max']:g}")
    return " ".join(words)


def read_crossings(path, limits, crossing_corners, configuration):
    text = read_text(path, "the crossings run")
    lines = text.splitlines()
    source = re.fullmatch(r"# written by tools/crossings\.py outside CI, on ([^;]+);.*", lines[0]) if lines else None
    if not source:
        raise DatasheetError(f"{path} does not begin with the line that tools/crossings.py writes")
    try:
        rows = list(csv.reader(lines[1:]))
    except csv.Error as error:
        raise DatasheetError(f"{path} is no csv: {error}") from error
    if not rows or rows[0] != CROSSINGS_COLUMNS:
        raise DatasheetError(f"{path} line 2 is not the columns {','.join(CROSSINGS_COLUMNS)}")
    figures = {spec["figure"]: spec for spec in limits.values()
               if not spec.get("stretch") and spec["figure"].partition(".")[0] in predict.bench_settings(configuration)}
    found = {corner.name: Crossing(corner, {}) for corner in crossing_corners}
    for number, fields in enumerate(rows[1:], 3):
        if len(fields) != len(CROSSINGS_COLUMNS):
            raise DatasheetError(f"{path} line {number} has {len(fields)} fields, not {len(CROSSINGS_COLUMNS)}")
        entry = dict(zip(CROSSINGS_COLUMNS, fields))
        if entry["crossing"] not in found:
            raise DatasheetError(f"{path} line {number} names {entry['crossing']}, no crossing of the configuration")
        if entry["figure"] not in figures:
            raise DatasheetError(f"{path} line {number} names {entry['figure']}, no figure of the specification")
        if entry["limit"] != limit_text(figures[entry["figure"]]):
            raise DatasheetError(f"{path} line {number} gives the limit {entry['limit']!r}, the specification "
                                 f"{limit_text(figures[entry['figure']])!r}")
        if not re.fullmatch(post.NUMBER, entry["value"]) or not math.isfinite(float(entry["value"])):
            raise DatasheetError(f"{path} line {number}: {entry['value']!r} is not a number")
        values = found[entry["crossing"]].values
        if entry["figure"] in values:
            raise DatasheetError(f"{path} gives {entry['figure']} at {entry['crossing']} twice")
        values[entry["figure"]] = float(entry["value"])
    for crossing in found.values():
        missing = [figure for figure in figures if figure not in crossing.values]
        if missing:
            raise DatasheetError(f"{path} holds no {missing[0]} at {crossing.corner.name}")
    return source[1].strip(), figures, list(found.values())


def add_crossing_physical(crossings, figures, design):
    """Give each crossing its figures with the coefficient, formed from the model's sets at that crossing."""
    try:
        predicted = predict.predictions(design)
    except predict.PredictError as error:
        raise DatasheetError(str(error)) from error
    for crossing in crossings:
        crossing.physical = {figure: physical_of(spec["name"], crossing.values[figure], predicted, crossing.corner.name)
                             for figure, spec in figures.items()}


# Studies, frequency response and calibration

@dataclasses.dataclass
class Source:
    """The script and commit that a results file names, and whether each netlist it names is the one here now."""

    script: str
    commit: str
    netlists: list


def netlist_state(line, root):
    """[(path, same)] for every "path (sha256 PREFIX)" that a results file's first line names."""
    found = []
    for path, prefix in re.findall(r"(\S+) \(sha256 ([0-9a-f]{8,64})\)", line):
        here = pathlib.Path(path) if pathlib.Path(path).is_absolute() else pathlib.Path(root) / path
        same = here.is_file() and digest(here).startswith(prefix)
        found.append((path, same))
    return found


def read_study(paths, name):
    path = paths.studies / f"{name}.csv"
    if not path.is_file():
        raise DatasheetError(f"the {name} study's results file {path} is missing")
    try:
        line, rows = studies.read_results(path, name)
    except studies.StudyError as error:
        raise DatasheetError(str(error)) from error
    commit = re.search(r"\bcommit ([0-9a-f]{7,40})\b", line)
    return Source(studies.RESULTS[name].script, commit[1], netlist_state(line, paths.root)), rows


def need_corners(name, rows, wanted, column="corner"):
    have = {row[column] for row in rows}
    missing = [corner for corner in wanted if corner not in have]
    if missing:
        raise DatasheetError(f"the {name} study holds no row at {missing[0]}")


def read_frequency(path, corner_names, root):
    text = read_text(path, "the frequency study")
    lines = text.splitlines()
    first = lines[0] if lines else ""
    source = re.match(rf"# written by {re.escape(FREQUENCY_SCRIPT)} outside CI: .*\bcommit ([0-9a-f]{{7,40}})\b", first)
    if not source:
        raise DatasheetError(f"{path} does not begin with the line that {FREQUENCY_SCRIPT} writes")
    if len(lines) < 2 or lines[1].split(",") != FREQUENCY_COLUMNS:
        raise DatasheetError(f"{path} line 2 is not the columns {','.join(FREQUENCY_COLUMNS)}")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != len(FREQUENCY_COLUMNS) or not all(re.fullmatch(post.NUMBER, field) for field in fields[1:]):
            raise DatasheetError(f"{path} line {number} is not a corner and three numbers: {line!r}")
        found.setdefault(fields[0], []).append([float(field) for field in fields[1:]])
    unknown = sorted(set(found) - set(corner_names))
    if unknown:
        raise DatasheetError(f"{path} holds {unknown[0]}, no corner of the configuration")
    curves = {}
    for corner_name in corner_names:
        if corner_name not in found:
            raise DatasheetError(f"{path} holds no response at {corner_name}")
        points = np.array(found[corner_name])
        if not np.all(np.isfinite(points)):
            raise DatasheetError(f"{path} holds a value at {corner_name} that is no finite number")
        try:
            width = studies.bandwidth(points[:, 0], points[:, 1])
            peak = studies.peaking(points[:, 0], points[:, 1])
        except studies.StudyError as error:
            raise DatasheetError(f"{path} at {corner_name}: {error}") from error
        curves[corner_name] = {"frequency": points[:, 0], "gain": points[:, 1], "phase": points[:, 2],
                               "bandwidth_mhz": width / 1e6, "peaking_db": peak,
                               "gain_db": float(np.interp(3.0, np.log10(points[:, 0]), points[:, 1]))}
    return Source(FREQUENCY_SCRIPT, source[1], netlist_state(first, root)), curves


def calibration_module(path):
    if not pathlib.Path(path).is_file():
        raise DatasheetError(f"the calibration script {path} is missing")
    spec = importlib.util.spec_from_file_location("calibrate_feedthrough", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:  # noqa: BLE001
        raise DatasheetError(f"can't load {path}: {error}") from error
    return module


def read_calibration(paths, model_sigma):
    """The Monte Carlo runs in the order of their summary, the first setting the factor, with their statistics."""
    summary = paths.studies / CALIBRATION_SUMMARY
    lines = read_text(summary, "the calibration summary").splitlines()
    order = re.fullmatch(r"Generated by tools/calibrate_feedthrough\.py --summarise from (.+)\. Do not edit.*",
                         lines[0]) if lines else None
    if not order:
        raise DatasheetError(f"{summary} does not begin with the line that tools/calibrate_feedthrough.py writes")
    module = calibration_module(paths.calibration_script)
    runs = []
    for name in order[1].split(" and "):
        path = paths.studies / pathlib.Path(name).name
        try:
            samples = module.read_samples(path)
            found = module.statistics_of(samples.values, model_sigma)
        except module.CalibrationError as error:
            raise DatasheetError(str(error)) from error
        runs.append((samples, found))
    if len(runs) < 2:
        raise DatasheetError(f"{summary} names {len(runs)} run, and a check on other samples needs two")
    return module.CONFIDENCE, runs


# Everything

@dataclasses.dataclass
class Sheet:
    paths: Paths
    head: str
    report: dict
    signoff_commit: str | None
    signoff_changed: list
    corners: list
    crossing_corners: list
    limits: dict
    results: list
    physical: list
    design: dict
    devices: list
    extracted: list
    stretch: list
    law: dict
    feedthrough: dict
    nodes: dict
    noise: dict
    table: Table
    table_run: dict
    crossings_source: str
    crossing_figures: dict
    crossings: list
    frequency_source: Source
    frequency: dict
    studies: dict
    confidence: float
    calibration: list
    model_sigma: float
    layout_commit: tuple

    def result(self, row):
        return result_of(self.results, row)

    @property
    def least_gain(self):
        return self.result("gain_max").where


def three_corners(results, corner_names):
    """The first corner and those of the least and the greatest Gmax, made up to three in the corners' order."""
    gains = result_of(results, "gain_max").values
    picked = [corner_names[0], min(gains, key=lambda name: gains[name][0]), max(gains, key=lambda name: gains[name][0])]
    chosen = list(dict.fromkeys(picked))
    for name in corner_names:
        if len(chosen) == 3:
            break
        if name not in chosen:
            chosen.append(name)
    return chosen


def gather(paths):
    """Every input of the page, read and checked before anything is written."""
    # Read the sign-off run and hold its files against each other
    report = read_report(paths.signoff / "report.json")
    values = read_values(paths.spec / "values.csv")
    limits = read_limits(paths.limits)
    try:
        found_corners = corners.corners(paths.configuration)
        crossing_corners = corners.crossings(paths.crossings_configuration)
    except corners.CornerError as error:
        raise DatasheetError(str(error)) from error
    corner_names = [corner.name for corner in found_corners]
    results = spec_results(values, limits, corner_names)
    check_report(report, results, corner_names)
    design, devices = read_design(paths.design, report)
    physical = physical_results(results, design)
    try:
        pending = predict.read_pending(paths.pending)
        extracted = predict.compare_extracted(design, values, limits, pending, corner_names)
        stretch = predict.compare_stretch(predict.read_stretch_figures(paths.signoff / "report.json", limits),
                                          limits, pending)
    except predict.PredictError as error:
        raise DatasheetError(str(error)) from error
    for found in extracted:
        formed = result_of(physical, found.row).values[found.corner]
        if not any(agrees(value, found.physical) for value in formed):
            raise DatasheetError(f"the physical {found.row} at {found.corner} is {found.physical:g} in the extracted "
                                 f"step and {', '.join(f'{value:g}' for value in formed)} here")

    # Read the figure sources of the run's logs
    law = {name: law_gains(paths, name, results) for name in three_corners(results, corner_names)}
    feedthrough_result = result_of(results, "feedthrough")
    feedthrough = feedthrough_samples(paths, limits["feedthrough"], feedthrough_result)
    nodes = operating_point(paths, corner_names[0])
    noise = noise_split(paths, corner_names, results)
    try:
        table = Table.open(NFET, found_corners[0].table, paths.tables)
    except (TableError, OSError) as error:
        raise DatasheetError(f"no device table {NFET} {found_corners[0].table} in {paths.tables}: {error}") from error
    table_run = read_json(paths.tables / "runs" / f"{NFET}_{found_corners[0].table}" / "run.json",
                          "the device table's run record")

    # Read the runs outside CI
    crossings_source, crossing_figures, crossings = read_crossings(paths.crossings, limits, crossing_corners,
                                                                       paths.configuration)
    add_crossing_physical(crossings, crossing_figures, design)
    frequency_source, frequency = read_frequency(paths.studies / "frequency.csv", corner_names, paths.root)
    found_studies = {name: read_study(paths, name) for name in STUDIES}
    least = result_of(results, "gain_max").where
    need_corners("bypass", found_studies["bypass"][1], ("tt", "ss_hot"))
    need_corners("settling", found_studies["settling"][1], ("tt", "ss_hot"))
    need_corners("large_signal", found_studies["large_signal"][1], ("tt", least))
    need_corners("window", found_studies["window"][1], (least, "ff_cold"))

    try:
        model_sigma = predict.predicted_figure(predict.predictions(design), predict.MONTE_CARLO_CORNER, "schematic",
                                               "feedthrough_sigma")
    except predict.PredictError as error:
        raise DatasheetError(str(error)) from error
    confidence, calibration = read_calibration(paths, model_sigma)

    if not paths.layout.is_file() or paths.layout.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"the layout picture {paths.layout} is missing or no PNG")
    signoff_commit, signoff_changed = run_commit(report["inputs"], paths.root)
    return Sheet(paths, head(paths.root), report, signoff_commit, signoff_changed, found_corners, crossing_corners,
                 limits, results, physical, design, devices, extracted, stretch, law, feedthrough, nodes, noise, table,
                 table_run, crossings_source, crossing_figures, crossings, frequency_source, frequency, found_studies,
                 confidence, calibration, model_sigma, last_change(paths.root, paths.layout))


# Numbers

def number(value, digits=4):
    """A value to about digits significant figures, without an exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def signed(value, digits=4):
    return ("+" if value > 0 else "") + number(value, digits)


def with_unit(value, unit, digits=4):
    return f"{number(value, digits)} {unit}" if unit else number(value, digits)


def limit_words(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    else:
        text = f"at most {spec['max']:g}{unit}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


# Run names

def signoff_commit(sheet):
    if sheet.signoff_commit is None:
        return f"an uncommitted tree on {sheet.head}"
    return sheet.signoff_commit


def signoff_name(sheet):
    return f"the sign-off run of {'commit ' * (sheet.signoff_commit is not None)}{signoff_commit(sheet)}"


def netlist_words(source):
    words = []
    for path, same in source.netlists:
        words.append(f"{path} ({'unchanged since' if same else 'changed since'})")
    return ", ".join(words) if words else "no named netlist"


def study_name(source):
    return f"{source.script} at commit {source.commit}"


def table_name(sheet):
    run = sheet.table_run
    built = run.get("end")
    when = ""
    if isinstance(built, (int, float)):
        when = f", built {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime(built))}"
    return f"the device table {NFET}_{sheet.corners[0].table}{when} with {run.get('ngspice', 'ngspice')}"


# Figures

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def voltages(sheet, corner):
    vcm = sheet.design["bias"]["input_common_mode_v"]
    return {"vss": 0.0, "vdd": corner.vdd, "inp": vcm, "inn": vcm, **sheet.nodes}


def device_points(sheet):
    """Each figure device at its own bias: the curves of gm/ID over ID/W, at its own VDS and VSB and lone, and the
    cell's point on both."""
    corner = sheet.corners[0]
    at = voltages(sheet, corner)
    devices = {device.name: device for device in sheet.devices}
    found = {}
    for name in FIGURE_DEVICES:
        device = devices[name]
        drain, gate, source, body = device.nets
        missing = [node for node in (drain, gate, source) if node not in at]
        if missing:
            raise DatasheetError(f"the op log at {corner.name} prints no node_{missing[0]}, which {name} needs")
        size = device.size
        fingers = int(size["units"] * size["fingers"])
        vgs, vds, vsb = at[gate] - at[source], at[drain] - at[source], at[source] - at[body]
        gates = sheet.table.axes["vgs"]
        try:
            own = [sheet.table.at(quantity, size["w"], size["l"], gates, vds, vsb, fingers) for quantity in
                   ("density", "gm_id")]
            lone = [sheet.table.at(quantity, size["w"], size["l"], gates, corner.vdd / 2, 0.0, fingers) for quantity
                    in ("density", "gm_id")]
            point = sheet.table.operating_point(size["w"], size["l"], vgs, vds, vsb, fingers)
        except TableError as error:
            raise DatasheetError(f"{name} at its bias at {corner.name}: {error}") from error
        keep = (lone[0] > 1e-10) & (lone[0] < 1e-4)
        lone_gm_id = float(np.interp(math.log(point.density), np.log(lone[0][keep]), lone[1][keep]))
        found[name] = {"device": device, "vgs": vgs, "vds": vds, "vsb": vsb, "id": point.id, "cgg": point.cgg,
                       "density": point.density, "gm_id": point.gm_id, "lone_gm_id": lone_gm_id,
                       "own": own, "lone": lone, "lone_vds": corner.vdd / 2}
    return found


def figure_devices(points, path, caption):
    figure, panels = pyplot.subplots(1, len(points), figsize=(9, 3.4), sharey=True)
    for panel, (name, entry) in zip(panels, points.items()):
        for (density, gm_id), style, label in ((entry["own"], "-", f"own bias, VDS {entry['vds']:.2f} V, "
                                                f"VSB {entry['vsb']:.2f} V"),
                                               (entry["lone"], "--", f"lone, VDS {entry['lone_vds']:.2f} V, VSB 0")):
            keep = (density > 1e-10) & (density < 1e-4)
            panel.semilogx(1e6 * density[keep], gm_id[keep], style, color="tab:blue" if style == "-" else "grey",
                           label=label, linewidth=1.2)
        panel.plot([1e6 * entry["density"]], [entry["gm_id"]], "o", color="tab:red", label="the cell")
        panel.plot([1e6 * entry["density"]], [entry["lone_gm_id"]], "s", color="grey", markerfacecolor="none",
                   label="lone device at the same ID/W")
        panel.set_title(f"{name} ({ROLES[name]}), {entry['id'] * 1e6:.1f} uA", fontsize=9)
        panel.set_xlabel("ID/W (uA/um)")
        panel.grid(True, which="both", linewidth=0.3)
        panel.legend(fontsize=7)
    panels[0].set_ylabel("gm/ID (1/V)")
    figure.suptitle(caption, fontsize=8)
    save(figure, path)


def figure_law(sheet, path, caption):
    splits = np.arange(post.SPLITS) / (post.SPLITS - 1)
    figure, (gain_panel, error_panel) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    for (name, gains), colour in zip(sheet.law.items(), ("black", "tab:red", "tab:blue")):
        gmax = abs(gains[0])
        gain_panel.plot(splits, gains, "o", color=colour, label=f"{name}, Gmax {gmax:.3f}", markersize=4)
        gain_panel.plot(splits, gmax * (1 - 2 * splits), "-", color=colour, linewidth=0.8)
        error_panel.plot(splits, 100 * (np.array(gains) / gmax - (1 - 2 * splits)), "o-", color=colour, label=name,
                         markersize=4, linewidth=0.8)
    limit = sheet.limits["law_error"]["max"]
    for bound in (limit, -limit):
        error_panel.axhline(bound, color="tab:red", linewidth=0.8, linestyle=":")
    gain_panel.set_xlabel("split Ib2 / (Ib1 + Ib2)")
    gain_panel.set_ylabel("signed gain (V/V)")
    gain_panel.set_title("signed gain (points) and Gmax (1 - 2 Ib2 / (Ib1 + Ib2)) (lines)", fontsize=8)
    error_panel.set_xlabel("split Ib2 / (Ib1 + Ib2)")
    error_panel.set_ylabel("gain less the law (% of Gmax)")
    error_panel.set_title(f"deviation from the law, row limit +-{limit:g}% dotted", fontsize=8)
    for panel in (gain_panel, error_panel):
        panel.grid(True, linewidth=0.3)
        panel.legend(fontsize=7)
    figure.suptitle(caption, fontsize=8)
    save(figure, path)


def figure_noise(sheet, path, caption):
    shares = sheet.design["sizing"]["noise_shares_tt"]
    groups = list(shares)
    figure, (model_panel, bench_panel) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    places = np.arange(len(groups))
    model_panel.barh(places, [100 * shares[group]["of_total"] for group in groups], color="tab:blue")
    model_panel.set_yticks(places, groups, fontsize=8)
    model_panel.invert_yaxis()
    model_panel.set_xlabel("% of the input noise power at tt (model)")
    model_panel.grid(True, axis="x", linewidth=0.3)
    names = list(sheet.noise)
    devices = [sheet.noise[name]["input_noise_ngspice_uv"] ** 2 for name in names]
    bodies = [sheet.noise[name]["input_noise_uv"] ** 2 - device for name, device in zip(names, devices)]
    columns = np.arange(len(names))
    bench_panel.bar(columns, devices, color="tab:blue", label="ngspice (devices)")
    bench_panel.bar(columns, bodies, bottom=devices, color="tab:orange", label="res_xhigh_po bodies, added")
    bench_panel.set_xticks(columns, names, fontsize=7, rotation=15)
    bench_panel.set_ylabel("input noise power (uV^2)")
    bench_panel.legend(fontsize=7)
    bench_panel.grid(True, axis="y", linewidth=0.3)
    figure.suptitle(caption, fontsize=8)
    save(figure, path)


def figure_frequency(sheet, path, caption):
    figure, (gain_panel, phase_panel) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    for name, curve in sheet.frequency.items():
        gain_panel.semilogx(curve["frequency"], curve["gain"], label=f"{name}, {curve['bandwidth_mhz']:.1f} MHz",
                            linewidth=1.1)
        phase_panel.semilogx(curve["frequency"], curve["phase"], label=name, linewidth=1.1)
    gain_panel.set_ylabel("gain (dB)")
    phase_panel.set_ylabel("phase (degrees)")
    for panel in (gain_panel, phase_panel):
        panel.set_xlabel("frequency (Hz)")
        panel.grid(True, which="both", linewidth=0.3)
        panel.legend(fontsize=7)
    figure.suptitle(caption, fontsize=8)
    save(figure, path)


def histogram(panel, values, spec, title):
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    panel.hist(values, bins=max(8, min(30, len(values) // 8)), color="tab:blue", alpha=0.7)
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        panel.axvline(bound, color="black", linestyle="--", linewidth=0.9)
    for bound in (spec["min"], spec["max"]):
        panel.axvline(bound, color="tab:red", linewidth=1.1)
    panel.set_title(title, fontsize=8)
    panel.set_xlabel("feedthrough ratio")
    panel.set_xlim(1.15 * spec["min"], 1.15 * spec["max"])
    panel.grid(True, linewidth=0.3)


def figure_feedthrough(sheet, path, caption):
    spec = sheet.limits["feedthrough"]
    columns = max(len(sheet.feedthrough), len(sheet.calibration))
    figure, panels = pyplot.subplots(2, columns, figsize=(3.2 * columns, 5.6), squeeze=False)
    for panel, (name, values) in zip(panels[0], sheet.feedthrough.items()):
        histogram(panel, values, spec, f"sign-off, {name}, {len(values)} samples")
    for panel, (samples, _) in zip(panels[1], sheet.calibration):
        histogram(panel, samples.values, spec, f"{predict.MONTE_CARLO_CORNER}, {len(samples.values)} samples, "
                                               f"seeds from {samples.first}")
    for row in panels:
        for panel in row:
            if not panel.has_data():
                panel.axis("off")
    figure.suptitle(caption, fontsize=8)
    save(figure, path)


# Page

def caption_line(number, text):
    return f"*Figure {number}. {text}*"


def page(sheet, points):
    paths = sheet.paths
    run = signoff_name(sheet)
    report = sheet.report
    bias = sheet.design["bias"]
    corner_names = [corner.name for corner in sheet.corners]
    everything = sheet.corners + sheet.crossing_corners
    layout_link = os.path.relpath(paths.layout, paths.out.parent)
    figures = paths.figures.name
    changed = (f" Since that commit, {', '.join(sheet.signoff_changed)} changed, which the run did not see."
               if sheet.signoff_changed else "")
    lines = [f"Generated by {GENERATOR} from the runs that it names. Do not edit, run `make datasheet` again.", "",
             "# Gilbert synapse", "",
             "The cell is a degenerated cascode Gilbert multiplier on the SKY130 thick-oxide devices "
             "(nfet_g5v0d10v5, res_xhigh_po and cap_mim_m3_1) at 3.3 V, meant as a four-quadrant synapse. You set "
             "its weight with two control currents, and its signed differential gain (outp - outn) / (inp - inn) "
             "follows", "", "    G = Gmax [1 - 2 Ib2 / (Ib1 + Ib2)]", "",
             "With Ib2 = 0 the cell is a degenerated cascode amplifier of gain +Gmax, with Ib1 = 0 it inverts, and "
             "with Ib1 = Ib2 the signal currents cancel. Keep Ib1 + Ib2 at the control total below, so that only "
             "the split moves.", "",
             f"Every figure of the specification on this page comes from {run} (`signoff run signoff/gilbert.toml`, "
             f"signoff {report.get('version', '')}), whose verdict is {report['verdict']} (spec check: "
             f"{report['checks']['spec'].get('status')}). The run is matched to its commit by the sha256 of each "
             f"input that report.json records.{changed} The page was written on commit {sheet.head}. Each other "
             "run that the page reads is named where it is used and in the list of runs at the end.", "",
             "## Pins", "",
             *table(["Pin", "Direction", "Function"], [[f"`{pin}`", direction, text] for pin, direction, text in PINS]),
             "", "## Operating conditions", "",
             "Drive the control and reference currents into the cell from vdd, as every testbench does. "
             "The supply current row counts them. Every row holds with inp and inn driven from an ideal voltage "
             "source, as in every testbench.", "",
             *table(["Condition", "Value"], [
                 ["supply", f"{min(c.vdd for c in everything):g} V to {max(c.vdd for c in everything):g} V, "
                            f"{sheet.corners[0].vdd:g} V nominal"],
                 ["temperature", f"{min(c.temp for c in everything):g} C to {max(c.temp for c in everything):g} C"],
                 ["control total Ib1 + Ib2", f"{number(bias['control_current_ua'])} uA"],
                 ["reference current Iref", f"{number(bias['reference_current_ua'])} uA"],
                 ["input common mode", common_mode_words(sheet)],
                 ["current in each side of the input pair",
                  f"{number(bias['side_current_ua'])} uA, the sizer's target"],
                 ["load", "1 pF from each output to ground in every testbench"],
                 ["input source", input_source_words(sheet, points)],
             ]), "",
             "The sign-off corners of `signoff/gilbert.toml` and the crossings of `signoff/crossings.toml`:", "",
             *table(["Name", "Kind", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
                    [[c.name, c.kind, c.process, f"{c.vdd:g}", f"{c.temp:g}", c.res, c.cap] for c in everything]),
             "", *common_mode_section(sheet), "",
             "## Devices", "",
             "A transistor of W um is built of units placed side by side, each of its fingers of the finger width. "
             "A resistor is its units in series, each a body of W by L um, and its value includes the heads. "
             f"The sizes are those of `design/gilbert.json`, the design of {run}.", "",
             *table(["Device", "Kind", "Role", "W (um)", "L (um)", "Fingers a unit", "Finger width (um)", "Units",
                     "Value"], [device_row(device) for device in sheet.devices]), "",
             "## Results at every corner", "",
             f"Each row of the specification (`signoff/gilbert.limits.toml`) at each of its corners, from "
             f"`spec/values.csv` of {run}. The corner columns are ngspice's figures, without the temperature "
             "coefficient of the res_xhigh_po bodies, which ngspice drops. The Worst and Margin columns are taken "
             "from the physical figures, which apply it (under \"Predicted, extracted and physical figures\"), "
             "because the verdict holds those to the rows. Supply current, law error, feedthrough and area are the "
             "same in both. The worst figure is the one nearest its limit, and the margin is its distance to that "
             "limit, positive when the row is met. The feedthrough row gives the mean less and plus 3 sigma of its "
             f"{sheet.limits['feedthrough'].get('samples')} Monte Carlo samples at each corner.",
             "", *results_table(sheet, corner_names), "",
             *table(["Row", "What it measures"], [[ROW_NAMES.get(name, name), spec.get("about", "")]
                                                   for name, spec in sheet.limits.items()]), "",
             *noise_section(sheet, run), "",
             "## Crossings", "",
             f"The crossings of the operating ranges outside the sign-off corners, each bench run once on the "
             f"extracted netlist by `tools/crossings.py` outside CI, on {sheet.crossings_source} "
             f"(`doc/crossings.csv`). The feedthrough figure is the 3-sigma bound nearer the limit. The crossings' "
             "figures are ngspice's, without the temperature coefficient of the res_xhigh_po bodies. The least "
             "margin is taken from the physical figures, formed at each crossing as at the corners from the "
             "model's sets at that crossing, and the physical figure itself stands in parentheses.", "",
             *crossings_table(sheet), "", *crossings_words(sheet), "",
             "## Predicted, extracted and physical figures", "",
             *extracted_section(sheet, run), "",
             "## Area and wiring", "",
             *table(["Figure", "Value", "Limit"], [
                 ["bounding box of the cell with its guard rings",
                  f"{number(report['figures']['gilbert.area_um2'], 6)} um2", limit_words(sheet.limits["area"])],
                 ["wiring capacitance of the extracted netlist, all nets",
                  f"{number(report['figures']['gilbert.wiring_fF'], 5)} fF", "none"],
             ]), "",
             f"Both are from report.json of {run} (its LVS and extraction checks). The wiring is extracted as "
             "capacitance only, so wire resistance is not in any figure of this page.", "",
             "## Figures", "",
             "### Devices at their own bias", "",
             f"![gm/ID of M1 and M3 against ID/W]({figures}/devices.png)", "",
             caption_line(1, f"gm/ID against the current density of the input device M1 and the quad device M3 at "
                             f"{sheet.corners[0].name}, from {table_name(sheet)}, at the node voltages of the op bench "
                             f"of {run}. The lone-device curve holds the source at 0 V and the drain at vdd / 2."),
             "", *device_table(points), "",
             "### Gain law", "",
             f"![signed gain against the split]({figures}/law.png)", "",
             caption_line(2, f"The signed gain at the law bench's eleven splits at {', '.join(sheet.law)} (the typical "
                             f"corner and those of the least and the greatest Gmax), from the law logs of {run}, "
                             "with the ideal law through each corner's Gmax."),
             "", "### Noise", "",
             f"![shares of the input noise]({figures}/noise.png)", "",
             caption_line(3, "Left, each group's share of the input noise power at tt as the sizer's model gives it "
                             "(`design/gilbert.json`, sizing.noise_shares_tt). Right, the noise bench's own split at "
                             f"every corner, from {run}: the power that ngspice reports and the res_xhigh_po body "
                             "noise that the bench adds."),
             "", *shares_table(sheet), "", "### Frequency response", "",
             f"![gain and phase at every corner]({figures}/frequency.png)", "",
             caption_line(4, f"The differential response at Ib2 = 0 with 1 pF on each output, at every corner, from "
                             f"{study_name(sheet.frequency_source)} (`doc/studies/frequency.csv`, outside CI) on "
                             f"{netlist_words(sheet.frequency_source)}."),
             "", *frequency_table(sheet), "",
             "### Feedthrough", "",
             f"![feedthrough samples]({figures}/feedthrough.png)", "",
             caption_line(5, f"Top, the Monte Carlo samples of {run} at each corner of the feedthrough row. Bottom, "
                             f"the calibration runs on the schematic at {predict.MONTE_CARLO_CORNER}, outside CI "
                             "(named below). Dashed lines are the mean less and plus 3 sigma, red lines the limits."),
             "", "### Layout", "",
             f"![layout of the cell]({layout_link})", "",
             caption_line(6, layout_caption(sheet)),
             "", *calibration_section(sheet), "",
             *studies_section(sheet), "",
             *runs_section(sheet, run)]
    return "\n".join(lines) + "\n"


def input_source_words(sheet, points):
    """The source that the rows assume on inp and inn, and the gate that each input presents to it."""
    # The ac bench, run once outside the studies at tt with 3938 Ohm in series with each input, on the extracted
    # netlist of a whole sign-off run on the tree of commit c857789, gave 18.63 MHz.
    entry = points["M1"]
    load = next(device for device in sheet.devices if device.name == "RL1")
    return (f"an ideal voltage source on inp and inn in every testbench. Each input presents the gate of M1 or M2, "
            f"{number(entry['cgg'] * 1e12, 2)} pF at {sheet.corners[0].name} (Cgg from the device table at the op "
            f"bench's bias). A source as resistive as the cell's own output ({number(load.size['ohms'], 4)} Ohm a "
            "side) fails the bandwidth row")


def device_row(device):
    size = device.size
    if device.kind == "nfet":
        return [device.name, KINDS[device.kind], ROLES.get(device.name, device.group), number(size["w"], 4),
                number(size["l"], 3), f"{int(size['fingers'])}", number(size["finger_width"], 3),
                f"{int(size['units'])}", "-"]
    if device.kind == "res":
        return [device.name, KINDS[device.kind], ROLES.get(device.name, device.group), number(size["w"], 3),
                number(size["l"], 3), "-", "-", f"{int(size['units'])}", f"{number(size['ohms'], 4)} Ohm"]
    return [device.name, KINDS[device.kind], ROLES.get(device.name, device.group), number(size["w"], 4),
            number(size["l"], 4), "-", "-", "1", f"{number(size['farads'] * 1e15, 4)} fF"]


def results_table(sheet, corner_names):
    """ngspice's figure at each corner, and the worst physical figure with its margin."""
    rows = []
    for result in sheet.results:
        physical = result_of(sheet.physical, result.row)
        cells = []
        for name in corner_names:
            if name not in result.values:
                cells.append("-")
            elif len(result.values[name]) == 2:
                low, high = result.values[name]
                cells.append(f"{signed(low)} to {signed(high)}")
            else:
                cells.append(number(result.values[name][0]))
        where = physical.where if not result.spec.get("stretch") else "the cell"
        rows.append([ROW_NAMES.get(result.row, result.row), limit_words(result.spec), *cells,
                     f"{with_unit(physical.worst, result.unit)} at {where}", with_unit(physical.margin, result.unit)])
    return table(["Row", "Limit", *corner_names, "Worst, physical", "Margin, physical"], rows)


def noise_section(sheet, run):
    rows = []
    for name, figures in sheet.noise.items():
        device, total, physical = (figures[key] for key in ("input_noise_ngspice_uv", "input_noise_uv",
                                                             "input_noise_physical_uv"))
        rows.append([name, number(device), number(total), number(physical),
                     f"{100 * (1 - (device / total) ** 2):.1f}"])
    return ["ngspice gives the kit's res_xhigh_po bodies no thermal noise and no temperature coefficient, so the "
            "noise bench adds the body noise of every segment from its value at the corner and its measured "
            "transfer to the output, and the noise row holds that sum. The bench also gives the sum with each "
            "body's noise taken at its value with the temperature coefficient. That column keeps the rest of the "
            "cell at ngspice's resistor values, so it is not the physical figure of the verdict, which the model "
            "forms with the whole cell at the bodies' value (under \"Predicted, extracted and physical figures\").",
            "",
            *table(["Corner", "ngspice alone (uV)", "with the bodies, the row's figure (uV)",
                    "with the bodies' noise at their value with the coefficient (uV)",
                    "bodies' share of the power (%)"], rows), "",
            f"These are the noise bench's own figures of {run}."]


def crossings_table(sheet):
    """ngspice's figures at each crossing, and the least margin of the physical figures with that figure."""
    figures = sheet.crossing_figures
    rows = []
    for crossing in sheet.crossings:
        rows.append([crossing.corner.name, crossing.corner.label,
                     *(number(crossing.values[figure]) for figure in figures)])
    least = []
    for figure, spec in figures.items():
        name, value, margin = least_physical(sheet.crossings, figure, spec)
        least.append(f"{number(margin)} at {name} ({number(value)})")
    header = [f"{ROW_NAMES.get(spec['name'], spec['name'])}" + (f" ({spec['unit']})" if spec.get("unit") else "")
              for spec in figures.values()]
    return table(["Crossing", "Conditions", *header],
                 rows + [["limit", "", *(limit_words(spec).replace(f" {spec.get('unit', '')}", "") if spec.get("unit")
                                         else limit_words(spec) for spec in figures.values())],
                         ["least margin, physical", "", *least]])


def least_physical(crossings, figure, spec):
    """The crossing whose physical figure has the least margin, as (name, figure, margin), the first on a tie."""
    values = {crossing.corner.name: [crossing.physical[figure]] for crossing in crossings}
    value, name, margin = worst_of(values, spec)
    return name, value, margin


def crossings_words(sheet):
    """The physical figure nearest its row at the crossings, for each row that the coefficient moves."""
    found, misses = [], []
    for figure, spec in sheet.crossing_figures.items():
        name, value, margin = least_physical(sheet.crossings, figure, spec)
        if margin < 0:
            misses.append(f"{ROW_NAMES.get(spec['name'], spec['name'])} at {name}")
        if spec["name"] in predict.PHYSICAL_SCALING:
            extreme = "least" if "min" in spec else "greatest"
            found.append(f"the {extreme} {ROW_NAMES.get(spec['name'], spec['name'])} is "
                         f"{with_unit(value, spec.get('unit', ''))} at {name}")
    verdict = ("Every row is met with the coefficient at every crossing." if not misses else
               f"With the coefficient, {' and '.join(misses)} miss their rows.")
    if not found:
        return [verdict]
    listed = found[0] if len(found) == 1 else f"{', '.join(found[:-1])} and {found[-1]}"
    return [f"With the coefficient, {listed}. {verdict}"]


def extracted_section(sheet, run):
    predicted = predict.predictions(sheet.design)
    rows = []
    for found in sheet.extracted:
        figure = predict.ROW_FIGURES[found.row]
        schematic = predict.predicted_figure(predicted, found.corner, "schematic", figure)
        extracted = abs(found.extracted) if found.row == "feedthrough" else found.extracted
        physical = abs(found.physical) if found.row == "feedthrough" else found.physical
        error = (extracted - found.predicted) / abs(found.predicted) * 100 if found.predicted else math.nan
        state = ", ".join([found.state] + [word for word in (found.miss, found.pending) if word])
        rows.append([ROW_NAMES.get(found.row, found.row), found.corner, number(schematic), number(found.predicted),
                     number(extracted), f"{error:+.1f}", number(physical), state])
    for found in sheet.stretch:
        rows.append([ROW_NAMES.get(found.row, found.row), found.corner, "-", "-", number(found.extracted, 6), "-",
                     number(found.physical, 6), found.state])
    return ["The sizer's model predicts every figure twice, on the schematic and with its estimate of the wiring. "
            f"The extracted figure is that of {run}. The physical figure adds what ngspice leaves out of the kit's "
            "res_xhigh_po, the temperature coefficient of its body (about -2.6e-3 per kelvin at the high corner) and, "
            "for noise, the body noise at that value. It is the extracted figure scaled by the model's physical "
            "figure over its figure with wiring at the same corner, or moved by their difference for Gmax in dB, "
            "as `python3 -m hagstone.predict extracted` forms it. Supply current, law error and feedthrough are "
            "taken as extracted. The error is that of the extracted figure against the prediction with wiring, in "
            "percent, and the verdict holds the physical figure to the row.", "",
            *table(["Row", "Corner", "predicted, schematic", "predicted, with wiring", "extracted", "error (%)",
                    "physical", "verdict"], rows)]


def device_table(points):
    rows = []
    for name, entry in points.items():
        error = (entry["lone_gm_id"] / entry["gm_id"] - 1) * 100
        rows.append([name, number(entry["id"] * 1e6), number(entry["density"] * 1e6), f"{entry['vgs']:.3f}",
                     f"{entry['vds']:.3f}", f"{entry['vsb']:.3f}", number(entry["gm_id"]),
                     number(entry["lone_gm_id"]), f"{error:+.1f}"])
    misses = " and ".join(f"{(entry['lone_gm_id'] / entry['gm_id'] - 1) * 100:+.1f}% for {name}"
                          for name, entry in points.items())
    return [f"At the cell's own current density the lone device misses gm/ID by {misses}, because it holds the "
            "source at 0 V and the drain at vdd / 2. The cell's point is read from the table at the node voltages "
            "of the op bench.", "",
            *table(["Device", "ID (uA)", "ID/W (uA/um)", "VGS (V)", "VDS (V)", "VSB (V)", "gm/ID, own bias (1/V)",
                    "gm/ID, lone device (1/V)", "lone against own (%)"], rows)]


def shares_table(sheet):
    shares = sheet.design["sizing"]["noise_shares_tt"]
    budget = sheet.design["sizing"].get("noise_budget_uv")
    rows = [[group, f"{100 * share['of_total']:.1f}",
             f"{100 * share['of_budget']:.2f}" if "of_budget" in share else "-", f"{100 * share['allowed']:.0f}"]
            for group, share in shares.items()]
    within = f" of {number(finite(budget, 'sizing.noise_budget_uv'))} uV" if budget is not None else ""
    return [f"The sizer splits the power of its noise budget{within} among the groups and sizes each to its "
            "allowed share. The model's shares at tt:", "",
            *table(["Group", "share of the noise power (%)", "share of the budget's power (%)",
                    "allowed share of the budget (%)"], rows)]


def frequency_table(sheet):
    bandwidth = sheet.result("bandwidth")
    rows = [[name, number(curve["gain_db"]), f"{curve['peaking_db']:.2f}", number(curve["bandwidth_mhz"]),
             number(bandwidth.values[name][0])] for name, curve in sheet.frequency.items()]
    return ["The bandwidth of the study is read from its points, 20 a decade, so it can differ from the ac bench's "
            "own figure in the last digits:", "",
            *table(["Corner", "gain at 1 kHz (dB)", "peaking (dB)", "bandwidth, study (MHz)",
                    "bandwidth, sign-off (MHz)"], rows)]


def layout_caption(sheet):
    commit, dirty = sheet.layout_commit
    made = f"committed with commit {commit}" if commit else "not committed"
    changed = ", changed since in the work tree" if dirty else ""
    return (f"The layout, `{shown(sheet.paths.layout, sheet.paths.root)}`, drawn by `tools/render_layout.py` from "
            f"build/gds/gilbert.gds ({made}{changed}). The area and the wiring above are those of "
            f"{signoff_name(sheet)}.")


def calibration_section(sheet):
    (reference, calibration), *checks = sheet.calibration
    confidence = f"{sheet.confidence:.0%}"
    rows = []
    for samples, found in sheet.calibration:
        rows.append([f"seeds {samples.first} to {samples.last}", f"{samples.commit}", f"{len(samples.values)}",
                     number(found.mean), number(found.sigma),
                     f"{number(found.sigma_low)} to {number(found.sigma_high)}",
                     f"{found.factor:.3f}", f"{found.factor_low:.3f} to {found.factor_high:.3f}"])
    if not calibration.factor_low <= 1 <= calibration.factor_high:
        raise DatasheetError(f"the calibration run of seeds {reference.first} to {reference.last} measures "
                             f"{calibration.factor:.3f} times the model's sigma, and its interval "
                             f"({calibration.factor_low:.3f} to {calibration.factor_high:.3f}) doesn't hold 1, so "
                             "FEEDTHROUGH_CALIBRATION in hagstone/model.py must be set from that run")
    calibrated = sheet.model_sigma
    lines = ["## Monte Carlo calibration of the feedthrough", "",
             f"The sizer's feedthrough sigma is calibrated on a Monte Carlo of the feedthrough bench on the schematic "
             f"at {predict.MONTE_CARLO_CORNER}, run outside CI by `tools/calibrate_feedthrough.py`, one mismatch "
             f"sample a run. Sample k of a run that starts at seed S sets `.option seed=S + k - 1`. The model's sigma "
             f"for this design is {number(sheet.model_sigma)} (`design/gilbert.json`, predicted "
             f"{predict.MONTE_CARLO_CORNER} schematic feedthrough_sigma), and the factor is the measured sigma over "
             f"it. The intervals are {confidence} chi-square intervals of the sigma.", "",
             *table(["Run", "Commit", "Samples", "Mean", "Sigma", f"Sigma, {confidence} interval", "Factor",
                     f"Factor, {confidence} interval"], rows), "",
             f"The run of seeds {reference.first} to {reference.last} measures {calibration.factor:.3f} times the "
             f"model's sigma ({calibration.factor_low:.3f} to {calibration.factor_high:.3f}). That interval holds 1, "
             f"so the model keeps its calibration factor, FEEDTHROUGH_CALIBRATION = {model.FEEDTHROUGH_CALIBRATION:g} "
             f"in hagstone/model.py, and its sigma of {number(calibrated)} is the calibrated one."]
    for samples, found in checks:
        inside = found.sigma_low <= calibrated <= found.sigma_high
        lines += ["", f"The run of seeds {samples.first} to {samples.last} did not take part in the calibration. "
                      f"It measures a sigma of {number(found.sigma)} ({number(found.sigma_low)} to "
                      f"{number(found.sigma_high)}), and the model's sigma lies "
                      f"{'inside' if inside else 'outside'} that interval, "
                      f"{(calibrated - found.sigma) / found.sigma:+.1%} from the measured figure."]
    return lines


def study_table(rows, columns):
    body = []
    for row in rows:
        body.append([studies.UNMEASURED if row[column] is None else number(row[column])
                     if isinstance(row[column], float) else row[column] for column in columns])
    return table([STUDY_LABELS.get(column, column) for column in columns], body)


def windows(sheet):
    """{corner: window} of the common modes around the design's at which every row holds."""
    _, rows = sheet.studies["window"]
    centre = sheet.design["bias"]["input_common_mode_v"]
    found = {}
    for corner_name in dict.fromkeys(row["corner"] for row in rows):
        points = [(row["vcm_v"], row["missed"] == studies.UNMEASURED) for row in rows if row["corner"] == corner_name]
        try:
            found[corner_name] = studies.common_mode_window(points, centre)
        except studies.StudyError as error:
            raise DatasheetError(f"the window study at {corner_name}: {error}") from error
    return found


def sizer_row(sheet, name):
    """The sizer's least margin of one row or target, as (value, corner, set or supply, common mode)."""
    entry = sheet.design["sizing"]["rows"][name]
    return (entry["value"], *entry["corner"].split("/"))


def window_ends(sheet, window, corner_name, rows):
    """Gmax with the coefficient at both ends of a corner's window, as (common mode, figure)."""
    predicted = predict.predictions(sheet.design)
    found = []
    for vcm in (window.low, window.high):
        row = next(row for row in rows if row["corner"] == corner_name and math.isclose(row["vcm_v"], vcm,
                                                                                         abs_tol=1e-9))
        if row["gain_max_db"] is None:
            raise DatasheetError(f"the window study measures no Gmax at {corner_name} and {number(vcm)} V")
        found.append((vcm, physical_of("gain_max", row["gain_max_db"], predicted, corner_name)))
    return found


def centre_words(sheet):
    """Whether the physical figures meet every row at the design's common mode."""
    misses = [found for found in sheet.extracted if found.miss]
    if not misses:
        return "Every row is met"
    return (f"{' and '.join(f'{ROW_NAMES.get(found.row, found.row)} at {found.corner}' for found in misses)} "
            "miss their rows, and every other row is met")


def common_mode_words(sheet):
    centre = sheet.design["bias"]["input_common_mode_v"]
    low, high = sheet.design["sizing"]["common_mode_window_v"]
    return (f"{number(centre, 3)} V nominal. {centre_words(sheet)} there. The sizer holds Gmax with the "
            f"coefficient from {number(low, 3)} V to {number(high, 3)} V at nominal matching only, see the window "
            "below")


def common_mode_section(sheet):
    source, rows = sheet.studies["window"]
    spec = sheet.limits["gain_max"]
    centre = sheet.design["bias"]["input_common_mode_v"]
    low, high = sheet.design["sizing"]["common_mode_window_v"]
    gain, gain_corner, _, gain_vcm = sizer_row(sheet, "gain_max")
    margin, margin_corner, margin_supply, margin_vcm = sizer_row(sheet, "saturation:M1")
    at_centre = centre_words(sheet)

    found, fails = [], []
    for corner_name, window in windows(sheet).items():
        ends = window_ends(sheet, window, corner_name, rows)
        found.append([corner_name, f"{number(window.low)} V to {number(window.high)} V",
                      "none in the sweep" if window.below is None else f"{number(window.below)} V",
                      "none in the sweep" if window.above is None else f"{number(window.above)} V",
                      " and ".join(number(value) for _, value in ends)])
        failing = [f"{number(vcm)} V" for vcm, value in ends if margin_of(value, spec) < 0]
        if failing:
            fails.append(f"at {' and at '.join(failing)} at {corner_name}")
    limit = with_unit(spec["min"], spec.get("unit", ""))
    coefficient = (f"By that estimate, Gmax with the coefficient fails the {limit} row {' and '.join(fails)}."
                   if fails else "By that estimate, Gmax with the coefficient holds its row at both ends of every "
                                 "window below.")
    return ["### Input common-mode window", "",
            f"{at_centre} at the design's {number(centre, 3)} V, with the bodies' temperature coefficient and over "
            "the Monte Carlo (the verdicts under \"Predicted, extracted and physical figures\"). The sizer holds "
            f"Gmax with the coefficient from {number(low, 3)} V to {number(high, 3)} V at nominal matching "
            f"({number(gain)} dB least, at {gain_corner} and {gain_vcm} V). With mismatch, "
            f"Gmax there can fall below {limit}.", "",
            f"The sweep below, from {study_name(source)} (`doc/studies/window.csv`, outside CI) on "
            f"{netlist_words(source)}, uses ngspice's resistor values at nominal matching. The last column moves "
            "the sweep's Gmax at each end of the window by the model's physical shift at that corner, as the "
            f"physical figures are formed, to estimate it with the coefficient. {coefficient} {UNSWEPT_WINDOW} The "
            f"sizer's model leaves M1 {number(margin * 1000, 2)} mV of saturation margin at {margin_corner}, "
            f"{margin_supply} and {margin_vcm}.", "",
            *table(["Corner", "every row holds, ngspice's resistor values", "first miss below", "first miss above",
                    "Gmax at the two ends with the coefficient (dB)"], found)]


def studies_section(sheet):
    lines = ["## Studies", "",
             " ".join(["Each study is run outside CI by its script and writes a small results file under "
                       "`doc/studies/`. The figures of every study, and of the frequency response in Figure 4, use "
                       "ngspice's resistor values, without the temperature coefficient of the res_xhigh_po bodies.",
                       *thd_words(sheet)])]

    source, rows = sheet.studies["bypass"]
    lines += ["", "### Bypass of the degeneration", "",
              f"The MIM pair CD1 and CD2 is sized by the rule C = 1 / (2 pi RD fT). The study sweeps it from none to "
              f"four times the rule, from {study_name(source)} (`doc/studies/bypass.csv`) on "
              f"{netlist_words(source)}.", "",
              *study_table(rows, ("corner", "netlist", "cd_scale", "cd_pf", "gain_max_db", "bandwidth_mhz",
                                  "peaking_db")), "", *bypass_words(rows, ("tt", "ss_hot"))]

    source, rows = sheet.studies["settling"]
    lines += ["", "### Weight change", "",
              f"The split steps from 0 to 1 and back with a DC differential input, and the time is that for the "
              f"differential output to settle within 1% of its final value, from {study_name(source)} "
              f"(`doc/studies/settling.csv`) on {netlist_words(source)}. Each direction is timed from two starts, the "
              "DC solution at the split before the step and the end of a 40 us hold there, and the slower counts.", "",
              *study_table(rows, ("corner", "edge", "start", "settling_us", "initial_mv", "final_mv")), "",
              *settling_words(rows, ("tt", "ss_hot"))]

    source, rows = sheet.studies["large_signal"]
    lines += ["", "### Large signal", "",
              f"The differential input at 1 dB compression and the THD of a 100 mV peak-to-peak input at 100 kHz, at "
              f"tt and at the least-gain corner ({sheet.least_gain}), from {study_name(source)} "
              f"(`doc/studies/large_signal.csv`) on {netlist_words(source)}.", "",
              *study_table(rows, ("corner", "netlist", "gain_db", "compression_mv", "compression_check_db", "thd_pct",
                                  "hd2_pct", "hd3_pct")), "", *large_signal_words(rows)]

    source, rows = sheet.studies["window"]
    centre = sheet.design["bias"]["input_common_mode_v"]
    edges = {name: {centre, window.low, window.high} | {vcm for vcm in (window.below, window.above) if vcm is not None}
             for name, window in windows(sheet).items()}
    shown_rows = [row for row in rows if any(math.isclose(row["vcm_v"], vcm, abs_tol=1e-9)
                                             for vcm in edges[row["corner"]])]
    lines += ["", "### Input common-mode sweep", "",
              f"The figures of the window above at the design's common mode, at each end of the window and at the "
              f"first common mode past each end, from {study_name(source)}. `doc/studies/window.csv` holds every "
              f"step of the sweep.", "",
              *study_table(shown_rows, ("corner", "vcm_v", *WINDOW_FIGURES, "missed"))]
    return lines


def thd_words(sheet):
    """How the coefficient moves the large-signal study's THD at its hot corner, which it alone would change."""
    corner = next(corner for corner in sheet.corners if corner.name == sheet.least_gain)
    if corner.temp <= noise.TNOM:
        return []
    return [f"At {corner.name} ({number(corner.temp)} C) the coefficient lowers the bodies' resistance, so RD "
            "degenerates the input pair less and the THD there is higher than the large-signal study gives."]


def bypass_words(rows, corner_names):
    """What the rule's bypass and four times it buy on the extracted netlist at each corner."""
    rule, largest, gains, peaks = [], [], [], []
    for corner_name in corner_names:
        chosen = {row["cd_scale"]: row for row in rows
                  if row["corner"] == corner_name and row["netlist"] == "extracted"}
        if 0.0 not in chosen or 1.0 not in chosen:
            raise DatasheetError(f"the bypass study holds no extracted row at {corner_name} without the pair or "
                                 "at the rule's size")
        none, top = chosen[0.0], chosen[max(chosen)]
        rule.append(f"{(chosen[1.0]['bandwidth_mhz'] / none['bandwidth_mhz'] - 1) * 100:+.1f}% at {corner_name}")
        largest.append(f"{(top['bandwidth_mhz'] / none['bandwidth_mhz'] - 1) * 100:+.1f}% at {corner_name}")
        gains += [abs(row["gain_max_db"] - none["gain_max_db"]) for row in chosen.values()]
        peaks += [row["peaking_db"] for row in chosen.values()]
        scale = max(chosen)
    gain = f"by {max(gains):.3f} dB at the most" if max(gains) >= 5e-4 else "by less than 0.001 dB"
    peak = "no size peaks" if max(peaks) <= 0 else f"the response peaks by {max(peaks):.2f} dB at the most"
    return [f"On the extracted netlist the rule's pair raises the bandwidth over no bypass by {' and '.join(rule)}, "
            f"and {scale:g} times the rule raises it by {' and '.join(largest)}. The pair moves Gmax {gain}, and "
            f"{peak}. So at the rule's size the pair buys this cell only that rise in bandwidth, and the larger "
            "pairs buy more at the cost of their area."]


def settling_words(rows, corner_names):
    """The slower time of each direction of the split's step at each corner."""
    found = []
    for corner_name in corner_names:
        times = {}
        for row in rows:
            if row["corner"] == corner_name:
                times[row["edge"]] = max(times.get(row["edge"], 0.0), row["settling_us"])
        if len(times) != 2:
            raise DatasheetError(f"the settling study holds {len(times)} directions at {corner_name}, not two")
        found.append(f"at {corner_name} in " + " and ".join(f"{number(seconds, 3)} us from {edge}"
                                                            for edge, seconds in times.items()))
    slowest = max(row["settling_us"] for row in rows if row["corner"] in corner_names)
    chosen = [row for row in rows if row["corner"] in corner_names]
    directions = max((abs(first["settling_us"] - second["settling_us"]) for first in chosen for second in chosen
                      if first["corner"] == second["corner"] and first["start"] == second["start"]
                      and first["edge"] != second["edge"]), default=None)
    starts = max((abs(first["settling_us"] - second["settling_us"]) for first in chosen for second in chosen
                  if first["corner"] == second["corner"] and first["edge"] == second["edge"]
                  and first["start"] != second["start"]), default=None)
    words = (f"Timed from the slower of its starts, a step of the split settles {', and '.join(found)}. Allow "
             f"{number(slowest, 3)} us after a weight change before you read the output.")
    if directions is not None:
        words += f" From the same start the two directions differ by {number(directions, 2)} us at the most"
        if starts is not None:
            words += (f", while the start moves the time by up to {number(starts, 2)} us, so how long the weight was "
                      "held matters more than which way it steps")
        words += "."
    return [words]


def large_signal_words(rows):
    found = []
    for row in rows:
        larger = "third" if row["hd3_pct"] >= row["hd2_pct"] else "second"
        found.append(f"At {row['corner']} the gain falls by 1 dB at {number(row['compression_mv'], 3)} mV peak of "
                     f"differential input, and the 100 mV peak-to-peak sine gives {number(row['thd_pct'], 2)}% THD, "
                     f"mostly the {larger} harmonic.")
    return [" ".join(found)]


def runs_section(sheet, run):
    rows = [["sign-off", "`signoff run signoff/gilbert.toml`", signoff_commit(sheet),
             shown(sheet.paths.signoff, sheet.paths.root)],
            ["crossings", "`tools/crossings.py`", sheet.crossings_source, "doc/crossings.csv"],
            ["frequency response", f"`{FREQUENCY_SCRIPT}`", sheet.frequency_source.commit, "doc/studies/frequency.csv"]]
    for name in STUDIES:
        source, _ = sheet.studies[name]
        rows.append([name.replace("_", " "), f"`{source.script}`", source.commit, f"doc/studies/{name}.csv"])
    for samples, _ in sheet.calibration:
        rows.append([f"calibration, seeds from {samples.first}", "`tools/calibrate_feedthrough.py`", samples.commit,
                     shown(samples.path, sheet.paths.root)])
    rows.append(["device table", "`make tables`", table_name(sheet).removeprefix("the device table "),
                 shown(sheet.paths.tables, sheet.paths.root)])
    notes = [f"{name}: {note}" for name, check in sheet.report["checks"].items() if isinstance(check, dict)
             for note in check.get("notes", [])]
    return ["## Runs", "",
            *table(["Run", "Made by", "Commit", "Results"], rows), "",
            "`.ci/run` makes the same whole sign-off run through `make check`. The crossings, the frequency "
            "response, the studies and the Monte Carlo calibration are run outside CI by their scripts, and "
            "`make datasheet` is not part of CI, so run it after a whole sign-off run and after the scripts whose "
            "results it reads. The sign-off run notes what it did not run:", "",
            *(f"- {note}" for note in notes)]


# Writing

def write(sheet):
    """Write the figures and the page into a scratch folder beside the page, then move them into place."""
    paths = sheet.paths
    paths.out.parent.mkdir(parents=True, exist_ok=True)
    scratch = pathlib.Path(tempfile.mkdtemp(prefix=".datasheet-", dir=paths.out.parent))
    try:
        figures = scratch / paths.figures.name
        figures.mkdir()
        run = signoff_name(sheet)
        points = device_points(sheet)
        figure_devices(points, figures / "devices.png", f"{table_name(sheet)}, nodes of {run}")
        figure_law(sheet, figures / "law.png", run)
        figure_noise(sheet, figures / "noise.png", f"model: design/gilbert.json; bench: {run}")
        figure_frequency(sheet, figures / "frequency.png", study_name(sheet.frequency_source))
        figure_feedthrough(sheet, figures / "feedthrough.png", f"top: {run}; bottom: tools/calibrate_feedthrough.py")
        text = page(sheet, points)
        (scratch / paths.out.name).write_text(text)

        # Swap the figures folder, then the page
        old = None
        if paths.figures.exists():
            old = scratch / "old"
            paths.figures.rename(old)
        figures.rename(paths.figures)
        os.replace(scratch / paths.out.name, paths.out)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagstone.datasheet", description=__doc__)
    defaults = Paths()
    for field in dataclasses.fields(Paths):
        parser.add_argument(f"--{field.name.replace('_', '-')}", type=pathlib.Path,
                            default=getattr(defaults, field.name))
    arguments = parser.parse_args(argv)
    paths = Paths(**{field.name: getattr(arguments, field.name) for field in dataclasses.fields(Paths)})
    try:
        sheet = gather(paths)
        write(sheet)
    except (DatasheetError, TableError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(paths.out, paths.root)} and {len(list(paths.figures.glob('*.png')))} figures "
          f"in {shown(paths.figures, paths.root)}, from {signoff_name(sheet)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
