"""Device tables"""

import importlib.util
import json
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

from hagstone import corners, ngspice, tables
from hagstone.tables import Grid, Plot, Sweep, TableError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CUT = pathlib.Path(__file__).parent / "cases" / "tables" / "nfet_g5v0d10v5_tt_27.npz"
CUTTER = ROOT / "tools" / "cut_table.py"
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"

TINY = Grid(
    lengths=(1.0, 4.0),
    vgs=(Sweep(0.0, 0.5, 0.25),),
    vds=(Sweep(0.0, 0.2, 0.1), Sweep(1.0, 2.0, 0.5)),
    vsb=(0.0, 0.5),
    noise_lengths=(4.0,),
    noise_vgs=(0.5,),
    noise_vds=(2.0,),
    noise_vsb=(0.0, 0.5),
    frequencies=(1e3, 1e4, 1e5),
)


def marker(length, vsb, vds, vgs):
    """A value that tells every grid point apart, so misplaced data shows."""
    return 1000 * length + 100 * vsb + 10 * vds + vgs


def sweep_plots(device, grid, short=None):
    """Sweep plots in deck order as ngspice would write them, each instance quantity set to marker()."""
    sign = 1.0 if device.startswith("nfet") else -1.0
    plots = []
    for vsb in grid.vsb:
        for drain in grid.vds:
            for gate in grid.vgs:
                vgs, vds = np.tile(gate.values(), len(drain.values())), np.repeat(drain.values(), len(gate.values()))
                names, columns = ["v-sweep", "v(g)", "v(d)", "v(b)"], [sign * vgs, sign * vgs, sign * vds, np.full(len(vgs), -sign * vsb)]
                for index, length in enumerate(grid.lengths, 1):
                    for name in tables.READ:
                        names.append(f"{tables.instance(device, index)}[{name}]")
                        columns.append(marker(length, vsb, vds, vgs))
                data = np.column_stack(columns)
                plots.append(Plot("DC transfer characteristic", names, data if short is None else data[:short]))
    return plots


def noise_plots(device, grid, frequencies=None):
    """Noise plots in deck order, each instance's density falling tenfold a step in frequency."""
    frequencies = grid.frequencies if frequencies is None else frequencies
    densities = 1e-12 * 0.1 ** np.arange(len(frequencies))
    plots = []
    for _ in range(len(grid.noise_vsb) * len(grid.noise_vds) * len(grid.noise_vgs)):
        names = ["frequency"] + [f"onoise.{tables.instance(device, index)[1:]}" for index in range(1, len(grid.lengths) + 1)]
        data = np.column_stack([frequencies] + [densities] * len(grid.lengths))
        plots.append(Plot("Noise Spectral Density Curves", names, data))
    return plots


def tiny_table(device="nfet_g5v0d10v5"):
    quantities = tables.collect_sweeps(device, TINY, sweep_plots(device, TINY))
    sid = tables.collect_noise(device, TINY, noise_plots(device, TINY))
    return tables.table(device, "tt_27", TINY, quantities, sid, "ngspice-45")


def write_raw(path, plots):
    """Plots in ngspice's binary raw format, one after another as appendwrite leaves them."""
    with open(path, "wb") as raw:
        for plot in plots:
            header = ["Title: * test", f"Plotname: {plot.name}", "Flags: real",
                      f"No. Variables: {len(plot.variables)}", f"No. Points: {len(plot.data)}", "Variables:"]
            header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(plot.variables)]
            raw.write(("\n".join(header) + "\nBinary:\n").encode())
            raw.write(np.ascontiguousarray(plot.data, dtype="<f8").tobytes())


# Deck

def test_deck_for_a_tiny_grid(tmp_path):
    models = tmp_path / "sky130.lib.spice"
    for device, sources in [("nfet_g5v0d10v5", ("vg g 0", "vd d 0", "vb b 0")), ("pfet_g5v0d10v5", ("vg 0 g", "vd 0 d", "vb 0 b"))]:
        print(f"deck of {device} at ss_m40 on the tiny grid")
        text = tables.deck(device, "ss_m40", TINY, models=models)
        lines = text.splitlines()
        circuit = lines[:lines.index(".control")]
        assert lines[0] == f"* {device} ss_m40 table sweep"
        assert f".lib {models} ss" in circuit and ".temp -40" in circuit
        expected = [f"{sources[0]} dc 0 ac 1", f"{sources[1]} dc 0", f"{sources[2]} dc 0"]
        assert [line for line in circuit if line.startswith("v")] == expected
        assert [line for line in circuit if line.startswith("x")] == [
            f"x1 d g 0 b sky130_fd_pr__{device} l=1 w=10", f"x2 d g 0 b sky130_fd_pr__{device} l=4 w=10"]

        # Every instance quantity saved once
        saved = " ".join(line[5:] for line in lines if line.startswith("save ")).split()
        assert len(saved) == len(set(saved)) == 3 + 2 * len(tables.READ)
        assert f"@m.x2.msky130_fd_pr__{device}[gmbs]" in saved

        # VSB stepped outside, VDS and VGS segments inside
        sweeps = [line for line in lines if line.startswith(("alter vb", "dc "))]
        assert sweeps == ["alter vb dc = 0", "dc vg 0 0.5 0.25 vd 0 0.2 0.1", "dc vg 0 0.5 0.25 vd 1 2 0.5",
                          "alter vb dc = -0.5", "dc vg 0 0.5 0.25 vd 0 0.2 0.1", "dc vg 0 0.5 0.25 vd 1 2 0.5",
                          "alter vb dc = 0", "alter vb dc = -0.5"]
        assert lines.count("noise v(out) vg dec 1 1000 100000 1") == 2
        assert lines.count(f"write {tables.SWEEP_RAW}") == 4 and lines.count(f"write {tables.NOISE_RAW}") == 2


def test_noise_sweep_of_whole_points_a_decade():
    for frequencies, sweep in [((1e3, 1e4), "dec 1 1000 10000"), (tables.GRID.frequencies, "dec 1 1000 1e+07"),
                               ((1e3, 1e3 * 10 ** 0.5, 1e4), "dec 2 1000 10000")]:
        print(f"{frequencies}: {sweep}")
        assert tables.noise_sweep(frequencies) == sweep
    for frequencies, message in [((1e3,), "two or more"), ((1e4, 1e3), "rising"), ((0.0, 1e3), "positive"),
                                 ((1e3, 1e7), "not a whole number a decade"), ((1e3, 2e3, 1e4), "evenly spaced")]:
        print(f"{frequencies}: refused, {message}")
        with pytest.raises(TableError, match=message):
            tables.noise_sweep(frequencies)


def test_wrong_kit_device_or_corner_fails(tmp_path):
    print("deck for the made-up kit nokit, an untabled device and an unknown corner")
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        tables.deck("nfet_g5v0d10v5", "tt_27", TINY, kit="nokit", models=tmp_path / "x.spice")
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        tables.library("nokit")
    with pytest.raises(TableError, match="unknown device 'nfet_01v8'"):
        tables.deck("nfet_01v8", "tt_27", TINY, models=tmp_path / "x.spice")
    with pytest.raises(TableError, match="unknown corner 'tt_26'"):
        tables.deck("nfet_g5v0d10v5", "tt_26", TINY, models=tmp_path / "x.spice")
    with pytest.raises(TableError, match="unknown table 'nokit_tt_27'"):
        tables.split_name("nokit_tt_27")
    assert tables.main(["run", "nfet_g5v0d10v5_tt_27", "--kit", "nokit", "--out", str(tmp_path), "--runs", str(tmp_path)]) == 1
    assert not list(tmp_path.iterdir())


# Collecting ngspice output

@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_sweeps_land_at_their_grid_points(device):
    print(f"{device}: sweep plots carrying their own coordinates, collected into the table")
    quantities = tables.collect_sweeps(device, TINY, sweep_plots(device, TINY))
    axes = TINY.axes()
    expected = marker(*np.meshgrid(axes["l"], axes["vsb"], axes["vds"], axes["vgs"], indexing="ij"))
    assert np.allclose(quantities["id"], expected, rtol=1e-12)
    assert np.allclose(quantities["cdb"], -expected, rtol=1e-12)
    assert np.allclose(quantities["cgs"], 0, atol=1e-9)
    assert np.allclose(quantities["cgg"], 4 * expected, rtol=1e-12)


def test_sweep_with_a_short_vector_fails():
    print("a sweep that ngspice cut short")
    with pytest.raises(TableError, match="has 5 points, expected 9"):
        tables.collect_sweeps("nfet_g5v0d10v5", TINY, sweep_plots("nfet_g5v0d10v5", TINY, short=5))


def test_sweep_with_drain_and_body_swapped_fails():
    print("a sweep whose drain and body voltages are swapped")
    plots = sweep_plots("nfet_g5v0d10v5", TINY)
    plot = plots[3]
    drain, body = plot.variables.index("v(d)"), plot.variables.index("v(b)")
    plot.data[:, [drain, body]] = plot.data[:, [body, drain]]
    with pytest.raises(TableError, match="v\\(d\\) is"):
        tables.collect_sweeps("nfet_g5v0d10v5", TINY, plots)


def test_missing_plot_or_vector_fails():
    plots = sweep_plots("nfet_g5v0d10v5", TINY)
    print("one sweep plot fewer than the grid needs")
    with pytest.raises(TableError, match="holds 3 plots, expected 4"):
        tables.collect_sweeps("nfet_g5v0d10v5", TINY, plots[:-1])
    print("a noise plot without one instance")
    noise = noise_plots("nfet_g5v0d10v5", TINY)
    noise[1] = Plot(noise[1].name, noise[1].variables[:-1], noise[1].data[:, :-1])
    with pytest.raises(TableError, match="has no vector onoise.m.x2"):
        tables.collect_noise("nfet_g5v0d10v5", TINY, noise)
    print("noise plots that stop a frequency short")
    with pytest.raises(TableError, match="frequencies"):
        tables.collect_noise("nfet_g5v0d10v5", TINY, noise_plots("nfet_g5v0d10v5", TINY, TINY.frequencies[:-1]))


def test_noise_lands_at_its_frequencies():
    print(f"noise plots at {TINY.frequencies} Hz, collected into sid")
    sid = tables.collect_noise("nfet_g5v0d10v5", TINY, noise_plots("nfet_g5v0d10v5", TINY))
    assert sid.shape == (1, 2, 1, 1, 3)
    assert np.allclose(sid[0, 1, 0, 0], [1e-24, 1e-26, 1e-28], rtol=1e-12)


def test_log_with_trouble_fails():
    clean = "Note: Compatibility modes selected: hs a\nCircuit: * x\n** ngspice-45 : Circuit level simulation program\n"
    tables.check_log(clean)
    assert tables.ngspice_version(clean) == "ngspice-45"
    for line in ["Error: unknown subckt: x1 d g 0 b nokit", "Warning: singular matrix:  check node d",
                 "doAnalyses: iteration limit reached", "DC transfer curve aborted"]:
        print(f"log line: {line}")
        with pytest.raises(TableError, match="ngspice reported"):
            tables.check_log(clean + line + "\n")
    with pytest.raises(TableError, match="does not name its version"):
        tables.ngspice_version("Circuit: * x\n")


def test_raw_file_round_trip_and_truncation(tmp_path):
    plots = sweep_plots("nfet_g5v0d10v5", TINY)[:2]
    path = tmp_path / "sweep.raw"
    write_raw(path, plots)
    print(f"read back {len(plots)} plots")
    back = tables.read_raw(path)
    assert [plot.variables for plot in back] == [plot.variables for plot in plots]
    assert all(np.array_equal(a.data, b.data) for a, b in zip(back, plots))

    print("the same file cut short")
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(TableError, match="truncated"):
        tables.read_raw(path)
    path.write_text("Title: * test\nPlotname: x\n")
    with pytest.raises(TableError, match="no binary section"):
        tables.read_raw(path)
    with pytest.raises(TableError, match="no raw file"):
        tables.read_raw(tmp_path / "none.raw")


# Table file

def test_table_round_trip(tmp_path):
    path = tmp_path / "nfet_g5v0d10v5_tt_27.npz"
    tables.write_table(path, tiny_table())
    content = tables.read_table(path)
    print(f"wrote and read {path.name}: {content['id'].shape}, {str(content['ngspice'])}")
    assert content["id"].shape == (2, 2, 6, 3) and content["sid"].shape == (1, 2, 1, 1, 3)
    assert sorted(json.loads(str(content["units"]))) == sorted(tables.UNITS)
    assert str(content["device"]) == MODEL and int(content["format"]) == tables.FORMAT == 3
    assert content["sid"][0, 1, 0, 0, 0] == pytest.approx(1e-24)
    assert np.array_equal(content["noise_frequencies"], [1e3, 1e4, 1e5])


def test_writer_refuses_a_quantity_of_the_wrong_shape(tmp_path):
    path = tmp_path / "table.npz"
    for name, cut in [("gm", np.s_[:, :, :, :-1]), ("sid", np.s_[..., :1])]:
        content = tiny_table()
        content[name] = content[name][cut]
        print(f"{name} of shape {content[name].shape}")
        with pytest.raises(TableError, match=f"{name} has shape"):
            tables.write_table(path, content)
    content = tiny_table()
    content["vth"] = content["vth"].astype(np.float32)
    with pytest.raises(TableError, match="vth has shape .* float32"):
        tables.write_table(path, content)
    assert not list(tmp_path.iterdir())


def test_writer_refuses_an_axis_that_is_not_increasing(tmp_path):
    path = tmp_path / "table.npz"
    for label, axis, values in [("decreasing", "vgs", [0.5, 0.25, 0.0]), ("repeated", "vsb", [0.0, 0.0]),
                                ("decreasing", "noise_vsb", [0.5, 0.0]), ("not finite", "l", [1.0, np.nan]),
                                ("decreasing", "noise_frequencies", [1e3, 1e5, 1e4])]:
        content = tiny_table()
        content[axis] = np.array(values)
        print(f"{label} {axis}: {values}")
        with pytest.raises(TableError, match=f"axis {axis} must be finite and strictly increasing"):
            tables.write_table(path, content)
    assert not list(tmp_path.iterdir())


def test_writer_refuses_a_wrong_identity_or_garbled_content(tmp_path):
    path = tmp_path / "table.npz"
    cases = [
        ("kit", "nokit", "unknown kit 'nokit'"),
        ("device", "sky130_fd_pr__nokit", "unknown device"),
        ("corner", "tt_26", "unknown corner"),
        ("temp", 85.0, "does not match corner tt_27"),
        ("format", 2.0, "format must be the integer 3"),
        ("format", 1, "format must be the integer 3, not 1"),
        ("units", "{not json", "units is not JSON"),
        ("noise_vgs", np.array([0.6]), "noise_vgs is not a subset of vgs"),
    ]
    for name, value, message in cases:
        content = tiny_table()
        content[name] = value
        print(f"{name} = {value!r}")
        with pytest.raises(TableError, match=message):
            tables.write_table(path, content)
    content = tiny_table()
    content["sid"][0, 0, 0, 0, 1] = 0.0
    with pytest.raises(TableError, match="sid holds a density that is not positive"):
        tables.write_table(path, content)

    # Two frequencies are the fewest a table holds
    for count, message in [(2, None), (1, "two or more positive frequencies")]:
        content = tiny_table()
        content["noise_frequencies"] = content["noise_frequencies"][:count]
        content["sid"] = content["sid"][..., :count]
        print(f"{count} noise frequencies")
        if message is None:
            tables.check_table(content)
        else:
            with pytest.raises(TableError, match=message):
                tables.write_table(path, content)
    content = tiny_table()
    del content["notes"]
    with pytest.raises(TableError, match="lacks notes"):
        tables.write_table(path, content)
    assert not list(tmp_path.iterdir())


def test_reader_refuses_a_truncated_or_garbled_file(tmp_path):
    path = tmp_path / "table.npz"
    tables.write_table(path, tiny_table())
    content = path.read_bytes()
    print("table file cut in half, then garbled")
    path.write_bytes(content[: len(content) // 2])
    with pytest.raises(TableError, match="can't read table"):
        tables.read_table(path)
    path.write_bytes(b"not a table")
    with pytest.raises(TableError, match="can't read table"):
        tables.read_table(path)
    with pytest.raises(TableError, match="no table"):
        tables.read_table(tmp_path / "none.npz")


# Runs

def fake_ngspice(folder, script):
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)


BANNER = "echo '** ngspice-45 : Circuit level simulation program'\n"


@pytest.mark.parametrize("case, script, message", [
    ("prints an error", BANNER + "echo 'Error: unknown subckt'\n", "ngspice reported"),
    ("exits with 1", "echo 'fatal'\nexit 1\n", "exited with 1"),
    ("writes a truncated raw file", BANNER + "printf 'Title: x\\n' > sweep.raw\n", "no binary section"),
])
def test_failed_run_leaves_no_table(monkeypatch, tmp_path, case, script, message):
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text("* models\n")
    fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")

    # A table left from an earlier build must not survive a failed one
    out = tmp_path / "tables"
    out.mkdir()
    stale = out / "nfet_g5v0d10v5_tt_27.npz"
    stale.write_bytes(b"old")
    print(f"a run where ngspice {case}")
    with pytest.raises(TableError, match=message):
        tables.build("nfet_g5v0d10v5", "tt_27", out, tmp_path / "runs", TINY)
    assert not list(out.iterdir())
    assert (tmp_path / "runs" / "nfet_g5v0d10v5_tt_27" / "deck.sp").is_file()


def test_total_sums_runs_and_refuses_a_missing_one(tmp_path):
    for index, name in enumerate(["nfet_g5v0d10v5_tt_27", "pfet_g5v0d10v5_tt_27"]):
        (tmp_path / name).mkdir()
        summary = {"points": 100 + index, "seconds": 10.0 + index, "start": 5.0 * index, "end": 10.0 + 6.0 * index, "bytes": 1000}
        (tmp_path / name / tables.SUMMARY).write_text(json.dumps(summary))
    result = tables.total(["pfet_g5v0d10v5_tt_27", "nfet_g5v0d10v5_tt_27"], tmp_path)
    assert result == {"runs": 2, "points": 201, "seconds": 21.0, "span": 16.0, "bytes": 2000}
    print("the same with one run never built, then with a garbled summary")
    with pytest.raises(TableError, match="no run summary for nfet_g5v0d10v5_ff_85"):
        tables.total(["nfet_g5v0d10v5_tt_27", "nfet_g5v0d10v5_ff_85"], tmp_path)
    (tmp_path / "pfet_g5v0d10v5_tt_27" / tables.SUMMARY).write_text(json.dumps({"points": 100}))
    with pytest.raises(TableError, match="garbled"):
        tables.total(["nfet_g5v0d10v5_tt_27", "pfet_g5v0d10v5_tt_27"], tmp_path)


# Cut table against ngspice

def test_cut_table_is_a_table():
    content = tables.read_table(CUT)
    shape = " x ".join(f"{len(content[axis])} {axis}" for axis in tables.AXES)
    print(f"{CUT.name}: {shape}, {str(content['ngspice'])}, {CUT.stat().st_size / 1e3:.0f} kB")
    assert str(content["corner"]) == "tt_27" and str(content["device"]) == MODEL
    assert {1.0, 3.75, 4.0} <= set(content["l"].tolist())
    assert np.array_equal(content["noise_frequencies"], tables.GRID.frequencies)


def cutter():
    spec = importlib.util.spec_from_file_location("cut_table", CUTTER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cut_of_the_cut_table_is_the_same_table():
    content = tables.read_table(CUT)
    print("the cut table cut again with the same selection")
    again = cutter().cut(content)
    assert sorted(again) == sorted(content)
    assert all(np.array_equal(again[name], content[name]) for name in content)


def test_cut_with_a_value_off_the_grid_fails():
    module = cutter()
    content = tables.read_table(CUT)
    for axis, keep, message in [("vsb", [0.0, 0.3], "holds no 0.3"), ("vgs", (2.0, 3.0), "nothing from 2 to 3"),
                                ("vds", [1.4], "no noise_vds value is left")]:
        print(f"cut with {axis} {keep}")
        with pytest.raises(TableError, match=message):
            module.cut(content, {**module.KEEP, axis: keep})


def direct_points(folder, device, points):
    """ID, gm, gmb, gds, Vth, Cgg (from ac) and the drain noise at the grid's frequencies of single devices, in one run.

    The body is grounded and the source is moved to VSB, unlike the table sweep, so that a
    swapped VDS and VSB or a wrong sign in the sweep shows as a mismatch.
    """
    if "PDK_ROOT" not in os.environ:
        raise FileNotFoundError("PDK_ROOT is not set, so the kit's models can't be found")
    models = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not models.is_file():
        raise FileNotFoundError(f"no kit models at {models}")
    model = f"sky130_fd_pr__{device}"
    sign = 1 if device.startswith("nfet") else -1
    lines = ["* table points against operating points", f".lib {models} tt", ".temp 27"]
    control = ["op"]
    for index, (length, vgs, vds, vsb) in enumerate(points):
        instance = f"@m.x{index}.m{model}"
        lines += [f"x{index} d{index} g{index} s{index} 0 {model} l={length} w=10",
                  f"vg{index} g{index} 0 dc {sign * (vgs + vsb)} ac 1", f"vd{index} d{index} 0 dc {sign * (vds + vsb)}",
                  f"vs{index} s{index} 0 dc {sign * vsb}", f"h{index} out{index} 0 vd{index} 1"]
        control += [f"let id_{index} = abs(i(vd{index}))"]
        control += [f"let {name}_{index} = {instance}[{name}]" for name in ("gm", "gmbs", "gds", "vth")]
        control += [f"print id_{index} gm_{index} gmbs_{index} gds_{index} vth_{index}"]
    control += ["ac lin 1 1e3 1e3"]
    for index in range(len(points)):
        control += [f"let cgg_{index} = abs(imag(i(vg{index}))) / (2 * pi * 1e3)", f"print cgg_{index}"]
    frequencies = range(len(tables.GRID.frequencies))
    for index in range(len(points)):
        control += [f"noise v(out{index}) vg{index} {tables.noise_sweep(tables.GRID.frequencies)}", "setplot noise1"]
        control += [f"let sid{step}_{index} = onoise_spectrum[{step}]^2" for step in frequencies]
        control += ["print " + " ".join(f"sid{step}_{index}" for step in frequencies), "destroy all"]
    done = ngspice.run(folder, "\n".join(lines + [".control"] + control + [".endc", ".end", ""]), deck="points.sp", timeout=300)
    tables.check_log(done.log)
    if done.code:
        raise RuntimeError(f"ngspice failed: {done.log[-2000:]}")
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout)}
    results = []
    for index in range(len(points)):
        names = ["id", "gm", "gmbs", "gds", "vth", "cgg"] + [f"sid{step}" for step in frequencies]
        missing = [name for name in names if f"{name}_{index}" not in printed]
        if missing:
            raise RuntimeError(f"ngspice printed no {', '.join(missing)} for point {index}")
        results.append({name: printed[f"{name}_{index}"] for name in names})
    return results


def compare(content, points, direct):
    """Assert that table points match the direct operating points."""
    def index(axis, value):
        found = np.flatnonzero(np.abs(content[axis] - value) < 1e-9)
        assert len(found) == 1, f"the table has no {axis} = {value}"
        return int(found[0])

    for (length, vgs, vds, vsb), spice in zip(points, direct):
        main = (index("l", length), index("vsb", vsb), index("vds", vds), index("vgs", vgs))
        noise = (index("noise_l", length), index("noise_vsb", vsb), index("noise_vds", vds), index("noise_vgs", vgs))
        pairs = [("id", content["id"][main], spice["id"]), ("gm", content["gm"][main], spice["gm"]),
                 ("gmb", content["gmb"][main], spice["gmbs"]), ("gds", content["gds"][main], spice["gds"]),
                 ("cgg", content["cgg"][main], spice["cgg"])]
        pairs += [(f"sid at {frequency:g} Hz", content["sid"][noise][step], spice[f"sid{step}"])
                  for step, frequency in enumerate(content["noise_frequencies"])]
        for name, ours, theirs in pairs:
            print(f"L {length} VGS {vgs} VDS {vds} VSB {vsb} {name}: table {ours:.5e}, ngspice {theirs:.5e}")
            # 1% catches a factor of 2 and a swapped VDS and VSB (at least a factor of 10 in id at these points)
            assert ours == pytest.approx(theirs, rel=0.01)
        print(f"L {length} vth: table {content['vth'][main]:.4f} V, ngspice {abs(spice['vth']):.4f} V")
        assert content["vth"][main] == pytest.approx(abs(spice["vth"]), abs=1e-3)


def test_cut_table_against_operating_points(tmp_path):
    content = tables.read_table(CUT)

    # Weak inversion at high VDS with body bias, as in the control quad, and moderate inversion at low VDS
    points = [(3.75, 1.1, 2.0, 1.0), (1.0, 0.9, 0.5, 0.0)]
    print(f"nfet: ngspice op, ac and noise at (L, VGS, VDS, VSB) = {points}")
    compare(content, points, direct_points(tmp_path, "nfet_g5v0d10v5", points))


def test_pfet_run_on_a_small_grid_against_operating_points(tmp_path):
    grid = Grid(lengths=(1.0, 4.0), vgs=(Sweep(0.8, 1.2, 0.1),), vds=(Sweep(0.5, 0.5, 0.1), Sweep(1.0, 2.0, 0.5)),
                vsb=(0.0, 0.5), noise_lengths=(1.0, 4.0), noise_vgs=(1.0, 1.2), noise_vds=(0.5, 2.0), noise_vsb=(0.0, 0.5),
                frequencies=tables.GRID.frequencies)
    print("pfet: a real run of the builder on a small grid")
    summary = tables.build("pfet_g5v0d10v5", "tt_27", tmp_path / "tables", tmp_path / "runs", grid)
    assert summary["points"] == 2 * 2 * 4 * 5
    content = tables.read_table(tmp_path / "tables" / "pfet_g5v0d10v5_tt_27.npz")

    # Weak inversion with body bias, and moderate inversion at low VSD
    points = [(4.0, 1.0, 2.0, 0.5), (1.0, 1.2, 0.5, 0.0)]
    folder = tmp_path / "direct"
    folder.mkdir()
    print(f"pfet: ngspice op, ac and noise at (L, VSG, VSD, VBS) = {points}")
    compare(content, points, direct_points(folder, "pfet_g5v0d10v5", points))


# Corners

def test_table_corners_come_from_the_corners_and_crossings(tmp_path):
    found = tables.table_corners()
    print(f"table corners: {found}")
    assert list(found) == corners.table_corners()
    for corner in corners.everything():
        assert found[corner.table] == (corner.process, round(corner.temp))

    # A corner repeated in temperature gives one table, in the order first named
    configuration = tmp_path / "cell.toml"
    configuration.write_text('[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 3.0\ntemp = -40\n')
    crossings = tmp_path / "crossings.toml"
    crossings.write_text('[[crossing]]\nname = "typical"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n\n'
                         '[[crossing]]\nname = "cold_high"\nprocess = "ss"\nvdd = 3.6\ntemp = -40\nres = "high"\n')
    assert tables.table_corners(configuration, crossings) == {"ss_m40": ("ss", -40), "tt_27": ("tt", 27)}

    # A garbled list of crossings fails
    crossings.write_text("[[crossing]\n")
    with pytest.raises(corners.CornerError, match="can't read"):
        tables.table_corners(configuration, crossings)


def test_makefile_builds_a_table_for_each_device_and_corner():
    done = subprocess.run(["make", "-n", "-s", "tables"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-400:] + done.stderr[-400:])
    assert done.returncode == 0
    total = re.search(r"(?m)^\S+ -m hagstone\.tables total (.+)$", done.stdout)
    assert total, "make tables does not total its runs"
    files = total[1].split()
    expected = [f"build/tables/{device}_{corner}.npz" for device in tables.DEVICES for corner in corners.table_corners()]
    print(f"make tables totals {len(files)} tables")
    assert files == expected

    # A corner list that can't be read stops the step
    done = subprocess.run(["make", "-n", "-s", "tables", "PYTHON=false"], cwd=ROOT, capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode != 0 and "no table corners" in done.stderr
