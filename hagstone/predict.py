"""Predicted figures against ngspice and the extracted figures"""

import argparse
import concurrent.futures
import csv
import dataclasses
import json
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import threading
import time

from hagstone import corners, ngspice
from hagstone.post import NUMBER

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "gilbert.json"
NETLIST = ROOT / "cells" / "gilbert.spice"
CONFIGURATION = ROOT / "signoff" / "gilbert.toml"
LIMITS = ROOT / "signoff" / "gilbert.limits.toml"
PENDING = ROOT / "signoff" / "pending"
OUT = ROOT / "build" / "predict"
SIGNOFF = ROOT / "build" / "signoff" / "gilbert"

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_hot_low_passives")
# the longest benches first, so the short runs fill the cores behind them
BENCHES = ("law", "noise", "ac", "op")
MONTE_CARLO_BENCH = "feedthrough"
MONTE_CARLO_CORNER = "ff_cold"
SAMPLES = 30


@dataclasses.dataclass(frozen=True)
class Tolerance:
    bench: str
    printed: str
    limit: float
    relative: bool
    unit: str
    reason: str

    def text(self):
        return f"{self.limit * 100:g}%" if self.relative else f"{self.limit:g} {self.unit}"


# Each figure of the model's set without wiring, the bench figure it is held to, and its tolerance.
# RD at half its value raises Gmax by about 1.6 dB and moves the share by about -40%, past both.
TOLERANCES = {
    "supply_current_ua": Tolerance(
        "op", "supply_current_ua", 0.05, True, "uA",
        "the tails copy iref through mirrors that the model reads between the tables' grid points"),
    "gain_max_db": Tolerance(
        "ac", "gain_max_db", 0.5, False, "dB",
        "6% in Gmax, room for the table error of gm and gds at the input pair and the quad"),
    "bandwidth_mhz": Tolerance(
        "ac", "bandwidth_mhz", 0.05, True, "MHz",
        "the schematic holds no wiring, so only the device capacitances from the tables differ"),
    "degeneration_share": Tolerance(
        "ac", "degeneration_share", 0.10, True, "",
        "RD at half its value moves the share from about 0.34 to 0.2"),
    "input_noise_uv": Tolerance(
        "noise", "input_noise_uv", 0.10, True, "uV",
        "the noise tables hold one frequency a decade, and the model integrates between them"),
    "law_error_pct": Tolerance(
        "law", "law_error_pct", 0.5, False, "points",
        "the sizer keeps a law margin of at least this tolerance"),
    "feedthrough_sigma": Tolerance(
        MONTE_CARLO_BENCH, "feedthrough_ratio", 0.25, True, "",
        f"a sigma of {SAMPLES} samples has a standard error of about 13%, and 25% is two of them"),
}

# spec rows of the extracted run against the model's figures
ROW_FIGURES = {
    "supply_current": "supply_current_ua",
    "gain_max": "gain_max_db",
    "bandwidth": "bandwidth_mhz",
    "input_noise": "input_noise_uv",
    "law_error": "law_error_pct",
    "feedthrough": "feedthrough_3sigma",
}
PHYSICAL_SCALING = {"gain_max": "decibel", "bandwidth": "ratio", "input_noise": "ratio"}

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Unable to open|^\s*Undefined parameter|^\s*Too (few|many) parameters")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]

print_lock = threading.Lock()


class PredictError(Exception):
    pass


def say(text):
    with print_lock:
        print(text, flush=True)


# Design and configuration

def read_json(path, what):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PredictError(f"can't read {what} {path}: {error}") from error


def predictions(design):
    predicted = design.get("predicted") if isinstance(design, dict) else None
    if not isinstance(predicted, dict) or not predicted:
        raise PredictError("the design holds no predicted figures")
    return predicted


def predicted_figure(predicted, corner, group, figure):
    """One predicted number, or a PredictError that names what is missing."""
    value = predicted.get(corner, {})
    for key in (group, figure):
        value = value.get(key) if isinstance(value, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictError(f"the design predicts no {group} {figure} at {corner}")
    return float(value)


def bench_settings(configuration=CONFIGURATION):
    """Each bench of the sign-off configuration, as {name: (deck, post command or None)}."""
    content = corners.read_toml(configuration)
    settings = {}
    for entry in content.get("bench", []):
        if not isinstance(entry, dict) or "name" not in entry or "deck" not in entry:
            raise PredictError(f"{configuration}: a bench lacks a name or a deck: {entry!r}")
        settings[entry["name"]] = (entry["deck"], entry.get("post"))
    return settings


# Decks

def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise PredictError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = pathlib.Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    if not folder.is_dir():
        raise PredictError(f"no kit models at {folder}")
    return folder


def header(corner, seed=None, kit=None):
    """The kit's models at the corner, its passives, a mismatch sample when seeded, .temp and vdd."""
    kit = kit or kit_folder()
    parameter = {"typical": "nom", "low": "low", "high": "high"}
    passives = f"res_{corner.res}__cap_{corner.cap}"
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{parameter[corner.res]}.spice",
        f"continuous/parameters_cap_{parameter[corner.cap]}.spice",
        *(f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{passives}.spice",
        f"rescap/{passives}__lin.spice",
    ]
    for name in files:
        if not (kit / name).is_file():
            raise PredictError(f"the kit has no {name} for corner {corner.name}")
    lines = [
        f".param MC_MM_SWITCH={1 if seed else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {kit / name}" for name in files),
        f".option seed={seed or 1}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def bench_body(deck, root=ROOT):
    """The deck without its title line, with each file that it includes from the project written in."""
    path = root / deck
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PredictError(f"can't read the bench {deck}: {error}") from error
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not pathlib.Path(words[1]).is_absolute():
            try:
                body += (root / words[1]).read_text().splitlines()
            except OSError as error:
                raise PredictError(f"{deck} includes {words[1]}, which can't be read: {error}") from error
        else:
            body.append(line)
    return "\n".join(body) + "\n"


def deck_text(bench, deck, corner, seed=None, root=ROOT):
    sample = f", sample {seed}" if seed else ""
    return f"* {bench} at {corner.label}{sample}\n{header(corner, seed)}.include cells.spice\n{bench_body(deck, root)}"


# Runs

@dataclasses.dataclass(frozen=True)
class Job:
    bench: str
    corner: corners.Corner
    seed: int | None = None

    @property
    def name(self):
        return f"{self.bench}_{self.corner.name}" + (f"_sample_{self.seed}" if self.seed else "")

    @property
    def label(self):
        return f"{self.bench} at {self.corner.name}" + (f", sample {self.seed}" if self.seed else "")


@dataclasses.dataclass
class Outcome:
    job: Job
    output: str = ""
    error: str | None = None
    seconds: float = 0.0


def signoff_environment(job, folder):
    """The variables that signoff gives a post script; it spells the typical passives typ."""
    spelling = {"typical": "typ", "low": "low", "high": "high"}
    corner = job.corner
    return os.environ | {
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_TEMP": f"{corner.temp:g}",
        "SIGNOFF_VDD": f"{corner.vdd:g}",
        "SIGNOFF_CORNER": corner.name,
        "SIGNOFF_PROCESS": corner.process,
        "SIGNOFF_RES": spelling[corner.res],
        "SIGNOFF_CAP": spelling[corner.cap],
        "SIGNOFF_SEED": str(job.seed or ""),
        "OPENBLAS_NUM_THREADS": "1",
    }


def run_job(job, runs, settings, netlist=NETLIST, root=ROOT):
    """One bench at one corner or sample in its own folder, then its post script. Never raises."""
    start = time.monotonic()
    outcome = Outcome(job)
    folder = pathlib.Path(runs) / job.name
    say(f"predict: start {job.label}")
    try:
        deck, post = settings[job.bench]
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copyfile(netlist, folder / "cells.spice")
        (folder / "header.spice").write_text(header(job.corner, job.seed))
        done = ngspice.run(folder, deck_text(job.bench, deck, job.corner, job.seed, root), deck="run.sp")
        outcome.output = done.stdout
        errors = [line.strip() for line in done.log.splitlines() if ERROR_LINE.search(line)]
        if done.code or errors:
            raise PredictError(f"ngspice exit {done.code}{': ' + errors[0] if errors else ''}")
        if post:
            posted = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=root, capture_output=True,
                                    text=True, env=signoff_environment(job, folder), timeout=600)
            (folder / "post.log").write_text(posted.stdout + posted.stderr)
            if posted.returncode:
                lines = (posted.stdout + posted.stderr).strip().splitlines() or ["no output"]
                raise PredictError(f"post script exit {posted.returncode}: {lines[-1]}")
            outcome.output += posted.stdout
    except (PredictError, ngspice.SpiceError, OSError, subprocess.SubprocessError, KeyError) as error:
        outcome.error = f"{error} (see {folder})"
    outcome.seconds = time.monotonic() - start
    if outcome.error:
        say(f"predict: failed {job.label} after {outcome.seconds:.1f} s: {outcome.error}")
    else:
        say(f"predict: done {job.label} in {outcome.seconds:.1f} s")
    return outcome


def read_figures(text, names):
    """The named figures that a run printed as "name = value", each exactly once and a finite number."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in found:
            found[match[1]].append(match[2])
    figures = {}
    for name, values in found.items():
        if not values:
            figures[name] = PredictError(f"{name} was not printed")
        elif len(values) > 1:
            figures[name] = PredictError(f"{name} was printed {len(values)} times")
        elif not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            figures[name] = PredictError(f"{name} is not a number: {values[0]!r}")
        else:
            figures[name] = float(values[0])
    return figures


def simulated_figures(outcomes):
    """{(figure, corner): value or PredictError} for every figure that the model is held to."""
    simulated = {}
    by_job = {outcome.job: outcome for outcome in outcomes}
    for corner in CORNERS:
        for figure, tolerance in TOLERANCES.items():
            if tolerance.bench == MONTE_CARLO_BENCH:
                continue
            outcome = next((found for job, found in by_job.items()
                            if job.bench == tolerance.bench and job.corner.name == corner and not job.seed), None)
            if outcome is None:
                simulated[figure, corner] = PredictError(f"no {tolerance.bench} run")
            elif outcome.error:
                simulated[figure, corner] = PredictError(f"the {tolerance.bench} run failed: {outcome.error}")
            else:
                simulated[figure, corner] = read_figures(outcome.output, [tolerance.printed])[tolerance.printed]

    tolerance = TOLERANCES["feedthrough_sigma"]
    samples = [outcome for job, outcome in by_job.items() if job.bench == MONTE_CARLO_BENCH and job.seed]
    values, problems = [], []
    for outcome in sorted(samples, key=lambda found: found.job.seed):
        value = (PredictError(f"the run failed: {outcome.error}") if outcome.error
                 else read_figures(outcome.output, [tolerance.printed])[tolerance.printed])
        if isinstance(value, PredictError):
            problems.append(f"sample {outcome.job.seed}: {value}")
        else:
            values.append(value)
    if problems:
        simulated["feedthrough_sigma", MONTE_CARLO_CORNER] = PredictError(
            f"{len(problems)} of {len(samples)} samples failed ({problems[0]})")
    elif len(values) < 2:
        simulated["feedthrough_sigma", MONTE_CARLO_CORNER] = PredictError(f"{len(values)} samples ran")
    else:
        simulated["feedthrough_sigma", MONTE_CARLO_CORNER] = statistics.stdev(values)
    return simulated


# Comparison

@dataclasses.dataclass
class Verdict:
    figure: str
    corner: str
    predicted: float | None
    simulated: float | None
    error: float | None
    tolerance: Tolerance
    problem: str | None = None

    @property
    def passed(self):
        return self.problem is None and abs(self.error) <= self.tolerance.limit

    def error_text(self):
        if self.error is None:
            return "-"
        if self.tolerance.relative:
            return f"{self.error * 100:+.1f}%"
        return f"{self.error:+.2f} {self.tolerance.unit}"

    def failure(self):
        """The one line that names this figure's failure."""
        if self.problem:
            return f"predict: FAIL {self.figure} at {self.corner}: {self.problem}"
        return (f"predict: FAIL {self.figure} at {self.corner}: predicted {self.predicted:.4g}, "
                f"simulated {self.simulated:.4g}, error {self.error_text()}, tolerance {self.tolerance.text()}")


def judge(figure, corner, predicted, simulated):
    """One figure against its tolerance. Relative errors are taken on the prediction."""
    tolerance = TOLERANCES[figure]
    if isinstance(simulated, Exception):
        return Verdict(figure, corner, predicted, None, None, tolerance, str(simulated))
    if predicted is None:
        return Verdict(figure, corner, None, simulated, None, tolerance, "the design holds no prediction")
    if tolerance.relative:
        if predicted == 0:
            return Verdict(figure, corner, predicted, simulated, None, tolerance, "predicted 0, so no relative error")
        error = (simulated - predicted) / abs(predicted)
    else:
        error = simulated - predicted
    return Verdict(figure, corner, predicted, simulated, error, tolerance)


def compare(design, simulated):
    """Every figure that make predict holds, in a fixed order."""
    predicted = predictions(design)
    verdicts = []
    for figure, tolerance in TOLERANCES.items():
        where = [MONTE_CARLO_CORNER] if tolerance.bench == MONTE_CARLO_BENCH else CORNERS
        for corner in where:
            try:
                value = predicted_figure(predicted, corner, "schematic", figure)
            except PredictError:
                value = None
            found = simulated.get((figure, corner), PredictError(f"no simulated {figure}"))
            verdicts.append(judge(figure, corner, value, found))
    return verdicts


def commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return done.stdout.strip() or "unknown"


def report_table(verdicts):
    lines = ["| figure | corner | predicted | simulated | error | tolerance | verdict |",
             "|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        number = lambda value: "-" if value is None else f"{value:.4g}"
        state = "pass" if verdict.passed else f"FAIL{': ' + verdict.problem if verdict.problem else ''}"
        lines.append(f"| {verdict.figure} | {verdict.corner} | {number(verdict.predicted)} | "
                     f"{number(verdict.simulated)} | {verdict.error_text()} | {verdict.tolerance.text()} | {state} |")
    return lines


def write_report(path, verdicts, seconds, runs):
    failed = sum(not verdict.passed for verdict in verdicts)
    lines = ["# Predicted against ngspice on the schematic", "",
             f"Commit {commit()}, {runs} ngspice runs in {seconds:.0f} s, "
             f"{len(verdicts) - failed} of {len(verdicts)} figures within their tolerance.", "",
             *report_table(verdicts), "", "## Tolerances", "",
             "| figure | tolerance | reason |", "|---|---|---|"]
    lines += [f"| {figure} | {tolerance.text()} | {tolerance.reason} |" for figure, tolerance in TOLERANCES.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def jobs(configuration=CONFIGURATION, crossings_path=corners.CROSSINGS):
    found = [Job(bench, corners.by_name(name, configuration, crossings_path)) for bench in BENCHES for name in CORNERS]
    sampled = corners.by_name(MONTE_CARLO_CORNER, configuration, crossings_path)
    return found + [Job(MONTE_CARLO_BENCH, sampled, seed) for seed in range(1, SAMPLES + 1)]


def run(arguments):
    start = time.monotonic()
    out = pathlib.Path(arguments.out)
    design = read_json(arguments.design, "the design")
    predictions(design)
    settings = bench_settings(arguments.configuration)
    missing = sorted({*BENCHES, MONTE_CARLO_BENCH} - set(settings))
    if missing:
        raise PredictError(f"{arguments.configuration} has no bench {', '.join(missing)}")
    kit_folder()
    runs = out / "runs"
    if runs.exists():
        shutil.rmtree(runs)
    todo = jobs(arguments.configuration)
    # the cores this process may run on, which taskset or a container can make fewer than the machine has
    workers = arguments.jobs or len(os.sched_getaffinity(0)) or 1
    say(f"predict: {len(todo)} runs on {workers} workers, netlist {arguments.netlist}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(lambda job: run_job(job, runs, settings, arguments.netlist), todo))

    verdicts = compare(design, simulated_figures(outcomes))
    seconds = time.monotonic() - start
    write_report(out / "report.md", verdicts, seconds, len(todo))
    for verdict in verdicts:
        if not verdict.passed:
            say(verdict.failure())
    failed = sum(not verdict.passed for verdict in verdicts)
    say(f"predict: {len(verdicts) - failed} of {len(verdicts)} figures within their tolerance, "
        f"report in {out / 'report.md'}")
    say(f"predict: done in {seconds:.1f} s")
    return 1 if failed else 0


# Extracted figures

def read_report(path):
    """The verdict and the spec check of a sign-off report."""
    report = read_json(path, "the sign-off report")
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise PredictError(f"{path} holds no verdict")
    if not isinstance(spec, dict) or not isinstance(spec.get("status"), str) or not isinstance(spec.get("items"), list):
        raise PredictError(f"{path} holds no spec check with a status and items")
    return report["verdict"], spec


def read_values(path):
    """The rows of values.csv, each with its value as a number."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, csv.Error) as error:
        raise PredictError(f"can't read {path}: {error}") from error
    if not rows or rows[0] != VALUES_COLUMNS:
        raise PredictError(f"{path} does not begin with the columns {','.join(VALUES_COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(VALUES_COLUMNS):
            raise PredictError(f"{path} line {number} has {len(row)} fields, not {len(VALUES_COLUMNS)}")
        entry = dict(zip(VALUES_COLUMNS, row))
        if not re.fullmatch(NUMBER, entry["value"].strip()) or not math.isfinite(float(entry["value"])):
            raise PredictError(f"{path} line {number}: {entry['value']!r} is not a number")
        entry["value"] = float(entry["value"])
        values.append(entry)
    if not values:
        raise PredictError(f"{path} holds no figure")
    return values


def read_limits(path=LIMITS):
    content = corners.read_toml(path)
    rows = {}
    for entry in content.get("spec", []):
        if not isinstance(entry, dict) or "name" not in entry or "figure" not in entry:
            raise PredictError(f"{path}: a spec row lacks a name or a figure")
        rows[entry["name"]] = entry
    if not rows:
        raise PredictError(f"{path} holds no spec row")
    return rows


def read_pending(path=PENDING):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PredictError(f"can't read {path}: {error}") from error
    return [line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")]


def pending_key(keys, row, corner):
    """The pending key hagstone:physical:ROW:CORNER that covers a row at a corner, with * in the last two parts."""
    for key in keys:
        parts = key.split(":")
        if len(parts) == 4 and parts[:2] == ["hagstone", "physical"] \
                and parts[2] in (row, "*") and parts[3] in (corner, "*"):
            return key
    return None


def where_corner(where):
    """The corner that a values.csv place names, with or without its Monte Carlo statistic."""
    match = re.fullmatch(r"(\w+)(?:, \w+ of \d+ samples)?", where.strip())
    return match[1] if match else None


def physical_figure(row, extracted, wiring, physical):
    scaling = PHYSICAL_SCALING.get(row)
    if scaling == "decibel":
        return extracted + physical - wiring
    if scaling == "ratio":
        if wiring <= 0:
            raise PredictError(f"the model's {row} with wiring is {wiring:g}, so no ratio")
        return extracted * physical / wiring
    return extracted


def outside(value, spec):
    if "min" in spec and value < spec["min"]:
        return f"below {spec['min']:g}"
    if "max" in spec and value > spec["max"]:
        return f"above {spec['max']:g}"
    return None


@dataclasses.dataclass
class Extracted:
    row: str
    corner: str
    unit: str
    predicted: float
    extracted: float
    physical: float
    miss: str | None = None
    pending: str | None = None

    @property
    def state(self):
        if not self.miss:
            return "met"
        return "pending" if self.pending else "MISS"

    def line(self):
        unit = f" {self.unit}" if self.unit else ""
        listed = f"listed as {self.pending}" if self.pending else "not in signoff/pending"
        return (f"extracted: {self.state} {self.row} at {self.corner}: physical {self.physical:.4g}{unit}, "
                f"{self.miss}, {listed}")


def compare_extracted(design, values, limits, pending, corner_names):
    """Each extracted figure against the set with wiring, and its physical figure against the specification.

    A Monte Carlo row holds two values at a corner (mean less and plus 3 sigma); the larger in size is compared.
    """
    predicted = predictions(design)
    grouped = {}
    for entry in values:
        if entry["row"] not in limits:
            raise PredictError(f"values.csv row {entry['row']} is not in the specification")
        if entry["row"] not in ROW_FIGURES:
            continue
        corner = where_corner(entry["where"])
        if corner is None:
            raise PredictError(f"values.csv place {entry['where']!r} of {entry['row']} names no corner")
        if corner not in predicted:
            raise PredictError(f"values.csv holds {entry['row']} at {corner}, which has no prediction")
        grouped.setdefault((entry["row"], corner), []).append(entry)

    for name, spec in limits.items():
        if name in ROW_FIGURES and not spec.get("stretch"):
            for corner in spec.get("corners", corner_names):
                if (name, corner) not in grouped:
                    raise PredictError(f"values.csv holds no {name} at {corner}")

    rows = []
    for (row, corner), entries in grouped.items():
        spec, figure = limits[row], ROW_FIGURES[row]
        if len(entries) > (2 if "samples" in spec else 1):
            raise PredictError(f"values.csv holds {row} at {corner} {len(entries)} times")
        wiring = predicted_figure(predicted, corner, "wiring", figure)
        physical_model = None
        if row in PHYSICAL_SCALING:
            physical_model = predicted_figure(predicted, corner, "physical", figure)
        physicals = [physical_figure(row, entry["value"], wiring, physical_model) for entry in entries]
        largest = max(range(len(entries)), key=lambda index: abs(entries[index]["value"]))
        found = Extracted(row, corner, entries[0]["unit"], wiring, entries[largest]["value"], physicals[largest])
        if not spec.get("stretch"):
            misses = [miss for miss in (outside(value, spec) for value in physicals) if miss]
            if misses:
                found.miss = misses[0]
                found.pending = pending_key(pending, row, corner)
        rows.append(found)
    return rows


def read_stretch_figures(path, limits):
    """The figure of every stretch row of the specification from a sign-off report."""
    report = read_json(path, "the sign-off report")
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise PredictError(f"{path} holds no figures")
    found = {}
    for name, spec in limits.items():
        if not spec.get("stretch"):
            continue
        value = figures.get(spec["figure"])
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise PredictError(f"{path} gives no number for {spec['figure']}, the figure of the stretch row {name}")
        found[name] = float(value)
    return found


class Stretch(Extracted):
    def line(self):
        listed = f"listed as {self.pending}" if self.pending else "not in signoff/pending"
        return f"extracted: {self.state} stretch row {self.row}: {self.extracted:.7g} {self.unit}, {self.miss}, {listed}"


def compare_stretch(figures, limits, pending):
    """Each stretch row against its figure. signoff only notes a stretch row, so once met it is held here: a miss
    fails unless signoff/pending lists it as hagstone:stretch:ROW."""
    rows = []
    for name, value in figures.items():
        spec = limits[name]
        found = Stretch(name, "the cell", spec.get("unit", ""), value, value, value)
        found.miss = outside(value, spec)
        if found.miss and f"hagstone:stretch:{name}" in pending:
            found.pending = f"hagstone:stretch:{name}"
        rows.append(found)
    return rows


def extracted_table(rows):
    lines = ["| row | corner | predicted with wiring | extracted | error | physical | verdict |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        unit = f" {row.unit}" if row.unit else ""
        size = abs(row.extracted) if row.row == "feedthrough" else row.extracted
        tolerance = TOLERANCES.get(ROW_FIGURES[row.row])
        if tolerance and not tolerance.relative:
            error = f"{size - row.predicted:+.2f} {tolerance.unit}"
        else:
            error = f"{(size - row.predicted) / abs(row.predicted) * 100:+.1f}%" if row.predicted else "-"
        state = row.state + (f": {row.miss}" if row.miss else "") + (f", {row.pending}" if row.pending else "")
        lines.append(f"| {row.row} | {row.corner} | {row.predicted:.4g}{unit} | {row.extracted:.4g}{unit} | "
                     f"{error} | {row.physical:.4g}{unit} | {state} |")
    return lines


def extracted(arguments):
    start = time.monotonic()
    verdict, spec = read_report(arguments.report)
    values = read_values(arguments.values)
    design = read_json(arguments.design, "the design")
    limits = read_limits(arguments.limits)
    pending = read_pending(arguments.pending)
    corner_names = [corner.name for corner in corners.corners(arguments.configuration)]
    rows = compare_extracted(design, values, limits, pending, corner_names)
    stretch = compare_stretch(read_stretch_figures(arguments.report, limits), limits, pending)

    lines = ["# Predicted against the extracted figures", "",
             f"Commit {commit()}. Sign-off verdict {verdict}, spec check {spec['status']}.", "",
             "The error of the set with wiring against the extracted figure is reported and not gated. "
             "The physical figure is the extracted one scaled by the model's physical figure over its figure with "
             "wiring at the same corner, by their difference for gain in dB. Supply current, law error and "
             "feedthrough are taken as extracted. A physical figure outside its row fails unless signoff/pending "
             "lists it as hagstone:physical:ROW:CORNER.", "",
             *extracted_table(rows), "",
             "A stretch row that signoff's report meets is held: a miss fails unless signoff/pending lists it as "
             "hagstone:stretch:ROW.", "",
             "| stretch row | figure | verdict |", "|---|---|---|",
             *[f"| {row.row} | {row.extracted:.6g} {row.unit} | {row.state}"
               f"{': ' + row.miss if row.miss else ''}{', ' + row.pending if row.pending else ''} |" for row in stretch]]
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")

    for row in rows + stretch:
        if row.miss:
            say(row.line())
    failed = sum(row.state == "MISS" for row in rows + stretch)
    say(f"extracted: {len(rows)} figures, sign-off verdict {verdict}, {failed} physical misses not pending, "
        f"report in {out}")
    say(f"extracted: done in {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagstone.predict", description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("run", help="the benches on the schematic against the set without wiring")
    step.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    step.add_argument("--design", default=DESIGN)
    step.add_argument("--netlist", default=NETLIST)
    step.add_argument("--configuration", default=CONFIGURATION)
    step.add_argument("--out", default=OUT)
    step = steps.add_parser("extracted", help="the sign-off figures against the set with wiring")
    step.add_argument("--design", default=DESIGN)
    step.add_argument("--report", default=SIGNOFF / "report.json")
    step.add_argument("--values", default=SIGNOFF / "spec" / "values.csv")
    step.add_argument("--limits", default=LIMITS)
    step.add_argument("--pending", default=PENDING)
    step.add_argument("--configuration", default=CONFIGURATION)
    step.add_argument("--out", default=OUT / "extracted.md")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments) if arguments.step == "run" else extracted(arguments)
    except (PredictError, corners.CornerError, ngspice.SpiceError) as error:
        print(f"{'predict' if arguments.step == 'run' else 'extracted'}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
