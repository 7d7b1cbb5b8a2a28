#!/usr/bin/env python3
"""Frequency response of the extracted cell at every corner"""

import argparse
import concurrent.futures
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone import corners, ngspice, post, predict, studies  # noqa: E402

SCRIPT = "tools/study_frequency.py"
BENCH = "benches/ac.sp"
NETLIST = studies.EXTRACTED
OUT = ROOT / "doc" / "studies" / "frequency.csv"
RUNS = ROOT / "build" / "studies" / "frequency"
INPUTS = (BENCH, "benches/bias.spice", "benches/probes.control", "signoff/gilbert.toml",
          "signoff/gilbert.limits.toml", "hagstone/predict.py", SCRIPT)
COLUMNS = ["corner", "frequency_hz", "gain_db", "phase_deg"]
RESPONSE_FILE = "response.txt"

# The ac bench sweeps 100 points a decade from 1 kHz to 1 GHz; every fifth is kept, 20 a decade.
SWEEP = (1e3, 1e9, 100)
KEPT = 5

WRITE_RESPONSE = f"""let response = v(outp) - v(outn)
let gain = db(response)
let phase = 180 / pi * cph(response)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {RESPONSE_FILE} gain phase
"""

class FrequencyError(Exception):
    pass


def say(text):
    predict.say(f"frequency: {text}")


def sha(path):
    try:
        return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise FrequencyError(f"can't read {path}: {error}") from error


def commit(root=ROOT):
    """The short commit of the checkout and the study's inputs that differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", *INPUTS], capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise FrequencyError(f"can't read the commit of {root}: {error}") from error
    return head, sorted(line[3:] for line in status.splitlines() if line.strip())


# Deck and run

def deck(corner):
    """The ac bench at a corner with the response written out after its own measures."""
    text = predict.deck_text("ac", BENCH, corner)
    if text.count(".endc") != 1:
        raise FrequencyError(f"{BENCH} must hold exactly one .endc")
    if f"ac dec {SWEEP[2]} 1k 1g" not in text:
        raise FrequencyError(f"{BENCH} no longer sweeps ac dec {SWEEP[2]} 1k 1g")
    return text.replace(".endc", WRITE_RESPONSE + ".endc")


def read_response(path):
    """Frequency, gain and phase of every point of the sweep, as ngspice wrote them."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise FrequencyError(f"can't read {path}: {error}") from error
    if not lines or lines[0].split() != ["frequency", "gain", "phase"]:
        raise FrequencyError(f"{path} does not begin with the columns frequency gain phase")
    points = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(post.NUMBER, field) for field in fields):
            raise FrequencyError(f"{path} line {number} is no three numbers: {line!r}")
        points.append(tuple(float(field) for field in fields))
    start, stop, per_decade = SWEEP
    count = round(math.log10(stop / start) * per_decade) + 1
    if len(points) != count:
        raise FrequencyError(f"{path} holds {len(points)} points, not the {count} of the sweep")
    for index, (frequency, _, _) in enumerate(points):
        expected = start * 10 ** (index / per_decade)
        if abs(frequency / expected - 1) > 1e-4:
            raise FrequencyError(f"{path} point {index + 1} is at {frequency:g} Hz, not {expected:g} Hz")
    return points


def run_corner(corner, netlist, runs):
    """One corner in its own folder: the bench's figures and the kept points of its response."""
    folder = pathlib.Path(runs) / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(netlist, folder / "cells.spice")
    start = time.monotonic()
    say(f"start {corner.name} ({corner.label})")
    done = ngspice.run(folder, deck(corner), deck="run.sp")
    errors = [line.strip() for line in done.log.splitlines() if predict.ERROR_LINE.search(line)]
    if done.code or errors:
        raise FrequencyError(f"{corner.name}: ngspice exit {done.code}{': ' + errors[0] if errors else ''} "
                             f"(see {folder})")
    try:
        post.rails(done.log, corner.vdd, 1)
    except post.BenchError as error:
        raise FrequencyError(f"{corner.name}: {error} (see {folder})") from error
    figures = predict.read_figures(done.stdout, ["gain_max_db", "bandwidth_mhz"])
    for name, value in figures.items():
        if isinstance(value, Exception):
            raise FrequencyError(f"{corner.name}: {value} (see {folder})")
    points = read_response(folder / RESPONSE_FILE)[::KEPT]
    say(f"done {corner.name} in {time.monotonic() - start:.0f} s: gain {figures['gain_max_db']:.4f} dB, "
        f"bandwidth {figures['bandwidth_mhz']:.4f} MHz")
    return figures, points


# Results file

def write_results(path, netlist, digest, head, dirty, found, seconds, jobs):
    changed = f", inputs changed from it: {' '.join(dirty)}" if dirty else ""
    lines = [f"# written by {SCRIPT} outside CI: the ac bench on {netlist} (sha256 {digest[:12]}) at Ib2 = 0 with "
             f"1 pF on each output, commit {head}{changed}, {len(found)} corners in {seconds:.0f} s with --jobs {jobs}",
             ",".join(COLUMNS)]
    for name, (_, points) in found.items():
        lines += [f"{name},{frequency:.7g},{gain:.6g},{phase:.6g}" for frequency, gain, phase in points]
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def shown(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST, help="extracted netlist (default: the sign-off run's)")
    parser.add_argument("--configuration", default=corners.CONFIGURATION)
    parser.add_argument("--runs", default=RUNS, help="folder of the run folders")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (1 or 2)")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs must be 1 or 2")

    # Lower the priority of the runs, which share the machine with other work
    os.nice(10)
    start = time.monotonic()
    try:
        netlist = pathlib.Path(arguments.netlist).resolve()
        digest = sha(netlist)
        head, dirty = commit()
        found_corners = corners.corners(arguments.configuration)
        predict.kit_folder()
        say(f"commit {head}{', inputs changed: ' + ' '.join(dirty) if dirty else ''}, netlist {shown(netlist)} "
            f"(sha256 {digest[:12]}), {len(found_corners)} corners on {arguments.jobs} jobs")
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {corner.name: pool.submit(run_corner, corner, netlist, arguments.runs)
                       for corner in found_corners}
            found = {name: future.result() for name, future in futures.items()}
        seconds = time.monotonic() - start
        write_results(arguments.out, shown(netlist), digest, head, dirty, found, seconds, arguments.jobs)
    except (FrequencyError, predict.PredictError, corners.CornerError, ngspice.SpiceError, OSError) as error:
        print(f"frequency: error: {error}", file=sys.stderr)
        return 1
    say(f"wrote {arguments.out}, done in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
