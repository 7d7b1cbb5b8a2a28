"""Study measurements and their results files"""

import concurrent.futures
import csv
import dataclasses
import hashlib
import io
import math
import pathlib
import re
import subprocess
import tomllib

import numpy as np

from hagstone import corners, predict
from hagstone.layout import passives

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the extracted netlist of the last whole sign-off run, which every study runs on
EXTRACTED = ROOT / "build" / "signoff" / "gilbert" / "netlists" / "gilbert.spice"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RAILS = "python3 -m hagstone.post rails"


class StudyError(Exception):
    pass


def _curve(xs, ys, what):
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape:
        raise StudyError(f"the {what} needs two equal 1-D arrays, not {xs.shape} and {ys.shape}")
    if len(xs) < 2:
        raise StudyError(f"the {what} has {len(xs)} point{'s' * (len(xs) != 1)}")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise StudyError(f"the {what} holds a value that is no finite number")
    if np.any(np.diff(xs) <= 0):
        raise StudyError(f"the {what}'s abscissa does not rise at every point")
    return xs, ys


# Settling

def settling_time(times, values, start, stop, final, fraction=0.01):
    """Time from start until the waveform last leaves the band of fraction |final| around final, before stop."""
    times, values = _curve(times, values, "waveform")
    if not 0 < fraction < 1:
        raise StudyError(f"the settling fraction must lie between 0 and 1, not {fraction}")
    if not math.isfinite(final) or final == 0:
        raise StudyError(f"a band of {fraction:g} of the final value {final} can't be formed")
    if not times[0] <= start < stop <= times[-1]:
        raise StudyError(f"the step's window {start:g} s to {stop:g} s lies outside the waveform, "
                         f"{times[0]:g} s to {times[-1]:g} s")
    kept = (times >= start) & (times <= stop)
    times, error = times[kept], values[kept] - final
    if len(times) < 2:
        raise StudyError(f"the waveform has {len(times)} sample between {start:g} s and {stop:g} s")
    band = fraction * abs(final)
    outside = np.abs(error) > band
    if outside[-1]:
        raise StudyError(f"never settles: {abs(error[-1]):.4g} from the final value at {stop:g} s, "
                         f"where the band is {band:.4g}")
    if not outside.any():
        raise StudyError(f"never leaves the band of {band:.4g} around {final:.4g}, so there is no step to time")

    # interpolate the last exit from the band
    last = np.flatnonzero(outside)[-1]
    edge = band if error[last] > 0 else -band
    share = (error[last] - edge) / (error[last] - error[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def slowest(times):
    """The edge that settles last and its time, from {edge: seconds}."""
    if not times:
        raise StudyError("no edge was timed")
    edge = max(times, key=lambda name: times[name])
    return edge, times[edge]


# Compression and distortion

def compression_point(amplitudes, gains, reference=None, drop_db=1.0):
    """The first amplitude, interpolated, at which the gain has fallen drop_db below the reference gain."""
    amplitudes, gains = _curve(amplitudes, gains, "gain curve")
    if np.any(gains <= 0):
        raise StudyError("the gain curve holds a gain that is not positive")
    reference = gains[0] if reference is None else reference
    if not math.isfinite(reference) or reference <= 0:
        raise StudyError(f"the reference gain {reference} is not positive")
    if not drop_db > 0:
        raise StudyError(f"the compression drop must be positive, not {drop_db}")
    loss = 20 * np.log10(gains / reference)
    below = loss <= -drop_db
    if below[0]:
        raise StudyError(f"already {-loss[0]:.3g} dB below the reference at the first amplitude {amplitudes[0]:g}")
    if not below.any():
        raise StudyError(f"never compresses by {drop_db:g} dB up to {amplitudes[-1]:g}: "
                         f"{-loss.min():.3g} dB at the most")
    first = int(np.argmax(below))
    share = (-drop_db - loss[first - 1]) / (loss[first] - loss[first - 1])
    return float(amplitudes[first - 1] + share * (amplitudes[first] - amplitudes[first - 1]))


def harmonics(values, periods, highest):
    """Peak amplitudes of harmonics 1 to highest of uniform samples over exactly this many periods, the last
    sample one step short of the end."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise StudyError("the waveform must be a 1-D array of finite numbers")
    if not isinstance(periods, int) or periods < 1:
        raise StudyError(f"the waveform must span a whole number of periods, not {periods!r}")
    if not isinstance(highest, int) or highest < 1:
        raise StudyError(f"the highest harmonic must be a positive whole number, not {highest!r}")
    if 2 * highest * periods >= len(values):
        raise StudyError(f"harmonic {highest} of {periods} periods lies at or above half the rate of "
                         f"{len(values)} samples")
    spectrum = np.fft.rfft(values)
    return 2 * np.abs(spectrum[periods * np.arange(1, highest + 1)]) / len(values)


def thd(values, periods, highest=10):
    """Total harmonic distortion, harmonics 2 to highest over the fundamental, as a ratio."""
    if highest < 2:
        raise StudyError(f"THD needs harmonics up to at least 2, not {highest}")
    amplitudes = harmonics(values, periods, highest)
    swing = np.max(np.abs(np.asarray(values, dtype=float) - np.mean(values)))
    if swing == 0 or amplitudes[0] < 1e-6 * swing:
        raise StudyError("the waveform holds no fundamental")
    return float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def uniform(times, values, start, frequency, periods, per_period):
    """The waveform at per_period even steps a period over whole periods from start, by linear interpolation."""
    times, values = _curve(times, values, "waveform")
    if not frequency > 0 or not isinstance(per_period, int) or per_period < 2:
        raise StudyError(f"can't sample {per_period!r} points a period at {frequency} Hz")
    count = periods * per_period
    grid = start + np.arange(count) / (frequency * per_period)
    if grid[0] < times[0] or start + periods / frequency > times[-1] * (1 + 1e-12):
        raise StudyError(f"{periods} periods from {start:g} s run past the waveform, {times[0]:g} s to {times[-1]:g} s")
    return np.interp(grid, times, values)


def sine_harmonics(inputs, outputs, amplitude, highest=10, points=4096):
    """Peak amplitudes of harmonics 1 to highest at the output of a memoryless transfer curve driven by a sine of
    this peak amplitude."""
    inputs, outputs = _curve(inputs, outputs, "transfer curve")
    if not amplitude > 0 or -amplitude < inputs[0] or amplitude > inputs[-1]:
        raise StudyError(f"a sine of {amplitude:g} peak runs past the transfer curve, {inputs[0]:g} to {inputs[-1]:g}")
    phase = 2 * np.pi * np.arange(points) / points
    return harmonics(np.interp(amplitude * np.sin(phase), inputs, outputs), 1, highest)


def slope_at_zero(inputs, outputs):
    """The transfer curve's slope at zero input, from its two neighbouring points on either side."""
    inputs, outputs = _curve(inputs, outputs, "transfer curve")
    below, above = np.flatnonzero(inputs < 0), np.flatnonzero(inputs > 0)
    if not len(below) or not len(above):
        raise StudyError("the transfer curve does not span zero input")
    low, high = below[-1], above[0]
    return float((outputs[high] - outputs[low]) / (inputs[high] - inputs[low]))


# Frequency response

def _response(frequencies, gains_db, reference):
    frequencies, gains_db = _curve(frequencies, gains_db, "frequency response")
    if frequencies[0] <= 0:
        raise StudyError("the frequency response starts at a frequency that is not positive")
    if not frequencies[0] <= reference <= frequencies[-1]:
        raise StudyError(f"the reference {reference:g} Hz lies outside the sweep, "
                         f"{frequencies[0]:g} Hz to {frequencies[-1]:g} Hz")
    level = float(np.interp(math.log10(reference), np.log10(frequencies), gains_db))
    return frequencies, gains_db, level


def peaking(frequencies, gains_db, reference=1e3):
    """The greatest gain over the gain at the reference frequency, in dB."""
    frequencies, gains_db, level = _response(frequencies, gains_db, reference)
    top = int(np.argmax(gains_db))
    if top == len(gains_db) - 1:
        raise StudyError(f"the gain still rises at the sweep's end, {frequencies[-1]:g} Hz")
    return float(gains_db[top] - level)


def bandwidth(frequencies, gains_db, reference=1e3, drop_db=3.0):
    """The first frequency above the reference, interpolated in log frequency, at which the gain has fallen
    drop_db below its value at the reference."""
    frequencies, gains_db, level = _response(frequencies, gains_db, reference)
    below = (frequencies > reference) & (gains_db < level - drop_db)
    if not below.any():
        raise StudyError(f"the gain never falls {drop_db:g} dB below {level:.4g} dB up to {frequencies[-1]:g} Hz")
    first = int(np.argmax(below))
    share = (level - drop_db - gains_db[first - 1]) / (gains_db[first] - gains_db[first - 1])
    low, high = math.log10(frequencies[first - 1]), math.log10(frequencies[first])
    return float(10 ** (low + share * (high - low)))


# Bypass netlists

def scale_mims(text, scale, expected=2):
    """The netlist with each cap_mim_m3_1 scaled in capacitance, or removed at 0, and each one's capacitance in F.

    A capacitance past the kit's largest square is split into equal squares in parallel."""
    if not math.isfinite(scale) or scale < 0:
        raise StudyError(f"a MIM scale must be 0 or more, not {scale}")
    lines, farads = text.splitlines(), []
    written = []
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 4 or words[3].lower() != MIM_MODEL:
            written.append(line)
            continue
        if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
            raise StudyError(f"{words[0]} runs on to a continuation line")
        settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if len(settings) != len(words) - 4 or set(settings) != {"w", "l"}:
            raise StudyError(f"{words[0]} has settings {' '.join(words[4:])!r}, not w and l alone")
        try:
            wanted = passives.mim_capacitance(float(settings["w"]), float(settings["l"])) * scale
        except ValueError as error:
            raise StudyError(f"{words[0]}: {error}") from error
        if scale == 0:
            farads.append(0.0)
            continue

        # split into squares that the kit's model covers
        for units in range(1, 17):
            try:
                side = passives.mim_size(wanted / units)
                break
            except ValueError:
                continue
        else:
            raise StudyError(f"{words[0]}: {wanted:.4g} F fits no 16 squares of cap_mim_m3_1")
        for unit in range(units):
            name = words[0] if unit == 0 else f"{words[0]}_{unit + 1}"
            written.append(f"{name} {words[1]} {words[2]} {words[3]} w={side:g} l={side:g}")
        farads.append(units * passives.mim_capacitance(side, side))
    if len(farads) != expected:
        raise StudyError(f"the netlist holds {len(farads)} cap_mim_m3_1, not {expected}")
    return "\n".join(written) + "\n", farads


# Runs

@dataclasses.dataclass(frozen=True)
class Bench:
    """One deck of a study at one corner, run through make predict's runner in runs/NAME_CORNER."""

    name: str
    corner: corners.Corner
    deck: pathlib.Path
    netlist: pathlib.Path
    runs: pathlib.Path
    post: str | None = RAILS

    @property
    def folder(self):
        return self.runs / f"{self.name}_{self.corner.name}"


def source(script, netlists, root=ROOT, inputs=("hagstone", "benches", "signoff", "cells", "design")):
    """The comment line of a results file: the script, the commit, the inputs that differ from it, and each
    netlist with its digest."""
    head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", script, *inputs],
                            capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise StudyError(f"can't read the commit: {(head.stderr or status.stderr).strip()}")
    changed = [line[3:] for line in status.stdout.splitlines()]
    named = []
    for path in netlists:
        path = pathlib.Path(path)
        try:
            digest = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError as error:
            raise StudyError(f"can't read the netlist {path}: {error}") from error
        named.append(f"{path.resolve().relative_to(root)} (sha256 {digest[:16]})")
    differs = f" (changed in the work tree: {' '.join(changed)})" if changed else ""
    return f"{script} at commit {head.stdout.strip()}{differs} on {' and '.join(named)}"


def write_deck(path, title, body):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {title}\n{body}")
    return path


def simulate(benches, workers=2, failures=False):
    """Run every bench, at most workers at once, and return each one's output in order. A failed run fails the
    whole, naming each one, or with failures set stands in the list as its StudyError."""
    def one(bench):
        job = predict.Job(bench.name, bench.corner)
        return predict.run_job(job, bench.runs, {bench.name: (str(bench.deck), bench.post)}, bench.netlist)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, benches))
    failed = [f"{outcome.job.label}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failed and not failures:
        raise StudyError(f"{len(failed)} of {len(outcomes)} runs failed: " + "; ".join(failed))
    return [StudyError(f"{outcome.job.label}: {outcome.error}") if outcome.error else outcome.output
            for outcome in outcomes]


def figures(text, names):
    """The named "name = value" figures of a run, each printed exactly once."""
    found = predict.read_figures(text, names)
    for name, value in found.items():
        if isinstance(value, Exception):
            raise StudyError(str(value))
    return found


def read_vectors(path, names):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"can't read {path}: {error}") from error
    if not lines:
        raise StudyError(f"{path} is empty")
    heading = lines[0].split()
    missing = [name for name in names if name not in heading]
    if missing:
        raise StudyError(f"{path} has no column {', '.join(missing)}, only {' '.join(heading)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(heading):
            raise StudyError(f"{path} line {number} has {len(words)} values, not {len(heading)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise StudyError(f"{path} line {number} holds a value that is no number: {error}") from error
    if len(rows) < 2:
        raise StudyError(f"{path} has {len(rows)} row{'s' * (len(rows) != 1)} of values")
    table = np.array(rows)
    return {name: table[:, heading.index(name)] for name in names}


# Limits and the common-mode window

def row_limits(text, wanted):
    """{figure: (row, min, max)} of the limits file's rows for the wanted figures, such as ac.gain_max_db."""
    try:
        entries = tomllib.loads(text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"can't read the limits: {error}") from error
    found = {}
    for entry in entries:
        figure = entry.get("figure")
        if figure in wanted:
            if "min" not in entry and "max" not in entry:
                raise StudyError(f"row {entry.get('name')} has no min or max")
            found[figure] = (str(entry["name"]), entry.get("min"), entry.get("max"))
    missing = [figure for figure in wanted if figure not in found]
    if missing:
        raise StudyError(f"the limits have no row for {', '.join(missing)}")
    return found


def missed(values, limits):
    """The names of the rows that the figures miss, in the limits' order, from {figure: number}. A figure that a
    bench could not measure is None, and its row is missed."""
    names = []
    for figure, (row, low, high) in limits.items():
        if figure not in values:
            raise StudyError(f"no value of {figure}")
        value = values[figure]
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            names.append(row)
    return names


@dataclasses.dataclass(frozen=True)
class Window:
    low: float
    high: float
    below: float | None
    above: float | None


def common_mode_window(points, centre):
    """The unbroken run of common modes around centre at which every row holds, from [(vcm, holds)].

    below and above are the first failing common modes outside it, None where the run reaches the sweep's end."""
    points = sorted(points)
    modes = [vcm for vcm, _ in points]
    if len(set(modes)) != len(modes):
        raise StudyError("a common mode is given twice")
    matches = [index for index, vcm in enumerate(modes) if math.isclose(vcm, centre, abs_tol=1e-9)]
    if not matches:
        raise StudyError(f"the sweep does not hold the design's common mode {centre:g} V")
    start = stop = matches[0]
    if not points[start][1]:
        raise StudyError(f"a row is missed at the design's common mode {centre:g} V")
    while start > 0 and points[start - 1][1]:
        start -= 1
    while stop < len(points) - 1 and points[stop + 1][1]:
        stop += 1
    below = modes[start - 1] if start > 0 else None
    above = modes[stop + 1] if stop < len(points) - 1 else None
    return Window(modes[start], modes[stop], below, above)


# Results files

@dataclasses.dataclass(frozen=True)
class Layout:
    """A results file's script and columns: those that key a row, those that hold numbers, and those that hold
    none where a bench could not measure the figure."""

    script: str
    columns: tuple
    key: tuple
    numbers: tuple
    unmeasured: tuple = ()


RESULTS = {
    "bypass": Layout(
        "tools/study_bypass.py",
        ("corner", "netlist", "cd_scale", "cd_pf", "gain_max_db", "bandwidth_mhz", "peaking_db"),
        ("corner", "netlist", "cd_scale"),
        ("cd_scale", "cd_pf", "gain_max_db", "bandwidth_mhz", "peaking_db")),
    "settling": Layout(
        "tools/study_settling.py",
        ("corner", "netlist", "edge", "start", "settling_us", "initial_mv", "final_mv"),
        ("corner", "netlist", "edge", "start"),
        ("settling_us", "initial_mv", "final_mv")),
    "large_signal": Layout(
        "tools/study_large_signal.py",
        ("corner", "netlist", "gain_db", "compression_mv", "compression_check_db", "thd_pct", "hd2_pct", "hd3_pct",
         "thd_fourier_pct", "thd_quasistatic_pct"),
        ("corner", "netlist"),
        ("gain_db", "compression_mv", "compression_check_db", "thd_pct", "hd2_pct", "hd3_pct", "thd_fourier_pct",
         "thd_quasistatic_pct")),
    "window": Layout(
        "tools/study_window.py",
        ("corner", "netlist", "vcm_v", "supply_current_ua", "gain_max_db", "bandwidth_mhz", "input_noise_uv",
         "law_error_pct", "missed"),
        ("corner", "netlist", "vcm_v"),
        ("vcm_v", "supply_current_ua", "gain_max_db", "bandwidth_mhz", "input_noise_uv", "law_error_pct"),
        ("supply_current_ua", "gain_max_db", "bandwidth_mhz", "input_noise_uv", "law_error_pct")),
}
UNMEASURED = "none"
SOURCE = re.compile(r"^# (\S+) .*\bcommit [0-9a-f]{7,40}\b")


def _layout(study):
    if study not in RESULTS:
        raise StudyError(f"no study named {study!r}")
    return RESULTS[study]


def _checked(layout, row, where):
    """The row with its numbers as floats, or a StudyError that names the fault."""
    if set(row) != set(layout.columns):
        raise StudyError(f"{where}: columns {sorted(row)}, not {list(layout.columns)}")
    checked = {}
    for column in layout.columns:
        value = row[column]
        if column in layout.unmeasured and (value is None or value == UNMEASURED):
            checked[column] = None
        elif column in layout.numbers:
            try:
                number = float(value)
            except (TypeError, ValueError):
                number = math.nan
            if isinstance(value, bool) or not math.isfinite(number):
                raise StudyError(f"{where}: {column} is no finite number: {value!r}")
            checked[column] = number
        else:
            text = str(value).strip()
            if not text or "," in text or "\n" in text:
                raise StudyError(f"{where}: {column} is empty or holds a comma or a line break: {value!r}")
            checked[column] = text
    return checked


def _unique(layout, rows, where):
    keys = [tuple(row[column] for column in layout.key) for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise StudyError(f"{where}: {', '.join(layout.key)} given twice: {repeated[0]}")


def write_results(path, study, rows, source):
    """Write a study's rows under one comment line that names the script and the commit that it ran on."""
    layout = _layout(study)
    line = f"# {source}"
    match = SOURCE.match(line)
    if not match or match[1] != layout.script:
        raise StudyError(f"the comment line must name {layout.script} and a commit, not {source!r}")
    if not rows:
        raise StudyError(f"no {study} rows to write")
    checked = [_checked(layout, row, f"{study} row {number}") for number, row in enumerate(rows, 1)]
    _unique(layout, checked, study)
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(layout.columns)
    for row in checked:
        writer.writerow([UNMEASURED if row[column] is None else f"{row[column]:.6g}" if column in layout.numbers
                         else row[column] for column in layout.columns])
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(line + "\n" + buffer.getvalue())


def read_results(path, study):
    """The comment line and the checked rows of a study's results file."""
    layout = _layout(study)
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"can't read {path}: {error}") from error
    if not lines or not SOURCE.match(lines[0]) or SOURCE.match(lines[0])[1] != layout.script:
        raise StudyError(f"{path} does not start with a comment line naming {layout.script} and its commit")
    if len(lines) < 2 or lines[1].split(",") != list(layout.columns):
        raise StudyError(f"{path}: line 2 is {lines[1] if len(lines) > 1 else 'missing'!r}, "
                         f"not the header {','.join(layout.columns)}")
    rows = []
    for number, fields in enumerate(csv.reader(lines[2:]), 3):
        if len(fields) != len(layout.columns):
            raise StudyError(f"{path} line {number} has {len(fields)} fields, not {len(layout.columns)}")
        rows.append(_checked(layout, dict(zip(layout.columns, fields)), f"{path} line {number}"))
    if not rows:
        raise StudyError(f"{path} holds no rows")
    _unique(layout, rows, str(path))
    return lines[0][2:], rows
