#!/usr/bin/env python3
"""Weight change settling study"""

import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone import corners, studies  # noqa: E402
from hagstone.studies import StudyError  # noqa: E402

EXTRACTED = studies.EXTRACTED
OUT = ROOT / "build" / "studies" / "settling"
RESULTS = ROOT / "doc" / "studies" / "settling.csv"
CORNERS = ("tt", "ss_hot")
WAVE = "settling.txt"

INPUT_V = 10e-3
FRACTION = 0.01
FIRST_EDGE = 1e-6
HOLD = 40e-6
RAMP = 10e-9
MAX_STEP = 10e-9


def split_name(split):
    return f"{split:g}"


def deck_body(first):
    """A DC differential input, and the split stepped from first to the other end and back by ramps of RAMP."""
    last = 1 - first
    times = (0, FIRST_EDGE, FIRST_EDGE + RAMP, FIRST_EDGE + HOLD, FIRST_EDGE + HOLD + RAMP)
    splits = (first, first, last, last, first)

    def source(name, node, side):
        points = " ".join(f"{time:g} {{ictl*{abs(side - split):g}}}" for time, split in zip(times, splits))
        return f"{name} vdd {node} dc {{ictl*{abs(side - last):g}}} pwl({points})"

    return f""".include benches/bias.spice

vdd vdd 0 {{vdd}}
vin in 0 dc {INPUT_V:g}
einp inp cm in 0 0.5
einn inn cm in 0 -0.5
vcm cm 0 {{vcm}}
{source("ib1", "ctl1", 1)}
{source("ib2", "ctl2", 0)}
iref vdd iref {{iref}}
xdut vdd 0 inp inn outp outn ctl1 ctl2 iref gilbert
cp outp 0 1p
cn outn 0 1p

.control
set wr_singlescale
set wr_vecnames

* the operating point at the split after the first step, from the sources' dc values
op
.include benches/probes.control
let settled_v = v(outp)-v(outn)
echo "settled_v = $&settled_v"

* the steps, from the operating point at the first split
tran {MAX_STEP / 5:g} {FIRST_EDGE + 2 * HOLD:g} 0 {MAX_STEP:g}
let out = v(outp)-v(outn)
wrdata {WAVE} out v(ctl1) v(ctl2)
.endc
.end
"""


def edges(times, values, settled, first):
    """(edge, start, settling time, initial, final) of both steps of one run."""
    last = 1 - first
    held = values[0]
    if not np.sign(held) == -np.sign(settled) or not 0.5 < abs(held / settled) < 2:
        raise StudyError(f"the operating points at the two splits give {held:.4g} V and {settled:.4g} V, "
                         "not a gain of each sign")
    found = []
    for start, stop, initial_split, final_split, final, begun in (
            (FIRST_EDGE, FIRST_EDGE + HOLD, first, last, settled, "dc"),
            (FIRST_EDGE + HOLD, FIRST_EDGE + 2 * HOLD, last, first, held, f"hold {HOLD * 1e6:g} us")):
        initial = float(np.interp(start, times, values))
        seconds = studies.settling_time(times, values, start, stop, final, FRACTION)
        found.append((f"{split_name(initial_split)} to {split_name(final_split)}", begun, seconds, initial, final))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        cases = [(corner, first) for corner in CORNERS for first in (0, 1)]
        benches = []
        for corner, first in cases:
            deck = studies.write_deck(OUT / "decks" / f"steps_from_{first}.sp",
                                      f"split stepped from {first} and back, {INPUT_V * 1e3:g} mV DC input",
                                      deck_body(first))
            benches.append(studies.Bench(f"steps_from_{first}", corners.by_name(corner), deck, EXTRACTED, OUT / "runs"))
        print(f"study_settling: {len(benches)} transient runs, {arguments.workers} at once", flush=True)
        outputs = studies.simulate(benches, arguments.workers)

        rows = []
        for (corner, first), bench, output in zip(cases, benches, outputs):
            settled = studies.figures(output, ["settled_v"])["settled_v"]
            wave = studies.read_vectors(bench.folder / WAVE, ["time", "out"])
            for edge, begun, seconds, initial, final in edges(wave["time"], wave["out"], settled, first):
                rows.append({"corner": corner, "netlist": "extracted", "edge": edge, "start": begun,
                             "settling_us": seconds * 1e6, "initial_mv": initial * 1e3, "final_mv": final * 1e3})
        studies.write_results(RESULTS, "settling", rows, studies.source("tools/study_settling.py", [EXTRACTED]))
    except (StudyError, corners.CornerError, OSError) as error:
        print(f"study_settling: FAIL {error}", file=sys.stderr)
        return 1

    print(f"{'corner':8} {'edge':7} {'start':12} {'settle us':>10} {'from mV':>9} {'to mV':>9}")
    for row in rows:
        print(f"{row['corner']:8} {row['edge']:7} {row['start']:12} {row['settling_us']:10.3f} "
              f"{row['initial_mv']:9.3f} {row['final_mv']:9.3f}")
    print(f"study_settling: wrote {RESULTS.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
