#!/usr/bin/env python3
"""Bypass capacitance study"""

import argparse
import math
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone import corners, studies  # noqa: E402
from hagstone.studies import StudyError  # noqa: E402

EXTRACTED = studies.EXTRACTED
SCHEMATIC = ROOT / "cells" / "gilbert.spice"
BENCH = ROOT / "benches" / "ac.sp"
OUT = ROOT / "build" / "studies" / "bypass"
RESULTS = ROOT / "doc" / "studies" / "bypass.csv"
CORNERS = ("tt", "ss_hot")
SCALES = (0, 0.5, 1, 2, 4)
CURVE = "bypass_gain.txt"

# The bench's own bandwidth interpolates linearly in frequency and this study's in log frequency. At 100 points a
# decade the two differ by far less than this, so a larger gap means the two read different curves.
BANDWIDTH_AGREEMENT = 1e-3


def deck_body():
    """The ac bench, which also writes its whole response."""
    lines = BENCH.read_text().splitlines()
    if ".endc" not in lines:
        raise StudyError(f"{BENCH} has no .endc line")
    end = lines.index(".endc")
    written = ["set wr_singlescale", "set wr_vecnames", "let response_db = gain_db", f"wrdata {CURVE} response_db"]
    return "\n".join(lines[1:end] + written + lines[end:]) + "\n"


def netlists():
    """{(netlist, scale): (path, farads of each MIM)} for both netlists at every scale."""
    made = {}
    for kind, path in (("extracted", EXTRACTED), ("schematic", SCHEMATIC)):
        try:
            text = path.read_text()
        except OSError as error:
            raise StudyError(f"can't read the {kind} netlist {path}: {error}") from error
        for scale in SCALES:
            scaled, farads = studies.scale_mims(text, scale)
            if len(set(farads)) != 1:
                raise StudyError(f"the {kind} netlist's two MIMs differ at scale {scale:g}: {farads}")
            written = OUT / "netlists" / f"{kind}_x{scale:g}.spice"
            written.parent.mkdir(parents=True, exist_ok=True)
            written.write_text(scaled)
            made[kind, scale] = (written, farads[0])
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        made = netlists()
        deck = studies.write_deck(OUT / "decks" / "ac_curve.sp", "ac bench with its whole response", deck_body())
        cases = [(corner, kind, scale) for corner in CORNERS for kind in ("extracted", "schematic") for scale in SCALES]
        benches = [studies.Bench(f"ac_{kind}_x{scale:g}", corners.by_name(corner), deck, made[kind, scale][0],
                                 OUT / "runs") for corner, kind, scale in cases]
        print(f"study_bypass: {len(benches)} ac runs, {arguments.workers} at once", flush=True)
        outputs = studies.simulate(benches, arguments.workers)

        rows = []
        for (corner, kind, scale), bench, output in zip(cases, benches, outputs):
            printed = studies.figures(output, ["gain_max_db", "bandwidth_mhz"])
            curve = studies.read_vectors(bench.folder / CURVE, ["frequency", "response_db"])
            frequencies, gains = curve["frequency"], curve["response_db"]
            measured = studies.bandwidth(frequencies, gains) / 1e6
            if not math.isclose(measured, printed["bandwidth_mhz"], rel_tol=BANDWIDTH_AGREEMENT):
                raise StudyError(f"{bench.name} at {corner}: the bench gives {printed['bandwidth_mhz']:.5g} MHz and "
                                 f"its curve {measured:.5g} MHz")
            rows.append({
                "corner": corner, "netlist": kind, "cd_scale": scale, "cd_pf": made[kind, scale][1] * 1e12,
                "gain_max_db": printed["gain_max_db"], "bandwidth_mhz": measured,
                "peaking_db": studies.peaking(frequencies, gains),
            })
        studies.write_results(RESULTS, "bypass", rows,
                              studies.source("tools/study_bypass.py", [EXTRACTED, SCHEMATIC]))
    except (StudyError, corners.CornerError, OSError) as error:
        print(f"study_bypass: FAIL {error}", file=sys.stderr)
        return 1

    print(f"{'corner':8} {'netlist':10} {'scale':>5} {'CD pF':>7} {'Gmax dB':>8} {'BW MHz':>8} {'peak dB':>8}")
    for row in rows:
        print(f"{row['corner']:8} {row['netlist']:10} {row['cd_scale']:5g} {row['cd_pf']:7.4f} "
              f"{row['gain_max_db']:8.3f} {row['bandwidth_mhz']:8.3f} {row['peaking_db']:8.3f}")
    print(f"study_bypass: wrote {RESULTS.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
