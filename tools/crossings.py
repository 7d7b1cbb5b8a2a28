#!/usr/bin/env python3
"""Extracted benches at the crossings"""

import argparse
import csv
import json
import math
import pathlib
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone import corners  # noqa: E402

BENCHES = ("op", "ac", "noise", "law", "feedthrough")
CONFIGURATION = "signoff/gilbert.toml"
LIMITS = "signoff/gilbert.limits.toml"
CROSSINGS = "signoff/crossings.toml"
LAYOUT = "build/gds/gilbert.gds"
LEFT_OUT = (".git", "build", "__pycache__", ".pytest_cache")


class CrossingError(Exception):
    pass


def rows(text):
    """The binding [[spec]] rows that the benches measure, as dictionaries, in the limits file's order."""
    try:
        entries = tomllib.loads(text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"can't read the limits: {error}") from error
    found = []
    for entry in entries:
        figure = str(entry.get("figure", ""))
        if figure.partition(".")[0] not in BENCHES or entry.get("stretch"):
            continue
        if "min" not in entry and "max" not in entry:
            raise CrossingError(f"row {entry.get('name')} has no min or max")
        found.append({
            "name": str(entry["name"]), "figure": figure, "min": entry.get("min"), "max": entry.get("max"),
            "samples": int(entry.get("samples", 0)), "statistic": str(entry.get("statistic", "worst")),
        })
    missing = sorted(set(BENCHES) - {row["figure"].partition(".")[0] for row in found})
    if missing:
        raise CrossingError(f"no binding row of the limits is measured by {', '.join(missing)}")
    return found


def toml_value(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return json.dumps(str(value))


def corner_entries(text):
    """The [[crossing]] entries of crossings.toml, written as [[corner]] entries of a configuration."""
    lines = []
    for entry in tomllib.loads(text).get("crossing", []):
        lines += ["", "[[corner]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def margin(row, value):
    bars = [value - row["min"]] if row["min"] is not None else []
    bars += [row["max"] - value] if row["max"] is not None else []
    return min(bars)


def limit(row):
    return " ".join(f"{word} {row[word]:g}" for word in ("min", "max") if row[word] is not None)


def judge(text, rows, names):
    """(crossing, figure, value, limit, margin) for every row at every crossing, from signoff's values.csv.

    Each row is judged on its value with the least margin, and a 3-sigma row has two values a crossing. A row that
    signoff left out has no value and no margin, and a line that can't be read fails."""
    by_name = {row["name"]: row for row in rows}
    found = {}
    lines = text.splitlines()
    if not lines or lines[0].split(",") != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingError(f"values.csv starts with {lines[0] if lines else 'nothing'!r}, not its header")
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != 5:
            raise CrossingError(f"values.csv line {number} has {len(fields)} fields: {fields}")
        name, where, value, _, netlist = fields
        if name not in by_name:
            continue
        row = by_name[name]
        crossing, _, statistic = where.partition(", ")
        wanted = f"{row['statistic']} of {row['samples']} samples" if row["samples"] else ""
        if crossing not in names or statistic != wanted:
            raise CrossingError(f"values.csv line {number}: {name} at {where!r}, not at a crossing{', ' + wanted if wanted else ''}")
        if netlist != "layout":
            raise CrossingError(f"values.csv line {number}: {name} at {crossing} ran on the {netlist or 'unnamed'} netlist, not the extracted one")
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CrossingError(f"values.csv line {number}: {name} at {crossing} has no number: {fields[2]!r}")
        found.setdefault((crossing, name), []).append(value)

    results = []
    for crossing in names:
        for row in rows:
            values = found.get((crossing, row["name"]), [])
            count = 2 if row["statistic"] == "3sigma" else 1
            if not values:
                results += unmeasured(crossing, [row])
                continue
            if len(values) != count:
                raise CrossingError(f"{row['figure']} at {crossing} has {len(values)} values, not {count}")
            worst = min(values, key=lambda value: margin(row, value))
            results.append((crossing, row["figure"], worst, limit(row), margin(row, worst)))
    return results


def unmeasured(crossing, rows):
    return [(crossing, row["figure"], None, limit(row), None) for row in rows]


def faults(results):
    """Every figure that is missed or was not measured, so that a bench that can't run is never a pass."""
    return [f"{figure} at {crossing} " + ("not measured" if room is None else "missed")
            for crossing, figure, _, _, room in results if room is None or room < 0]


def commit(root):
    """The commit that the work tree stands on, and whether it differs from it."""
    def git(*words):
        return subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        raise CrossingError(f"can't read the commit: {head.stderr.strip()}")
    changed = git("diff-index", "--quiet", "HEAD", "--").returncode or git("ls-files", "--others", "--exclude-standard").stdout.strip()
    return head.stdout.strip() + " with uncommitted changes" * bool(changed)


def write(path, results, on):
    lines = [f"# written by tools/crossings.py outside CI, on {on}; feedthrough is its 3-sigma bound nearer the limit",
             "crossing,figure,value,limit,margin"]
    for crossing, figure, value, bar, room in results:
        shown = ["not measured", bar, "not measured"] if value is None else [f"{value:.6g}", bar, f"{room:.6g}"]
        lines.append(",".join([crossing, figure, *shown]))
    staged = pathlib.Path(f"{path}.new")
    staged.write_text("\n".join(lines) + "\n")
    staged.replace(path)


def copy(root, parent):
    """A copy of the project in a new folder under parent, with the work tree's layout unless it is older than the design."""
    if pathlib.Path(parent).resolve().is_relative_to(root):
        raise CrossingError(f"the scratch folder {parent} lies inside the project")
    scratch = pathlib.Path(tempfile.mkdtemp(prefix="crossings-", dir=parent))
    target = scratch / root.name
    shutil.copytree(root, target, symlinks=True, ignore=shutil.ignore_patterns(*LEFT_OUT))
    layout = root / LAYOUT
    if layout.is_file() and layout.stat().st_mtime >= (root / "design" / "gilbert.json").stat().st_mtime:
        (target / LAYOUT).parent.mkdir(parents=True)
        shutil.copy2(layout, target / LAYOUT)
    return target


def run(command, where, log):
    """Run a command in the copy, echo its output, keep it in log, and return its exit status and lines."""
    print(f"crossings: {' '.join(command)}", flush=True)
    lines = []
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=where, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            print(line, end="", flush=True)
            stream.write(line)
            lines.append(line.strip())
    return process.wait(), lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scratch", default="/tmp", help="folder outside the project that takes the copy (default /tmp)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations side by side (default 2)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.csv"))
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        on = commit(ROOT)
        crossings = corners.crossings(ROOT / CROSSINGS)
        names = [crossing.name for crossing in crossings]
        limits = rows((ROOT / LIMITS).read_text())

        # Copy the project and add the crossings as corners
        target = copy(ROOT, arguments.scratch)
        print(f"crossings: copy in {target}, on {on}")
        with open(target / CONFIGURATION, "a") as stream:
            stream.write("\n# crossings added by tools/crossings.py" + corner_entries((ROOT / CROSSINGS).read_text()))
        corners.corners(target / CONFIGURATION)

        # Draw the layout where the work tree has none or an old one
        if (target / LAYOUT).is_file():
            print(f"crossings: layout copied from {ROOT / LAYOUT}")
        elif run([sys.executable, "-m", "hagstone", "layout"], target, target / "layout.log")[0]:
            raise CrossingError(f"the layout failed; see {target / 'layout.log'}")
    except (CrossingError, corners.CornerError, OSError) as error:
        print(f"crossings: FAIL: {error}", file=sys.stderr)
        return 1

    # Run every bench on the extracted netlist, one crossing at a time, so that one that can't run leaves the others
    results, failures = [], []
    for crossing in names:
        out, log = target / "build" / "crossings" / crossing, target / f"sim_{crossing}.log"
        command = ["signoff", "sim", CONFIGURATION, *BENCHES, "--corner", crossing, "-j", str(arguments.jobs), "--out", str(out)]
        status, printed = run(command, target, log)
        values = out / "spec" / "values.csv"
        try:
            found = judge(values.read_text() if values.is_file() else "", limits, [crossing])
            if status and not faults(found):
                raise CrossingError(f"signoff sim exited {status} with every row met")
        except CrossingError as error:
            failures.append(f"{crossing}: {error}; see {log}")
            found = unmeasured(crossing, limits)
        failures += [f"{crossing}: {line}" for line in printed if line.startswith("row ") and "not measured" in line]
        results += found

    for crossing, figure, value, bar, room in results:
        shown = "not measured" if value is None else f"{value:12.6g}  {bar:24} margin {room:.6g}"
        print(f"crossings: {crossing:24} {figure:32} {shown}")
    write(arguments.out, results, on)
    print(f"crossings: wrote {arguments.out} in {time.monotonic() - start:.0f} s")
    for failure in failures:
        print(f"crossings: FAIL at {failure}", file=sys.stderr)
    if faults(results):
        print(f"crossings: FAIL: {', '.join(faults(results))}", file=sys.stderr)
        return 1
    print("crossings: every row met at every crossing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
