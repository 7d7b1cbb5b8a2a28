"""Monte Carlo calibration of the feedthrough sigma"""

import importlib.util
import math
import pathlib
import threading
import time

import pytest

from hagstone import predict

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "tools" / "calibrate_feedthrough.py"
spec = importlib.util.spec_from_file_location("calibrate_feedthrough", SCRIPT)
calibrate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibrate)
CalibrationError = calibrate.CalibrationError

# Five samples of mean 0.001: deviations 3, -3, 6, 0 and -6 (1e-3) give a sum of squares of 90e-6.
VALUES = [0.004, -0.002, 0.007, 0.001, -0.005]
MODEL_SIGMA = 0.005
# chi-square quantiles from a printed table, four degrees of freedom
CHI2_4_LOW, CHI2_4_HIGH = 0.4844, 11.143
# and one degree of freedom
CHI2_1_LOW, CHI2_1_HIGH = 0.000982, 5.024
# a table's four or five figures
TABLE = 1e-3


def write(folder, first, values, name=None):
    path = calibrate.results_path(first, folder) if name is None else folder / name
    calibrate.write_samples(path, first, values, "cells/gilbert.spice", "abc1234", 12.4, 2)
    return path


# Statistics

def test_statistics_against_hand_calculation():
    found = calibrate.statistics_of(VALUES, MODEL_SIGMA)
    sigma = math.sqrt(90e-6 / 4)
    low, high = math.sqrt(90e-6 / CHI2_4_HIGH), math.sqrt(90e-6 / CHI2_4_LOW)
    print(f"sigma {found.sigma:.6g} ({found.sigma_low:.6g} to {found.sigma_high:.6g}), factor {found.factor:.6g}")
    assert found.count == 5
    assert found.mean == pytest.approx(0.001)
    assert found.sigma == pytest.approx(sigma, rel=1e-12)
    assert found.sigma_low == pytest.approx(low, rel=TABLE)
    assert found.sigma_high == pytest.approx(high, rel=TABLE)
    assert found.factor == pytest.approx(sigma / MODEL_SIGMA, rel=1e-12)
    assert found.factor_low == pytest.approx(low / MODEL_SIGMA, rel=TABLE)
    assert found.factor_high == pytest.approx(high / MODEL_SIGMA, rel=TABLE)


def test_order_of_the_samples_does_not_matter():
    forward = calibrate.statistics_of(VALUES, MODEL_SIGMA)
    backward = calibrate.statistics_of(VALUES[::-1], MODEL_SIGMA)
    print(f"forward {forward.sigma:.6g}, backward {backward.sigma:.6g}")
    assert backward.sigma == pytest.approx(forward.sigma, rel=1e-12)
    assert (backward.sigma_low, backward.sigma_high) == pytest.approx((forward.sigma_low, forward.sigma_high))


def test_two_samples_give_a_sigma_and_one_fails():
    # 0.001 and 0.003: a sum of squares of 2e-6 on one degree of freedom
    found = calibrate.statistics_of([0.001, 0.003], MODEL_SIGMA)
    print(f"two samples: sigma {found.sigma:.6g} ({found.sigma_low:.6g} to {found.sigma_high:.6g})")
    assert found.sigma == pytest.approx(math.sqrt(2e-6), rel=1e-12)
    assert found.sigma_low == pytest.approx(math.sqrt(2e-6 / CHI2_1_HIGH), rel=TABLE)
    assert found.sigma_high == pytest.approx(math.sqrt(2e-6 / CHI2_1_LOW), rel=TABLE)
    for values in ([0.001], []):
        with pytest.raises(CalibrationError, match="at least 2"):
            calibrate.statistics_of(values, MODEL_SIGMA)


@pytest.mark.parametrize("values, sigma, message", [
    ([0.002, 0.002, 0.002], MODEL_SIGMA, "did not act"),
    ([0.002, math.nan, 0.001], MODEL_SIGMA, "finite"),
    ([0.002, math.inf, 0.001], MODEL_SIGMA, "finite"),
    (VALUES, 0.0, "positive"),
    (VALUES, -MODEL_SIGMA, "positive"),
])
def test_statistics_that_must_fail(values, sigma, message):
    print(f"{values} against {sigma}: {message}")
    with pytest.raises(CalibrationError, match=message):
        calibrate.statistics_of(values, sigma)


# Results files

def test_results_file_round_trip(tmp_path):
    path = write(tmp_path, 20261223, VALUES)
    print(path.read_text())
    samples = calibrate.read_samples(path, 20261223)
    assert samples.values == VALUES
    assert (samples.first, samples.last, samples.commit, samples.seconds, samples.jobs) == \
        (20261223, 20261227, "abc1234", 12, 2)
    assert path.read_text().splitlines()[3] == "2,20261224,-0.002"


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(CalibrationError, match="can't read"):
        calibrate.read_samples(tmp_path / "feedthrough_calibration_5.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "does not begin"),
    (lambda lines: lines[1:], "does not begin"),
    (lambda lines: [lines[0].replace("commit", "revision")] + lines[1:], "does not begin"),
    (lambda lines: lines[:1] + ["sample,seed,ratio"] + lines[2:], "columns"),
    (lambda lines: lines[:3] + lines[4:], "is not sample 2"),
    (lambda lines: lines[:3] + ["2,20261225,-0.002"] + lines[4:], "is not sample 2"),
    (lambda lines: lines[:3] + ["2,20261224,-0.002,1"] + lines[4:], "fields"),
    (lambda lines: lines[:3] + ["2,20261224,n/a"] + lines[4:], "not a number"),
    (lambda lines: lines[:3] + ["2,20261224,nan"] + lines[4:], "not a number"),
    (lambda lines: lines[:3] + [""] + lines[3:], "fields"),
    (lambda lines: lines[:-1], "first line says 5"),
])
def test_garbled_results_file_fails(tmp_path, change, message):
    path = write(tmp_path, 20261223, VALUES)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    print(f"{message}: {path.read_text()[-60:]!r}")
    with pytest.raises(CalibrationError, match=message):
        calibrate.read_samples(path, 20261223)


def test_results_file_of_another_seed_fails(tmp_path):
    path = write(tmp_path, 7, VALUES, "feedthrough_calibration_8.csv")
    with pytest.raises(CalibrationError, match="starts at seed 7, not 8"):
        calibrate.read_samples(path, 8)


# Runs

@pytest.fixture
def bench(monkeypatch):
    """A bench whose ratio is the seed's own number, the later samples ending first."""
    running, seen = [0], []
    lock = threading.Lock()

    def run_job(job, runs, settings, netlist):
        with lock:
            running[0] += 1
            seen.append(running[0])
        time.sleep(0.02 * (job.seed % 3))
        with lock:
            running[0] -= 1
        if job.seed == bench.failing:
            return predict.Outcome(job, error="ngspice exit 1")
        if job.seed == bench.silent:
            return predict.Outcome(job, output="rails: fine\n")
        return predict.Outcome(job, output=f"{calibrate.FIGURE} = {job.seed * 1e-6:.6g}\n")

    bench.failing = bench.silent = None
    bench.seen = seen
    monkeypatch.setattr(predict, "run_job", run_job)
    monkeypatch.setattr(predict, "kit_folder", lambda: pathlib.Path("/"))
    monkeypatch.setattr(calibrate, "model_sigma", lambda design, tables: MODEL_SIGMA)
    return bench


def test_samples_come_back_in_seed_order(bench, tmp_path):
    values = calibrate.run_samples(100, 6, 2, tmp_path / "runs")
    print(f"values {values}, at most {max(bench.seen)} at once")
    assert values == pytest.approx([seed * 1e-6 for seed in range(100, 106)])
    assert max(bench.seen) <= 2


def test_a_run_writes_a_file_that_reads_back(bench, tmp_path, capsys):
    code = calibrate.main(["--seed", "100", "--samples", "4", "--jobs", "2", "--runs", str(tmp_path / "runs"),
                           "--out", str(tmp_path)])
    print(capsys.readouterr().out.splitlines()[-2:])
    assert code == 0
    samples = calibrate.read_samples(calibrate.results_path(100, tmp_path), 100)
    assert samples.values == pytest.approx([100e-6, 101e-6, 102e-6, 103e-6])
    assert (samples.first, samples.last, samples.jobs) == (100, 103, 2)


@pytest.mark.parametrize("which, message", [("failing", "sample 3 \\(seed 102\\) failed"),
                                             ("silent", "sample 3 \\(seed 102\\).*not printed")])
def test_one_bad_sample_fails_the_run_and_writes_nothing(bench, tmp_path, capsys, which, message):
    setattr(bench, which, 102)
    with pytest.raises(CalibrationError, match=message):
        calibrate.run_samples(100, 6, 2, tmp_path / "runs")
    code = calibrate.main(["--seed", "100", "--samples", "6", "--jobs", "2", "--runs", str(tmp_path / "runs"),
                           "--out", str(tmp_path)])
    print(capsys.readouterr().err)
    assert code == 1
    assert not calibrate.results_path(100, tmp_path).exists()


@pytest.mark.parametrize("first, count, jobs, message", [
    (0, 3, 2, "between 1"),
    (calibrate.LARGEST_SEED - 1, 3, 2, "between 1"),
    (1, 0, 2, "no run"),
    (1, 3, 0, "no run"),
])
def test_runs_that_must_not_start(bench, tmp_path, first, count, jobs, message):
    with pytest.raises(CalibrationError, match=message):
        calibrate.run_samples(first, count, jobs, tmp_path / "runs")


def test_last_seed_that_fits(bench, tmp_path):
    values = calibrate.run_samples(calibrate.LARGEST_SEED - 2, 3, 2, tmp_path / "runs")
    assert len(values) == 3


# Summary

def test_summary_holds_the_second_run_against_the_first_factor(tmp_path):
    first = calibrate.read_samples(write(tmp_path, 1, VALUES), 1)
    doubled = [2 * value for value in VALUES]
    second = calibrate.read_samples(write(tmp_path, 100, doubled), 100)
    text, found = calibrate.summary([first, second], MODEL_SIGMA, "design.json")
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("Generated by tools/calibrate_feedthrough.py --summarise from ")
    assert "feedthrough_calibration_1.csv and " in lines[0] and "feedthrough_calibration_100.csv" in lines[0]
    sigma = math.sqrt(90e-6 / 4)
    assert found[1][1].sigma == pytest.approx(2 * sigma)
    # the calibrated model is the first run's sigma, half the second's, and below the second's interval
    check = next(line for line in lines if line.startswith("| 100 | ") and "%" in line)
    assert check.startswith(f"| 100 | {sigma:.4g} | {2 * sigma:.4g} | ")
    assert "| -50.0% | " in check and check.endswith("| no |")


def test_summary_of_a_run_inside_the_interval(tmp_path):
    first = calibrate.read_samples(write(tmp_path, 1, VALUES), 1)
    second = calibrate.read_samples(write(tmp_path, 10, [value * 1.1 for value in VALUES]), 10)
    text, _ = calibrate.summary([first, second], MODEL_SIGMA, "design.json")
    check = next(line for line in text.splitlines() if line.startswith("| 10 | ") and "%" in line)
    print(check)
    assert "| -9.1% | " in check and check.endswith("| yes |")


def test_runs_that_share_seeds_fail(tmp_path):
    first = calibrate.read_samples(write(tmp_path, 1, VALUES), 1)
    for start, shares in ((5, True), (6, False)):
        second = calibrate.read_samples(write(tmp_path, start, VALUES), start)
        print(f"runs 1 to 5 and {start} to {second.last}: {'share' if shares else 'apart'}")
        if shares:
            with pytest.raises(CalibrationError, match="share seeds"):
                calibrate.summary([first, second], MODEL_SIGMA, "design.json")
        else:
            calibrate.summary([first, second], MODEL_SIGMA, "design.json")


def test_summarise_with_a_missing_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(calibrate, "model_sigma", lambda design, tables: MODEL_SIGMA)
    write(tmp_path, 1, VALUES)
    code = calibrate.main(["--summarise", "1", "20", "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "feedthrough_calibration_20.csv" in error
    assert not (tmp_path / "feedthrough_calibration.md").exists()
