"""Noise bench post script"""

import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from hagstone import post
from hagstone.layout import passives
from hagstone.post import NUMBER, BenchError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
BAND_HZ = (1e3, 1e6)

MODEL = "sky130_fd_pr__res_xhigh_po"
WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
SHEET_OHMS = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_FACTOR = {"typ": 1.0, "high": 1.125, "low": 0.875}
TNOM = 25.0
HEAD_TC = (-4.3e-4, -1.3e-5)
BODY_TC2 = 2.7e-6

SPECTRUM_FILE = "noise_spectrum.txt"
GAIN_FILE = "noise_gain.txt"


@dataclass(frozen=True)
class Segment:
    name: str
    ends: tuple
    width: float
    length: float


@dataclass(frozen=True)
class Resistance:
    body: float
    body_physical: float
    heads: float


def parse_number(text, what):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise BenchError(f"{what} is not a number: {text!r}")
    return float(text)


# Netlist

def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip().lower()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_body(lines, cell):
    subckts = set()
    body, inside = None, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise BenchError(f"unparsed line: {line!r}")
            subckts.add(words[1])
            if inside is not None:
                raise BenchError(f"subcircuit {words[1]} is defined inside {inside}")
            inside = words[1]
            if inside == cell:
                if body is not None:
                    raise BenchError(f"cell {cell} is defined twice")
                body = []
        elif words[0] == ".ends":
            inside = None
        elif inside == cell:
            body.append(line)
    if body is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return body, subckts - {cell}


def net_of(node):
    # Resistance extraction splits a net into NET__N pieces; the bench probes the labelled net.
    return node.split("__", 1)[0]


def parse_segment(line):
    words = line.split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if not words[0].startswith("x"):
        raise BenchError(f"unparsed res_xhigh_po line: {line!r}")
    model, nodes = words[split - 1], words[1:split - 1]
    if len(nodes) != 3:
        raise BenchError(f"res_xhigh_po needs 3 terminals, got {len(nodes)}: {line!r}")

    parameters = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        if not key or not value or key in parameters:
            raise BenchError(f"unparsed res_xhigh_po parameter {word!r}: {line!r}")
        parameters[key] = parse_number(value, f"{key} of {words[0]}")
    for key in ("m", "mult"):
        if parameters.pop(key, 1.0) != 1.0:
            raise BenchError(f"{key} other than 1 is not read: {line!r}")

    variant = model[len(MODEL) + 1:] if model.startswith(MODEL + "_") else None
    if model == MODEL:
        needed = {"w", "l"}
    elif variant in WIDTHS:
        needed = {"l"}
    else:
        raise BenchError(f"unknown res_xhigh_po device {model}: {line!r}")
    if set(parameters) != needed:
        raise BenchError(f"{model} takes exactly {' and '.join(sorted(needed))}=: {line!r}")

    width = WIDTHS[variant] if variant else parameters["w"]
    length = parameters["l"]
    if not (0.3 <= width <= 1000 and 0.1 <= length <= 10000):
        raise BenchError(f"w={width} l={length} is no res_xhigh_po size in um: {line!r}")
    return Segment(words[0], (net_of(nodes[0]), net_of(nodes[1])), width, length)


def read_segments(text, cell="gilbert"):
    """Every res_xhigh_po segment of the cell, with its two terminal nets."""
    body, subckts = cell_body(logical_lines(text), cell)
    segments = []
    for line in body:
        words = line.split()
        if MODEL in line:
            segments.append(parse_segment(line))
        elif words[0].startswith("x") and any(word in subckts for word in words[1:]):
            raise BenchError(f"hierarchical cell is not read, flatten it: {line!r}")
    return segments


# Resistance

def resistance(segment, res, temp):
    """Body and head resistance from the kit's equations at a resistor corner and temperature in C."""
    if res not in SHEET_OHMS:
        raise BenchError(f"unknown resistor corner {res!r}")
    try:
        body, heads = passives.xhigh_po_parts(segment.width, segment.length, SHEET_OHMS[res], HEAD_FACTOR[res])
    except ValueError as error:
        raise BenchError(f"{segment.name}: {error}") from error

    # ngspice applies the heads' temperature coefficient but not the body's
    delta = temp - TNOM
    body_tc1 = -1.47e-3 - 5e-7 * SHEET_OHMS[res]
    body_physical = body * (1 + body_tc1 * delta + BODY_TC2 * delta ** 2)
    heads *= 1 + HEAD_TC[0] * delta + HEAD_TC[1] * delta ** 2
    return Resistance(body, body_physical, heads)


def body_current_psd(value, total, temp):
    """Noise current density (A^2/Hz) of a body of this value, seen across a segment of this total."""
    kelvin = temp + ZERO_CELSIUS
    return 4 * BOLTZMANN * kelvin / value * (value / total) ** 2


# Run files

def read_table(path, names):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}")
    if not lines or lines[0].split() != names:
        raise BenchError(f"{path} does not begin with the columns {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise BenchError(f"{path} line {number} has {len(words)} values, not {len(names)}")
        rows.append([parse_number(word, f"{path} line {number}") for word in words])
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two frequencies")

    table = np.array(rows)
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path} frequencies are not positive and rising")
    return table


def read_complex(path, name):
    table = read_table(path, ["frequency", name, name])
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_transfer_list(text):
    """The segment transfers that the deck reported, as {frozenset of two nets: file name}."""
    transfers = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "transfer":
            continue
        if len(words) != 4 or words[1] == words[2]:
            raise BenchError(f"unparsed transfer line: {line.strip()!r}")
        ends = frozenset(words[1:3])
        if ends in transfers:
            raise BenchError(f"transfer {words[1]} {words[2]} was reported twice")
        transfers[ends] = words[3]
    if not transfers:
        raise BenchError("the deck reported no transfer")
    return transfers


def pair(segments, transfers, cell):
    """The segments that carry noise out, each with a transfer. Every segment without one and every transfer
    without a segment fails the run, so a bench written for another segment count is caught."""
    if not segments:
        raise BenchError(f"cell {cell} holds no res_xhigh_po")
    # A segment with both ends on one net is a shorted dummy, so its noise current never leaves it.
    crossing = [segment for segment in segments if len(set(segment.ends)) == 2]
    missing = [segment for segment in crossing if frozenset(segment.ends) not in transfers]
    unused = set(transfers) - {frozenset(segment.ends) for segment in crossing}
    problems = []
    if missing:
        problems.append("no measured transfer for " + ", ".join(f"{segment.name} ({' '.join(segment.ends)})"
                                                                for segment in missing))
    if unused:
        names = ", ".join(" ".join(sorted(ends)) for ends in sorted(unused, key=sorted))
        problems.append(f"transfer with no res_xhigh_po in {cell}: {names}")
    if problems:
        raise BenchError("; ".join(problems))
    return crossing


def same_grid(reference, frequency, path):
    if len(reference) != len(frequency) or not np.allclose(reference, frequency, rtol=1e-6, atol=0):
        raise BenchError(f"{path} is not on the noise analysis' frequency grid")


# Integration

def integrate(frequency, psd):
    """Integral of a density over frequency, taking each interval as a power law."""
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if len(frequency) != len(psd) or len(frequency) < 2:
        raise BenchError("the spectrum needs two or more points")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise BenchError("the spectrum holds a value that is not positive")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError("the frequencies are not positive and rising")

    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(psd[1:] / psd[:-1]) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = np.where(flat, np.log(ratio), (ratio ** safe - 1) / safe)
    return float(np.sum(psd[:-1] * frequency[:-1] * pieces))


# Bench

def input_noise(folder, netlist_text, cell, res, temp):
    """Input-referred rms noise (V) over the band: with the body noise, from ngspice alone, and with the body's tc."""
    folder = pathlib.Path(folder)

    # read the noise analysis and the gain
    table = read_table(folder / SPECTRUM_FILE, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    frequency, inoise, onoise = table[:, 0], table[:, 1], table[:, 2]
    if not (math.isclose(frequency[0], BAND_HZ[0], rel_tol=1e-6)
            and math.isclose(frequency[-1], BAND_HZ[1], rel_tol=1e-6)):
        raise BenchError(f"the noise analysis runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                         f"not {BAND_HZ[0]:g} Hz to {BAND_HZ[1]:g} Hz")
    gain_frequency, gain = read_complex(folder / GAIN_FILE, "gain")
    same_grid(frequency, gain_frequency, GAIN_FILE)
    gain_squared = np.abs(gain) ** 2
    if np.any(gain_squared <= 0) or np.any(inoise <= 0):
        raise BenchError("the gain or the input noise is zero at some frequency")
    if not np.allclose(onoise / inoise, np.sqrt(gain_squared), rtol=1e-3, atol=0):
        raise BenchError(f"{GAIN_FILE} disagrees with the gain of the noise analysis")

    # pair each segment with its transfer
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read the run log: {error}")
    transfers = read_transfer_list(log)
    segments = read_segments(netlist_text, cell)
    crossing = pair(segments, transfers, cell)
    measured = {ends: read_complex(folder / name, "transfer") for ends, name in transfers.items()}
    for ends, name in transfers.items():
        same_grid(frequency, measured[ends][0], name)
        # A probe on a net that the cell lacks makes a new floating node, which reads 0 or near 1/gmin.
        size = np.abs(measured[ends][1])
        if np.max(size) < 1e-6 or np.max(size) > 1e9:
            raise BenchError(f"{name} peaks at {np.max(size):.3g} Ohm, so its probe net floats")

    # add each body's thermal noise at the output
    body_psd = np.zeros_like(frequency)
    body_physical_psd = np.zeros_like(frequency)
    for segment in crossing:
        value = resistance(segment, res, temp)
        transfer = np.abs(measured[frozenset(segment.ends)][1]) ** 2
        body_psd += body_current_psd(value.body, value.body + value.heads, temp) * transfer
        physical = body_current_psd(value.body_physical, value.body_physical + value.heads, temp)
        body_physical_psd += physical * transfer
    shorted = len(segments) - len(crossing)

    print(f"noise: {len(segments)} res_xhigh_po segments ({shorted} shorted), "
          f"{len(frequency)} frequencies, {temp:g} C, res {res}")
    ngspice = inoise ** 2
    return {
        "input_noise": math.sqrt(integrate(frequency, ngspice + body_psd / gain_squared)),
        "input_noise_ngspice": math.sqrt(integrate(frequency, ngspice)),
        "input_noise_physical": math.sqrt(integrate(frequency, ngspice + body_physical_psd / gain_squared)),
    }


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagstone.noise",
                                     description="Add the res_xhigh_po body noise to the noise bench")
    parser.add_argument("--cell", default="gilbert")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        folder = environment("SIGNOFF_DIR")
        print(post.rails(post.run_log(), post.supply(), 1))
        netlist_path = environment("SIGNOFF_NETLIST")
        temp = parse_number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
        res = environment("SIGNOFF_RES")
        try:
            netlist_text = pathlib.Path(netlist_path).read_text()
        except OSError as error:
            raise BenchError(f"can't read the netlist: {error}")
        figures = input_noise(folder, netlist_text, arguments.cell, res, temp)
    except BenchError as error:
        print(f"Error: noise post script: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name}_uv = {value * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
