#!/usr/bin/env python3
"""Table build time and look-up rate"""

import argparse
import concurrent.futures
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


def timed(label, count, single, batch):
    """Time count calls of single(index) and one call of batch(), and print both rates."""
    start = time.monotonic()
    for index in range(count):
        single(index)
    alone = time.monotonic() - start
    start = time.monotonic()
    values = batch()
    together = time.monotonic() - start
    if np.shape(values)[:1] != (count,):
        raise SystemExit(f"benchmark: {label} over {count} points gave shape {np.shape(values)}")
    print(f"benchmark: {label}: {count / alone:.0f} a second one at a time, "
          f"{count / together:.0f} a second in one array of {count} ({together:.3f} s)")


def lookup_rate(path, count):
    """Print the rate of each look-up of hagstone.lookup on one table, one point at a time and in one array."""
    from hagstone import lookup

    start = time.monotonic()
    table = lookup.Table.load(path)
    print(f"benchmark: loaded {path.name} in {time.monotonic() - start:.2f} s")

    # Draw points inside the grid, clear of its edges
    random = np.random.default_rng(1)
    axes = {name: np.asarray(table.axes[name]) for name in ("vgs", "vds", "vsb")}
    points = {name: random.uniform(axis[0] + 0.01, axis[-1] - 0.01, count) for name, axis in axes.items()}
    noise = {name: random.uniform(table.noise_axes[name][0], table.noise_axes[name][-1], count) for name in axes}
    length = float(table.lengths[len(table.lengths) // 2])
    vgs, vds, vsb = points["vgs"], points["vds"], points["vsb"]

    # Answers that exist: densities of drawn biases, gm/ID in strong inversion, where it falls with VGS
    density = table.at("density", table.width, length, vgs, vds, vsb)
    diode = table.at("density", table.width, length, vgs, vgs, vsb)
    strong = random.uniform(1.6, 3.0, count), random.uniform(1.0, axes["vds"][-1] - 0.01, count), random.uniform(0.0, 1.6, count)
    gm_id = table.at("gm_id", table.width, length, *strong)
    band = np.logspace(3, 6, 31)

    print(f"benchmark: L = {length:g} um, {count} points drawn over the grid")
    timed("gm", count, lambda index: table.at("gm", 10.0, length, vgs[index], vds[index], vsb[index]),
          lambda: table.at("gm", 10.0, length, vgs, vds, vsb))
    timed("noise_at, 31 frequencies a point", count,
          lambda index: table.noise_at(10.0, length, noise["vgs"][index], noise["vds"][index], noise["vsb"][index], band),
          lambda: table.noise_at(10.0, length, noise["vgs"], noise["vds"], noise["vsb"], band))
    timed("vgs_for_density", count, lambda index: table.vgs_for_density(density[index], length, vds[index], vsb[index]),
          lambda: table.vgs_for_density(density, length, vds, vsb))
    timed("vgs_for_density, diode", count,
          lambda index: table.vgs_for_density(diode[index], length, None, vsb[index], diode=True),
          lambda: table.vgs_for_density(diode, length, None, vsb, diode=True))
    timed("bias_for_gm_id", count, lambda index: table.bias_for_gm_id(gm_id[index], length, strong[1][index], strong[2][index]),
          lambda: table.bias_for_gm_id(gm_id, length, strong[1], strong[2])[0])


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
