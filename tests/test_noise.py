"""Noise bench post script"""

import copy
import json
import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from hagstone import netlist as cell_netlist
from hagstone import ngspice, noise

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
DESIGN = json.loads((ROOT / "design/gilbert.json").read_text())
PAIR_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn")
KT_27 = 1.380649e-23 * 300.15
GRID = np.logspace(3, 6, 31)


def segment_line(name, ends, length=4):
    return f"{name} {ends[0]} {ends[1]} vss sky130_fd_pr__res_xhigh_po_1p41 l={length}"


def netlist(*lines):
    return "\n".join([".subckt cell vdd vss a b c", *lines, ".ends cell", ""])


def write_complex(path, name, values):
    rows = [f"frequency {name} {name}"]
    rows += [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(GRID, values)]
    path.write_text("\n".join(rows) + "\n")


# a DC solution of the cell at tt and Ib2 = 0, as the bench prints it
NODES = {"xa": 1.2752, "xb": 1.2752, "sa": 0.48702, "sb": 0.48702, "cs": 1.2479,
         "ctl1": 2.4588, "ctl2": 0.0064, "iref": 1.0742, "outp": 3.0401, "outn": 3.0401}


def write_run(folder, inoise=10e-9, gain=2.0, transfers=None):
    """A run folder as the deck leaves it, with flat spectra and flat transfers."""
    transfers = {("a", "b"): 1000.0} if transfers is None else transfers
    rows = ["frequency inoise_spectrum onoise_spectrum"]
    rows += [f"{f:.10e} {inoise:.10e} {inoise * gain:.10e}" for f in GRID]
    (folder / "noise_spectrum.txt").write_text("\n".join(rows) + "\n")
    write_complex(folder / "noise_gain.txt", "gain", np.full(len(GRID), gain + 0j))
    log = ["Circuit: * test", *(f"node_{name} = {value}" for name, value in NODES.items())]
    for index, (ends, value) in enumerate(transfers.items()):
        name = f"transfer_{index}.txt"
        write_complex(folder / name, "transfer", np.full(len(GRID), value + 0j))
        log.append(f"transfer {ends[0]} {ends[1]} {name}")
    (folder / "run.log").write_text("\n".join(log) + "\n")


def body_at_output(length, transfer):
    """Output noise density of one 1p41 segment at tt and 27 C, from the kit's equations."""
    body = 2000 * (length - 0.0592) / (1.41 - 0.056)
    heads = 2 * 188.2 / (1.41 - 0.056 + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    return 4 * KT_27 / body * (body / (body + heads)) ** 2 * transfer ** 2


# Integration

def test_flat_spectrum_integrates_to_density_times_band():
    assert noise.integrate(GRID, np.full(len(GRID), 4e-16)) == pytest.approx(4e-16 * 999e3, rel=1e-9)


def test_flicker_spectrum_integrates_to_a_logarithm():
    assert noise.integrate(GRID, 1e-12 / GRID) == pytest.approx(1e-12 * math.log(1000), rel=1e-9)


def test_integration_refuses_a_negative_or_nan_point():
    for bad in (-1e-16, 0.0, float("nan")):
        psd = np.full(len(GRID), 1e-16)
        psd[7] = bad
        with pytest.raises(noise.BenchError, match="not positive"):
            noise.integrate(GRID, psd)


# Resistance

def test_body_and_heads_at_one_point():
    segment = noise.Segment("xr", ("a", "b"), 5.73, 1.2)
    value = noise.resistance(segment, "high", 85)
    body = 2300 * (1.2 - 0.0592) / (5.73 - 0.056)
    assert value.body == pytest.approx(body, rel=1e-9)
    assert value.body_physical == pytest.approx(body * (1 - 2.62e-3 * 60 + 2.7e-6 * 3600), rel=1e-9)
    head = 188.2 / (5.73 - 0.056 + 1.41) * 1.125 * (1 - 4.3e-4 * 60 - 1.3e-5 * 3600)
    assert value.heads == pytest.approx(2 * head, rel=1e-9)


def test_narrow_body_has_the_crowding_term():
    value = noise.resistance(noise.Segment("xr", ("a", "b"), 0.35, 10), "low", 25)
    assert value.body == pytest.approx(1700 * (10 - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34))
    assert value.body_physical == pytest.approx(value.body)


def test_unknown_resistor_corner_fails():
    with pytest.raises(noise.BenchError, match="corner"):
        noise.resistance(noise.Segment("xr", ("a", "b"), 1.41, 4), "nominal", 27)


# Netlist

def test_both_device_forms_and_continuations_are_read():
    text = netlist(
        "xr1 a b vss sky130_fd_pr__res_xhigh_po_2p85 l=3 $ load",
        "XR2 B c__3 VSS sky130_fd_pr__res_xhigh_po",
        "+ w=1.41 l = 4",
        "xm1 a b c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1",
    )
    first, second = noise.read_segments(text, "cell")
    assert (first.ends, first.width, first.length) == (("a", "b"), 2.85, 3.0)
    assert (second.ends, second.width, second.length) == (("b", "c"), 1.41, 4.0)


def test_garbled_netlist_lines_fail():
    for line, message in [
        ("xr1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=4x", "not a number"),
        ("xr1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=4u", "not a number"),
        ("xr1 a b vss sky130_fd_pr__res_xhigh_po_1p41", "exactly l"),
        ("xr1 a b vss sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=4", "exactly l"),
        ("xr1 a b vss sky130_fd_pr__res_xhigh_po l=4", "exactly l and w"),
        ("xr1 a b vss sky130_fd_pr__res_xhigh_po_3p00 l=4", "unknown"),
        ("xr1 a b sky130_fd_pr__res_xhigh_po_1p41 l=4", "3 terminals"),
        ("xr1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=2", "mult"),
        ("xr1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=4e-6", "size in um"),
        ("r1 a b sky130_fd_pr__res_xhigh_po_1p41 l=4", "unparsed"),
    ]:
        with pytest.raises(noise.BenchError, match=message):
            noise.read_segments(netlist(line), "cell")


def test_missing_cell_and_hierarchy_fail():
    with pytest.raises(noise.BenchError, match="no subcircuit"):
        noise.read_segments(netlist(segment_line("xr1", "ab")), "gilbert")
    text = netlist("x1 a b inner") + ".subckt inner p q\n" + segment_line("xr1", "pq") + "\n.ends\n"
    with pytest.raises(noise.BenchError, match="hierarchical"):
        noise.read_segments(text, "cell")


# Bench

def test_one_segment_against_hand_value(tmp_path):
    write_run(tmp_path)
    figures = noise.input_noise(tmp_path, netlist(segment_line("xr1", "ab")), "cell", "typ", 27)
    ngspice = 1e-16 * 999e3
    body = body_at_output(4, 1000) / 4 * 999e3
    assert figures["input_noise_ngspice"] == pytest.approx(math.sqrt(ngspice), rel=1e-9)
    assert figures["input_noise"] == pytest.approx(math.sqrt(ngspice + body), rel=1e-9)
    assert figures["input_noise_physical"] == pytest.approx(figures["input_noise"], rel=1e-3)
    assert figures["input_noise_physical"] > figures["input_noise"]


def test_unequal_segments_keep_their_own_transfers_in_both_orders(tmp_path):
    write_run(tmp_path, transfers={("a", "b"): 1000.0, ("b", "c"): 3000.0})
    short, long = segment_line("xr1", "ab", 2), segment_line("xr2", "bc", 8)
    body = (body_at_output(2, 1000) + body_at_output(8, 3000)) / 4 * 999e3
    wanted = math.sqrt(1e-16 * 999e3 + body)
    for lines in ((short, long), (long, short)):
        figures = noise.input_noise(tmp_path, netlist(*lines), "cell", "typ", 27)
        assert figures["input_noise"] == pytest.approx(wanted, rel=1e-9)


def test_shorted_dummy_adds_nothing(tmp_path):
    write_run(tmp_path)
    alone = noise.input_noise(tmp_path, netlist(segment_line("xr1", "ab")), "cell", "typ", 27)
    dummy = netlist(segment_line("xr1", "ab"), segment_line("xr9", ("vdd", "vdd")))
    assert noise.input_noise(tmp_path, dummy, "cell", "typ", 27) == alone


def test_resistor_with_no_transfer_fails(tmp_path):
    write_run(tmp_path)
    text = netlist(segment_line("xr1", "ab"), segment_line("xr2", "bc"))
    with pytest.raises(noise.BenchError, match=r"no measured transfer for xr2 \(b c\)$"):
        noise.input_noise(tmp_path, text, "cell", "typ", 27)


def test_transfer_with_no_resistor_fails(tmp_path):
    write_run(tmp_path, transfers={("a", "b"): 1000.0, ("b", "c"): 3000.0})
    with pytest.raises(noise.BenchError, match="no res_xhigh_po in cell: b c"):
        noise.input_noise(tmp_path, netlist(segment_line("xr1", "ab")), "cell", "typ", 27)


def with_segments(count):
    design = copy.deepcopy(DESIGN)
    for name in ("RD", "RL1", "RL2"):
        design["devices"][name]["units"] = count
    return design


def echoed_transfers(control):
    """The transfers that a segment control file makes the deck echo, each flat at 1 kOhm."""
    found = re.findall(r'(?m)^echo "transfer (\S+) (\S+) \S+"$', control)
    return {ends: 1000.0 for ends in found}


def test_bench_of_another_segment_count_fails(tmp_path):
    two, three = with_segments(2), with_segments(3)
    controls = {count: cell_netlist.segment_benches(cell_netlist.segments(design))[1]
                for count, design in ((2, two), (3, three))}
    cells = {2: cell_netlist.write(two), 3: cell_netlist.write(three)}

    # check that each cell passes with its own bench
    for count in (2, 3):
        write_run(tmp_path, transfers=echoed_transfers(controls[count]))
        figures = noise.input_noise(tmp_path, cells[count], "gilbert", "typ", 27)
        print(f"{count} segments a resistor, own bench: {figures['input_noise'] * 1e6:.4g} uV")

    # a cell of 3 segments on the bench of 2 lacks transfers, and the other way round has too many
    write_run(tmp_path, transfers=echoed_transfers(controls[2]))
    with pytest.raises(noise.BenchError) as error:
        noise.input_noise(tmp_path, cells[3], "gilbert", "typ", 27)
    print(error.value)
    assert str(error.value) == (
        "no measured transfer for xrd_2 (rd_1 rd_2), xrd_3 (rd_2 sb), xrl1_2 (rl1_1 rl1_2), xrl1_3 (rl1_2 outn), "
        "xrl2_2 (rl2_1 rl2_2), xrl2_3 (rl2_2 outp); transfer with no res_xhigh_po in gilbert: outn rl1_1, "
        "outp rl2_1, rd_1 sb")
    write_run(tmp_path, transfers=echoed_transfers(controls[3]))
    extra = "outn rl1_2, outp rl2_2, rd_1 rd_2, rd_2 sb, rl1_1 rl1_2, rl2_1 rl2_2"
    with pytest.raises(noise.BenchError, match=f"; transfer with no res_xhigh_po in gilbert: {extra}$"):
        noise.input_noise(tmp_path, cells[2], "gilbert", "typ", 27)


def test_transfer_from_a_floating_probe_fails(tmp_path):
    for value in (0.0, 1e12):
        write_run(tmp_path, transfers={("a", "b"): value})
        with pytest.raises(noise.BenchError, match="floats"):
            noise.input_noise(tmp_path, netlist(segment_line("xr1", "ab")), "cell", "typ", 27)


def test_missing_files_fail(tmp_path):
    for name in ("noise_spectrum.txt", "noise_gain.txt", "transfer_0.txt", "run.log"):
        write_run(tmp_path)
        (tmp_path / name).unlink()
        with pytest.raises(noise.BenchError, match="can't read"):
            noise.input_noise(tmp_path, netlist(segment_line("xr1", "ab")), "cell", "typ", 27)


def test_garbled_run_files_fail(tmp_path):
    text = netlist(segment_line("xr1", "ab"))
    for name, old, new, message in [
        ("noise_spectrum.txt", "1.0000000000e-08", "1.0000000000e-08x", "not a number"),
        ("noise_spectrum.txt", "inoise_spectrum", "onoise_spectrum", "columns"),
        ("transfer_0.txt", " 0.0000000000e+00\n", "\n", "values"),
        ("noise_gain.txt", "2.0000000000e+00", "2.1000000000e+00", "disagrees"),
        ("transfer_0.txt", "1.0000000000e+06", "2.0000000000e+06", "grid"),
        ("run.log", "transfer a b", "transfer a", "unparsed transfer"),
    ]:
        write_run(tmp_path)
        path = tmp_path / name
        path.write_text(path.read_text().replace(old, new, 1))
        with pytest.raises(noise.BenchError, match=message):
            noise.input_noise(tmp_path, text, "cell", "typ", 27)


def test_band_other_than_1k_to_1meg_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_spectrum.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(noise.BenchError, match="runs from"):
        noise.input_noise(tmp_path, netlist(segment_line("xr1", "ab")), "cell", "typ", 27)


def test_main_prints_three_figures_or_an_error(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "cells.spice").write_text(netlist(segment_line("xr1", "ab")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert noise.main(["--cell", "cell"]) == 0
    out = capsys.readouterr().out
    assert "rails: 10 nodes at 1 operating point" in out
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert set(printed) == {"input_noise_uv", "input_noise_ngspice_uv", "input_noise_physical_uv"}
    assert float(printed["input_noise_ngspice_uv"]) == pytest.approx(10e-9 * math.sqrt(999e3) * 1e6, rel=1e-5)

    monkeypatch.delenv("SIGNOFF_TEMP")
    assert noise.main(["--cell", "cell"]) == 1
    assert "Error: noise post script: SIGNOFF_TEMP is not set" in capsys.readouterr().out


def test_main_fails_a_node_past_a_rail_or_without_the_supply(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(netlist(segment_line("xr1", "ab")))
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_RES", "typ"), ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, str(value))
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("node_outn = 3.0401", "node_outn = -1.1"))
    assert noise.main(["--cell", "cell"]) == 1
    out = capsys.readouterr().out
    print(out.strip())
    assert "Error: noise post script: false operating point, outside 0 V to 3.3 V: outn = -1.1 V" in out
    assert "input_noise_uv" not in out

    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert noise.main(["--cell", "cell"]) == 1
    assert "Error: noise post script: SIGNOFF_VDD is not set" in capsys.readouterr().out


# Against ideal resistors (design review R6)

def run_deck(folder, cell):
    """Start ngspice on the pair deck with the kit's models at tt and 27 C."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on the path"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    segments = noise.read_segments((CASES / "pair.spice").read_text(), "pair")
    sources, control = cell_netlist.segment_benches([(item.name, *item.ends) for item in segments], PAIR_PORTS)
    (folder / "segments.spice").write_text(sources)
    (folder / "segments.control").write_text(control)
    title, rest = (CASES / "pair.sp").read_text().split("\n", 1)
    header = [title, f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27",
              f".include {CASES / cell}"]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + rest)
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def printed_value(folder, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", (folder / "run.log").read_text(), re.M)
    assert match, f"ngspice printed no {name} in {folder}"
    return float(match[1])


def test_body_noise_matches_ideal_noisy_resistors(tmp_path):
    kit, ideal = tmp_path / "kit", tmp_path / "ideal"
    runs = [run_deck(kit, "pair.spice"), run_deck(ideal, "pair_ideal.spice")]
    assert [run.wait(timeout=120) for run in runs] == [0, 0]

    # check that both decks sit at the same operating point
    drops = [3.3 - printed_value(folder, "v(outp)") for folder in (kit, ideal)]
    assert drops[0] == pytest.approx(drops[1], rel=0.01)

    netlist_text = (CASES / "pair.spice").read_text()
    figures = noise.input_noise(kit, netlist_text, "pair", "typ", 27)
    reference = printed_value(ideal, "inoise_total")
    print(f"pair: {figures['input_noise'] * 1e6:.4g} uV against {reference * 1e6:.4g} uV with ideal resistors, "
          f"{figures['input_noise_ngspice'] * 1e6:.4g} uV from ngspice alone")

    # The bodies carry over half the power, so a body noise off by 2 moves the total by 15% or more.
    assert figures["input_noise_ngspice"] < 0.75 * reference
    assert figures["input_noise"] == pytest.approx(reference, rel=0.02)
