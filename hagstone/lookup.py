"""Device table look-up"""

import bisect
import json
import math
import pathlib
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator
from scipy.optimize import brentq

from . import tables
from .tables import TableError

FORMAT = tables.FORMAT
KIT = tables.KIT
PREFIX = tables.PREFIX
DEVICES = tables.DEVICES
CORNERS = tuple(tables.CORNERS)
FOLDER = pathlib.Path(__file__).resolve().parent.parent / "build" / "tables"

AXES = ("l", "vsb", "vds", "vgs")
NOISE_AXES = ("noise_l", "noise_vsb", "noise_vds", "noise_vgs")
LABELS = {"l": ("L", "um"), "vsb": ("VSB", "V"), "vds": ("VDS", "V"), "vgs": ("VGS", "V")}
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb", "vth")
# the intrinsic charge rows and overlaps (tables.CHARGES), looked up with at() like the quantities above
CHARGES = tables.CHARGES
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

# A frequency within this fraction of the table's first or last counts as on it
FREQUENCY_MATCH = 1e-9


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
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, the tables cover {', '.join(CORNERS)}")
    return float(tables.CORNERS[corner][1])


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
        logs = None
        if logarithmic:
            with np.errstate(divide="ignore", invalid="ignore"):
                logs = np.where(values > 0, np.log(values), np.nan)
            self.log = RegularGridInterpolator(grid, logs, bounds_error=False, fill_value=np.nan)
        # For one point at a time: the grid as lists and the arrays with the point's axes first
        self.grid = [list(map(float, axis)) for axis in grid]
        self.values = values
        self.logs = logs

    def __call__(self, coordinates):
        if self.constant is not None:
            return np.broadcast_to(self.constant, coordinates[0].shape + self.constant.shape).copy()
        shape = coordinates[0].shape
        if not shape:
            return self.one([float(value) for value in coordinates])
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

    def one(self, coordinates):
        if self.constant is not None:
            return np.array(self.constant, dtype=float)
        return self.point([coordinates[index] for index in self.keep])

    def point(self, point):
        """The same linear interpolation at one point, without the array machinery (the model's solves call it
        thousands of times). A point is inside the grid, since the table's clip has held it there."""
        cells, weights = [], []
        for axis, value in zip(self.grid, point):
            index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            cells.append(index)
            weights.append((value - axis[index]) / (axis[index + 1] - axis[index]))
        if self.logs is not None:
            found = self.blend(self.logs, cells, weights)
            if np.all(np.isfinite(found)):
                return np.exp(found)
        return self.blend(self.values, cells, weights)

    @staticmethod
    def blend(array, cells, weights):
        block = array[tuple(slice(index, index + 2) for index in cells)]
        if block.ndim == len(cells):
            # one value a grid point: the same sums on plain numbers
            block = block.tolist()
            for weight in weights:
                block = Interpolant.mix(block[0], block[1], weight)
            return np.float64(block)
        for weight in weights:
            block = block[0] * (1 - weight) + block[1] * weight
        return np.asarray(block)

    @staticmethod
    def mix(first, second, weight):
        if isinstance(first, list):
            return [Interpolant.mix(a, b, weight) for a, b in zip(first, second)]
        return first * (1 - weight) + second * weight


# tables read in this process, by path, size and time of change; the cell's corners need fourteen at most
LOADED = {}
LOADED_MOST = 32


class Table:
    """One device at one corner, read from a table file of the current format.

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
        self.ranges = {axis: (float(values[0]), float(values[-1])) for axis, values in self.axes.items()}
        self.noise_ranges = {axis: (float(values[0]), float(values[-1])) for axis, values in self.noise_axes.items()}
        self.logarithms = {}
        self.diagonals = {}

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
        """Read a table file and check its format, raising TableError for any fault.

        A file read before and unchanged since (same size and time of change) is not read again, so the sizer's
        candidates share one table and its interpolants."""
        path = pathlib.Path(path)
        if not path.is_file():
            raise TableError(f"no table {path} (make tables builds it)")
        status = path.stat()
        key = (str(path.resolve()), status.st_size, status.st_mtime_ns)
        if key not in LOADED:
            if len(LOADED) >= LOADED_MOST:
                LOADED.clear()
            LOADED[key] = cls.read(path)
        return LOADED[key]

    @classmethod
    def read(cls, path):
        content = tables.read_table(path)
        arrays = {name: str(content[name]) for name in TEXTS}
        arrays |= {name: np.asarray(content[name]).item() for name in NUMBERS}
        arrays |= {name: np.asarray(content[name], dtype=float) for name in AXES + NOISE_AXES + ("noise_frequencies",)}
        arrays |= {name: np.asarray(content[name], dtype=float) for name in QUANTITIES + CHARGES + ("sid",)}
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
        if quantity in QUANTITIES or quantity in CHARGES:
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
        """Drain current noise density (A^2/Hz) at the table's frequencies, last axis of the result."""
        scale = self.scale(w, fingers)
        return self.interpolate("sid", l, vgs, vds, vsb, interpolate_l) * scale

    def noise_at(self, w, l, vgs, vds, vsb, frequencies, fingers=1, interpolate_l=False):
        """Drain current noise density (A^2/Hz) at any frequencies from the table's first to its last.

        The result has the shape of the broadcast bias followed by that of frequencies.
        log sid follows a monotone cubic (PCHIP) in log f through the table's frequencies,
        which keeps the bend of the flicker corner that a power law per decade cuts off.
        """
        try:
            wanted = np.asarray(frequencies, dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError(f"frequencies must be numbers, not {frequencies!r}") from error
        known = np.log(self.frequencies)
        flat = wanted.ravel()
        bad = ~np.isfinite(flat) | (flat <= 0)
        if not bad.any():
            logs = np.log(flat)
            bad = (logs < known[0] - FREQUENCY_MATCH) | (logs > known[-1] + FREQUENCY_MATCH)
        if bad.any():
            first = int(np.flatnonzero(bad)[0])
            raise TableError(f"frequency {flat[first]:.6g} Hz{at_point((first,) if wanted.ndim else ())} is outside "
                             f"the table's {self.frequencies[0]:g} Hz to {self.frequencies[-1]:g} Hz in {self.path.name}")

        density = np.log(self.noise(w, l, vgs, vds, vsb, fingers, interpolate_l))
        curve = PchipInterpolator(known, density, axis=-1)
        values = np.exp(curve(np.clip(logs, known[0], known[-1]).reshape(wanted.shape)))
        return float(values) if values.ndim == 0 else values

    def operating_point(self, w, l, vgs, vds, vsb, fingers=1, interpolate_l=False, rs=0.0):
        """Every table quantity of the device at one bias, as an OperatingPoint."""
        values = {name: float(self.at(name, w, l, vgs, vds, vsb, fingers, interpolate_l)) for name in QUANTITIES}
        return OperatingPoint(w=float(w), l=float(l), fingers=int(fingers), vgs=float(vgs), vds=float(vds), vsb=float(vsb),
                              rs=float(rs), **values)

    # Inverse cases

    def bias_for_density(self, density, l, vds, vsb, interpolate_l=False):
        """The VGS (V) at which the drain current per width is density (A/um) at this VDS and VSB."""
        density = finite_scalar(density, "current density")
        return float(self.vgs_for_density(density, l, vds, vsb, interpolate_l=interpolate_l))

    def vgs_for_density(self, density, l, vds, vsb, diode=False, interpolate_l=False):
        """The VGS (V) at which the drain current per width is density (A/um), over broadcast arrays.

        With diode set, the drain is on the gate (VDS = VGS) and vds must be None. At a fixed
        VDS the look-up's log id is a straight line in VGS between two grid values, so the
        solve inverts that line exactly. With VDS = VGS it is a parabola between the grid
        values of VGS and VDS, which the solve inverts through its midpoint, and a fixed
        count of bisection steps settles any point that the parabola leaves more than
        VOLTAGE_TOLERANCE from its current.
        """
        if diode != (vds is None):
            raise TableError("a diode has VDS = VGS, so vds must be None with diode set and a number without it")
        density, vds, vsb = self.bias_arrays({"density": density, "vds": vds, "vsb": vsb})
        bad = ~np.isfinite(density) | (density <= 0)
        if bad.any():
            first = first_point(bad)
            raise TableError(f"current density must be positive and finite, not {density[first]:g} A/um"
                             f"{at_point(first)}")
        target = np.log(density * self.width)

        # log id at every grid value of VGS, and of VDS too for a diode
        if diode:
            gates, diagonal = self.diagonal("id")
            vsb = self.clip("vsb", self.axes["vsb"], vsb)
            logs, = self.blend(l, [(self.axes["vsb"], vsb)], interpolate_l, diagonal)
        else:
            gates = self.axes["vgs"]
            logs, values = self.gate_rows("id", l, vds, vsb, interpolate_l)
            lines = np.isfinite(logs[..., :-1]) & np.isfinite(logs[..., 1:])
            with np.errstate(divide="ignore"):
                logs = np.where(np.isfinite(logs), logs, np.log(np.maximum(values, 0)))

        # Find the step of the grid that holds each target
        start, end = logs[..., :-1], logs[..., 1:]
        inside = (start <= target[..., None]) & (end >= target[..., None]) & (end > start)
        outside = ~inside.any(axis=-1)
        if outside.any():
            first = first_point(outside)
            reach = np.exp(logs[first][[0, -1]]) / self.width
            drain = "VDS = VGS" if diode else f"VDS = {vds[first]:g} V"
            raise TableError(f"{density[first]:.4g} A/um{at_point(first)} is outside the {reach[0]:.4g} A/um to "
                             f"{reach[1]:.4g} A/um that VGS {gates[0]:g} V to {gates[-1]:g} V gives at L = {l:g} um, "
                             f"{drain}, VSB = {vsb[first]:g} V in {self.path.name}")
        step = np.argmax(inside, axis=-1)[..., None]
        low, high = gates[step[..., 0]], gates[step[..., 0] + 1]
        start, end = (np.take_along_axis(side, step, axis=-1)[..., 0] for side in (start, end))

        # Invert the line, in log id or, where a corner of the step is not positive, in id
        if diode:
            result = self.invert_parabola(l, vsb, interpolate_l, target, low, high, start, end)
        else:
            line = np.take_along_axis(lines, step, axis=-1)[..., 0]
            below, above = (np.take_along_axis(values, step + shift, axis=-1)[..., 0] for shift in (0, 1))
            fraction = np.where(line, (target - start) / (end - start), (np.exp(target) - below) / (above - below))
            result = low + (high - low) * fraction
        return float(result) if result.ndim == 0 else result

    def invert_parabola(self, l, vsb, interpolate_l, target, low, high, start, end):
        """The VGS in [low, high] of a diode where log id, a parabola in VGS from start to end, reaches target."""
        current = self.along_diagonal("id", l, vsb, interpolate_l)
        middle = current((low + high) / 2)
        a = 2 * start - 4 * middle + 2 * end
        b = -3 * start + 4 * middle - end
        c = start - target
        with np.errstate(divide="ignore", invalid="ignore"):
            root = np.sqrt(np.maximum(b * b - 4 * a * c, 0))
            curved = np.where(b >= 0, 2 * c / (-b - root), (-b + root) / (2 * a))
            fraction = np.where(np.abs(a) > 1e-12 * np.abs(b), curved, -c / b)
        result = low + (high - low) * np.clip(np.nan_to_num(fraction, nan=0.5), 0, 1)

        # Settle by bisection the points that the parabola left off their current, where a corner is not positive
        slope = (end - start) / (high - low)
        missed = np.abs(current(result) - target) > VOLTAGE_TOLERANCE * slope
        if missed.any():
            current = self.along_diagonal("id", l, vsb[missed], interpolate_l)
            below, above, wanted = low[missed], high[missed], target[missed]
            for _ in range(math.ceil(math.log2(np.max(above - below) / VOLTAGE_TOLERANCE))):
                middle = (below + above) / 2
                rising = current(middle) < wanted
                below, above = np.where(rising, middle, below), np.where(rising, above, middle)
            result = np.array(result, dtype=float)
            result[missed] = (below + above) / 2
        return result

    def bias_for_gm_id(self, gm_id, l, vds, vsb, interpolate_l=False):
        """VGS (V) and current density (A/um) at which gm/ID is gm_id (1/V) at this L, VDS and VSB.

        Takes broadcast arrays. gm/ID is not monotonic in VGS for every device (the
        thick-oxide nfet's levels off in weak inversion and peaks again near threshold),
        so a gm/ID that more than one VGS of the grid's range gives is refused with the
        VGS values that give it, as is a gm/ID that none gives. The answers are exact for
        the look-up, because log gm and log id are straight lines in VGS between grid values.
        """
        gm_id, vds, vsb = self.bias_arrays({"gm/ID": gm_id, "vds": vds, "vsb": vsb})
        bad = ~np.isfinite(gm_id) | (gm_id <= 0)
        if bad.any():
            first = first_point(bad)
            raise TableError(f"gm/ID must be positive and finite, not {gm_id[first]:g} 1/V{at_point(first)}")

        # log(gm/ID) at every VGS of the grid, less the target
        gates = self.axes["vgs"]
        ratio = self.gate_rows("gm", l, vds, vsb, interpolate_l)[0] - self.gate_rows("id", l, vds, vsb, interpolate_l)[0]
        undefined = ~np.isfinite(ratio).any(axis=-1)
        if undefined.any():
            first = first_point(undefined)
            raise TableError(f"gm/ID is not defined over VGS at L = {l:g} um, VDS = {vds[first]:g} V, "
                             f"VSB = {vsb[first]:g} V in {self.path.name}")
        excess = ratio - np.log(gm_id)[..., None]

        # Count the grid points on the target and the steps across it
        on = excess == 0
        across = excess[..., :-1] * excess[..., 1:] < 0
        count = on.sum(axis=-1) + across.sum(axis=-1)
        wrong = count != 1
        if wrong.any():
            first = first_point(wrong)
            where = (f"gm/ID = {gm_id[first]:g} 1/V{at_point(first)}, L = {l:g} um, VDS = {vds[first]:g} V, "
                     f"VSB = {vsb[first]:g} V in {self.path.name}")
            if count[first] == 0:
                span = np.exp(ratio[first])
                raise TableError(f"no VGS from {gates[0]:g} V to {gates[-1]:g} V gives {where}, "
                                 f"where gm/ID runs from {np.nanmin(span):.4g} to {np.nanmax(span):.4g} 1/V")
            answers = crossings(gates, excess[first])
            raise TableError(f"{count[first]} VGS values give {where}: "
                             f"{', '.join(f'{value:.4f} V' for value in answers)}; the mode refuses to pick one")

        # Take the one grid point or step of each bias
        step = np.argmax(across, axis=-1)
        start = np.take_along_axis(excess, step[..., None], axis=-1)[..., 0]
        end = np.take_along_axis(excess, step[..., None] + 1, axis=-1)[..., 0]
        with np.errstate(divide="ignore", invalid="ignore"):
            vgs = gates[step] + (gates[step + 1] - gates[step]) * start / (start - end)
        vgs = np.where(on.any(axis=-1), gates[np.argmax(on, axis=-1)], vgs)
        density = self.interpolate("id", l, vgs, vds, vsb, interpolate_l) / self.width
        if vgs.ndim == 0:
            return float(vgs), float(density)
        return vgs, density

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

    def bias_arrays(self, named):
        """Named numbers or arrays as float arrays broadcast to one shape, None passed through."""
        given = {name: np.asarray(value, dtype=float) for name, value in named.items() if value is not None}
        try:
            arrays = dict(zip(given, np.broadcast_arrays(*given.values())))
        except ValueError as error:
            raise TableError(f"{', '.join(given)} must broadcast to one shape: {error}") from error
        return [arrays.get(name) for name in named]

    def gate_rows(self, name, l, vds, vsb, interpolate_l):
        """A table array at every grid value of VGS for broadcast L, VDS and VSB: its log blend and its plain blend.

        The blends weigh the grid's rows as the Interpolant does, so between two grid values
        of VGS the look-up follows a straight line in log (or in value, where the log blend
        is not finite because a corner is not positive).
        """
        vsb = self.clip("vsb", self.axes["vsb"], np.asarray(vsb, dtype=float))
        vds = self.clip("vds", self.axes["vds"], np.asarray(vds, dtype=float))
        if name not in self.logarithms:
            with np.errstate(divide="ignore", invalid="ignore"):
                self.logarithms[name] = np.where(self.arrays[name] > 0, np.log(self.arrays[name]), np.nan)
        return self.blend(l, [(self.axes["vsb"], vsb), (self.axes["vds"], vds)], interpolate_l,
                          self.logarithms[name], self.arrays[name])

    def diagonal(self, name):
        """The log of a table array along VDS = VGS at every grid L and VSB, at every grid value of VGS and VDS.

        Returns the gate voltages and the logs, [nL, nB, nV]. Between two of these gate
        voltages the look-up's log is a parabola.
        """
        if name not in self.diagonals:
            vgs, vds = self.axes["vgs"], self.axes["vds"]
            gates = np.union1d(vgs, vds)
            gates = gates[(gates >= max(vgs[0], vds[0])) & (gates <= min(vgs[-1], vds[-1]))]
            vsb, gate = np.meshgrid(self.axes["vsb"], gates, indexing="ij")
            with np.errstate(divide="ignore"):
                logs = np.stack([np.log(self.interpolant(name, length, False)([vsb, gate, gate]))
                                 for length in self.axes["l"]])
            self.diagonals[name] = gates, logs
        return self.diagonals[name]

    def blend(self, l, fixed, interpolate_l, *arrays):
        """Rows of arrays [nL, ..., n] blended at broadcast points on the fixed axes after L, as the Interpolant weighs them.

        fixed lists (axis, point) for each axis after L, the points inside the grid. L is
        matched, or with interpolate_l blended in log L.
        """
        if interpolate_l:
            lengths = self.clip("l", self.axes["l"], np.full(np.shape(fixed[0][1]), finite_scalar(l, "L")))
            fixed = [(np.log(self.axes["l"]), np.log(lengths))] + fixed
        else:
            index = self.length_index(self.axes["l"], l, False)
            arrays = [array[index] for array in arrays]

        # Lower grid index and weight of the upper one on each fixed axis
        places = []
        for axis, point in fixed:
            if len(axis) == 1:
                places.append((np.zeros(point.shape, dtype=int), np.zeros(point.shape)))
                continue
            lower = np.clip(np.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2)
            places.append((lower, (point - axis[lower]) / (axis[lower + 1] - axis[lower])))

        # Blend the rows at the corners of each point's cell
        blends = [0.0] * len(arrays)
        for corner in np.ndindex(*(2,) * len(places)):
            weight, rows = 1.0, []
            for (lower, upper), side, (axis, _) in zip(places, corner, fixed):
                weight = weight * (upper if side else 1 - upper)
                rows.append(np.minimum(lower + side, len(axis) - 1))
            weight = np.asarray(weight)[..., None]
            with np.errstate(invalid="ignore"):
                blends = [blend + weight * array[tuple(rows)] for blend, array in zip(blends, arrays)]
        return blends

    def along_diagonal(self, name, l, vsb, interpolate_l):
        """A function of VGS that gives the log of a table array with the drain on the gate, at fixed L and VSB."""
        fixed = [np.asarray(self.clip("vsb", self.axes["vsb"], vsb))]
        if interpolate_l:
            fixed.insert(0, np.log(self.clip("l", self.axes["l"], np.full(fixed[0].shape, finite_scalar(l, "L")))))
        interpolant = self.interpolant(name, l, interpolate_l)

        def value(vgs):
            vgs = np.broadcast_to(vgs, fixed[-1].shape)
            with np.errstate(divide="ignore", invalid="ignore"):
                return np.log(interpolant(fixed + [vgs, vgs]))

        return value

    def scale(self, w, fingers):
        w = finite_scalar(w, "width")
        if w <= 0:
            raise TableError(f"width must be positive, not {w:g} um")
        if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
            raise TableError(f"fingers must be a positive whole number, not {fingers!r}")
        return w / self.width

    def interpolate(self, name, l, vgs, vds, vsb, interpolate_l):
        """A table array at one point or a broadcast set of points, for one instance of the table's width."""
        axes = self.noise_axes if name == "sid" else self.axes
        if not interpolate_l and all(isinstance(value, (float, int)) for value in (vgs, vds, vsb)):
            return self.interpolate_one(name, l, (vsb, vds, vgs))
        inputs = (l if interpolate_l else 1.0, vsb, vds, vgs)
        points = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in inputs))
        coordinates = [self.clip(axis, axes[axis], value) for axis, value in zip(AXES[1:], points[1:])]
        if interpolate_l:
            coordinates.insert(0, np.log(self.clip("l", axes["l"], points[0])))

        values = self.interpolant(name, l, interpolate_l)(coordinates)
        if not np.all(np.isfinite(values)):
            raise TableError(f"{name} is not finite at L = {l}, VGS = {vgs}, VDS = {vds}, VSB = {vsb} in {self.path.name}")
        return float(values) if values.ndim == 0 else values

    def interpolate_one(self, name, l, point):
        """interpolate() at one bias given as plain numbers, with the same checks and the same result."""
        coordinates = []
        for axis, value in zip(AXES[1:], point):
            low, high = self.ranges[axis] if name != "sid" else self.noise_ranges[axis]
            value = float(value)
            if not (low - EDGE <= value <= high + EDGE):
                label, unit = LABELS[axis]
                raise TableError(f"{label} = {value:.6g} {unit} is outside the table's range "
                                 f"{low:g} {unit} to {high:g} {unit} in {self.path.name}")
            coordinates.append(min(max(value, low), high))
        values = self.interpolant(name, l, False).one(coordinates)
        if not np.all(np.isfinite(values)):
            vsb, vds, vgs = point
            raise TableError(f"{name} is not finite at L = {l}, VGS = {vgs}, VDS = {vds}, VSB = {vsb} in {self.path.name}")
        return float(values) if values.ndim == 0 else values

    def interpolant(self, name, l, interpolate_l):
        """The Interpolant of a table array at one length, or over log L with interpolate_l, built once."""
        noise = name == "sid"
        axes = self.noise_axes if noise else self.axes
        key = (name, None if interpolate_l else self.length_index(axes["l"], l, noise))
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
        return interpolant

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


def first_point(mask):
    """The index of the first true element of a boolean array, as a tuple."""
    return tuple(int(index) for index in np.unravel_index(int(np.flatnonzero(mask.ravel())[0]), mask.shape))


def at_point(index):
    """' at point (i, j)' for an element of an array, nothing for a single value."""
    return f" at point {index}" if index else ""


def crossings(gates, excess):
    """Every VGS where a quantity that is linear between grid points crosses zero."""
    found = list(gates[excess == 0])
    for index in np.flatnonzero(excess[:-1] * excess[1:] < 0):
        start, end = excess[index], excess[index + 1]
        found.append(gates[index] + (gates[index + 1] - gates[index]) * start / (start - end))
    return sorted(found)


def finite_scalar(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise TableError(f"{what} must be a number, not {value!r}") from error
    if not math.isfinite(number):
        raise TableError(f"{what} must be finite, not {value!r}")
    return number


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
