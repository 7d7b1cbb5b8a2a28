"""Device table look-up"""

import json
import math
import pathlib
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import tables
from .tables import TableError

FORMAT = 1
KIT = "sky130A"
PREFIX = "sky130_fd_pr__"
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
CORNERS = ("tt_27", "ss_85", "ss_m40", "ff_m40", "ff_85", "sf_27", "fs_27")
FOLDER = pathlib.Path(__file__).resolve().parent.parent / "build" / "tables"

AXES = ("l", "vsb", "vds", "vgs")
NOISE_AXES = ("noise_l", "noise_vsb", "noise_vds", "noise_vgs")
LABELS = {"l": ("L", "um"), "vsb": ("VSB", "V"), "vds": ("VDS", "V"), "vgs": ("VGS", "V")}
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb", "vth")
DERIVED = ("density", "gm_id", "n", "ft", "gain")
LOGARITHMIC = ("id", "gm", "gds", "gmb")
TEXTS = ("device", "kit", "corner", "process", "ngspice", "units", "notes")
NUMBERS = ("width", "temp", "format")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# Points within this distance of a grid edge (V or um) count as on the edge, so that
# sums such as vg - vs that land on an edge by rounding are not refused.
EDGE = 1e-9
LENGTH_MATCH = 1e-6
VOLTAGE_TOLERANCE = 1e-10


def device_name(device):
    """The short device name (nfet_g5v0d10v5) for a short or a full kit name."""
    short = str(device).removeprefix(PREFIX)
    if short not in DEVICES:
        raise TableError(f"unknown device {device!r}, the tables hold {', '.join(DEVICES)}")
    return short


def find(device, corner, folder=None, kit=KIT):
    """The table file of a device at a corner (tt_27, ss_m40, ...) in folder (build/tables of the project by default)."""
    if kit != KIT:
        raise TableError(f"unknown kit {kit!r}, the tables are built for {KIT}")
    short = device_name(device)
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, the tables cover {', '.join(CORNERS)}")
    path = pathlib.Path(FOLDER if folder is None else folder) / f"{short}_{corner}.npz"
    if not path.is_file():
        raise TableError(f"no table {path} (make tables builds it)")
    return path


def corner_temperature(corner):
    return float(corner.split("_", 1)[1].replace("m", "-"))


@dataclass(frozen=True)
class OperatingPoint:
    """A device at one bias, with currents, conductances and capacitances for its whole width.

    Node voltages vg, vd and vs are taken from the body, so for the pfet they are
    magnitudes measured down from its body. rs is the source resistor of a degenerated
    device (0 when there is none).
    """

    w: float
    l: float
    fingers: int
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    csb: float
    vth: float
    rs: float = 0.0

    @property
    def vs(self):
        return self.vsb

    @property
    def vg(self):
        return self.vsb + self.vgs

    @property
    def vd(self):
        return self.vsb + self.vds

    @property
    def finger_width(self):
        return self.w / self.fingers

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def density(self):
        return self.id / self.w

    @property
    def gm_effective(self):
        """Drain current per gate volt with the far end of rs and the drain at signal ground."""
        return self.gm / (1 + (self.gm + self.gmb + self.gds) * self.rs)


class Interpolant:
    """Linear interpolation on a grid, in log of the value where every corner of a cell is positive."""

    def __init__(self, axes, values, logarithmic):
        self.keep = [index for index, axis in enumerate(axes) if len(axis) > 1]
        shape = [len(axes[index]) for index in self.keep] + list(values.shape[len(axes):])
        values = values.reshape(shape)
        self.constant = None
        if not self.keep:
            self.constant = values
            return
        grid = [axes[index] for index in self.keep]
        self.linear = RegularGridInterpolator(grid, values, bounds_error=False, fill_value=np.nan)
        self.log = None
        if logarithmic:
            with np.errstate(divide="ignore", invalid="ignore"):
                logs = np.where(values > 0, np.log(values), np.nan)
            self.log = RegularGridInterpolator(grid, logs, bounds_error=False, fill_value=np.nan)

    def __call__(self, coordinates):
        if self.constant is not None:
            return np.broadcast_to(self.constant, coordinates[0].shape + self.constant.shape).copy()
        shape = coordinates[0].shape
        points = np.stack([coordinates[index].ravel() for index in self.keep], axis=-1)
        if self.log is None:
            values = self.linear(points)
        else:
            values = np.exp(self.log(points))

            # Fall back to linear in cells with a zero or negative corner (id at VDS = 0)
            missing = ~np.isfinite(values).reshape(len(points), -1).all(axis=-1)
            if missing.any():
                values[missing] = self.linear(points[missing])
        return values.reshape(shape + values.shape[1:])


class Table:
    """One device at one corner, read from a table file of format 1.

    Every quantity is held for one instance of width `width` um and scaled by W / width,
    where W is the total width over all fingers. ngspice evaluates the kit's model for
    each finger at the finger width W / fingers, so the scaling is exact only when the
    finger width equals the table's width. At other finger widths the kit's width bins
    and its narrow-width threshold term move the result, gds per width most (by about a
    fifth between 7 um and 15 um fingers at tt and L = 1 um). The junction capacitance
    is not in the tables either (ad, as, pd and ps are 0 in the sweeps). For the pfet
    every voltage is a magnitude.

    L must be one of the table's lengths unless interpolate_l is set. Each length falls
    in its own model bin, so a quantity between two lengths is a blend of two models,
    interpolated linearly in log(L).
    """

    def __init__(self, path, arrays):
        self.path = pathlib.Path(path)
        self.arrays = arrays
        self.axes = {name: arrays[name] for name in AXES}
        self.noise_axes = {name: arrays[f"noise_{name}"] for name in AXES}
        self.device = arrays["device"]
        self.name = device_name(self.device)
        self.kit = arrays["kit"]
        self.corner = arrays["corner"]
        self.process = arrays["process"]
        self.temp = arrays["temp"]
        self.width = arrays["width"]
        self.ngspice = arrays["ngspice"]
        self.notes = arrays["notes"]
        self.units = arrays["units"]
        self.frequencies = arrays["noise_frequencies"]
        self.thermal_voltage = BOLTZMANN * (self.temp + ZERO_CELSIUS) / CHARGE
        self.interpolants = {}

    def __repr__(self):
        return f"Table({self.name} {self.corner}, {self.path})"

    @property
    def lengths(self):
        return tuple(float(length) for length in self.axes["l"])

    # Loading

    @classmethod
    def open(cls, device, corner, folder=None, kit=KIT):
        """The table of a device at a corner, found with find() and loaded."""
        table = cls.load(find(device, corner, folder, kit))
        if table.name != device_name(device) or table.corner != corner:
            raise TableError(f"{table.path} holds {table.name} at {table.corner}, not {device} at {corner}")
        return table

    @classmethod
    def load(cls, path):
        """Read a table file and check its format, raising TableError for any fault."""
        path = pathlib.Path(path)
        if not path.is_file():
            raise TableError(f"no table {path} (make tables builds it)")
        content = tables.read_table(path)
        arrays = {name: str(content[name]) for name in TEXTS}
        arrays |= {name: np.asarray(content[name]).item() for name in NUMBERS}
        arrays |= {name: np.asarray(content[name], dtype=float) for name in AXES + NOISE_AXES + ("noise_frequencies",)}
        arrays |= {name: np.asarray(content[name], dtype=float) for name in QUANTITIES + ("sid",)}
        arrays["units"] = json.loads(arrays["units"])
        return cls(path, arrays)

    # Look-up

    def at(self, quantity, w, l, vgs, vds, vsb, fingers=1, interpolate_l=False):
        """A quantity of a device of total width w (um) and length l (um) at one bias or an array of them.

        Table quantities are id (A), gm, gds, gmb (S), cgg, cgs, cgd, cdb, csb (F) and
        vth (V, not scaled). Derived ones are density (id / w, A/um), gm_id (1/V),
        n (1 / (UT gm_id), the slope factor, meaningful in weak inversion only),
        ft (gm / (2 pi cgg), Hz) and gain (gm / gds). A point outside the grid raises
        TableError.
        """
        scale = self.scale(w, fingers)
        if quantity in QUANTITIES:
            value = self.interpolate(quantity, l, vgs, vds, vsb, interpolate_l)
            return value if quantity == "vth" else value * scale
        if quantity not in DERIVED:
            raise TableError(f"unknown quantity {quantity!r}, the tables give {', '.join(QUANTITIES + DERIVED)}")

        # Derive from table quantities
        def get(name):
            return self.interpolate(name, l, vgs, vds, vsb, interpolate_l)

        if quantity == "density":
            return get("id") / self.width
        if quantity == "gm_id":
            return get("gm") / get("id")
        if quantity == "n":
            return get("id") / (self.thermal_voltage * get("gm"))
        if quantity == "ft":
            return get("gm") / (2 * math.pi * get("cgg"))
        return get("gm") / get("gds")

    def noise(self, w, l, vgs, vds, vsb, fingers=1, interpolate_l=False):
        """Drain current noise density (A^2/Hz) at the table's two frequencies, last axis of the result."""
        scale = self.scale(w, fingers)
        return self.interpolate("sid", l, vgs, vds, vsb, interpolate_l) * scale

    def operating_point(self, w, l, vgs, vds, vsb, fingers=1, interpolate_l=False, rs=0.0):
        """Every table quantity of the device at one bias, as an OperatingPoint."""
        values = {name: float(self.at(name, w, l, vgs, vds, vsb, fingers, interpolate_l)) for name in QUANTITIES}
        return OperatingPoint(w=float(w), l=float(l), fingers=int(fingers), vgs=float(vgs), vds=float(vds), vsb=float(vsb),
                              rs=float(rs), **values)

    # Inverse cases

    def bias_for_density(self, density, l, vds, vsb, interpolate_l=False):
        """The VGS (V) at which the drain current per width is density (A/um) at this VDS and VSB."""
        density = finite_scalar(density, "current density")
        if density <= 0:
            raise TableError(f"current density must be positive, not {density:g} A/um")
        target = math.log(density * self.width)
        low, high = self.axes["vgs"][0], self.axes["vgs"][-1]

        def mismatch(vgs):
            current = float(self.interpolate("id", l, vgs, vds, vsb, interpolate_l))
            return math.log(max(current, 1e-300)) - target

        if mismatch(low) > 0 or mismatch(high) < 0:
            reach = [math.exp(mismatch(vgs) + target) / self.width for vgs in (low, high)]
            raise TableError(f"{density:.4g} A/um is outside the {reach[0]:.4g} A/um to {reach[1]:.4g} A/um that "
                             f"VGS {low:g} V to {high:g} V gives at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V "
                             f"in {self.path.name}")
        return brentq(mismatch, low, high, xtol=VOLTAGE_TOLERANCE)

    def with_current(self, w, l, id, vd, vs, fingers=1, interpolate_l=False):
        """The device carrying id (A) with its drain at vd and its source at vs (V from the body), gate solved."""
        id = finite_scalar(id, "drain current")
        self.scale(w, fingers)
        vgs = self.bias_for_density(id / w, l, vd - vs, vs, interpolate_l)
        return self.operating_point(w, l, vgs, vd - vs, vs, fingers, interpolate_l)

    def source_fed(self, w, l, id, vg, vd, fingers=1, interpolate_l=False):
        """The device with gate at vg and drain at vd whose source a current source feeds with id (A), source solved.

        Voltages are taken from the body, and the source voltage is also VSB.
        """
        id, vg, vd = finite_scalar(id, "drain current"), finite_scalar(vg, "gate voltage"), finite_scalar(vd, "drain voltage")
        if id <= 0:
            raise TableError(f"drain current must be positive, not {id:g} A")
        self.scale(w, fingers)
        target = math.log(id)

        def mismatch(vs):
            current = float(self.at("id", w, l, vg - vs, vd - vs, vs, fingers, interpolate_l))
            return math.log(max(current, 1e-300)) - target

        where = f"ID = {id:.4g} A, VG = {vg:g} V, VD = {vd:g} V in {self.path.name}"
        vs = self.solve_source(mismatch, vg, vd, [], where)
        return self.operating_point(w, l, vg - vs, vd - vs, vs, fingers, interpolate_l)

    def degenerated(self, w, l, vg, vd, rs, vsource=0.0, fingers=1, interpolate_l=False):
        """The device with gate at vg, drain at vd and a resistor rs (ohm) from its source to a node at vsource.

        Voltages are taken from the body (0 V for the nfet). The source voltage is solved
        so that the drain current equals (vs - vsource) / rs, with VSB = vs.
        """
        vg, vd = finite_scalar(vg, "gate voltage"), finite_scalar(vd, "drain voltage")
        rs, vsource = finite_scalar(rs, "source resistance"), finite_scalar(vsource, "source node voltage")
        if rs < 0:
            raise TableError(f"source resistance must not be negative, not {rs:g} ohm")
        if rs == 0:
            return self.operating_point(w, l, vg - vsource, vd - vsource, vsource, fingers, interpolate_l)
        self.scale(w, fingers)

        def mismatch(vs):
            return float(self.at("id", w, l, vg - vs, vd - vs, vs, fingers, interpolate_l)) - (vs - vsource) / rs

        where = f"VG = {vg:g} V, VD = {vd:g} V, RS = {rs:g} ohm to {vsource:g} V in {self.path.name}"
        vs = self.solve_source(mismatch, vg, vd, [(vsource, "the source node")], where)
        return self.operating_point(w, l, vg - vs, vd - vs, vs, fingers, interpolate_l, rs=rs)

    def solve_source(self, mismatch, vg, vd, lows, where):
        """The source voltage where mismatch(vs) crosses zero, bracketed inside the grid and above every bound in lows."""
        vgs, vds, vsb = self.axes["vgs"], self.axes["vds"], self.axes["vsb"]
        lows = lows + [(vsb[0], "VSB"), (vg - vgs[-1], "VGS"), (vd - vds[-1], "VDS")]
        highs = [(vsb[-1], "VSB"), (vg - vgs[0], "VGS"), (vd - vds[0], "VDS")]
        low, low_limit = max(lows, key=lambda item: item[0])
        high, high_limit = min(highs, key=lambda item: item[0])
        if low > high + EDGE:
            raise TableError(f"no source voltage keeps the device inside the grid at {where}")
        high = max(low, high)
        if mismatch(low) < 0:
            raise TableError(f"the source voltage lies below {low:.4g} V, where {low_limit} leaves the grid, at {where}")
        if mismatch(high) > 0:
            raise TableError(f"the source voltage lies above {high:.4g} V, where {high_limit} leaves the grid, at {where}")
        return low if low == high else brentq(mismatch, low, high, xtol=VOLTAGE_TOLERANCE)

    # Grid

    def scale(self, w, fingers):
        w = finite_scalar(w, "width")
        if w <= 0:
            raise TableError(f"width must be positive, not {w:g} um")
        if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
            raise TableError(f"fingers must be a positive whole number, not {fingers!r}")
        return w / self.width

    def interpolate(self, name, l, vgs, vds, vsb, interpolate_l):
        """A table array at one point or a broadcast set of points, for one instance of the table's width."""
        noise = name == "sid"
        axes = self.noise_axes if noise else self.axes
        inputs = (l if interpolate_l else 1.0, vsb, vds, vgs)
        points = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in inputs))
        coordinates = [self.clip(axis, axes[axis], value) for axis, value in zip(AXES[1:], points[1:])]

        # Match or interpolate the length
        if interpolate_l:
            key = (name, None)
            coordinates.insert(0, np.log(self.clip("l", axes["l"], points[0])))
        else:
            key = (name, self.length_index(axes["l"], l, noise))

        interpolant = self.interpolants.get(key)
        if interpolant is None:
            values = self.arrays[name]
            grid = [axes[axis] for axis in AXES[1:]]
            if key[1] is None:
                grid.insert(0, np.log(axes["l"]))
            else:
                values = values[key[1]]
            interpolant = Interpolant(grid, values, logarithmic=noise or name in LOGARITHMIC)
            self.interpolants[key] = interpolant

        values = interpolant(coordinates)
        if not np.all(np.isfinite(values)):
            raise TableError(f"{name} is not finite at L = {l}, VGS = {vgs}, VDS = {vds}, VSB = {vsb} in {self.path.name}")
        return float(values) if values.ndim == 0 else values

    def length_index(self, lengths, l, noise):
        l = finite_scalar(l, "L")
        matches = np.flatnonzero(np.abs(lengths - l) <= LENGTH_MATCH)
        if not len(matches):
            grid = "noise lengths" if noise else "lengths"
            raise TableError(f"L = {l:g} um is not one of the table's {grid} "
                             f"({', '.join(f'{value:g}' for value in lengths)} um) in {self.path.name}, "
                             f"and interpolate_l is not set")
        return int(matches[0])

    def clip(self, axis, values, point):
        label, unit = LABELS[axis]
        low, high = values[0], values[-1]
        outside = (point < low - EDGE) | (point > high + EDGE) | ~np.isfinite(point)
        if np.any(outside):
            bad = np.atleast_1d(point)[np.atleast_1d(outside)][0]
            raise TableError(f"{label} = {bad:.6g} {unit} is outside the table's range "
                             f"{low:g} {unit} to {high:g} {unit} in {self.path.name}")
        return np.clip(point, low, high)


def finite_scalar(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise TableError(f"{what} must be a number, not {value!r}") from error
    if not math.isfinite(number):
        raise TableError(f"{what} must be finite, not {value!r}")
    return number


# Format checks

# Corners

def worst(tables, quantity, *args, pick=min, **kwargs):
    """The least (pick=min) or greatest (pick=max) value over several corners, and the corner that gives it.

    tables is a mapping from corner to Table or a sequence of tables. quantity is a name
    for Table.at, called with the other arguments, or a function of a table and the
    other arguments. Ties go to the first corner.
    """
    if pick not in (min, max):
        raise TableError(f"pick must be min or max, not {pick!r}")
    items = list(tables.items()) if isinstance(tables, Mapping) else [(table.corner, table) for table in tables]
    if not items:
        raise TableError("no tables to compare")
    values = []
    for corner, table in items:
        value = table.at(quantity, *args, **kwargs) if isinstance(quantity, str) else quantity(table, *args, **kwargs)
        value = finite_scalar(value, f"{quantity} at {corner}")
        values.append((value, corner))
    return pick(values, key=lambda item: item[0])
