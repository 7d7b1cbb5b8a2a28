#!/usr/bin/env python3
"""Input common-mode window study"""

import argparse
import json
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone import corners, predict, studies  # noqa: E402
from hagstone.studies import StudyError  # noqa: E402

EXTRACTED = studies.EXTRACTED
BIAS = ROOT / "benches" / "bias.spice"
DESIGN = ROOT / "design" / "gilbert.json"
LIMITS = ROOT / "signoff" / "gilbert.limits.toml"
OUT = ROOT / "build" / "studies" / "window"
RESULTS = ROOT / "doc" / "studies" / "window.csv"
CORNERS = ("ss_hot_low_passives", "ff_cold")
LOWEST_V, HIGHEST_V, STEP_V = 1.0, 2.2, 0.025
INCLUDE = ".include benches/bias.spice"
COMMON_MODE = re.compile(r"(?m)^(\.param\b.*\bvcm=)(\S+)")

# each bench with the figure that a row of the limits holds, the longest benches first
FIGURES = {
    "law": ("law_error_pct",),
    "noise": ("input_noise_uv",),
    "ac": ("gain_max_db", "bandwidth_mhz"),
    "op": ("supply_current_ua",),
}


def common_modes(step):
    count = int(round((HIGHEST_V - LOWEST_V) / step))
    if count < 1 or abs(LOWEST_V + count * step - HIGHEST_V) > 1e-9:
        raise StudyError(f"a step of {step:g} V does not divide {LOWEST_V:g} V to {HIGHEST_V:g} V")
    return [round(LOWEST_V + index * step, 6) for index in range(count + 1)]


def deck_text(deck, vcm):
    """The bench with bias.spice written in at this input common mode."""
    bias = BIAS.read_text()
    bias, count = COMMON_MODE.subn(lambda match: f"{match[1]}{vcm:g}", bias)
    if count != 1:
        raise StudyError(f"{BIAS} sets vcm {count} times, not once")
    lines = (ROOT / deck).read_text().splitlines()
    if lines.count(INCLUDE) != 1:
        raise StudyError(f"{deck} includes bias.spice {lines.count(INCLUDE)} times, not once")
    lines[lines.index(INCLUDE)] = bias.rstrip("\n")
    return "\n".join(lines[1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--step", type=float, default=STEP_V, help="common-mode step in V")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        settings = predict.bench_settings()
        limits = studies.row_limits(LIMITS.read_text(),
                                    [f"{bench}.{figure}" for bench, names in FIGURES.items() for figure in names])
        centre = float(json.loads(DESIGN.read_text())["bias"]["input_common_mode_v"])
        modes = common_modes(arguments.step)

        cases, benches = [], []
        for bench in FIGURES:
            deck, post = settings[bench]
            for vcm in modes:
                written = studies.write_deck(OUT / "decks" / f"vcm_{vcm:.3f}" / f"{bench}.sp",
                                             f"{bench} bench at an input common mode of {vcm:g} V",
                                             deck_text(deck, vcm))
                for name in CORNERS:
                    cases.append((bench, vcm, name))
                    benches.append(studies.Bench(bench, corners.by_name(name), written, EXTRACTED,
                                                 OUT / "runs" / f"vcm_{vcm:.3f}", post))
        print(f"study_window: {len(benches)} runs ({len(modes)} common modes, {len(CORNERS)} corners, "
              f"{len(FIGURES)} benches), {arguments.workers} at once", flush=True)
        outputs = studies.simulate(benches, arguments.workers, failures=True)

        # keep no figure of a failed run, so that its rows count as missed
        values, failed = {}, []
        for (bench, vcm, name), output in zip(cases, outputs):
            if isinstance(output, StudyError):
                failed.append(f"{vcm:g} V: {output}")
                found = dict.fromkeys(FIGURES[bench])
            else:
                found = studies.figures(output, FIGURES[bench])
            for figure, value in found.items():
                values.setdefault((name, vcm), {})[f"{bench}.{figure}"] = value

        rows, windows = [], {}
        for name in CORNERS:
            points = []
            for vcm in modes:
                found = values[name, vcm]
                names = studies.missed(found, limits)
                points.append((vcm, not names))
                rows.append({"corner": name, "netlist": "extracted", "vcm_v": vcm,
                             **{figure.partition(".")[2]: value for figure, value in found.items()},
                             "missed": "+".join(names) or "none"})
            windows[name] = studies.common_mode_window(points, centre)
        studies.write_results(RESULTS, "window", rows, studies.source("tools/study_window.py", [EXTRACTED]))
    except (StudyError, corners.CornerError, predict.PredictError, OSError, KeyError, ValueError) as error:
        print(f"study_window: FAIL {error}", file=sys.stderr)
        return 1

    for line in failed:
        print(f"study_window: unmeasured at {line}")
    for name, window in windows.items():
        edges = []
        for side, vcm in (("below", window.below), ("above", window.above)):
            row = next((row for row in rows if row["corner"] == name and row["vcm_v"] == vcm), None)
            edges.append(f"no row missed {side} it in the sweep" if row is None
                         else f"{row['missed']} missed at {vcm:g} V")
        print(f"study_window: {name}: every row holds from {window.low:g} V to {window.high:g} V ({', '.join(edges)})")
    print(f"study_window: wrote {RESULTS.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
