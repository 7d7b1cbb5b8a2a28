#!/usr/bin/env python3
"""Monte Carlo calibration of the feedthrough sigma"""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import pathlib
import re
import shutil
import sys
import time

from scipy.stats import chi2

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone import corners, model, ngspice, predict  # noqa: E402
from hagstone.post import NUMBER  # noqa: E402
from hagstone.tables import TableError  # noqa: E402

BENCH = predict.MONTE_CARLO_BENCH
CORNER = predict.MONTE_CARLO_CORNER
FIGURE = "feedthrough_ratio"
COLUMNS = ["sample", "seed", FIGURE]
STUDIES = ROOT / "doc" / "studies"
RUNS = ROOT / "build" / "calibration"
TABLES = ROOT / "build" / "tables"
SCRIPT = "tools/calibrate_feedthrough.py"
CONFIDENCE = 0.95
SAMPLES = 300

# ngspice reads .option seed as a C int, and a seed of 0 would switch the mismatch off in predict.header
LARGEST_SEED = 2 ** 31 - 1

GENERATOR = re.compile(rf"# written by {re.escape(SCRIPT)} outside CI: the {BENCH} bench on (?P<netlist>\S+) "
                       rf"at {CORNER}, commit (?P<commit>\S+), sample k with seed (?P<first>\d+) \+ k - 1, "
                       rf"(?P<count>\d+) samples in (?P<seconds>\d+) s with --jobs (?P<jobs>\d+)")


class CalibrationError(Exception):
    pass


def say(text):
    predict.say(f"calibrate: {text}")


def seed_of(first, sample):
    """The seed of sample k (from 1) of the run that starts at seed first."""
    return first + sample - 1


def results_path(first, folder=STUDIES):
    return pathlib.Path(folder) / f"feedthrough_calibration_{first}.csv"


# Statistics

@dataclasses.dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float
    sigma_low: float
    sigma_high: float
    model_sigma: float

    @property
    def factor(self):
        return self.sigma / self.model_sigma

    @property
    def factor_low(self):
        return self.sigma_low / self.model_sigma

    @property
    def factor_high(self):
        return self.sigma_high / self.model_sigma


def statistics_of(values, model_sigma, confidence=CONFIDENCE):
    """Mean, sample sigma and its chi-square interval, and the factor measured over model sigma."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise CalibrationError(f"{len(values)} samples give no sigma, at least 2 are needed")
    if not all(math.isfinite(value) for value in values):
        raise CalibrationError("a sample is not a finite number")
    if not (math.isfinite(model_sigma) and model_sigma > 0):
        raise CalibrationError(f"the model's sigma {model_sigma!r} is not a positive number")
    if not 0 < confidence < 1:
        raise CalibrationError(f"a confidence of {confidence!r} is not between 0 and 1")
    count = len(values)
    mean = sum(values) / count
    freedom = count - 1
    variance = sum((value - mean) ** 2 for value in values) / freedom
    if variance == 0:
        raise CalibrationError(f"the {count} samples are all {values[0]:g}, so the mismatch did not act")
    tail = (1 - confidence) / 2
    low = math.sqrt(freedom * variance / chi2.ppf(1 - tail, freedom))
    high = math.sqrt(freedom * variance / chi2.ppf(tail, freedom))
    return Statistics(count, mean, math.sqrt(variance), low, high, model_sigma)


def model_sigma(design_path=predict.DESIGN, tables=TABLES):
    """The model's feedthrough sigma at the calibration corner for the design on the tables."""
    try:
        design = json.loads(pathlib.Path(design_path).read_text())
        solver = model.Solver(design, corners.by_name(CORNER), tables)
        return model.feedthrough(solver)[0]
    except (OSError, ValueError, KeyError, model.ModelError, TableError, corners.CornerError) as error:
        raise CalibrationError(f"no model sigma at {CORNER} for {design_path}: {error}") from error


# Results files

@dataclasses.dataclass(frozen=True)
class Samples:
    path: pathlib.Path
    first: int
    values: list
    commit: str
    seconds: int
    jobs: int

    @property
    def last(self):
        return seed_of(self.first, len(self.values))


def write_samples(path, first, values, netlist, commit, seconds, jobs):
    lines = [f"# written by {SCRIPT} outside CI: the {BENCH} bench on {netlist} at {CORNER}, commit {commit}, "
             f"sample k with seed {first} + k - 1, {len(values)} samples in {seconds:.0f} s with --jobs {jobs}",
             ",".join(COLUMNS)]
    lines += [f"{sample},{seed_of(first, sample)},{value:.6g}" for sample, value in enumerate(values, 1)]
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_samples(path, first=None):
    """The samples of one results file, every line checked against the seed mapping of its first line."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CalibrationError(f"can't read {path}: {error}") from error
    generator = GENERATOR.fullmatch(lines[0]) if lines else None
    if not generator:
        raise CalibrationError(f"{path} does not begin with the line that {SCRIPT} writes")
    if len(lines) < 2 or lines[1] != ",".join(COLUMNS):
        raise CalibrationError(f"{path} line 2 is not the columns {','.join(COLUMNS)}")
    start = int(generator["first"])
    if first is not None and start != first:
        raise CalibrationError(f"{path} starts at seed {start}, not {first}")

    values = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        sample = len(values) + 1
        if len(fields) != len(COLUMNS):
            raise CalibrationError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        if fields[0] != str(sample) or fields[1] != str(seed_of(start, sample)):
            raise CalibrationError(f"{path} line {number} is not sample {sample} with seed {seed_of(start, sample)}")
        if not re.fullmatch(NUMBER, fields[2]) or not math.isfinite(float(fields[2])):
            raise CalibrationError(f"{path} line {number}: {fields[2]!r} is not a number")
        values.append(float(fields[2]))
    if len(values) != int(generator["count"]):
        raise CalibrationError(f"{path} holds {len(values)} samples, but its first line says {generator['count']}")
    return Samples(path, start, values, generator["commit"], int(generator["seconds"]), int(generator["jobs"]))


# Runs

def run_samples(first, count, jobs, runs=RUNS, netlist=predict.NETLIST, configuration=predict.CONFIGURATION):
    """The ratio of every sample in order. The first sample that fails to run or to print its figure stops the run."""
    if count < 1 or jobs < 1:
        raise CalibrationError(f"{count} samples on {jobs} jobs is no run")
    if first < 1 or seed_of(first, count) > LARGEST_SEED:
        raise CalibrationError(f"seeds {first} to {seed_of(first, count)} are not all between 1 and {LARGEST_SEED}")
    settings = predict.bench_settings(configuration)
    if BENCH not in settings:
        raise CalibrationError(f"{configuration} has no bench {BENCH}")
    predict.kit_folder()
    corner = corners.by_name(CORNER, configuration)
    folder = pathlib.Path(runs) / str(first)
    if folder.exists():
        shutil.rmtree(folder)

    start = time.monotonic()
    values = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(predict.run_job, predict.Job(BENCH, corner, seed_of(first, sample)), folder,
                               settings, netlist): sample for sample in range(1, count + 1)}
        for future in concurrent.futures.as_completed(futures):
            sample = futures[future]
            outcome = future.result()
            where = f"sample {sample} (seed {seed_of(first, sample)})"
            if outcome.error:
                raise CalibrationError(f"{where} failed: {outcome.error}")
            value = predict.read_figures(outcome.output, [FIGURE])[FIGURE]
            if isinstance(value, Exception):
                raise CalibrationError(f"{where}: {value} (see {folder / outcome.job.name})")
            values[sample] = value
            say(f"{len(values)} of {count} samples, {where} {FIGURE} = {value:.6g}, {time.monotonic() - start:.0f} s")
    finally:
        # stop the queued samples at the first failure, and let the running ones end
        pool.shutdown(wait=True, cancel_futures=True)
    return [values[sample] for sample in range(1, count + 1)]


def describe(statistics):
    return (f"{statistics.count} samples, mean {statistics.mean:.4g}, sigma {statistics.sigma:.4g} "
            f"({CONFIDENCE:.0%} interval {statistics.sigma_low:.4g} to {statistics.sigma_high:.4g}), "
            f"model sigma {statistics.model_sigma:.4g}, factor {statistics.factor:.3f} "
            f"({statistics.factor_low:.3f} to {statistics.factor_high:.3f})")


def run(arguments):
    start = time.monotonic()
    sigma = model_sigma(arguments.design, arguments.tables)
    out = results_path(arguments.seed, arguments.out)
    say(f"{arguments.samples} samples of {BENCH} at {CORNER}, seeds {arguments.seed} to "
        f"{seed_of(arguments.seed, arguments.samples)}, {arguments.jobs} jobs, model sigma {sigma:.4g}")
    values = run_samples(arguments.seed, arguments.samples, arguments.jobs, arguments.runs,
                         pathlib.Path(arguments.netlist).resolve())
    seconds = time.monotonic() - start
    write_samples(out, arguments.seed, values, shown(arguments.netlist), predict.commit(), seconds, arguments.jobs)
    say(describe(statistics_of(values, sigma)))
    say(f"wrote {out}, done in {seconds:.0f} s")
    return 0


# Summary

def number(value):
    return f"{value:.4g}"


def shown(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def summary(runs, sigma, design_name):
    """The page of the runs, each later run held against the factor of the first."""
    for index, one in enumerate(runs):
        for other in runs[index + 1:]:
            if one.first <= other.last and other.first <= one.last:
                raise CalibrationError(f"runs {one.first} and {other.first} share seeds, so neither checks the other")
    found = [(samples, statistics_of(samples.values, sigma)) for samples in runs]
    names = " and ".join(str(shown(samples.path)) for samples in runs)
    tail = (1 - CONFIDENCE) / 2
    lines = [f"Generated by {SCRIPT} --summarise from {names}. Do not edit, run the script again.", "",
             "# Feedthrough sigma calibration", "",
             f"Each run simulates the {BENCH} bench on the schematic netlist at {CORNER} once a sample, with the kit's "
             f"mismatch on and its process spread off, outside CI. Sample k of the run that starts at seed S sets "
             f"`.option seed=S + k - 1`. The figure is {FIGURE}, the signed gain at Ib1 = Ib2 over Gmax of the same "
             f"sample. The model's sigma is `model.feedthrough` at {CORNER} for {design_name} on the tables in "
             f"build/tables, and the factor is the measured sigma over the model's.", "",
             f"The measured sigma is the sample standard deviation s of n samples. Its {CONFIDENCE:.0%} interval runs "
             f"from sqrt((n - 1) s^2 / q({1 - tail:g})) to sqrt((n - 1) s^2 / q({tail:g})), where q(p) is the "
             f"p quantile of the chi-square distribution with n - 1 degrees of freedom. The factor's interval is the "
             f"sigma's interval over the model's sigma.", "",
             "| run | seeds | samples | commit | wall time |", "|---|---|---|---|---|"]
    lines += [f"| {samples.first} | {samples.first} to {samples.last} | {len(samples.values)} | {samples.commit} | "
              f"{samples.seconds} s on {samples.jobs} job{'s' * (samples.jobs != 1)} |" for samples in runs]
    lines += ["", f"| run | mean | sigma | sigma interval | \\|mean\\| + 3 sigma | model sigma | factor | "
              f"factor interval |", "|---|---|---|---|---|---|---|---|"]
    for samples, statistics in found:
        lines.append(f"| {samples.first} | {number(statistics.mean)} | {number(statistics.sigma)} | "
                     f"{number(statistics.sigma_low)} to {number(statistics.sigma_high)} | "
                     f"{number(abs(statistics.mean) + 3 * statistics.sigma)} | {number(sigma)} | "
                     f"{statistics.factor:.3f} | {statistics.factor_low:.3f} to {statistics.factor_high:.3f} |")

    reference, calibration = found[0]
    if len(found) > 1:
        calibrated = sigma * calibration.factor
        lines += ["", "## Check on other samples", "",
                  f"The calibrated model is the model's sigma times the factor of run {reference.first}, "
                  f"{number(sigma)} x {calibration.factor:.3f} = {number(calibrated)}. No later run took part in "
                  f"setting the factor, so each is a check on samples that the calibration has not seen.", "",
                  "| run | calibrated model | measured sigma | sigma interval | error of the calibrated model | "
                  "error of the model | calibrated model inside the interval |",
                  "|---|---|---|---|---|---|---|"]
        for samples, statistics in found[1:]:
            inside = statistics.sigma_low <= calibrated <= statistics.sigma_high
            lines.append(f"| {samples.first} | {number(calibrated)} | {number(statistics.sigma)} | "
                         f"{number(statistics.sigma_low)} to {number(statistics.sigma_high)} | "
                         f"{(calibrated - statistics.sigma) / statistics.sigma:+.1%} | "
                         f"{(sigma - statistics.sigma) / statistics.sigma:+.1%} | {'yes' if inside else 'no'} |")
    return "\n".join(lines) + "\n", found


def summarise(arguments):
    start = time.monotonic()
    runs = [read_samples(results_path(seed, arguments.out), seed) for seed in arguments.summarise]
    sigma = model_sigma(arguments.design, arguments.tables)
    text, found = summary(runs, sigma, shown(arguments.design))
    out = pathlib.Path(arguments.out) / "feedthrough_calibration.md"
    out.write_text(text)
    for samples, statistics in found:
        say(f"run {samples.first}: {describe(statistics)}")
    say(f"wrote {out} in {time.monotonic() - start:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--seed", type=int, help="seed of the first sample; sample k takes seed + k - 1")
    action.add_argument("--summarise", type=int, nargs="+", metavar="SEED",
                        help="write the summary from the results files of these runs, the first setting the factor")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples of the run (default {SAMPLES})")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--design", default=predict.DESIGN)
    parser.add_argument("--netlist", default=predict.NETLIST)
    parser.add_argument("--tables", default=TABLES)
    parser.add_argument("--runs", default=RUNS, help="folder of the run folders (default build/calibration)")
    parser.add_argument("--out", default=STUDIES, help="folder of the results files and the summary")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments) if arguments.seed is not None else summarise(arguments)
    except (CalibrationError, predict.PredictError, corners.CornerError, ngspice.SpiceError) as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
