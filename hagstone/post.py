"""Testbench post scripts"""

import math
import os
import pathlib
import re
import sys

from hagstone.netlist import NODESET

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPLITS = 11

# A node on a rail can read past it by ngspice's Newton tolerance, reltol times its voltage plus vntol, under 5 uV at
# 3.6 V with the reltol of 1e-6 that bias.spice sets. A false state lies volts outside.
RAIL_TOLERANCE = 1e-3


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


def read_nodes(text):
    """The node_NAME voltages that a deck printed, by node, in the order printed."""
    nodes = {}
    for line in text.splitlines():
        match = re.match(r"\s*node_(\w+)\s*=\s*(\S*)\s*$", line)
        if not match:
            continue
        name, value = match[1], match[2]
        if name not in NODESET:
            raise BenchError(f"node_{name} is no node that the benches set")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise BenchError(f"node_{name} is not a number: {value!r}")
        nodes.setdefault(name, []).append(float(value))
    return nodes


def rails(text, vdd, points):
    """Check that each node printed at each of the bench's operating points lies between 0 V and vdd, and say so."""
    if "Nodeset on non-existent node" in text:
        line = next(line for line in text.splitlines() if "Nodeset on non-existent node" in line)
        raise BenchError(f"ngspice dropped a starting point: {line.strip()}")
    nodes = read_nodes(text)
    missing = [name for name in NODESET if name not in nodes]
    if missing:
        raise BenchError(f"no node_{', node_'.join(missing)} was printed")
    counts = {name: len(values) for name, values in nodes.items()}
    wrong = [f"node_{name} {count} times" for name, count in counts.items() if count != points]
    if wrong:
        raise BenchError(f"each node must be printed at {points} operating points, not {', '.join(wrong)}")

    outside = [f"{name} = {value:g} V" for name in NODESET for value in nodes[name]
               if not -RAIL_TOLERANCE <= value <= vdd + RAIL_TOLERANCE]
    if outside:
        raise BenchError(f"false operating point, outside 0 V to {vdd:g} V: {', '.join(outside)}")
    return f"rails: {len(NODESET)} nodes at {points} operating point{'s' * (points != 1)} lie within 0 V and {vdd:g} V"


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise BenchError("SIGNOFF_VDD is not set")
    if not re.fullmatch(NUMBER, value.strip()) or not float(value) > 0:
        raise BenchError(f"SIGNOFF_VDD is not a positive number: {value!r}")
    return float(value)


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
    if len(argv) != 1 or argv[0] not in ("rails", "law", "feedthrough"):
        print("usage: python3 -m hagstone.post rails|law|feedthrough", file=sys.stderr)
        return 2
    try:
        vdd, log = supply(), run_log()
        if argv[0] == "rails":
            print(rails(log, vdd, 1))
            return 0
        gains = read_gains(log)
        if argv[0] == "law":
            error, split = law_error(gains)
            figures = [f"law_error_pct = {error:.6g}", f"law_worst_split = {split:.3g}"]
        else:
            figures = [f"feedthrough_ratio = {feedthrough(gains):.6g}"]
        print(rails(log, vdd, len(gains)))
        print("\n".join(figures))
    except BenchError as error:
        print(f"Error: {argv[0]} post script: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
