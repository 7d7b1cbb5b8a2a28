#!/usr/bin/env python3
"""Large-signal study: compression and distortion"""

import argparse
import math
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone import corners, studies  # noqa: E402
from hagstone.post import NUMBER  # noqa: E402
from hagstone.studies import StudyError  # noqa: E402

EXTRACTED = studies.EXTRACTED
OUT = ROOT / "build" / "studies" / "large_signal"
RESULTS = ROOT / "doc" / "studies" / "large_signal.csv"
CORNERS = ("tt", "ss_hot_low_passives")
TRANSFER = "transfer.txt"
WAVE = "sine.txt"

SWEEP_V = 0.6
SWEEP_STEP_V = 2e-3
AMPLITUDE_STEP_V = 5e-3
FREQUENCY = 100e3
THD_PEAK_V = 0.05
HIGHEST = 10
SETTLE_PERIODS = 2
PERIODS = 4
PER_PERIOD = 1000
FOURIER_THD = re.compile(rf"No\. Harmonics:\s*(\d+),\s*THD:\s*({NUMBER})\s*%")

HARNESS = """.include benches/bias.spice

vdd vdd 0 {{vdd}}
vin in 0 {source}
einp inp cm in 0 0.5
einn inn cm in 0 -0.5
vcm cm 0 {{vcm}}
ib1 vdd ctl1 {{ictl}}
ib2 vdd ctl2 0
iref vdd iref {{iref}}
xdut vdd 0 inp inn outp outn ctl1 ctl2 iref gilbert
cp outp 0 1p
cn outn 0 1p

.control
set wr_singlescale
set wr_vecnames
op
.include benches/probes.control
{analysis}
.endc
.end
"""


def transfer_body():
    analysis = (f"dc vin {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP_V:g}\n"
                f"let out = v(outp)-v(outn)\nwrdata {TRANSFER} out")
    return HARNESS.format(source="dc 0", analysis=analysis)


def sine_body(peak):
    stop = (SETTLE_PERIODS + PERIODS) / FREQUENCY
    step = 1 / (FREQUENCY * PER_PERIOD)
    analysis = (f"tran {step:g} {stop:g} 0 {step:g}\n"
                f"let out = v(outp)-v(outn)\nwrdata {WAVE} out\n"
                f"set nfreqs={HIGHEST}\nfourier {FREQUENCY:g} out")
    return HARNESS.format(source=f"dc 0 sin(0 {peak:.6g} {FREQUENCY:g})", analysis=analysis)


def compression(bench):
    """Small-signal gain, and the peak input at 1 dB compression of the fundamental, from the DC transfer curve."""
    curve = studies.read_vectors(bench.folder / TRANSFER, ["v-sweep", "out"])
    inputs, outputs = curve["v-sweep"], curve["out"]
    slope = studies.slope_at_zero(inputs, outputs)
    amplitudes = np.arange(1, int(round(SWEEP_V / AMPLITUDE_STEP_V)) + 1) * AMPLITUDE_STEP_V
    gains = [studies.sine_harmonics(inputs, outputs, amplitude, HIGHEST)[0] / amplitude for amplitude in amplitudes]
    point = studies.compression_point(amplitudes, gains, reference=slope)
    quasistatic = studies.sine_harmonics(inputs, outputs, THD_PEAK_V, HIGHEST)
    return slope, point, float(np.sqrt(np.sum(quasistatic[1:] ** 2)) / quasistatic[0])


def sine(bench, output):
    """Harmonic amplitudes of the last whole periods, and the THD that ngspice's fourier gives on the last one."""
    wave = studies.read_vectors(bench.folder / WAVE, ["time", "out"])
    samples = studies.uniform(wave["time"], wave["out"], SETTLE_PERIODS / FREQUENCY, FREQUENCY, PERIODS, PER_PERIOD)
    amplitudes = studies.harmonics(samples, PERIODS, HIGHEST)
    found = FOURIER_THD.findall(output)
    if len(found) != 1 or int(found[0][0]) != HIGHEST:
        raise StudyError(f"{bench.name} at {bench.corner.name}: ngspice's fourier printed {found}, "
                         f"not one THD over {HIGHEST} harmonics")
    return samples, amplitudes, float(found[0][1]) / 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        transfer = studies.write_deck(OUT / "decks" / "transfer.sp", "differential DC transfer at Ib2 = 0",
                                      transfer_body())
        distortion = studies.write_deck(OUT / "decks" / "thd.sp",
                                        f"{THD_PEAK_V * 2e3:g} mV peak to peak at {FREQUENCY / 1e3:g} kHz, Ib2 = 0",
                                        sine_body(THD_PEAK_V))
        first = []
        for name in CORNERS:
            corner = corners.by_name(name)
            first += [studies.Bench("transfer", corner, transfer, EXTRACTED, OUT / "runs"),
                      studies.Bench("thd", corner, distortion, EXTRACTED, OUT / "runs")]
        print(f"study_large_signal: {len(first)} runs, then one transient at each compression point, "
              f"{arguments.workers} at once", flush=True)
        outputs = studies.simulate(first, arguments.workers)

        found = {}
        for name, index in zip(CORNERS, range(0, len(first), 2)):
            slope, point, quasistatic = compression(first[index])
            samples, amplitudes, fourier = sine(first[index + 1], outputs[index + 1])
            found[name] = {"slope": slope, "point": point, "quasistatic": quasistatic,
                           "thd": studies.thd(samples, PERIODS, HIGHEST), "amplitudes": amplitudes,
                           "fourier": fourier}
            print(f"study_large_signal: {name}: small-signal gain {slope:.4f}, 1 dB compression at "
                  f"{point * 1e3:.1f} mV peak", flush=True)

        # check the compression point by a sine at that amplitude
        checks = []
        for name in CORNERS:
            deck = studies.write_deck(OUT / "decks" / f"check_{name}.sp",
                                      f"{found[name]['point'] * 1e3:.4g} mV peak at {FREQUENCY / 1e3:g} kHz, Ib2 = 0",
                                      sine_body(found[name]["point"]))
            checks.append(studies.Bench("check", corners.by_name(name), deck, EXTRACTED, OUT / "runs"))
        outputs = studies.simulate(checks, arguments.workers)

        rows = []
        for name, bench, output in zip(CORNERS, checks, outputs):
            result = found[name]
            _, amplitudes, _ = sine(bench, output)
            check_db = 20 * math.log10(amplitudes[0] / result["point"] / result["slope"])
            harmonics = result["amplitudes"]
            rows.append({
                "corner": name, "netlist": "extracted", "gain_db": 20 * math.log10(result["slope"]),
                "compression_mv": result["point"] * 1e3, "compression_check_db": check_db,
                "thd_pct": result["thd"] * 100, "hd2_pct": harmonics[1] / harmonics[0] * 100,
                "hd3_pct": harmonics[2] / harmonics[0] * 100, "thd_fourier_pct": result["fourier"] * 100,
                "thd_quasistatic_pct": result["quasistatic"] * 100,
            })
        studies.write_results(RESULTS, "large_signal", rows,
                              studies.source("tools/study_large_signal.py", [EXTRACTED]))
    except (StudyError, corners.CornerError, OSError) as error:
        print(f"study_large_signal: FAIL {error}", file=sys.stderr)
        return 1

    for row in rows:
        print(f"{row['corner']}: gain {row['gain_db']:.3f} dB, 1 dB compression at {row['compression_mv']:.1f} mV peak "
              f"(sine there: {row['compression_check_db']:+.3f} dB), THD at {THD_PEAK_V * 2e3:g} mV pp "
              f"{row['thd_pct']:.4f}% (HD2 {row['hd2_pct']:.2g}%, HD3 {row['hd3_pct']:.4f}%, "
              f"fourier {row['thd_fourier_pct']:.4f}%, from the DC curve {row['thd_quasistatic_pct']:.4f}%)")
    print(f"study_large_signal: wrote {RESULTS.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
