"""Device tables"""

import argparse
import json
import math
import os
import pathlib
import pickle
import re
import shutil
import sys
import time
import zipfile
import zlib
from dataclasses import dataclass

import numpy as np

from . import corners, ngspice

FORMAT = 3
KIT = "sky130A"
PREFIX = "sky130_fd_pr__"
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
WIDTH = 10.0


def table_corners(configuration=corners.CONFIGURATION, crossings=corners.CROSSINGS):
    """Process and temperature of every table corner that the corners and crossings name, in their order."""
    found = {}
    for corner in corners.everything(configuration, crossings):
        found.setdefault(corner.table, (corner.process, int(round(corner.temp))))
    return found


CORNERS = table_corners()

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
RUNS = TABLES / "runs"

AXES = ("l", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb", "vth")
# BSIM4's intrinsic charge derivatives of the drain and source rows (dQd/dVg and so on, signed as ngspice gives
# them) and the gate overlaps, with which the model stamps each device's full, non-reciprocal capacitance matrix
CHARGES = ("cdg", "cdd", "cds", "csg", "csd", "css", "cgso", "cgdo", "cgbo")
STORED = QUANTITIES + CHARGES
UNITS = {
    "l": "um", "vgs": "V", "vds": "V", "vsb": "V",
    "id": "A", "gm": "S", "gds": "S", "gmb": "S",
    "cgg": "F", "cgs": "F", "cgd": "F", "cdb": "F", "csb": "F", "vth": "V",
    **{name: "F" for name in CHARGES},
    "noise_l": "um", "noise_vgs": "V", "noise_vds": "V", "noise_vsb": "V",
    "noise_frequencies": "Hz", "sid": "A^2/Hz",
}
TEXTS = ("device", "kit", "corner", "process", "ngspice", "units", "notes")

# Instance quantities read from ngspice, and how each table quantity is formed from them
READ = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cbd", "cbs", "cgso", "cgdo", "cgbo",
        "cdg", "cdd", "cds", "csg", "csd", "css")
NOTES = (
    "One instance of width {width:g} um, nf=1, ad=as=pd=ps=0, so junction capacitance and junction "
    "leakage are not in the tables. The source is at 0 V, the gate at VGS, the drain at VDS and the body "
    "at -VSB (all negated for the pfet). From ngspice's BSIM4 instance quantities: id = |id| (channel "
    "drain current), gm = gm, gds = gds, gmb = gmbs, vth = |vth| (von), cgg = cgg + cgso + cgdo + cgbo, "
    "cgs = cgso - cgs, cgd = cgdo - cgd, cdb = -cbd, csb = -cbs (the body charge's own derivatives, so that each is "
    "a capacitance that loads its node, where BSIM4's cdb and csb are the drain and source charges' "
    "transcapacitances to the body), and the drain and source rows of BSIM4's intrinsic charge matrix as "
    "ngspice gives them (cdg, cdd, cds, csg, csd, css) with the overlaps cgso, cgdo and cgbo. sid is the square "
    "of the instance's own "
    "total in ngspice's noise summary at each of noise_frequencies, with every terminal held by an ideal source."
)

LOG = "run.log"
SWEEP_RAW = "sweep.raw"
NOISE_RAW = "noise.raw"
SUMMARY = "run.json"
TIMEOUT = 900

# Any of these words in the ngspice log fails the run, even when ngspice exits with 0
TROUBLE = re.compile(
    r"(?i)\b(error|warning|fatal|abort(ed|ing)?|singular|fail(ed|ure)?|cannot|can't|could not|"
    r"unknown|undefined|no such|too small|not found|unable|doanalyses|iteration limit)\b"
)


class TableError(Exception):
    """A run, a raw file or a table that is missing, garbled or inconsistent."""


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)

    def spice(self):
        return f"{self.start:g} {self.stop:g} {self.step:g}"


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    noise_lengths: tuple
    noise_vgs: tuple
    noise_vds: tuple
    noise_vsb: tuple
    frequencies: tuple

    def axes(self):
        return {
            "l": np.array(self.lengths, dtype=float),
            "vsb": np.array(self.vsb, dtype=float),
            "vds": np.concatenate([segment.values() for segment in self.vds]),
            "vgs": np.concatenate([segment.values() for segment in self.vgs]),
        }

    def noise_axes(self):
        return {
            "l": np.array(self.noise_lengths, dtype=float),
            "vsb": np.array(self.noise_vsb, dtype=float),
            "vds": np.array(self.noise_vds, dtype=float),
            "vgs": np.array(self.noise_vgs, dtype=float),
        }

    def points(self):
        return math.prod(len(axis) for axis in self.axes().values())

    def noise_points(self):
        return math.prod(len(axis) for axis in self.noise_axes().values())


LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 3.75, 4.0, 5.0, 6.0, 8.0)
GRID = Grid(
    lengths=LENGTHS,
    vgs=(Sweep(0.0, 2.0, 0.025), Sweep(2.05, 3.6, 0.05)),
    vds=(Sweep(0.0, 0.2, 0.05), Sweep(0.3, 0.8, 0.1), Sweep(1.0, 3.6, 0.2)),
    vsb=(0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6,
         1.8, 2.0, 2.2, 2.4),
    noise_lengths=LENGTHS,
    noise_vgs=(0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4, 1.6, 2.0),
    noise_vds=(0.3, 0.5, 0.8, 1.2, 1.6, 2.0, 3.0),
    noise_vsb=(0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6),
    frequencies=(1e3, 1e4, 1e5, 1e6, 1e7),
)


# Names

def check_names(device, corner, kit=KIT):
    if kit != KIT:
        raise TableError(f"unknown kit {kit!r}, the tables are built for {KIT} only")
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, the tables cover {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, the tables cover {', '.join(CORNERS)}")


def split_name(name):
    """Device and corner of a table name such as nfet_g5v0d10v5_tt_27."""
    for device in DEVICES:
        if name.startswith(device + "_"):
            return device, name[len(device) + 1:]
    raise TableError(f"unknown table {name!r}, the names are DEVICE_CORNER with DEVICE in {', '.join(DEVICES)}")


def library(kit=KIT):
    if kit != KIT:
        raise TableError(f"unknown kit {kit!r}, the tables are built for {KIT} only")
    try:
        return ngspice.library(kit)
    except ngspice.SpiceError as error:
        raise TableError(str(error)) from error


def instance(device, index):
    return f"@m.x{index}.m{PREFIX}{device}"


def noise_sweep(frequencies):
    """The frequency sweep of ngspice's noise analysis that gives exactly these frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) < 2 or not np.all(np.isfinite(frequencies)) \
            or frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise TableError(f"the noise frequencies must be two or more, positive and rising, not {frequencies.tolist()}")
    per_decade = (len(frequencies) - 1) / math.log10(frequencies[-1] / frequencies[0])
    even = np.logspace(math.log10(frequencies[0]), math.log10(frequencies[-1]), len(frequencies))
    if abs(per_decade - round(per_decade)) > 1e-6 or not np.allclose(frequencies, even, rtol=1e-9):
        raise TableError(f"the noise frequencies {frequencies.tolist()} are not a whole number a decade, evenly spaced")
    return f"dec {round(per_decade)} {frequencies[0]:g} {frequencies[-1]:g}"


# Deck

def deck(device, corner, grid=GRID, kit=KIT, models=None):
    """The ngspice deck of one device at one corner: every length on shared bias sources."""
    check_names(device, corner, kit)
    process, temp = CORNERS[corner]
    models = library(kit) if models is None else models

    # Turn the pfet's sources round, so that every source value is a magnitude
    nodes = {"g": "g 0", "d": "d 0", "b": "b 0"} if device.startswith("nfet") else {"g": "0 g", "d": "0 d", "b": "0 b"}
    lines = [
        f"* {device} {corner} table sweep",
        f".lib {models} {process}",
        f".temp {temp}",
        f"vg {nodes['g']} dc 0 ac 1",
        f"vd {nodes['d']} dc 0",
        f"vb {nodes['b']} dc 0",
        "hout out 0 vd 1",
    ]
    for index, length in enumerate(grid.lengths, 1):
        lines.append(f"x{index} d g 0 b {PREFIX}{device} l={length:g} w={WIDTH:g}")

    # Sweep VGS and VDS at each VSB, saving the instance quantities
    lines += [".control", "version", "set appendwrite"]
    names = ["v(g)", "v(d)", "v(b)"]
    names += [f"{instance(device, index)}[{name}]" for index in range(1, len(grid.lengths) + 1) for name in READ]
    for start in range(0, len(names), 6):
        lines.append("save " + " ".join(names[start:start + 6]))
    for vsb in grid.vsb:
        lines.append(f"alter vb dc = {0.0 - vsb:g}")
        for vds in grid.vds:
            for vgs in grid.vgs:
                lines.append(f"dc vg {vgs.spice()} vd {vds.spice()}")
                lines.append(f"write {SWEEP_RAW}")

    # Run the noise analysis at each subgrid bias
    lines += ["delete all", "destroy all"]
    sweep = noise_sweep(grid.frequencies)
    for vsb in grid.noise_vsb:
        for vds in grid.noise_vds:
            for vgs in grid.noise_vgs:
                lines += [
                    f"alter vb dc = {0.0 - vsb:g}",
                    f"alter vd dc = {vds:g}",
                    f"alter vg dc = {vgs:g}",
                    f"noise v(out) vg {sweep} 1",
                    "setplot noise1",
                    f"write {NOISE_RAW}",
                    "destroy all",
                ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice output

@dataclass
class Plot:
    name: str
    variables: list
    data: np.ndarray

    def vector(self, name):
        if name not in self.variables:
            raise TableError(f"plot {self.name!r} has no vector {name}")
        return self.data[:, self.variables.index(name)]


def vector_name(name):
    # ngspice wraps some saved instance quantities in i() or v() in the raw file.
    match = re.fullmatch(r"[iv]\((@.*)\)", name)
    return (match[1] if match else name).lower()


def read_raw(path):
    """Every plot of an ngspice binary raw file, in the order written."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no raw file {path}")
    content = path.read_bytes()
    plots, position = [], 0
    while position < len(content):
        marker = content.find(b"Binary:\n", position)
        if marker < 0:
            raise TableError(f"{path}: no binary section after byte {position}")
        header = content[position:marker].decode("ascii", "replace").splitlines()
        fields, variables, listing = {}, [], False
        for line in header:
            if listing:
                words = line.split()
                if len(words) < 2 or not words[0].isdigit() or int(words[0]) != len(variables):
                    raise TableError(f"{path}: garbled variable line {line!r}")
                variables.append(vector_name(words[1]))
            elif line.startswith("Variables:"):
                listing = True
            elif ":" in line:
                key, _, value = line.partition(":")
                fields[key.strip()] = value.strip()
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise TableError(f"{path}: garbled header, {error}") from error
        if fields.get("Flags", "").split() != ["real"]:
            raise TableError(f"{path}: plot {fields.get('Plotname')!r} is not real ({fields.get('Flags')!r})")
        if len(variables) != count:
            raise TableError(f"{path}: header names {len(variables)} variables, expected {count}")
        start = marker + len(b"Binary:\n")
        end = start + 8 * count * points
        if end > len(content):
            raise TableError(f"{path}: truncated, plot {len(plots) + 1} needs {end} bytes, file has {len(content)}")
        data = np.frombuffer(content[start:end], dtype="<f8").reshape(points, count)
        plots.append(Plot(fields.get("Plotname", ""), variables, data))
        position = end
    return plots


def check_log(text):
    """Raise TableError if the ngspice log reports any trouble, quoting the lines."""
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise TableError("ngspice reported: " + " | ".join(trouble[:8]))


def ngspice_version(text):
    match = re.search(r"\*\*\s*(ngspice-\S+)\s*:", text)
    if not match:
        raise TableError("the ngspice log does not name its version")
    return match[1]


def expect(plot, name, wanted, what):
    value = plot.vector(name)
    if value.shape != wanted.shape:
        raise TableError(f"{what}: {name} has {len(value)} points, expected {len(wanted)}")
    if not np.allclose(value, wanted, rtol=0, atol=1e-6):
        worst = int(np.argmax(np.abs(value - wanted)))
        raise TableError(f"{what}: {name} is {value[worst]:g} at point {worst}, expected {wanted[worst]:g}")


def collect_sweeps(device, grid, plots):
    """The table quantities, [nL, nB, nD, nG] each, from the sweep plots in deck order."""
    sign = 1.0 if device.startswith("nfet") else -1.0
    gate = [segment.values() for segment in grid.vgs]
    drain = [segment.values() for segment in grid.vds]
    expected = len(grid.vsb) * len(drain) * len(gate)
    if len(plots) != expected:
        raise TableError(f"the sweep raw file holds {len(plots)} plots, expected {expected}")

    axes = grid.axes()
    read = {name: np.full(tuple(len(axes[axis]) for axis in AXES), np.nan) for name in READ}
    plots = iter(plots)
    for b, vsb in enumerate(grid.vsb):
        d0 = 0
        for vds in drain:
            g0 = 0
            for vgs in gate:
                plot = next(plots)
                what = f"sweep at VSB {vsb:g} V, VDS {vds[0]:g} V to {vds[-1]:g} V, VGS {vgs[0]:g} V to {vgs[-1]:g} V"
                expect(plot, "v(g)", sign * np.tile(vgs, len(vds)), what)
                expect(plot, "v(d)", sign * np.repeat(vds, len(vgs)), what)
                expect(plot, "v(b)", np.full(len(vgs) * len(vds), -sign * vsb), what)
                for index in range(len(grid.lengths)):
                    for name in READ:
                        values = plot.vector(f"{instance(device, index + 1)}[{name}]")
                        if len(values) != len(vgs) * len(vds):
                            raise TableError(f"{what}: {name} of L = {grid.lengths[index]:g} um has "
                                             f"{len(values)} points, expected {len(vgs) * len(vds)}")
                        block = values.reshape(len(vds), len(vgs))
                        read[name][index, b, d0:d0 + len(vds), g0:g0 + len(vgs)] = block
                g0 += len(vgs)
            d0 += len(vds)

    return {
        "id": np.abs(read["id"]),
        "gm": read["gm"],
        "gds": read["gds"],
        "gmb": read["gmbs"],
        "cgg": read["cgg"] + read["cgso"] + read["cgdo"] + read["cgbo"],
        "cgs": read["cgso"] - read["cgs"],
        "cgd": read["cgdo"] - read["cgd"],
        "cdb": -read["cbd"],
        "csb": -read["cbs"],
        "vth": np.abs(read["vth"]),
        **{name: read[name] for name in CHARGES},
    }


def collect_noise(device, grid, plots):
    """sid [nLn, nBn, nDn, nGn, nF] in A^2/Hz from the noise plots in deck order."""
    noise = grid.noise_axes()
    frequencies = np.array(grid.frequencies, dtype=float)
    expected = len(noise["vsb"]) * len(noise["vds"]) * len(noise["vgs"])
    if len(plots) != expected:
        raise TableError(f"the noise raw file holds {len(plots)} plots, expected {expected}")
    positions = [grid.lengths.index(length) for length in grid.noise_lengths]

    sid = np.full(tuple(len(noise[axis]) for axis in AXES) + (len(frequencies),), np.nan)
    plot_index = 0
    for b in range(len(noise["vsb"])):
        for d in range(len(noise["vds"])):
            for g in range(len(noise["vgs"])):
                plot = plots[plot_index]
                what = f"noise {plot_index + 1}"
                plot_index += 1
                found = plot.vector("frequency")
                if found.shape != frequencies.shape or not np.allclose(found, frequencies, rtol=1e-9):
                    raise TableError(f"{what}: frequencies {found}, expected {frequencies}")
                for n, position in enumerate(positions):
                    # Square the density in V, which is the current's in A because hout has 1 ohm
                    density = plot.vector(f"onoise.{instance(device, position + 1)[1:]}")
                    sid[n, b, d, g, :] = density ** 2
    return sid


def table(device, corner, grid, quantities, sid, version):
    process, temp = CORNERS[corner]
    axes, noise = grid.axes(), grid.noise_axes()
    result = {name: axes[name] for name in AXES}
    result.update({f"noise_{name}": noise[name] for name in AXES})
    result.update(quantities)
    result.update(
        noise_frequencies=np.array(grid.frequencies, dtype=float),
        sid=sid,
        width=WIDTH,
        device=PREFIX + device,
        kit=KIT,
        corner=corner,
        process=process,
        temp=float(temp),
        ngspice=version,
        units=json.dumps(UNITS, sort_keys=True),
        notes=NOTES.format(width=WIDTH),
        format=FORMAT,
    )
    return result


# Table file

def check_table(content):
    """Raise TableError unless content (a dict of arrays and scalars) is a table of this format."""
    wanted = set(AXES) | {f"noise_{axis}" for axis in AXES} | set(STORED)
    wanted |= {"noise_frequencies", "sid", "width", "temp", "format"} | set(TEXTS)
    missing = sorted(wanted - set(content))
    if missing:
        raise TableError(f"the table lacks {', '.join(missing)}")
    extra = sorted(set(content) - wanted)
    if extra:
        raise TableError(f"the table holds unknown arrays {', '.join(extra)}")

    for name in TEXTS:
        value = np.asarray(content[name])
        if value.ndim != 0 or value.dtype.kind != "U":
            raise TableError(f"{name} must be a string, not {value.dtype} of shape {value.shape}")
    for name in ("width", "temp", "format"):
        value = np.asarray(content[name])
        if value.ndim != 0 or value.dtype.kind not in "iuf" or not np.isfinite(value):
            raise TableError(f"{name} must be a finite number, not {content[name]!r}")
    if np.asarray(content["format"]).dtype.kind not in "iu" or int(content["format"]) != FORMAT:
        raise TableError(f"format must be the integer {FORMAT}, not {np.asarray(content['format']).tolist()!r}")
    if str(content["kit"]) != KIT:
        raise TableError(f"unknown kit {str(content['kit'])!r}, the tables are built for {KIT} only")
    device = str(content["device"])
    if not device.startswith(PREFIX) or device[len(PREFIX):] not in DEVICES:
        raise TableError(f"unknown device {device!r}")
    corner = str(content["corner"])
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}")
    if (str(content["process"]), float(content["temp"])) != (CORNERS[corner][0], float(CORNERS[corner][1])):
        raise TableError(f"process {str(content['process'])!r} at {float(content['temp']):g} C does not match corner {corner}")
    if float(content["width"]) <= 0:
        raise TableError(f"width must be positive, not {content['width']!r}")
    try:
        units = json.loads(str(content["units"]))
    except json.JSONDecodeError as error:
        raise TableError(f"units is not JSON: {error}") from error
    if not isinstance(units, dict) or sorted(units) != sorted(UNITS):
        raise TableError(f"units must name exactly {', '.join(sorted(UNITS))}")

    names = list(AXES) + [f"noise_{axis}" for axis in AXES] + ["noise_frequencies"]
    for name in names:
        axis = np.asarray(content[name])
        if axis.ndim != 1 or len(axis) == 0 or axis.dtype.kind != "f":
            raise TableError(f"axis {name} must be a non-empty float vector, not {axis.dtype} of shape {axis.shape}")
        if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise TableError(f"axis {name} must be finite and strictly increasing: {axis}")
    if np.asarray(content["l"])[0] <= 0:
        raise TableError("lengths must be positive")
    for axis in AXES:
        main, subset = np.asarray(content[axis]), np.asarray(content[f"noise_{axis}"])
        if not all(np.any(np.abs(main - value) <= 1e-9) for value in subset):
            raise TableError(f"noise_{axis} is not a subset of {axis}")
    frequencies = np.asarray(content["noise_frequencies"])
    if len(frequencies) < 2 or frequencies[0] <= 0:
        raise TableError(f"noise_frequencies must be two or more positive frequencies, not {frequencies.tolist()}")

    shape = tuple(len(content[axis]) for axis in AXES)
    noise_shape = tuple(len(content[f"noise_{axis}"]) for axis in AXES) + (len(frequencies),)
    for name, wanted_shape in [(name, shape) for name in STORED] + [("sid", noise_shape)]:
        value = np.asarray(content[name])
        if value.shape != wanted_shape or value.dtype != np.float64:
            raise TableError(f"{name} has shape {value.shape} of {value.dtype}, the grid needs float64 of shape {wanted_shape}")
        if not np.all(np.isfinite(value)):
            raise TableError(f"{name} holds values that are not finite")
    if np.any(np.asarray(content["sid"]) <= 0):
        raise TableError("sid holds a density that is not positive")


def write_table(path, content):
    """Check a table and write it to path, whole or not at all."""
    check_table(content)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial.npz")
    arrays = {name: np.asarray(value) for name, value in content.items()}
    try:
        np.savez_compressed(partial, **arrays)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def read_table(path):
    """A table file as a dict of arrays, checked against this format."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    try:
        with np.load(path, allow_pickle=False) as archive:
            content = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error, pickle.UnpicklingError) as error:
        raise TableError(f"can't read table {path}: {error}") from error
    try:
        check_table(content)
    except TableError as error:
        raise TableError(f"{path}: {error}") from error
    return content


# Runs

def say(text):
    print(f"tables: {text}", flush=True)


def build(device, corner, out=TABLES, runs=RUNS, grid=GRID, kit=KIT):
    """Run ngspice for one device at one corner and write its table. Returns the run summary."""
    check_names(device, corner, kit)
    name = f"{device}_{corner}"
    target = pathlib.Path(out) / f"{name}.npz"
    folder = pathlib.Path(runs) / name
    text = deck(device, corner, grid, kit)
    target.unlink(missing_ok=True)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    points, noise_points = grid.points(), grid.noise_points()
    say(f"{name} started, {points} points ({len(grid.lengths)} L x {len(grid.vsb)} VSB x "
        f"{len(grid.axes()['vds'])} VDS x {len(grid.axes()['vgs'])} VGS), {noise_points} noise points "
        f"({len(grid.noise_lengths)} L x {len(grid.noise_vsb)} VSB x {len(grid.noise_vds)} VDS x "
        f"{len(grid.noise_vgs)} VGS) at {len(grid.frequencies)} frequencies")
    start = time.time()
    try:
        done = ngspice.run(folder, text, log=LOG, timeout=TIMEOUT)
    except ngspice.SpiceError as error:
        raise TableError(f"{name}: {error}") from error
    log = done.log
    if done.code:
        raise TableError(f"{name}: ngspice exited with {done.code}: {log[-1500:]}")
    try:
        check_log(log)
        version = ngspice_version(log)
        quantities = collect_sweeps(device, grid, read_raw(folder / SWEEP_RAW))
        sid = collect_noise(device, grid, read_raw(folder / NOISE_RAW))
        write_table(target, table(device, corner, grid, quantities, sid, version))
    except TableError as error:
        raise TableError(f"{name}: {error} (see {folder / LOG})") from error
    seconds = time.time() - start

    # Drop the raw files once the table holds their content, to keep build/ small
    for raw in (SWEEP_RAW, NOISE_RAW):
        (folder / raw).unlink()
    summary = {
        "name": name, "points": points, "noise_points": noise_points, "seconds": round(seconds, 2),
        "start": start, "end": start + seconds, "bytes": target.stat().st_size, "ngspice": version,
    }
    (folder / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")
    say(f"{name} done in {seconds:.1f} s, {points} points, {summary['bytes'] / 1e6:.1f} MB, {target}")
    return summary


def total(names, runs=RUNS):
    """Print and return the point count and time over the named runs, from their summaries."""
    summaries = []
    for name in names:
        path = pathlib.Path(runs) / name / SUMMARY
        try:
            summaries.append(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            raise TableError(f"no run summary for {name} at {path}: {error}") from error
    if not summaries:
        raise TableError("no runs to total")
    try:
        points = sum(int(summary["points"]) for summary in summaries)
        seconds = sum(float(summary["seconds"]) for summary in summaries)
        span = max(float(summary["end"]) for summary in summaries) - min(float(summary["start"]) for summary in summaries)
        size = sum(int(summary["bytes"]) for summary in summaries)
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"a run summary under {runs} is garbled: {error!r}") from error
    say(f"total {len(summaries)} runs, {points} points, {seconds:.1f} s of runs, "
        f"{span:.1f} s from first start to last end, {size / 1e6:.1f} MB")
    return {"runs": len(summaries), "points": points, "seconds": seconds, "span": span, "bytes": size}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagstone.tables", description="Device tables from batch ngspice sweeps")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("run", help="build one table, DEVICE_CORNER")
    step.add_argument("name")
    step.add_argument("--out", default=str(TABLES))
    step.add_argument("--runs", default=str(RUNS))
    step.add_argument("--kit", default=KIT)
    step = steps.add_parser("total", help="print the point count and time over built tables")
    step.add_argument("names", nargs="+", help="DEVICE_CORNER names or their .npz paths")
    step.add_argument("--runs", default=str(RUNS))
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "run":
            device, corner = split_name(arguments.name)
            build(device, corner, arguments.out, arguments.runs, kit=arguments.kit)
        else:
            total([pathlib.Path(name).name.removesuffix(".npz") for name in arguments.names], arguments.runs)
    except TableError as error:
        print(f"tables: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
