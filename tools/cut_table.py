#!/usr/bin/env python3
"""Cut a small test table from a built one"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hagstone import tables  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "tables" / "nfet_g5v0d10v5_tt_27.npz"
TARGET = ROOT / "tests" / "cases" / "tables" / "nfet_g5v0d10v5_tt_27.npz"

# Weak to moderate inversion at the cell's lengths, the noise subgrid's VDS and VSB included
KEEP = {
    "l": [1.0, 3.75, 4.0],
    "vsb": [0.0, 0.2, 0.4, 0.6, 0.8, 1.0],
    "vds": [0.5, 0.8, 1.4, 1.6, 2.0],
    "vgs": (0.5, 1.6),
}

# The sizer's test case: its lengths (quad, tails and level, longest diode), and every bias its solves reach at tt
SIZER_TARGET = ROOT / "tests" / "cases" / "tables" / "sizer" / "nfet_g5v0d10v5_tt_27.npz"
SIZER_KEEP = {
    "l": [1.0, 4.0, 8.0],
    "vsb": [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6],
    "vds": [0.0, 0.1, 0.3, 0.5, 0.8, 1.2, 1.6, 2.0, 2.4, 3.0, 3.6],
    "vgs": [round(0.3 + 0.1 * step, 2) for step in range(12)] + [1.6, 2.0],
}
CUTS = {"model": (KEEP, TARGET), "sizer": (SIZER_KEEP, SIZER_TARGET)}


def positions(axis, keep):
    """Indices of the kept values on one axis, a list of values or an inclusive range."""
    if isinstance(keep, tuple):
        low, high = keep
        found = np.flatnonzero((axis >= low - 1e-9) & (axis <= high + 1e-9))
        if len(found) == 0:
            raise tables.TableError(f"the axis holds nothing from {low:g} to {high:g}")
        return found
    found = []
    for value in keep:
        match = np.flatnonzero(np.abs(axis - value) <= 1e-9)
        if len(match) != 1:
            raise tables.TableError(f"the axis holds no {value:g}: {axis}")
        found.append(int(match[0]))
    return np.array(found)


def cut(content, keep=KEEP):
    """A smaller table in the same format, holding the kept grid values and the noise subgrid inside them."""
    picks = {axis: positions(content[axis], keep[axis]) for axis in tables.AXES}
    result = dict(content)
    for axis in tables.AXES:
        result[axis] = content[axis][picks[axis]]
    for name in tables.STORED:
        result[name] = content[name][np.ix_(*(picks[axis] for axis in tables.AXES))]

    # Noise points whose bias survives the cut
    noise_picks = {}
    for axis in tables.AXES:
        values = content[f"noise_{axis}"]
        inside = np.array([np.any(np.abs(result[axis] - value) <= 1e-9) for value in values])
        if not inside.any():
            raise tables.TableError(f"no noise_{axis} value is left inside the cut")
        noise_picks[axis] = np.flatnonzero(inside)
        result[f"noise_{axis}"] = values[inside]
    frequencies = np.arange(len(content["noise_frequencies"]))
    result["sid"] = content["sid"][np.ix_(*(noise_picks[axis] for axis in tables.AXES), frequencies)]
    tables.check_table(result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default=str(SOURCE))
    parser.add_argument("--cut", choices=sorted(CUTS), default="model")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args(argv)
    keep, target = CUTS[arguments.cut]
    arguments.out = arguments.out or str(target)

    try:
        content = tables.read_table(arguments.source)
        print(f"cut_table: read {arguments.source}, {content['id'].size} points")
        small = cut(content, keep)
        tables.write_table(arguments.out, small)
    except tables.TableError as error:
        print(f"cut_table: failed: {error}", file=sys.stderr)
        return 1
    shape = " x ".join(f"{len(small[axis])} {axis}" for axis in tables.AXES)
    size = pathlib.Path(arguments.out).stat().st_size
    noise = " x ".join(f"{len(small['noise_' + axis])} {axis}" for axis in tables.AXES)
    print(f"cut_table: wrote {arguments.out}, {shape}, noise {noise} at {len(small['noise_frequencies'])} frequencies, "
          f"{size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
