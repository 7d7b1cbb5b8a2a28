"""Study measurements and results files"""

import math
import pathlib

import numpy as np
import pytest
from scipy.optimize import brentq

from hagstone import studies
from hagstone.layout import passives
from hagstone.studies import StudyError

ROOT = pathlib.Path(__file__).resolve().parent.parent
ONE_DB = 10 ** (-1 / 20)


# Settling

def first_order(final=2.0, initial=0.0, tau=1e-6, start=1e-6, stop=20e-6, count=200001):
    times = np.linspace(0, stop, count)
    values = np.where(times < start, initial, final + (initial - final) * np.exp(-(times - start) / tau))
    return times, values


def test_first_order_step_settles_at_tau_ln_100():
    times, values = first_order()
    found = studies.settling_time(times, values, 1e-6, 20e-6, 2.0)
    print(f"settling of a first-order step: {found * 1e6:.5f} us, tau ln 100 is {math.log(100):.5f} us")
    assert found == pytest.approx(1e-6 * math.log(100), rel=1e-4)


def test_step_through_zero_settles_at_tau_ln_200():
    times, values = first_order(final=-1.0, initial=1.0)
    found = studies.settling_time(times, values, 1e-6, 20e-6, -1.0)
    print(f"settling from +1 to -1 within 1% of 1: {found * 1e6:.5f} us, tau ln 200 is {math.log(200):.5f} us")
    assert found == pytest.approx(1e-6 * math.log(200), rel=1e-4)


def test_settling_just_past_the_window_fails():
    times, values = first_order()
    settled = 1e-6 + 1e-6 * math.log(100)
    inside = studies.settling_time(times, values, 1e-6, settled + 0.01e-6, 2.0)
    print(f"window ends just after the band is reached: {inside * 1e6:.4f} us")
    assert inside == pytest.approx(1e-6 * math.log(100), rel=1e-4)
    with pytest.raises(StudyError, match="never settles"):
        studies.settling_time(times, values, 1e-6, settled - 0.01e-6, 2.0)
    print("window ends just before the band is reached: fails")


def test_last_exit_from_the_band_is_timed_in_either_order():
    times = np.linspace(0, 10, 10001)
    for early, late in ((0.5, 0.02), (0.02, 0.5)):
        values = np.ones_like(times)
        values[(times > 2) & (times < 3)] += early
        values[(times > 6) & (times < 7)] += late
        found = studies.settling_time(times, values, 1.0, 10.0, 1.0)
        print(f"excursions of {early} then {late}: settles {found:.3f} after the start")
        assert found == pytest.approx(6.0, abs=2e-3)


def test_settling_that_cannot_decide_fails():
    times, values = first_order()
    cases = [
        ("no step", (times, np.full_like(times, 2.0), 1e-6, 20e-6, 2.0)),
        ("zero final", (times, values, 1e-6, 20e-6, 0.0)),
        ("window outside", (times, values, 1e-6, 30e-6, 2.0)),
        ("times fall", (times[::-1], values, 1e-6, 20e-6, 2.0)),
        ("not a number", (times, np.where(times > 5e-6, np.nan, values), 1e-6, 20e-6, 2.0)),
        ("unequal lengths", (times[:-1], values, 1e-6, 20e-6, 2.0)),
    ]
    for name, arguments in cases:
        with pytest.raises(StudyError):
            studies.settling_time(*arguments)
        print(f"{name}: fails")
    with pytest.raises(StudyError):
        studies.settling_time(times, values, 1e-6, 20e-6, 2.0, fraction=0)


def test_slowest_edge_in_either_order():
    for times in ({"0 to 1": 3.5e-6, "1 to 0": 5.0e-6}, {"1 to 0": 5.0e-6, "0 to 1": 3.5e-6}):
        print(f"edges {times}: slowest {studies.slowest(times)}")
        assert studies.slowest(times) == ("1 to 0", 5.0e-6)
    assert studies.slowest({"a": 2.0, "b": 1.0}) == ("a", 2.0)
    with pytest.raises(StudyError):
        studies.slowest({})


# Compression

def test_tanh_ratio_compresses_where_hand_solved():
    amplitudes = np.linspace(0.01, 2, 2000)
    expected = brentq(lambda x: math.tanh(x) / x - ONE_DB, 0.1, 2)
    found = studies.compression_point(amplitudes, np.tanh(amplitudes) / amplitudes, reference=1.0)
    print(f"tanh(x)/x falls 1 dB at {found:.5f}, solved {expected:.5f}")
    assert found == pytest.approx(expected, rel=1e-5)


def test_cubic_sine_response_and_its_compression():
    inputs = np.linspace(-0.6, 0.6, 1201)
    outputs = inputs - inputs ** 3
    for amplitude in (0.1, 0.3, 0.5):
        found = studies.sine_harmonics(inputs, outputs, amplitude, highest=5)
        gain, third = 1 - 0.75 * amplitude ** 2, amplitude ** 3 / 4
        print(f"cubic at {amplitude} peak: fundamental {found[0]:.6f} (hand {gain * amplitude:.6f}), "
              f"third {found[2]:.6f} (hand {third:.6f})")
        assert found[0] == pytest.approx(gain * amplitude, rel=1e-4)
        assert found[2] == pytest.approx(third, rel=2e-3)
        assert found[1] < 1e-9 and found[3] < 1e-9

    amplitudes = np.arange(1, 121) * 5e-3
    gains = [studies.sine_harmonics(inputs, outputs, amplitude)[0] / amplitude for amplitude in amplitudes]
    expected = math.sqrt((1 - ONE_DB) / 0.75)
    found = studies.compression_point(amplitudes, gains, reference=studies.slope_at_zero(inputs, outputs))
    print(f"cubic compresses 1 dB at {found:.5f} peak, hand {expected:.5f}")
    assert found == pytest.approx(expected, rel=1e-3)


def test_first_compression_is_picked_in_either_order():
    amplitudes = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    shallow, deep = 10 ** (-1.5 / 20), 10 ** (-5 / 20)
    for dip, later in ((shallow, deep), (deep, shallow)):
        gains = np.array([1, 1, dip, 1, 1, later, later])
        found = studies.compression_point(amplitudes, gains)
        expected = 0.2 + 0.1 * 1 / (-20 * math.log10(dip))
        print(f"dips to {20 * math.log10(dip):.1f} dB then {20 * math.log10(later):.1f} dB: "
              f"first at {found:.4f}, hand {expected:.4f}")
        assert found == pytest.approx(expected)


def test_compression_just_past_the_drop():
    amplitudes = np.array([0.1, 0.2, 0.3])
    found = studies.compression_point(amplitudes, [1.0, 1.0, 10 ** (-1.01 / 20)])
    print(f"falls 1.01 dB at the last amplitude: {found:.4f}")
    assert 0.29 < found < 0.3
    with pytest.raises(StudyError, match="never compresses"):
        studies.compression_point(amplitudes, [1.0, 1.0, 10 ** (-0.99 / 20)])
    print("falls 0.99 dB: fails")


def test_compression_that_cannot_decide_fails():
    amplitudes = np.array([0.1, 0.2, 0.3])
    cases = [
        ("already compressed", (amplitudes, [0.5, 0.4, 0.3], 1.0)),
        ("gain not positive", (amplitudes, [1.0, 0.0, 0.5], None)),
        ("amplitudes fall", (amplitudes[::-1], [1.0, 1.0, 0.5], None)),
        ("one point", ([0.1], [1.0], None)),
        ("no reference", (amplitudes, [1.0, 1.0, 0.5], -1.0)),
    ]
    for name, (x, y, reference) in cases:
        with pytest.raises(StudyError):
            studies.compression_point(x, y, reference=reference)
        print(f"{name}: fails")


def test_sine_past_the_transfer_curve_fails():
    inputs = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(StudyError, match="runs past"):
        studies.sine_harmonics(inputs, inputs, 0.51)
    with pytest.raises(StudyError):
        studies.slope_at_zero(np.linspace(0.1, 0.5, 5), np.linspace(0.1, 0.5, 5))


# Distortion

def test_thd_of_a_sine_with_known_harmonics():
    per_period, periods = 1000, 4
    phase = 2 * np.pi * np.arange(per_period * periods) / per_period
    wave = 0.3 + np.sin(phase + 0.4) + 0.02 * np.sin(2 * phase + 1.0) + 0.01 * np.cos(3 * phase)
    found = studies.thd(wave, periods, highest=10)
    amplitudes = studies.harmonics(wave, periods, 4)
    print(f"harmonics {np.round(amplitudes, 6)}, THD {found:.6f}, hand {math.hypot(0.02, 0.01):.6f}")
    assert found == pytest.approx(math.hypot(0.02, 0.01), rel=1e-9)
    assert amplitudes == pytest.approx([1.0, 0.02, 0.01, 0.0], abs=1e-12)


def test_thd_limits_and_garbled_waveforms():
    phase = 2 * np.pi * np.arange(40) / 10
    wave = np.sin(phase)
    print(f"10 samples a period over 4 periods: harmonic 4 {studies.harmonics(wave, 4, 4)[3]:.2g}")
    with pytest.raises(StudyError, match="half the rate"):
        studies.harmonics(wave, 4, 5)
    print("harmonic 5 of 10 samples a period: fails")
    cases = [
        ("no fundamental", (np.sin(2 * phase), 4)),
        ("constant", (np.ones(40), 4)),
        ("not a number", (np.where(phase > 3, np.nan, wave), 4)),
        ("half a period", (wave, 2.5)),
        ("no period", (wave, 0)),
    ]
    for name, (values, periods) in cases:
        with pytest.raises(StudyError):
            studies.thd(values, periods, highest=3)
        print(f"{name}: fails")
    with pytest.raises(StudyError):
        studies.thd(wave, 4, highest=1)


def test_uniform_samples_and_their_end():
    times = np.sort(np.concatenate([[0.0, 2e-5], np.random.default_rng(1).uniform(0, 2e-5, 20000)]))
    values = np.sin(2 * np.pi * 1e5 * times)
    samples = studies.uniform(times, values, 0.0, 1e5, 2, 100)
    print(f"resampled sine: {len(samples)} samples, fundamental {studies.harmonics(samples, 2, 1)[0]:.5f}")
    assert len(samples) == 200 and studies.harmonics(samples, 2, 1)[0] == pytest.approx(1.0, rel=1e-4)
    with pytest.raises(StudyError, match="run past"):
        studies.uniform(times, values, 1e-7, 1e5, 2, 100)
    print("two periods from 0.1 us run past the waveform: fails")


# Frequency response

def second_order(quality, points=20001):
    frequencies = np.logspace(3, 9, points)
    ratio = frequencies / 1e7
    return frequencies, -20 * np.log10(np.abs(1 - ratio ** 2 + 1j * ratio / quality))


def test_peaking_of_a_second_order_response():
    for quality in (2.0, 0.75):
        frequencies, gains = second_order(quality)
        expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
        found = studies.peaking(frequencies, gains)
        print(f"Q = {quality}: peaking {found:.4f} dB, hand {expected:.4f} dB")
        assert found == pytest.approx(expected, abs=1e-4)


def test_no_peaking_at_and_below_a_maximally_flat_response():
    for quality in (1 / math.sqrt(2), 0.5):
        found = studies.peaking(*second_order(quality))
        print(f"Q = {quality:.4f}: peaking {found:.2g} dB")
        assert 0 <= found < 1e-9


def test_peaking_that_cannot_decide_fails():
    frequencies = np.logspace(3, 6, 31)
    with pytest.raises(StudyError, match="still rises"):
        studies.peaking(frequencies, np.log10(frequencies))
    with pytest.raises(StudyError, match="outside the sweep"):
        studies.peaking(frequencies, -np.log10(frequencies), reference=100)
    print("rising at the end or a reference below the sweep: fails")


def test_bandwidth_of_a_first_order_response_and_its_sweep_end():
    frequencies = np.logspace(3, 9, 6001)
    gains = -10 * np.log10(1 + (frequencies / 3e7) ** 2)
    expected = 3e7 * math.sqrt(10 ** 0.3 - 1)
    found = studies.bandwidth(frequencies, gains)
    print(f"first-order pole at 30 MHz: -3 dB at {found / 1e6:.4f} MHz, hand {expected / 1e6:.4f} MHz")
    assert found == pytest.approx(expected, rel=1e-5)
    past = int(np.argmax(frequencies > expected))
    assert studies.bandwidth(frequencies[:past + 1], gains[:past + 1]) == pytest.approx(expected, rel=1e-5)
    with pytest.raises(StudyError, match="never falls"):
        studies.bandwidth(frequencies[:past], gains[:past])
    print("sweep ending at the last point above the -3 dB level: fails")


def test_bandwidth_takes_the_first_fall():
    frequencies = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    for gains in ([0, 0, -4, 0, -10], [0, 0, -10, 0, -4]):
        found = studies.bandwidth(frequencies, gains)
        expected = 10 ** (4 + 3 / -gains[2])
        print(f"gains {gains}: first fall at {found:.4g} Hz, hand {expected:.4g} Hz")
        assert found == pytest.approx(expected)


# Bypass netlists

MIM_NETLIST = """.subckt cell sa sb
xcd1_1 sa sb sky130_fd_pr__cap_mim_m3_1 w=16.46 l=16.46
xrd sa sb sky130_fd_pr__res_xhigh_po_5p73 l=1.3
xcd2_1 sb sa sky130_fd_pr__cap_mim_m3_1 w=16.46 l=16.46
.ends cell
"""


def test_mims_scaled_split_and_removed():
    sized = passives.mim_capacitance(16.46, 16.46)
    for scale, units in ((0.5, 1), (1, 1), (2, 1), (4, 2)):
        text, farads = studies.scale_mims(MIM_NETLIST, scale)
        lines = [line for line in text.splitlines() if "cap_mim" in line]
        print(f"scale {scale}: {lines[0]} and {len(lines) - 1} more, {farads[0] * 1e12:.4f} pF each")
        assert len(lines) == 2 * units and farads[0] == farads[1]
        assert farads[0] == pytest.approx(scale * sized, rel=1e-4)
        assert "xrd sa sb" in text
    text, farads = studies.scale_mims(MIM_NETLIST, 0)
    assert "cap_mim" not in text and farads == [0.0, 0.0] and "xrd sa sb" in text


def test_mims_that_cannot_be_scaled_fail():
    cases = [
        ("one MIM", MIM_NETLIST.replace("xcd2_1 sb sa sky130_fd_pr__cap_mim_m3_1 w=16.46 l=16.46\n", "")),
        ("a multiplier", MIM_NETLIST.replace("w=16.46 l=16.46\nxrd", "w=16.46 l=16.46 m=2\nxrd")),
        ("no length", MIM_NETLIST.replace(" l=16.46\nxrd", "\nxrd")),
        ("a continuation", MIM_NETLIST.replace("l=16.46\nxrd", "l=16.46\n+ m=1\nxrd")),
        ("a side past the model", MIM_NETLIST.replace("w=16.46 l=16.46\nxrd", "w=31 l=16.46\nxrd")),
    ]
    for name, text in cases:
        with pytest.raises(StudyError):
            studies.scale_mims(text, 1)
        print(f"{name}: fails")
    with pytest.raises(StudyError):
        studies.scale_mims(MIM_NETLIST, -1)


# Limits and the window

LIMITS = """
[[spec]]
name = "gain_max"
figure = "ac.gain_max_db"
min = 6

[[spec]]
name = "supply_current"
figure = "op.supply_current_ua"
max = 200

[[spec]]
name = "area"
figure = "gilbert.area_um2"
max = 20000
"""


def test_rows_missed_just_past_each_limit():
    limits = studies.row_limits(LIMITS, ["op.supply_current_ua", "ac.gain_max_db"])
    cases = [
        ({"ac.gain_max_db": 6.001, "op.supply_current_ua": 199.9}, []),
        ({"ac.gain_max_db": 5.999, "op.supply_current_ua": 199.9}, ["gain_max"]),
        ({"ac.gain_max_db": 6.001, "op.supply_current_ua": 200.1}, ["supply_current"]),
        ({"ac.gain_max_db": 5.999, "op.supply_current_ua": 200.1}, ["gain_max", "supply_current"]),
    ]
    for values, expected in cases:
        print(f"{values}: missed {studies.missed(values, limits)}")
        assert studies.missed(values, limits) == expected
    unmeasured = {"ac.gain_max_db": None, "op.supply_current_ua": 150}
    print(f"{unmeasured}: missed {studies.missed(unmeasured, limits)}")
    assert studies.missed(unmeasured, limits) == ["gain_max"]
    with pytest.raises(StudyError, match="no value"):
        studies.missed({"ac.gain_max_db": 7}, limits)
    with pytest.raises(StudyError, match="no row"):
        studies.row_limits(LIMITS, ["ac.bandwidth_mhz"])
    with pytest.raises(StudyError, match="can't read"):
        studies.row_limits(LIMITS + "[[spec\n", ["ac.gain_max_db"])


def test_window_stops_at_the_first_miss_each_side():
    holds = {1.0: False, 1.1: True, 1.2: True, 1.3: True, 1.4: False, 1.5: True, 1.6: False}
    window = studies.common_mode_window(list(holds.items()), 1.2)
    print(f"window {window}")
    assert window == studies.Window(1.1, 1.3, 1.0, 1.4)
    window = studies.common_mode_window([(1.0, True), (1.1, True), (1.2, False)], 1.0)
    print(f"window reaching the sweep's low end {window}")
    assert window == studies.Window(1.0, 1.1, None, 1.2)
    with pytest.raises(StudyError, match="missed at the design"):
        studies.common_mode_window(list(holds.items()), 1.4)
    with pytest.raises(StudyError, match="does not hold"):
        studies.common_mode_window(list(holds.items()), 1.25)
    with pytest.raises(StudyError, match="twice"):
        studies.common_mode_window([(1.0, True), (1.0, False)], 1.0)


# Results files

SOURCE = "tools/study_bypass.py at commit 5c2642d on cells/gilbert.spice (sha256 050b80c2608b44e9)"
ROW = {"corner": "tt", "netlist": "schematic", "cd_scale": 1, "cd_pf": 0.5518, "gain_max_db": 8.786,
       "bandwidth_mhz": 33.02, "peaking_db": 0}


def test_results_round_trip(tmp_path):
    path = tmp_path / "bypass.csv"
    studies.write_results(path, "bypass", [ROW, ROW | {"cd_scale": 2, "bandwidth_mhz": 35.9}], SOURCE)
    source, rows = studies.read_results(path, "bypass")
    print(path.read_text())
    assert source == SOURCE and len(rows) == 2 and rows[1]["bandwidth_mhz"] == 35.9 and rows[0]["corner"] == "tt"


def test_missing_or_garbled_results_fail(tmp_path):
    path = tmp_path / "bypass.csv"
    studies.write_results(path, "bypass", [ROW], SOURCE)
    good = path.read_text().splitlines()
    cases = {
        "no comment line": good[1:],
        "no commit": ["# tools/study_bypass.py on cells/gilbert.spice"] + good[1:],
        "another script": [good[0].replace("study_bypass", "study_window")] + good[1:],
        "wrong header": [good[0], good[1].replace("peaking_db", "peak")] + good[2:],
        "no rows": good[:2],
        "short row": good[:2] + [good[2].rsplit(",", 1)[0]],
        "no number": good[:2] + [good[2].replace("33.02", "fast")],
        "not finite": good[:2] + [good[2].replace("33.02", "nan")],
        "empty text": good[:2] + [good[2].replace("schematic", "")],
        "repeated key": good + [good[2]],
    }
    for name, lines in cases.items():
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(StudyError):
            studies.read_results(path, "bypass")
        print(f"{name}: fails")
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(StudyError):
        studies.read_results(path, "bypass")
    with pytest.raises(StudyError, match="can't read"):
        studies.read_results(tmp_path / "missing.csv", "bypass")
    with pytest.raises(StudyError, match="no study"):
        studies.read_results(path, "nostudy")
    print("binary, missing file and unknown study: fail")


WINDOW_SOURCE = SOURCE.replace("study_bypass", "study_window")
WINDOW_ROW = {"corner": "ff_cold", "netlist": "extracted", "vcm_v": 2.2, "supply_current_ua": 143.8,
              "gain_max_db": None, "bandwidth_mhz": None, "input_noise_uv": 9.3, "law_error_pct": 0.5,
              "missed": "gain_max+bandwidth"}


def test_unmeasured_figures_only_where_allowed(tmp_path):
    path = tmp_path / "window.csv"
    studies.write_results(path, "window", [WINDOW_ROW], WINDOW_SOURCE)
    _, rows = studies.read_results(path, "window")
    print(path.read_text())
    assert rows[0]["gain_max_db"] is None and rows[0]["input_noise_uv"] == 9.3
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[2].replace("2.2,", "none,", 1)]) + "\n")
    with pytest.raises(StudyError, match="vcm_v"):
        studies.read_results(path, "window")
    with pytest.raises(StudyError, match="cd_pf"):
        studies.write_results(tmp_path / "bypass.csv", "bypass", [ROW | {"cd_pf": None}], SOURCE)
    print("none as a common mode or a bypass figure: fails")


def test_results_that_cannot_be_written_fail(tmp_path):
    path = tmp_path / "bypass.csv"
    cases = [
        ("no rows", [], SOURCE),
        ("not finite", [ROW | {"peaking_db": math.inf}], SOURCE),
        ("missing column", [{key: value for key, value in ROW.items() if key != "cd_pf"}], SOURCE),
        ("a comma", [ROW | {"netlist": "a,b"}], SOURCE),
        ("repeated key", [ROW, ROW], SOURCE),
        ("no commit", [ROW], "tools/study_bypass.py on cells/gilbert.spice"),
        ("another script", [ROW], SOURCE.replace("study_bypass", "study_settling")),
    ]
    for name, rows, source in cases:
        with pytest.raises(StudyError):
            studies.write_results(path, "bypass", rows, source)
        print(f"{name}: fails")
    assert not path.exists()


def test_vectors_of_a_wrdata_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time out\n 0.0 1.0\n 1e-9 2.0\n 2e-9 3.0\n")
    vectors = studies.read_vectors(path, ["time", "out"])
    print(f"read {vectors}")
    assert list(vectors["out"]) == [1.0, 2.0, 3.0]
    cases = {
        "no such column": " time out\n 0 1\n 1 2\n",
        "no number": " time out\n 0 1\n 1 fast\n",
        "ragged": " time out\n 0 1\n 1 2 3\n",
        "one row": " time out\n 0 1\n",
        "empty": "",
    }
    for name, text in cases.items():
        path.write_text(text)
        with pytest.raises(StudyError):
            studies.read_vectors(path, ["time", "out", "v(ctl1)"] if name == "no such column" else ["time", "out"])
        print(f"{name}: fails")
    with pytest.raises(StudyError, match="can't read"):
        studies.read_vectors(tmp_path / "missing.txt", ["time"])


def test_source_line_names_the_script_commit_and_netlist(tmp_path):
    netlist = ROOT / "cells" / "gilbert.spice"
    line = studies.source("tools/study_window.py", [netlist])
    print(line)
    assert studies.SOURCE.match(f"# {line}")[1] == "tools/study_window.py"
    assert "cells/gilbert.spice (sha256 " in line
    with pytest.raises(StudyError, match="can't read the netlist"):
        studies.source("tools/study_window.py", [ROOT / "cells" / "missing.spice"])


def test_committed_results_read():
    for study in studies.RESULTS:
        path = ROOT / "doc" / "studies" / f"{study}.csv"
        source, rows = studies.read_results(path, study)
        print(f"{path.name}: {len(rows)} rows from {source}")
        assert rows
