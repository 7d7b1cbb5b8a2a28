#!/usr/bin/env python3
"""Device table study on the cell's own devices"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from dataclasses import asdict, dataclass

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone import corners, lookup, ngspice, tables  # noqa: E402
from hagstone.lookup import Table, TableError  # noqa: E402

DESIGN = ROOT / "design" / "gilbert.json"
NETLIST = ROOT / "cells" / "gilbert.spice"
BENCH = ROOT / "benches" / "op.sp"
BIAS = ROOT / "benches" / "bias.spice"
OUT = ROOT / "build" / "study"
FIGURES = ROOT / "doc" / "figures"
INPUTS = ("design/gilbert.json", "cells/gilbert.spice", "benches/op.sp", "benches/bias.spice",
          "hagstone/lookup.py", "hagstone/tables.py", "tools/study_tables.py")

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
PREFIX = "sky130_fd_pr__"
READ = ("id", "gm", "gmbs", "gds", "cgg", "cgso", "cgdo", "cgbo")
COMPARED = ("gm", "gmb", "gm_id", "n", "cgg", "gds")
LABELS = {"gm": "gm (uS)", "gmb": "gmb (uS)", "gm_id": "gm/ID (1/V)", "n": "n", "cgg": "Cgg (fF)", "gds": "gds (uS)"}
SCALES = {"gm": 1e6, "gmb": 1e6, "gm_id": 1.0, "n": 1.0, "cgg": 1e15, "gds": 1e6}
LONE_VDS = 1.65
TRANSRESISTANCE = 1e7
LANDING = 1e-4
TIMEOUT = 600

# Parameter files of the kit for each corner of the passives
PASSIVES = {"typical": "nom", "low": "low", "high": "high"}

# The specification's typical corner and its worst for gain and bandwidth, from the sign-off configuration
CORNERS = tuple(corners.by_name(name) for name in ("tt", "ss_hot"))


@dataclass(frozen=True)
class Studied:
    name: str
    role: str
    solve: str


# How the look-up at the device's own bias finds the one voltage that the circuit leaves free
STUDIED = (
    Studied("M1", "input device, source fed by its tail", "source"),
    Studied("MD1", "control diode, VDS = VGS", "diode"),
    Studied("M3", "quad device, conducting", "gate"),
    Studied("M7", "tail", "gate"),
)


class StudyError(Exception):
    """A missing or garbled input, a failed run, or a value the study can't form."""


SAYING = threading.Lock()


def say(text):
    with SAYING:
        print(f"study: {text}", flush=True)


# Netlist

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    finger_width: float
    l: float
    fingers: int
    instance: str

    @property
    def w(self):
        return self.finger_width * self.fingers


def parse_devices(text, names):
    """Each named device of a cell netlist with one kit device line a finger (xm1_1_1, xm1_1_2, ...)."""
    devices = {}
    for name in names:
        pattern = re.compile(rf"(?im)^(x{re.escape(name.lower())}_\d+_\d+)\s+(.*)$")
        found = pattern.findall(text)
        if not found:
            raise StudyError(f"the netlist has no finger of {name}")
        shapes = set()
        for instance, rest in found:
            words = rest.split()
            values = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words if "=" not in word]
            if len(nodes) != 5 or "w" not in values or "l" not in values:
                raise StudyError(f"garbled finger line {instance} {rest!r}, expected four nodes, a model, w= and l=")
            try:
                width, length = float(values["w"]), float(values["l"])
            except ValueError as error:
                raise StudyError(f"garbled w or l in {instance}: {error}") from error
            shapes.add((tuple(nodes), width, length))
        if len(shapes) != 1:
            raise StudyError(f"the fingers of {name} differ in nodes, model, width or length: {sorted(shapes)}")
        (nodes, width, length), = shapes
        model = nodes[4].lower().removeprefix(PREFIX)
        if model not in (NFET, PFET):
            raise StudyError(f"{name} is a {nodes[4]}, the tables cover {NFET} and {PFET}")
        devices[name] = Device(name, *(node.lower() for node in nodes[:4]), model, width, length, len(found),
                               found[0][0].lower())
    return devices


def check_design(devices, design):
    """Raise StudyError unless the netlist's devices have the width and length of design/gilbert.json."""
    for device in devices.values():
        entry = design.get("devices", {}).get(device.name)
        if entry is None:
            raise StudyError(f"design/gilbert.json has no device {device.name}")
        if abs(entry["w"] - device.w) > 1e-6 or abs(entry["l"] - device.l) > 1e-6:
            raise StudyError(f"{device.name} is W = {device.w:g} um, L = {device.l:g} um in the netlist but "
                             f"W = {entry['w']:g} um, L = {entry['l']:g} um in design/gilbert.json")


def port_map(netlist, bench):
    """Net names of the testbench for the cell's ports, from the .subckt line and the bench's xdut line."""
    ports = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", netlist)
    if not ports:
        raise StudyError("the netlist has no .subckt line")
    cell, names = ports[1].lower(), ports[2].lower().split()
    instance = re.search(rf"(?im)^xdut\s+(.*)\s+{re.escape(cell)}\s*$", bench)
    if not instance:
        raise StudyError(f"the testbench has no xdut line of {cell}")
    nets = instance[1].lower().split()
    if len(nets) != len(names):
        raise StudyError(f"xdut connects {len(nets)} nets to the {len(names)} ports of {cell}")
    return dict(zip(names, nets))


def vector(node, ports):
    """The ngspice vector of a cell node in the testbench."""
    net = ports.get(node, f"xdut.{node}")
    return None if net == "0" else f"v({net})"


def instance_vector(device, quantity):
    return f"@m.xdut.{device.instance}.m{PREFIX}{device.model}[{quantity}]"


# ngspice

def model_files(corner):
    """The kit's model files of a corner under libs.tech/combined, as the kit's own .lib sections list them."""
    for passives in (corner.res, corner.cap):
        if passives not in PASSIVES:
            raise StudyError(f"unknown passives {passives!r}, expected {', '.join(PASSIVES)}")
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    return [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{PASSIVES[corner.res]}.spice",
        f"continuous/parameters_cap_{PASSIVES[corner.cap]}.spice",
        *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]


def header(corner, pdk_root=None):
    """Model lines of a corner, with the passives of the corner."""
    files = model_files(corner)
    pdk_root = os.environ.get("PDK_ROOT") if pdk_root is None else pdk_root
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set, so the kit's models can't be found")
    combined = pathlib.Path(pdk_root, "sky130A", "libs.tech", "combined")
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise StudyError(f"the kit lacks {', '.join(missing)} under {combined}")
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {combined / name}" for name in files]
    return lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def run_spice(folder, text):
    """Run one ngspice deck in its own folder and return its log, failing on any trouble it reports."""
    try:
        done = ngspice.run(folder, text, timeout=TIMEOUT)
    except ngspice.SpiceError as error:
        raise StudyError(str(error)) from error
    log = done.log
    if done.code:
        raise StudyError(f"ngspice exited with {done.code} in {folder}: {log[-1500:]}")
    try:
        tables.check_log(log)
    except tables.TableError as error:
        raise StudyError(f"{error} (see {folder / 'run.log'})") from error
    return log


def printed(log, names):
    """The values that ngspice printed as 'name = value' for each name, failing on any that is missing."""
    found = {}
    for name, value in re.findall(r"(?m)^(\S+) = ([-+0-9.eE]+)\s*$", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    return {name: found[name.lower()] for name in names}


def with_prints(bench, lines):
    """A testbench with more lines in its control section: the version first, the prints after its own."""
    if bench.count(".endc") != 1 or bench.count(".control") != 1:
        raise StudyError("the testbench must have exactly one .control section")
    start, end = bench.index(".control") + len(".control"), bench.index(".endc")
    return bench[:start] + "\nversion" + bench[start:end] + "\n".join(lines) + "\n" + bench[end:]


def cell_deck(corner, devices, ports):
    """The op testbench on the schematic netlist, printing the node voltages and one finger of each device."""
    bench = BENCH.read_text()
    if ".include benches/bias.spice" not in bench:
        raise StudyError(f"{BENCH.name} does not include benches/bias.spice")
    bench = bench.replace(".include benches/bias.spice", f".include {BIAS}")
    title, body = bench.split("\n", 1)
    nodes = sorted({vector(node, ports) for device in devices.values()
                    for node in (device.drain, device.gate, device.source, device.body)} - {None})
    prints = [f"print {name}" for name in nodes]
    prints += [f"print {instance_vector(device, quantity)}" for device in devices.values() for quantity in READ]
    return "\n".join([title, *header(corner), f".include {NETLIST}", with_prints(body, prints)]), nodes


def quantities(values):
    """Table quantities from one finger's BSIM4 instance values, formed as hagstone/tables.py forms them."""
    return {
        "id": abs(values["id"]), "gm": values["gm"], "gmb": values["gmbs"], "gds": values["gds"],
        "cgg": values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"],
    }


def scaled(finger, factor):
    return {name: value * factor for name, value in finger.items()}


def derived(values):
    """gm/ID and the slope factor n = 1 + gmb / gm, added to a dict of whole-device quantities."""
    if values["id"] <= 0 or values["gm"] <= 0:
        raise StudyError(f"gm/ID and n need a positive id and gm, not {values['id']:g} A and {values['gm']:g} S")
    return {**values, "gm_id": values["gm"] / values["id"], "n": 1 + values["gmb"] / values["gm"]}


def lone_deck(corner, cases):
    """Lone fingers on ideal sources. Each case is (key, model, width, l, fed, bias) with fed one of
    'voltages' (gate, drain and source held), 'source' (gate and drain held, source fed by id),
    'diode' (drain on gate, fed by id, source held) and 'gate' (drain and source held, gate driven until id flows)."""
    # Tighten the tolerances, so that the gate loops land on their current to a few parts per million
    lines = [f"* lone fingers at {corner.table}", *header(corner), ".options reltol=1e-7 vntol=1e-10 abstol=1e-16"]
    names, again = [], []
    for index, (key, model, width, length, fed, bias) in enumerate(cases):
        d, g, s = f"d{index}", f"g{index}", f"s{index}"
        if fed == "diode":
            g = d
        lines.append(f"x{index} {d} {g} {s} 0 {PREFIX}{model} w={width:.6g} l={length:.6g}")
        if fed == "voltages":
            lines += [f"vg{index} {g} 0 {bias['vg']:.9g}", f"vd{index} {d} 0 {bias['vd']:.9g}", f"vs{index} {s} 0 {bias['vs']:.9g}"]
        elif fed == "source":
            lines += [f"vg{index} {g} 0 {bias['vg']:.9g}", f"vd{index} {d} 0 {bias['vd']:.9g}", f"is{index} {s} 0 {bias['id']:.9g}",
                      f".nodeset v({s})={bias['vs']:.6g}"]
        elif fed == "diode":
            lines += [f"id{index} 0 {d} {bias['id']:.9g}", f"vs{index} {s} 0 {bias['vs']:.9g}",
                      f".nodeset v({d})={bias['vd']:.6g}"]
        elif fed == "gate":
            # Drive the gate from the drain source's current, vg + K (ID - id), which has one solution only
            offset = bias["vg"] + TRANSRESISTANCE * bias["id"]
            lines += [f"vd{index} {d} 0 {bias['vd']:.9g}", f"vs{index} {s} 0 {bias['vs']:.9g}",
                      f"vx{index} x{index} 0 {offset:.12g}", f"h{index} {g} x{index} vd{index} {TRANSRESISTANCE:g}",
                      f".nodeset v({g})={bias['vg']:.6g}"]
            again.append(f"alter vx{index} = v({g}) + {TRANSRESISTANCE * bias['id']:.12g}")
        else:
            raise StudyError(f"unknown feed {fed!r} for {key}")
        device = f"@m.x{index}.m{PREFIX}{model}"
        names.append((key, [f"v({g})", f"v({d})", f"v({s})"], [f"{device}[{name}]" for name in READ]))
    text = "\n".join(lines)
    prints = [f"print {name}" for _, nodes, values in names for name in nodes + values]
    # Centre each gate loop on the gate voltage of the first solution and solve again, which lands on the current
    solves = ["op", *again, "op"] if again else ["op"]
    return "\n".join([text, ".control", "version", *solves, *prints, ".endc", ".end", ""]), names


# Look-up

def diode(table, w, l, id, vs, fingers=1):
    """The diode-connected device (VDS = VGS) carrying id (A) with its source at vs, VGS solved."""
    id, vs = lookup.finite_scalar(id, "drain current"), lookup.finite_scalar(vs, "source voltage")
    if id <= 0:
        raise StudyError(f"drain current must be positive, not {id:g} A")
    table.scale(w, fingers)
    try:
        vgs = table.vgs_for_density(id / w, l, None, vs, diode=True)
    except TableError as error:
        raise StudyError(f"diode of {id:.4g} A: {error}") from error
    return table.operating_point(w, l, vgs, vgs, vs, fingers)


def own_bias(table, device, study, current, voltages):
    """The device at its own VDS and VSB with its one free voltage solved from its current."""
    vg, vd, vs = (voltages[node] for node in (device.gate, device.drain, device.source))
    if study.solve == "source":
        return table.source_fed(device.w, device.l, current, vg, vd, device.fingers)
    if study.solve == "diode":
        if abs(vg - vd) > 1e-6:
            raise StudyError(f"{device.name} is solved as a diode, but its gate is at {vg:g} V and its drain at {vd:g} V")
        return diode(table, device.w, device.l, current, vs, device.fingers)
    if study.solve == "gate":
        return table.with_current(device.w, device.l, current, vd, vs, device.fingers)
    raise StudyError(f"unknown solve {study.solve!r} for {device.name}")


def lone_device(table, device, current):
    """The lone-device method: the device's own current density at VDS = VDD / 2 and VSB = 0."""
    vgs = table.bias_for_density(current / device.w, device.l, LONE_VDS, 0.0)
    return table.operating_point(device.w, device.l, vgs, LONE_VDS, 0.0, device.fingers)


def point_values(point):
    return derived({name: getattr(point, name) for name in ("id", "gm", "gmb", "gds", "cgg")})


def error(value, reference):
    return 100.0 * (value / reference - 1.0)


# Study at one corner

def study_corner(corner, devices, ports, folder, tables_folder, pool):
    """Run the cell and the lone fingers at one corner and compare the three answers. Returns a dict of results."""
    table = Table.open(NFET, corner.table, tables_folder)
    text, nodes = cell_deck(corner, devices, ports)
    say(f"{corner.table}: cell op at {corner.vdd:g} V, {corner.res} res, {corner.cap} cap ({corner.name}), started")
    start = time.time()
    log = pool.submit(run_spice, folder / f"cell_{corner.table}", text).result()
    say(f"{corner.table}: cell op done in {time.time() - start:.1f} s")
    version = tables.ngspice_version(log)

    # Read the node voltages and one finger of each device
    names = nodes + [instance_vector(device, quantity) for device in devices.values() for quantity in READ]
    values = printed(log, names)
    voltages = {"0": 0.0}
    for device in devices.values():
        for node in (device.drain, device.gate, device.source, device.body):
            name = vector(node, ports)
            voltages[node] = 0.0 if name is None else values[name]
    cell = {}
    for device in devices.values():
        finger = quantities({quantity: values[instance_vector(device, quantity)] for quantity in READ})
        cell[device.name] = {"finger": finger, "whole": derived(scaled(finger, device.fingers)),
                             "cgg_alone": values[instance_vector(device, "cgg")] * device.fingers}

    # Lone fingers: own width at the cell's voltages, 10 um at the same voltages and at the same current density
    width = table.width
    cases = []
    for study in STUDIED:
        device = devices[study.name]
        bias = {"vg": voltages[device.gate], "vd": voltages[device.drain], "vs": voltages[device.source]}
        if voltages[device.body] != 0.0:
            raise StudyError(f"{device.name} has its body on {device.body}, the lone fingers hold the body at 0 V")
        finger_current = cell[device.name]["finger"]["id"]
        cases.append((f"{device.name}/own", device.model, device.finger_width, device.l, "voltages", bias))
        cases.append((f"{device.name}/ten_voltages", device.model, width, device.l, "voltages", bias))
        cases.append((f"{device.name}/ten_current", device.model, width, device.l, study.solve,
                      {**bias, "id": finger_current * width / device.finger_width}))
    text, lone_names = lone_deck(corner, cases)
    say(f"{corner.table}: {len(cases)} lone fingers started")
    start = time.time()
    log = pool.submit(run_spice, folder / f"lone_{corner.table}", text).result()
    say(f"{corner.table}: lone fingers done in {time.time() - start:.1f} s")
    lone_values = printed(log, [name for _, nodes, quantity in lone_names for name in nodes + quantity])
    lone = {}
    for key, nodes, quantity in lone_names:
        vg, vd, vs = (lone_values[name] for name in nodes)
        finger = quantities({name: lone_values[full] for name, full in zip(READ, quantity)})
        lone[key] = {"vg": vg, "vd": vd, "vs": vs, "finger": finger}

    # Compare the three answers for each device
    results = {}
    for study in STUDIED:
        device = devices[study.name]
        whole = cell[device.name]["whole"]
        current = whole["id"]
        own_finger = lone[f"{device.name}/own"]["finger"]
        if abs(own_finger["id"] / cell[device.name]["finger"]["id"] - 1) > LANDING:
            raise StudyError(f"a lone finger of {device.name} at the cell's voltages carries {own_finger['id']:.6g} A, "
                             f"the cell's finger {cell[device.name]['finger']['id']:.6g} A")
        ten = lone[f"{device.name}/ten_current"]
        wanted = cell[device.name]["finger"]["id"] * width / device.finger_width
        if abs(ten["finger"]["id"] / wanted - 1) > LANDING:
            raise StudyError(f"the 10 um finger of {device.name} carries {ten['finger']['id']:.6g} A, not {wanted:.6g} A")
        ten_whole = derived(scaled(ten["finger"], device.w / width))
        at_voltages = lone[f"{device.name}/ten_voltages"]["finger"]
        first = lone_device(table, device, current)
        second = own_bias(table, device, study, current, voltages)
        answers = {"lone": point_values(first), "own": point_values(second), "ten": ten_whole, "cell": whole}
        results[device.name] = {
            "role": study.role,
            "w": device.w, "l": device.l, "fingers": device.fingers, "finger_width": device.finger_width,
            "id": current,
            "cgg_alone": cell[device.name]["cgg_alone"],
            "vgs": voltages[device.gate] - voltages[device.source],
            "vds": voltages[device.drain] - voltages[device.source],
            "vsb": voltages[device.source],
            "lone_vgs": first.vgs,
            "own_vgs": second.vgs, "own_vds": second.vds, "own_vsb": second.vsb,
            "ten_vgs": ten["vg"] - ten["vs"], "ten_vds": ten["vd"] - ten["vs"], "ten_vsb": ten["vs"],
            "own_finger_id_error": error(own_finger["id"], cell[device.name]["finger"]["id"]),
            "ten_density_at_voltages_error": error(at_voltages["id"] / width,
                                                   cell[device.name]["finger"]["id"] / device.finger_width),
            "answers": answers,
            "errors": {
                "lone": {name: error(answers["lone"][name], whole[name]) for name in COMPARED},
                "own": {name: error(answers["own"][name], whole[name]) for name in COMPARED},
                "lone_ten": {name: error(answers["lone"][name], ten_whole[name]) for name in COMPARED},
                "own_ten": {name: error(answers["own"][name], ten_whole[name]) for name in COMPARED},
                "width": {name: error(ten_whole[name], whole[name]) for name in COMPARED},
            },
        }
        entry = results[device.name]
        say(f"{corner.table}: {device.name} at {1e6 * current:.2f} uA, VDS {entry['vds']:.3f} V, VSB {entry['vsb']:.3f} V, "
            f"gm/ID error {entry['errors']['lone']['gm_id']:+.1f}% lone, {entry['errors']['own']['gm_id']:+.1f}% at own bias")
    return {"corner": {**asdict(corner), "table": corner.table}, "ngspice": version, "voltages": voltages,
            "devices": results}


def vsb_scan(corner, device, entry, folder, tables_folder, pool, steps=np.arange(0.8, 1.401, 0.05)):
    """gm/ID of a 10 um finger at a device's current density and VDS over VSB, from ngspice and from the look-up."""
    table = Table.open(NFET, corner.table, tables_folder)
    current = entry["id"] * table.width / device.w
    cases = []
    for vsb in np.round(steps, 6):
        bias = {"vg": vsb + entry["ten_vgs"], "vd": vsb + entry["vds"], "vs": vsb, "id": current}
        cases.append((f"{vsb:g}", device.model, table.width, device.l, "gate", bias))
    text, names = lone_deck(corner, cases)
    say(f"{corner.table}: {device.name} over VSB, {len(cases)} lone fingers started")
    log = pool.submit(run_spice, folder / f"scan_{corner.table}", text).result()
    values = printed(log, [name for _, nodes, quantity in names for name in nodes + quantity])
    rows = []
    for key, nodes, quantity in names:
        vg, vd, vs = (values[name] for name in nodes)
        finger = derived(quantities({name: values[full] for name, full in zip(READ, quantity)}))
        point = table.with_current(table.width, device.l, finger["id"], vd, vs)
        rows.append({"vsb": vs, "vgs": vg - vs, "lookup_vgs": point.vgs, "gm_id": finger["gm_id"],
                     "lookup_gm_id": point.gm_id, "error": error(point.gm_id, finger["gm_id"])})
    say(f"{corner.table}: {device.name} over VSB done, gm/ID errors from {min(row['error'] for row in rows):+.2f}% "
        f"to {max(row['error'] for row in rows):+.2f}%")
    return rows


def least_gm(tables_by_corner, device, id, vg, vd):
    """gm of a source-fed device at every corner, and the least of them with its corner."""
    def gm(table):
        return table.source_fed(device.w, device.l, id, vg, vd, device.fingers).gm

    values = {corner: gm(table) for corner, table in tables_by_corner.items()}
    least, corner = lookup.worst(tables_by_corner, gm, pick=min)
    return {"gm": values, "least": corner, "least_gm": least}


# Figures

def plot_corners(tables_folder, path, length=1.0, vds=LONE_VDS, vsb=0.0):
    """gm/ID against ID/W at every corner, for both devices."""
    colours = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
    styles = {27: "-", -40: "--", 85: ":"}
    figure, panels = pyplot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for panel, device in zip(panels, (NFET, PFET)):
        for corner in lookup.CORNERS:
            table = Table.open(device, corner, tables_folder)
            vgs = table.axes["vgs"]
            density = table.at("density", table.width, length, vgs, vds, vsb)
            ratio = table.at("gm_id", table.width, length, vgs, vds, vsb)
            keep = (density > 1e-10) & (density < 1e-4)
            process, temp = corner.split("_")[0], int(lookup.corner_temperature(corner))
            panel.semilogx(1e6 * density[keep], ratio[keep], styles[temp], color=colours[process], label=corner,
                           linewidth=1.1)
        panel.set_title(f"{device}, L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V", fontsize=9)
        panel.set_xlabel("ID/W (uA/um)")
        panel.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("gm/ID (1/V)")
    panels[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def plot_diode_quad(devices, results, tables_folder, path):
    """gm/ID of the control diode and the quad device over the current per square, at their own bias and lone."""
    diode_device, quad = devices["MD1"], devices["M3"]
    squares = np.logspace(-2.5, 0.5, 49) * 1e-6
    figure, panels = pyplot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for panel, name in zip(panels, results):
        table = Table.open(NFET, name, tables_folder)
        entries = results[name]["devices"]
        curves = {"diode MD1, own bias": [], "quad M3, own bias": [], "diode MD1, lone device": [], "quad M3, lone device": []}
        for square in squares:
            diode_current, quad_current = square * diode_device.w / diode_device.l, square * quad.w / quad.l
            curves["diode MD1, own bias"].append(diode(table, diode_device.w, diode_device.l, diode_current,
                                                       entries["MD1"]["vsb"], diode_device.fingers).gm_id)
            curves["quad M3, own bias"].append(table.with_current(quad.w, quad.l, quad_current,
                                                                  entries["M3"]["vsb"] + entries["M3"]["vds"],
                                                                  entries["M3"]["vsb"], quad.fingers).gm_id)
            curves["diode MD1, lone device"].append(lone_device(table, diode_device, diode_current).gm_id)
            curves["quad M3, lone device"].append(lone_device(table, quad, quad_current).gm_id)
        for (label, values), style in zip(curves.items(), ("-", "-", "--", "--")):
            panel.semilogx(1e6 * squares, values, style, label=label, linewidth=1.2,
                           color="tab:red" if "diode" in label else "tab:blue")
        cell = entries["M3"]["id"] * quad.l / quad.w
        panel.axvline(1e6 * cell, color="grey", linewidth=0.8)
        panel.set_title(f"{name}: MD1 at VSB = {entries['MD1']['vsb']:.2f} V, M3 at VDS = {entries['M3']['vds']:.2f} V, "
                        f"VSB = {entries['M3']['vsb']:.2f} V", fontsize=8)
        panel.set_xlabel("current per square ID L / W (uA)")
        panel.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("gm/ID (1/V)")
    panels[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


# Report

def markdown(report):
    """The study's numbers as the markdown tables of doc/tables.md."""
    studied = report["corners"]
    first = next(iter(studied.values()))["devices"]
    lines = [f"Commit {report['commit']}, inputs changed from it: {', '.join(report['dirty']) or 'none'}, "
             f"{report['ngspice']}, tables in {report['tables']}", ""]

    # Bias of each device
    lines += ["| Device | Corner | ID (uA) | VGS (V) | VDS (V) | VSB (V) | own bias solves (V) | lone device VGS (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for device in first:
        for name, result in studied.items():
            entry = result["devices"][device]
            solved = f"VS = {entry['own_vsb']:.4f}" if device == "M1" else f"VGS = {entry['own_vgs']:.4f}"
            lines.append(f"| {device} | {name} | {1e6 * entry['id']:.2f} | {entry['vgs']:.4f} | {entry['vds']:.4f} | "
                         f"{entry['vsb']:.4f} | {solved} | {entry['lone_vgs']:.4f} |")
    lines.append("")

    # Three answers at each corner
    for name, result in studied.items():
        lines += [f"#### {name}", "", "| Device | Quantity | ngspice | lone device | error (%) | own bias | error (%) |",
                  "|---|---|---|---|---|---|---|"]
        for device, entry in result["devices"].items():
            answers, errors = entry["answers"], entry["errors"]
            for quantity in COMPARED:
                scale = SCALES[quantity]
                lines.append(f"| {device} | {LABELS[quantity]} | {scale * answers['cell'][quantity]:.4g} | "
                             f"{scale * answers['lone'][quantity]:.4g} | {errors['lone'][quantity]:+.1f} | "
                             f"{scale * answers['own'][quantity]:.4g} | {errors['own'][quantity]:+.1f} |")
        lines.append("")

    # Method and width bins apart
    header = "| Device | Quantity | " + " | ".join(f"{name}: lone device | {name}: own bias | {name}: width bins"
                                                 for name in studied) + " |"
    lines += [header, "|---|---|" + "---|" * (3 * len(studied))]
    for device in first:
        for quantity in COMPARED:
            cells = []
            for result in studied.values():
                errors = result["devices"][device]["errors"]
                cells += [f"{errors['lone_ten'][quantity]:+.1f}", f"{errors['own_ten'][quantity]:+.1f}",
                          f"{errors['width'][quantity]:+.1f}"]
            lines.append(f"| {device} | {LABELS[quantity].split(' (')[0]} | " + " | ".join(cells) + " |")
    lines.append("")

    # Checks of the lone fingers, the other slope factor and ngspice's cgg alone
    lines += ["| Device | Corner | own-width finger ID against the cell (%) | 10 um finger ID/W at the cell's voltages (%) | "
              "1 / (UT gm/ID) | ngspice cgg alone (fF) |", "|---|---|---|---|---|---|"]
    for device in first:
        for name, result in studied.items():
            entry = result["devices"][device]
            thermal = lookup.BOLTZMANN * (result["corner"]["temp"] + lookup.ZERO_CELSIUS) / lookup.CHARGE
            lines.append(f"| {device} | {name} | {entry['own_finger_id_error']:+.3f} | "
                         f"{entry['ten_density_at_voltages_error']:+.1f} | "
                         f"{1 / (thermal * entry['answers']['cell']['gm_id']):.3f} | {1e15 * entry['cgg_alone']:.1f} |")
    lines.append("")

    # Look-up error across the VSB steps
    lines += ["| VSB (V) | gm/ID, ngspice (1/V) | gm/ID, look-up (1/V) | error (%) |", "|---|---|---|---|"]
    lines += [f"| {row['vsb']:.2f} | {row['gm_id']:.3f} | {row['lookup_gm_id']:.3f} | {row['error']:+.2f} |"
              for row in report["vsb_scan"]]
    lines.append("")

    # gm of M1 over the corners
    least = report["least_gm"]
    lines += ["| Corner | " + " | ".join(least["gm"]) + " |", "|---|" + "---|" * len(least["gm"])]
    lines += ["| gm of M1 (uS) | " + " | ".join(f"{1e6 * value:.1f}" for value in least["gm"].values()) + " |", ""]
    lines += [f"Least at {least['least']}.", ""]
    return "\n".join(lines)


def git_state(paths):
    """The commit of the checkout and those of paths that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"can't read the git state of {ROOT}: {error}") from error
    return commit, sorted(line[3:] for line in status.splitlines() if line.strip())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(lookup.FOLDER), help="folder of the built tables (build/tables)")
    parser.add_argument("--out", default=str(OUT), help="where the runs and the numbers go")
    parser.add_argument("--figures", default=str(FIGURES), help="where the plots go")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side (at most 2)")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    out, figures = pathlib.Path(arguments.out), pathlib.Path(arguments.figures)
    start = time.time()

    try:
        commit, dirty = git_state(INPUTS)
        say(f"commit {commit[:7]}, {'inputs as committed' if not dirty else 'inputs changed: ' + ', '.join(dirty)}")
        try:
            design = json.loads(DESIGN.read_text())
        except (OSError, ValueError) as error:
            raise StudyError(f"can't read {DESIGN}: {error}") from error
        netlist = NETLIST.read_text()
        devices = parse_devices(netlist, [study.name for study in STUDIED])
        check_design(devices, design)
        ports = port_map(netlist, BENCH.read_text())
        for device in devices.values():
            say(f"{device.name}: {device.fingers} fingers of {device.finger_width:g} um, L = {device.l:g} um")

        # Run both corners side by side, each its cell op and then its lone fingers
        out.mkdir(parents=True, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as spice, \
                concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as workers:
            futures = {corner.table: workers.submit(study_corner, corner, devices, ports, out, arguments.tables, spice)
                       for corner in CORNERS}
            results = {name: future.result() for name, future in futures.items()}

            # Scan the quad's finger across a VSB step of the grid at tt
            scan = vsb_scan(CORNERS[0], devices["M3"], results["tt_27"]["devices"]["M3"], out, arguments.tables, spice)

        # Find the corner of least gm of M1 at its tt current and node voltages
        device, voltages = devices["M1"], results["tt_27"]["voltages"]
        opened = {corner: Table.open(NFET, corner, arguments.tables) for corner in lookup.CORNERS}
        least = least_gm(opened, device, results["tt_27"]["devices"]["M1"]["id"], voltages[device.gate],
                         voltages[device.drain])
        say(f"least gm of M1 at its tt bias: {least['least']}, {1e6 * least['least_gm']:.1f} uS")

        # Draw the figures
        figures.mkdir(parents=True, exist_ok=True)
        plot_corners(arguments.tables, figures / "gm_id_corners.png")
        say(f"wrote {figures / 'gm_id_corners.png'}")
        plot_diode_quad(devices, results, arguments.tables, figures / "diode_quad.png")
        say(f"wrote {figures / 'diode_quad.png'}")
    except (StudyError, TableError, tables.TableError) as error:
        print(f"study: failed: {error}", file=sys.stderr, flush=True)
        return 1

    versions = sorted({result["ngspice"] for result in results.values()})
    report = {"commit": commit, "dirty": dirty, "ngspice": ", ".join(versions), "tables": str(arguments.tables),
              "corners": results, "vsb_scan": scan, "least_gm": least, "seconds": round(time.time() - start, 1)}
    (out / "study.json").write_text(json.dumps(report, indent=1) + "\n")
    (out / "study.md").write_text(markdown(report))
    say(f"wrote {out / 'study.json'} and {out / 'study.md'} in {report['seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
