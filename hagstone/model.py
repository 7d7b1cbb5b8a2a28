"""Model of the Gilbert synapse on the device tables"""

import dataclasses
import math
import time

import numpy as np
from scipy.optimize import brentq

from . import circuit, corners, lookup, noise, parasitics
from .tables import TableError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
NFET = "nfet_g5v0d10v5"

LOAD = 1e-12
BAND = (1e3, 1e6)
GAIN_FREQUENCY = 1e3
SPLITS = 11

# Every node gets ngspice's default gmin to ground, so that a node held only by an off device is not singular.
GMIN = 1e-12

# the kit's sw_mm_vth0 for nfet_g5v0d10v5, in V um
VT_MISMATCH = 8.2e-3

# Calibration of the feedthrough sigma on the schematic's Monte Carlo at ff_cold (design-review R17). 300 samples from
# seed 20261223 gave a sigma 0.997 times the model's (95% interval 0.923 to 1.084), and 300 more from seed 20270101
# gave 1.006 times (doc/studies/feedthrough_calibration.md). Both intervals hold 1, so the model's sigma stands as is.
FEEDTHROUGH_CALIBRATION = 1.0

# the resistor corner names of the noise post script
RES_CORNERS = {"typical": "typ", "low": "low", "high": "high"}

# Noise groups, each device or resistor in one
GROUPS = {
    "input pair": ("M1", "M2"),
    "tails": ("M7", "M8", "MB"),
    "degeneration": ("RD",),
    "loads": ("RL1", "RL2"),
    "quad, diodes and level": ("M3", "M4", "M5", "M6", "MD1", "MD2", "MS"),
}

# A device below this current is off, and its channel noise is left out
OFF_CURRENT = 1e-12

# points of the noise band, on a log grid
NOISE_POINTS = 61


class ModelError(Exception):
    pass


def root(function, low, high, what, **options):
    """The zero of function between low and high, or a ModelError that says what was solved."""
    try:
        return brentq(function, low, high, **options)
    except ValueError as error:
        raise ModelError(f"{what}: no solution between {low:.4g} and {high:.4g} ({error})") from error


def thermal_voltage(temp):
    return BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE


# Devices and passives at a corner

@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    nets: tuple
    w: float
    l: float
    fingers: int
    size: dict

    @property
    def area(self):
        return self.w * self.l


def transistors(design):
    found = {}
    for device in circuit.devices(design):
        if device.kind != "nfet":
            continue
        size = device.size
        fingers = int(size["fingers"]) * device.units
        width = float(size["finger_width"]) * fingers
        if abs(width - float(size["w"])) > 1e-6:
            raise ModelError(f"{device.name}: w = {size['w']} um is not finger_width x fingers x units = {width:g} um")
        found[device.name] = Transistor(device.name, device.nets, width, float(size["l"]), fingers, dict(size))
    return found


@dataclasses.dataclass(frozen=True)
class Resistor:
    """A chain of res_xhigh_po segments, with the value of each at the corner."""

    name: str
    nets: tuple
    segments: int
    ngspice: float
    physical: float
    heads: float
    end_capacitance: float

    def value(self, physical):
        return self.physical if physical else self.ngspice


def resistors(design, corner):
    res = RES_CORNERS[corner.res]
    found = {}
    for device in circuit.devices(design):
        if device.kind != "res":
            continue
        size = device.size
        segment = noise.Segment(device.name, tuple(device.nets[:2]), float(size["w"]), float(size["l"]))
        value = noise.resistance(segment, res, corner.temp)
        count = device.units
        found[device.name] = Resistor(device.name, tuple(device.nets), count, count * (value.body + value.heads),
                                      count * (value.body_physical + value.heads), count * value.heads,
                                      end_capacitance(size, corner))
    return found


def end_capacitance(size, corner):
    """Capacitance to the substrate that the kit hangs on each end of one segment."""
    return cached(parasitics.resistor, float(size["w"]), float(size["l"]), corner.cap, corner.process)


def mim(size, corner):
    return cached(parasitics.mim, float(size["w"]), float(size["l"]), corner.cap)


def junctions(transistor, corner, v_drain, v_source):
    """Drain and source junction capacitance from the layout's own diffusion, both to the substrate at vss.

    The reverse bias is rounded to 1 mV, far below what moves a junction's capacitance, so that the eleven law
    splits share their look-ups."""
    size = tuple(sorted(transistor.size.items()))
    return cached(junction_of, size, corner.process, corner.temp, round(max(v_drain, 0.0), 3), round(max(v_source, 0.0), 3))


def junction_of(size, process, temp, v_drain, v_source):
    return parasitics.junction(dict(size), process, temp, v_drain, v_source)


def wiring(design):
    return parasitics.wiring(design)


CACHE = {}


def cached(function, *arguments):
    """The kit's parasitics are read from its model files, so each answer is kept for the run."""
    key = (function.__name__,) + arguments
    if key not in CACHE:
        CACHE[key] = function(*arguments)
    return CACHE[key]


# Device bias

@dataclasses.dataclass
class Bias:
    """One transistor at its own bias, with whole-device small-signal values."""

    name: str
    vg: float
    vd: float
    vs: float
    id: float
    gm: float
    gmb: float
    gds: float
    vth: float
    # the table's cgg, cgs and cgd with the intrinsic charge rows and overlaps, from which charge_matrix builds the
    # device's capacitance
    charges: dict = dataclasses.field(default_factory=dict)

    @property
    def vgs(self):
        return self.vg - self.vs

    @property
    def vds(self):
        return self.vd - self.vs


class Solver:
    """The cell's DC solution and small-signal analysis at one corner on the device tables."""

    def __init__(self, design, corner, tables_folder=None, wires=None, physical=False):
        self.design = design
        self.corner = corner
        self.table = lookup.Table.open(NFET, corner.table, tables_folder)
        self.ut = thermal_voltage(corner.temp)
        self.devices = transistors(design)
        self.resistors = resistors(design, corner)
        self.physical = physical
        self.wires = wires or {}
        bias = design.get("bias", {})
        try:
            self.vcm = float(bias["input_common_mode_v"])
            self.control = float(bias["control_current_ua"]) * 1e-6
            self.reference = float(bias["reference_current_ua"]) * 1e-6
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"the design's bias table is incomplete: {error}") from error
        sizes = design["devices"]
        self.bypass = mim(sizes["CD1"], corner) + mim(sizes["CD2"], corner)
        vgs, vds, vsb = (self.table.axes[name] for name in ("vgs", "vds", "vsb"))
        self.vgs_range, self.vds_range, self.vsb_range = (vgs[0], vgs[-1]), (vds[0], vds[-1]), (vsb[0], vsb[-1])

    # Look-up with the device at its own VGS, VDS and VSB

    def current(self, name, vg, vd, vs):
        device = self.devices[name]
        vgs, vds, vsb = vg - vs, vd - vs, vs
        self.inside(name, vds, vsb)
        if vgs < self.vgs_range[0]:
            # below the grid the device is off: carry the subthreshold slope down from VGS = 0
            low = self.table.at("id", device.w, device.l, self.vgs_range[0], vds, vsb, device.fingers)
            return low * math.exp((vgs - self.vgs_range[0]) / (2 * self.ut))
        return self.table.at("id", device.w, device.l, vgs, vds, vsb, device.fingers)

    def inside(self, name, vds, vsb):
        if not (self.vds_range[0] - 1e-9 <= vds <= self.vds_range[1] + 1e-9):
            raise ModelError(f"{name}: VDS = {vds:.3f} V is outside the tables at {self.corner.name}")
        if not (self.vsb_range[0] - 1e-9 <= vsb <= self.vsb_range[1] + 1e-9):
            raise ModelError(f"{name}: VSB = {vsb:.3f} V is outside the tables at {self.corner.name}")

    def bias(self, name, vg, vd, vs):
        device = self.devices[name]
        vgs, vds, vsb = vg - vs, vd - vs, vs
        self.inside(name, vds, vsb)
        scale = 1.0
        if vgs < self.vgs_range[0]:
            scale = math.exp((vgs - self.vgs_range[0]) / (2 * self.ut))
            vgs = self.vgs_range[0]
        charges = ("cgg", "cgs", "cgd") + lookup.CHARGES
        value = {quantity: float(self.table.at(quantity, device.w, device.l, vgs, vds, vsb, device.fingers))
                 for quantity in ("id", "gm", "gmb", "gds", "vth") + charges}
        return Bias(name, vg, vd, vs, value["id"] * scale, value["gm"] * scale, value["gmb"] * scale, value["gds"] * scale,
                    value["vth"], {quantity: value[quantity] for quantity in charges})

    def diode(self, name, current, vs):
        """Gate (and drain) voltage of a diode-connected device that carries current with its source at vs."""
        if current <= 0:
            return vs
        device = self.devices[name]
        try:
            vgs = self.table.vgs_for_density(current / device.w, device.l, None, vs, diode=True)
        except TableError as error:
            raise ModelError(f"{name} as a diode at {self.corner.name}: {error}") from error
        return vs + float(vgs)

    # DC

    def resistance(self, name):
        return self.resistors[name].value(self.physical)

    def dc(self, split=0.0, vdd=None):
        """Node voltages and device biases at a control split x = Ib2 / (Ib1 + Ib2), with no differential input."""
        vdd = self.corner.vdd if vdd is None else vdd
        ib1, ib2 = self.control * (1 - split), self.control * split
        nodes = {"vdd": vdd, "vss": 0.0, "inp": self.vcm, "inn": self.vcm}
        nodes["iref"] = self.diode("MB", self.reference, 0.0)
        nodes["cs"] = self.diode("MS", self.control, 0.0)
        nodes["ctl1"] = self.diode("MD1", ib1, nodes["cs"])
        nodes["ctl2"] = self.diode("MD2", ib2, nodes["cs"])
        load = self.resistance("RL1")

        def side(current):
            """xa and sa of one side that carries current, with the outputs at their DC level."""
            out = vdd - load * current

            def quad(vx):
                return (self.current("M3", nodes["ctl1"], out, vx) + self.current("M4", nodes["ctl2"], out, vx)) - current

            top = max(nodes["ctl1"], nodes["ctl2"])
            low = max(top - self.vgs_range[1], self.vsb_range[0]) + 1e-6
            high = min(top, self.vsb_range[1], out - self.vds_range[0]) - 1e-6
            vx = root(quad, low, high, f"xa at {current * 1e6:.4g} uA a side at {self.corner.name}", xtol=1e-10)

            pair = self.devices["M1"]
            try:
                point = self.table.source_fed(pair.w, pair.l, current, self.vcm, vx, pair.fingers)
            except TableError as error:
                raise ModelError(f"sa at {current * 1e6:.4g} uA a side at {self.corner.name}: {error}") from error
            return out, vx, point.vs

        def balance(current):
            out, vx, vs = side(current)
            return self.current("M7", nodes["iref"], vs, 0.0) - current

        guess = self.current("M7", nodes["iref"], 0.5, 0.0)
        current = root(balance, 0.5 * guess, 1.5 * guess, f"the side current at {self.corner.name}", xtol=1e-13)
        out, vx, vs = side(current)
        nodes.update(outp=out, outn=out, xa=vx, xb=vx, sa=vs, sb=vs)
        biases = {
            "MB": self.bias("MB", nodes["iref"], nodes["iref"], 0.0),
            "MS": self.bias("MS", nodes["cs"], nodes["cs"], 0.0),
            "MD1": self.bias("MD1", nodes["ctl1"], nodes["ctl1"], nodes["cs"]),
            "MD2": self.bias("MD2", nodes["ctl2"], nodes["ctl2"], nodes["cs"]),
        }
        for name in ("M1", "M2", "M7", "M8", "M3", "M4", "M5", "M6"):
            d, g, s, _ = self.devices[name].nets
            biases[name] = self.bias(name, nodes[g], nodes[d], nodes[s])
        supply = biases["M3"].id + biases["M5"].id + biases["M4"].id + biases["M6"].id
        return Operating(self, split, vdd, nodes, biases, supply + ib1 + ib2 + self.reference, current)


@dataclasses.dataclass
class Operating:
    solver: Solver
    split: float
    vdd: float
    nodes: dict
    biases: dict
    supply: float
    side_current: float

    def network(self, wires=None):
        return Network(self, self.solver.wires if wires is None else wires)


class Network:
    """The cell's linear small-signal circuit at one operating point, in nodal form.

    Every transistor is its table gm, gmb and gds with Cgs, Cgd, Cgb, Cdb and Csb between its terminals, and its
    drain and source junctions from the layout's diffusion. Each res_xhigh_po chain is its segments with the kit's
    end capacitance, a MIM is its capacitance, and each output carries the bench's 1 pF.
    """

    GROUNDED = ("vdd", "vss")
    DRIVEN = ("inp", "inn")

    def __init__(self, operating, wires):
        self.operating = operating
        solver = operating.solver
        self.solver = solver
        names = []

        def node(name):
            if name in self.GROUNDED:
                return None
            if name not in names:
                names.append(name)
            return name

        self.conductances, self.capacitances, self.transconductances, self.charges = [], [], [], []
        self.noise_sources = []

        # transistors
        for name, device in solver.devices.items():
            d, g, s, b = (node(net) for net in device.nets)
            point = operating.biases[name]
            self.transconductances.append((d, s, g, s, point.gm))
            self.transconductances.append((d, s, b, s, point.gmb))
            self.conductances.append((d, s, point.gds))
            self.charges += charge_matrix(point, (d, g, s, b))
            drain, source = junctions(device, solver.corner, point.vd, point.vs)
            self.capacitances += [(d, b, drain), (s, b, source)]
            self.noise_sources.append((name, d, s, ("mos", point)))

        # resistor chains
        for name, resistor in solver.resistors.items():
            first, last, _ = resistor.nets
            chain = [node(first)] + [node(f"{name.lower()}_{k}") for k in range(1, resistor.segments)] + [node(last)]
            value = resistor.value(solver.physical) / resistor.segments
            body = value - resistor.heads / resistor.segments
            for a, b in zip(chain, chain[1:]):
                self.conductances.append((a, b, 1 / value))
                self.capacitances += [(a, None, resistor.end_capacitance), (b, None, resistor.end_capacitance)]
                self.noise_sources.append((name, a, b, ("res", value, body, resistor.heads / resistor.segments)))

        # bypass, loads and wiring
        self.capacitances.append((node("sa"), node("sb"), solver.bypass))
        self.capacitances += [(node("outp"), None, LOAD), (node("outn"), None, LOAD)]
        for net, value in wires.items():
            if net in names or net in self.GROUNDED or net in self.DRIVEN:
                self.capacitances.append((node(net), None, value))

        self.names = [name for name in names if name not in self.DRIVEN]
        self.index = {name: k for k, name in enumerate(self.names)}
        size = len(self.names)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.g_drive = np.zeros((size, 2))
        self.c_drive = np.zeros((size, 2))
        for a, b, value in self.conductances:
            self.stamp(self.g, self.g_drive, a, b, a, b, value)
        for a, b, value in self.capacitances:
            self.stamp(self.c, self.c_drive, a, b, a, b, value)
        for d, s, cp, cn, value in self.transconductances:
            self.stamp(self.g, self.g_drive, d, s, cp, cn, value)
        for row, column, value in self.charges:
            self.stamp(self.c, self.c_drive, row, None, column, None, value)
        self.g += GMIN * np.eye(size)

    def stamp(self, matrix, drive, row_plus, row_minus, column_plus, column_minus, value):
        """A current value * (v(column_plus) - v(column_minus)) flowing from row_plus to row_minus."""
        for row, row_sign in ((row_plus, 1), (row_minus, -1)):
            if row is None or row in self.DRIVEN:
                continue
            for column, column_sign in ((column_plus, 1), (column_minus, -1)):
                if column is None:
                    continue
                if column in self.DRIVEN:
                    drive[self.index[row], self.DRIVEN.index(column)] += row_sign * column_sign * value
                else:
                    matrix[self.index[row], self.index[column]] += row_sign * column_sign * value

    def matrix(self, frequency):
        omega = 2j * math.pi * frequency
        return self.g + omega * self.c, self.g_drive + omega * self.c_drive

    def response(self, frequency):
        """Every node's voltage for a differential input of 1 V (inp at +0.5 V, inn at -0.5 V)."""
        y, drive = self.matrix(frequency)
        return np.linalg.solve(y, -drive @ np.array([0.5, -0.5]))

    def voltage(self, solution, name):
        if name in self.GROUNDED:
            return 0.0
        if name in self.DRIVEN:
            return 0.5 if name == "inp" else -0.5
        return solution[self.index[name]]

    def gain(self, frequency):
        solution = self.response(frequency)
        return self.voltage(solution, "outp") - self.voltage(solution, "outn")

    def share(self, frequency=GAIN_FREQUENCY):
        solution = self.response(frequency)
        return abs(self.voltage(solution, "sa") - self.voltage(solution, "sb"))

    def bandwidth(self):
        """The first frequency above GAIN_FREQUENCY where the gain is 3 dB below its value there."""
        reference = 20 * math.log10(abs(self.gain(GAIN_FREQUENCY)))

        def drop(log_frequency):
            return 20 * math.log10(abs(self.gain(10 ** log_frequency))) - (reference - 3)

        grid = np.arange(math.log10(GAIN_FREQUENCY), 10.0, 0.05)
        previous = grid[0]
        for point in grid[1:]:
            if drop(point) < 0:
                return 10 ** brentq(drop, previous, point, xtol=1e-7)
            previous = point
        raise ModelError("the gain does not fall by 3 dB below 10 GHz")

    def transfers(self, frequency):
        """Differential output voltage per unit current injected into each node, from one adjoint solve."""
        y, _ = self.matrix(frequency)
        selector = np.zeros(len(self.names))
        selector[self.index["outp"]] += 1
        selector[self.index["outn"]] -= 1
        return np.linalg.solve(y.T, selector)

    def noise(self, temp):
        """Output noise density of every source over the band, in V^2/Hz, as ngspice, with the bodies and physical."""
        frequencies = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), NOISE_POINTS)
        kt4 = 4 * BOLTZMANN * (temp + ZERO_CELSIUS)
        table = self.solver.table
        parts = {}
        gains = np.array([abs(self.gain(f)) ** 2 for f in frequencies])
        adjoint = np.array([self.transfers(f) for f in frequencies])

        def transfer(a, b):
            value = np.zeros(len(frequencies), dtype=complex)
            if a is not None and a not in self.DRIVEN:
                value += adjoint[:, self.index[a]]
            if b is not None and b not in self.DRIVEN:
                value -= adjoint[:, self.index[b]]
            return np.abs(value) ** 2

        for name, a, b, source in self.noise_sources:
            power = transfer(a, b)
            if source[0] == "mos":
                point = source[1]
                if point.id < OFF_CURRENT:
                    continue
                device = self.solver.devices[name]
                vgs = max(point.vgs, table.noise_axes["vgs"][0])
                vgs = min(vgs, table.noise_axes["vgs"][-1])
                density = noise_density(table, device, vgs, point.vds, point.vs, frequencies)
                if point.vgs < table.noise_axes["vgs"][0]:
                    density = density * (point.id / max(self.solver.current(name, point.vs + vgs, point.vd, point.vs), 1e-300))
                parts.setdefault(name, {"ngspice": 0, "bodies": 0})
                parts[name]["ngspice"] = parts[name]["ngspice"] + density * power
                parts[name]["bodies"] = parts[name]["bodies"] + density * power
            else:
                _, value, body, heads = source
                parts.setdefault(name, {"ngspice": 0, "bodies": 0})
                parts[name]["ngspice"] = parts[name]["ngspice"] + kt4 * heads / value ** 2 * power
                parts[name]["bodies"] = parts[name]["bodies"] + kt4 / value * power
        return frequencies, gains, parts


def charge_matrix(point, nodes):
    """A transistor's capacitance as (row, column, value) entries: BSIM4's intrinsic charge matrix, which is not
    reciprocal (the drain's charge follows the gate far more than the gate's follows the drain), and the overlaps.

    Each entry is dQ(row)/dV(column), so the current into the device at row is j omega times the sum over columns.
    The gate row comes from the table's cgg, cgs and cgd less the overlaps, the drain and source rows from the
    table's own, and the body row and every body column from charge conservation."""
    c = point.charges
    if not c:
        raise ModelError(f"{point.name}: the table holds no charge matrix")
    overlaps = c["cgso"] + c["cgdo"] + c["cgbo"]
    rows = {
        "g": {"g": c["cgg"] - overlaps, "d": c["cgdo"] - c["cgd"], "s": c["cgso"] - c["cgs"]},
        "d": {"g": c["cdg"], "d": c["cdd"], "s": c["cds"]},
        "s": {"g": c["csg"], "d": c["csd"], "s": c["css"]},
    }
    for columns in rows.values():
        columns["b"] = -sum(columns.values())
    rows["b"] = {column: -sum(rows[row][column] for row in ("g", "d", "s")) for column in "gdsb"}
    for x, y, value in (("g", "s", c["cgso"]), ("g", "d", c["cgdo"]), ("g", "b", c["cgbo"])):
        rows[x][x] += value
        rows[x][y] -= value
        rows[y][y] += value
        rows[y][x] -= value
    node = dict(zip("dgsb", nodes))
    return [(node[row], node[column], value) for row, columns in rows.items() for column, value in columns.items()]


def noise_density(table, device, vgs, vds, vsb, frequencies):
    """Drain current noise density of a device over frequencies, log-log between the table's frequencies."""
    vds = min(max(vds, table.noise_axes["vds"][0]), table.noise_axes["vds"][-1])
    vsb = min(max(vsb, table.noise_axes["vsb"][0]), table.noise_axes["vsb"][-1])
    return np.asarray(table.noise_at(device.w, device.l, vgs, vds, vsb, frequencies, device.fingers), dtype=float)


def integrate(frequencies, density):
    # A source whose transfer cancels exactly (the mirror's common noise) has a density of zero.
    return noise.integrate(frequencies, np.maximum(density, 1e-300))


# Figures

def law(solver, splits=SPLITS):
    """Signed gain at 1 kHz at each split, the law error in percent of Gmax and the split where it falls."""
    gains = []
    for step in range(splits):
        split = step / (splits - 1)
        gains.append(solver.dc(split).network().gain(GAIN_FREQUENCY).real)
    gmax = abs(gains[0])

    # The symmetric cell cancels exactly at Ib1 = Ib2 and errs alike at x and 1 - x, so the solver's last digits
    # would pick the written gain and the worst split. Round both far below any figure, and ties go to the first split.
    gains = [round(gain, 12) for gain in gains]
    errors = [round(abs(gain / gmax - (1 - 2 * step / (splits - 1))) * 100, 9) for step, gain in enumerate(gains)]
    worst = max(range(splits), key=lambda step: errors[step])
    return gains, errors[worst], worst / (splits - 1)


def feedthrough(solver):
    """The sigma of the residual gain at Ib1 = Ib2 over Gmax, from the threshold mismatch of the diodes and the quad,
    and the quad's slope factor."""
    operating = solver.dc(0.5)
    quad = operating.biases["M3"]
    slope = quad.id / (solver.ut * quad.gm)
    devices = solver.devices
    diode = VT_MISMATCH / math.sqrt(devices["MD1"].area)
    pair = VT_MISMATCH / math.sqrt(devices["M3"].area)
    sigma = FEEDTHROUGH_CALIBRATION * math.sqrt(8 * diode ** 2 + 4 * pair ** 2) / (4 * slope * solver.ut)
    return sigma, slope


def saturation(operating):
    """VDS less the saturation voltage of each device, taken as VGS - VTH in strong inversion and 4 UT below."""
    ut = operating.solver.ut
    margins = {}
    for name, point in operating.biases.items():
        if point.id < 1e-9:
            continue
        margins[name] = point.vds - max(point.vgs - point.vth, 0.0) - 4 * ut
    return margins


def figures(network, temp):
    gain = network.gain(GAIN_FREQUENCY)
    frequencies, gains, parts = network.noise(temp)
    ngspice = sum(part["ngspice"] for part in parts.values())
    bodies = sum(part["bodies"] for part in parts.values())
    shares = {}
    total = integrate(frequencies, bodies / gains)
    for group, members in GROUPS.items():
        power = sum((parts[name]["bodies"] for name in members if name in parts), np.zeros(len(frequencies)))
        shares[group] = integrate(frequencies, np.maximum(power, 1e-300) / gains) / total
    return {
        "gain_max_db": 20 * math.log10(abs(gain)),
        "bandwidth_mhz": network.bandwidth() * 1e-6,
        "degeneration_share": network.share(),
        "input_noise_uv": math.sqrt(total) * 1e6,
        "input_noise_ngspice_uv": math.sqrt(integrate(frequencies, ngspice / gains)) * 1e6,
    }, shares


def predict(design, corner, tables_folder=None, wires=None):
    """Every predicted figure of one corner, in the sets without wiring, with wiring and physical."""
    wires = wiring(design) if wires is None else wires
    solver = Solver(design, corner, tables_folder)
    operating = solver.dc(0.0)
    schematic, shares = figures(operating.network({}), corner.temp)
    with_wires, _ = figures(operating.network(wires), corner.temp)
    gains, law_error, worst = law(solver)
    sigma, slope = feedthrough(solver)
    common = {
        "supply_current_ua": operating.supply * 1e6,
        "law_error_pct": law_error,
        "law_worst_split": worst,
        "feedthrough_sigma": sigma,
        "feedthrough_3sigma": 3 * sigma,
    }
    physical_solver = Solver(design, corner, tables_folder, physical=True)
    physical_operating = physical_solver.dc(0.0)
    physical, _ = figures(physical_operating.network(wires), corner.temp)
    physical_schematic, _ = figures(physical_operating.network({}), corner.temp)
    keep = ("gain_max_db", "bandwidth_mhz", "input_noise_uv")
    return {
        "conditions": {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd, "res": corner.res,
                       "cap": corner.cap, "table": corner.table, "kind": corner.kind},
        "schematic": {**common, **schematic},
        "wiring": {**common, **with_wires},
        "physical": {name: physical[name] for name in keep},
        "physical_schematic": {name: physical_schematic[name] for name in keep},
        "nodes": {name: operating.nodes[name] for name in circuit.PROBED + ("ctl1", "ctl2", "iref", "outp", "outn")},
        "side_current_ua": operating.side_current * 1e6,
        "slope_factor": slope,
        "law_gains": gains,
        "noise_shares": shares,
        "saturation_margin_v": saturation(operating),
    }


def every_corner(design, tables_folder=None, names=None):
    wires = wiring(design)
    found = {}
    for corner in corners.everything():
        if names and corner.name not in names:
            continue
        start = time.monotonic()
        found[corner.name] = predict(design, corner, tables_folder, wires)
        figures = found[corner.name]["schematic"]
        print(f"model: {corner.name} ({corner.label}): {figures['supply_current_ua']:.1f} uA, "
              f"{figures['gain_max_db']:.2f} dB, {figures['bandwidth_mhz']:.1f} MHz, {figures['input_noise_uv']:.2f} uV, "
              f"law {figures['law_error_pct']:.2f}%, in {time.monotonic() - start:.1f} s", flush=True)
    return found
