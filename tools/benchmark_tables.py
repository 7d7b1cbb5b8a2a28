#!/usr/bin/env python3
"""Table build time and look-up rate"""

import argparse
import concurrent.futures
import importlib.util
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone import tables  # noqa: E402

FOLDER = ROOT / "build" / "benchmark"
FIRST = "nfet_g5v0d10v5_tt_27"


def build(name, folder):
    """Build one table in its own process, as make does, and return its wall time."""
    start = time.monotonic()
    command = [sys.executable, "-m", "hagstone.tables", "run", name, "--out", str(folder / "tables"), "--runs", str(folder / "runs")]
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode:
        raise SystemExit(f"benchmark: the run of {name} failed")
    return time.monotonic() - start


def lookup_rate(path, count):
    """Print the look-up rate of hagstone.lookup on one table, one point at a time and in one array."""
    if importlib.util.find_spec("hagstone.lookup") is None:
        print("benchmark: hagstone.lookup does not exist yet, look-up rate skipped")
        return
    from hagstone import lookup

    start = time.monotonic()
    table = lookup.Table.load(path)
    print(f"benchmark: loaded {path.name} in {time.monotonic() - start:.2f} s")

    # Draw points inside the grid, clear of its edges
    axes = {name: np.asarray(table.axes[name]) for name in ("vgs", "vds", "vsb")}
    random = np.random.default_rng(1)
    points = {name: random.uniform(axis[0] + 0.01, axis[-1] - 0.01, count) for name, axis in axes.items()}
    length = float(table.lengths[len(table.lengths) // 2])

    # Time single points, then one array of all of them
    start = time.monotonic()
    for index in range(count):
        table.at("gm", 10.0, length, points["vgs"][index], points["vds"][index], points["vsb"][index])
    single = time.monotonic() - start
    print(f"benchmark: {count} single look-ups of gm in {single:.2f} s, {count / single:.0f} per second")
    start = time.monotonic()
    values = table.at("gm", 10.0, length, points["vgs"], points["vds"], points["vsb"])
    batch = time.monotonic() - start
    if np.shape(values) != (count,):
        raise SystemExit(f"benchmark: an array look-up of {count} points gave shape {np.shape(values)}")
    print(f"benchmark: one array look-up of {count} points in {batch:.3f} s, {count / batch:.0f} per second")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="runs side by side (default: every core)")
    parser.add_argument("--folder", default=str(FOLDER), help="where the benchmark's tables and runs go")
    parser.add_argument("--lookups", type=int, default=2000)
    parser.add_argument("--lookup-only", action="store_true", help="time the look-up on a table already in --folder")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder)
    names = [f"{device}_{corner}" for device in tables.DEVICES for corner in tables.CORNERS]

    if not arguments.lookup_only:
        # One run alone
        print(f"benchmark: one run ({FIRST}) alone")
        alone = build(FIRST, folder)

        # Every run, side by side
        print(f"benchmark: {len(names)} runs, {arguments.jobs} side by side, on a machine with {os.cpu_count()} cores")
        start = time.monotonic()
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            times = list(pool.map(lambda name: build(name, folder), names))
        wall = time.monotonic() - start
        points = len(names) * tables.GRID.points()
        print(f"benchmark: one run alone {alone:.1f} s")
        print(f"benchmark: {len(names)} runs, {points} points, {wall:.1f} s wall on {arguments.jobs} jobs, "
              f"{sum(times):.1f} s of runs, {max(times):.1f} s the longest")

    lookup_rate(folder / "tables" / f"{FIRST}.npz", arguments.lookups)
    return 0


if __name__ == "__main__":
    sys.exit(main())
