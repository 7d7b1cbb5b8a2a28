"""Testbench post scripts"""

import math
import os
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPLITS = 11


class BenchError(Exception):
    pass


def read_gains(text):
    """The gain_split_N figures that a deck printed, by N. A name printed twice or a value that is no number fails."""
    gains = {}
    for line in text.splitlines():
        match = re.match(r"\s*gain_split_(\d+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        step, value = int(match[1]), match[2]
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise BenchError(f"gain_split_{step} is not a number: {value!r}")
        if step in gains:
            raise BenchError(f"gain_split_{step} was printed twice")
        gains[step] = float(value)
    return gains


def reference_gain(gains):
    if 0 not in gains:
        raise BenchError("no gain at Ib2 = 0 (gain_split_0)")
    if gains[0] == 0:
        raise BenchError("the gain at Ib2 = 0 is exactly zero")
    return abs(gains[0])


def law_error(gains):
    """Largest deviation of the signed gain from Gmax (1 - 2x), in percent of Gmax, and the split where it falls."""
    missing = [step for step in range(SPLITS) if step not in gains]
    if missing:
        raise BenchError(f"no gain at the splits {missing}")
    gmax = reference_gain(gains)
    worst, where = -1.0, None
    for step in range(SPLITS):
        error = abs(gains[step] / gmax - (1 - 2 * step / (SPLITS - 1))) * 100
        if error > worst:
            worst, where = error, step
    return worst, where / (SPLITS - 1)


def feedthrough(gains):
    """Signed gain at Ib1 = Ib2 over the magnitude at Ib2 = 0."""
    gmax = reference_gain(gains)
    if 5 not in gains:
        raise BenchError("no gain at Ib1 = Ib2 (gain_split_5)")
    return gains[5] / gmax


def run_log():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    path = pathlib.Path(folder, "run.log")
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("law", "feedthrough"):
        print("usage: python3 -m hagstone.post law|feedthrough", file=sys.stderr)
        return 2
    try:
        gains = read_gains(run_log())
        if argv[0] == "law":
            error, split = law_error(gains)
            print(f"law_error_pct = {error:.6g}")
            print(f"law_worst_split = {split:.3g}")
        else:
            print(f"feedthrough_ratio = {feedthrough(gains):.6g}")
    except BenchError as error:
        print(f"Error: {argv[0]} post script: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
