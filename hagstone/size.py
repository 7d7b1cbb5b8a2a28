"""Sizer of the Gilbert synapse"""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import random
import sys
import time

import numpy as np

from . import corners, lookup, model, parasitics, predict
from .layout import passives
from .tables import TableError

NFET = "nfet_g5v0d10v5"
DESIGN = corners.ROOT / "build" / "size" / "gilbert.json"
GENERATOR = ("hagstone size (hagstone/size.py on the device tables, with its predictions from hagstone/model.py); "
             "do not edit, run make design")

# The sizer's own targets. Each is a design choice of this project, never a limit of the specification.
TARGETS = {
    # Predicted 3-sigma feedthrough: signoff takes |mean| + 3 sigma of 30 samples, and a true 0.026 misses the
    # 0.031623 row in about one run in ten, so the model aims lower (design review R17).
    "feedthrough_3sigma": 0.023,
    # Room kept below vdd at ctl1, ctl2 and iref, at every corner's own supply: a pfet_g5v0d10v5 mirror of the
    # synapse row will feed each, and a simple mirror at up to 0.25 V overdrive stays saturated with 4 UT
    # (0.1 V) beyond it and 0.15 V left for the row's wiring drop and the mirror's threshold spread.
    "room_v": 0.5,
    # Input common-mode window over which every row is held, about the nominal common mode: a synapse row
    # drives many cells from one bias, so each cell must tolerate its neighbours' and the driver's spread.
    "common_mode_v": 1.5,
    "common_mode_window_v": 0.15,
    # Least saturation margin (VDS less VGS - VTH, less 4 UT) of every conducting device, at 3.0 V and 3.6 V.
    "saturation_v": 0.0,
    # Share of the input voltage across RD at tt: the gain then rests on the ratio RL / RD of two res_xhigh_po
    # (architecture, "Degeneration and its bypass"). The sizer aims a little above a third, so that the rounding
    # of RD to its drawing grid does not drop the share under it.
    "degeneration_share": 0.34,
    # Noise budget: each group's share of the input noise power (architecture, "Noise budget").
    "noise_shares": {"input pair": 0.35, "tails": 0.20, "degeneration": 0.15, "loads": 0.15,
                     "quad, diodes and level": 0.15},
    # Current per square of the level diode MS (A): low enough that cs, and with it xa and ctl1, sits near a
    # threshold above vss, which gives the control inputs their room.
    "level_density": 1.0e-6,
    # Tail mirror ratio: the reference is an eighth of a side, a few percent of the supply.
    "mirror_ratio": 8,
    # Longest diode: the control current is the least at which the diodes reach their gate area at this length,
    # since every uA of it is supply current and the feedthrough, not the current, sets the diodes' area.
    "diode_length": 8.0,
    # Share of the feedthrough variance given to the quad; the diodes take the rest with the larger area,
    # since they load only the quad gates, which the differential signal does not drive.
    "quad_feedthrough_share": 0.75,
}

# How far inside each limit of the specification the sizer keeps its figures, each covering the model's error.
# Law error keeps the prediction tolerance of make predict (design review R18). Gain keeps 0.2 dB, three times the
# model's largest gain error against ngspice on the first cut's schematic (0.06 dB). Bandwidth keeps the prediction
# tolerance of 5%, which also holds the wiring estimate's error against extraction. Supply current and noise keep
# their prediction tolerances; neither binds.
MARGINS = {
    "supply_current": ("relative", predict.TOLERANCES["supply_current_ua"].limit),
    "gain_max": ("absolute", 0.2),
    "bandwidth": ("relative", predict.TOLERANCES["bandwidth_mhz"].limit),
    "input_noise": ("relative", predict.TOLERANCES["input_noise_uv"].limit),
    "law_error": ("absolute", predict.TOLERANCES["law_error_pct"].limit),
}

# Fixed shapes of the units: every nfet finger is the tables' width, so no width bin moves gds.
FINGERS = {"M1": 2, "quad": 4, "diode": 2, "tail": 2, "level": 2}
LENGTHS = {"M1": 1.0, "tail": 4.0, "level": 4.0}
LEAST_LENGTH = 1.0          # quad and diodes: L of 1 um or more, against DIBL (architecture, "weak inversion")
RD_SEGMENTS, RD_WIDTH, RD_GRID = 2, 5.73, 0.05
RL_SEGMENTS, RL_WIDTH, RL_GRID = 2, 1.41, 0.01
MIM_GRID = 0.01

# The search: a grid of four axes in order of supply current, then a local search with a fixed seed.
GRID = {
    "side_current": [40e-6, 50e-6, 55e-6, 60e-6, 65e-6, 70e-6, 75e-6, 80e-6, 90e-6],
    "input_density": [0.12e-6, 0.18e-6, 0.27e-6, 0.375e-6],
    "quad_density": [0.12e-6, 0.18e-6, 0.24e-6, 0.30e-6],
    "diode_ratio": [1.0, 1.4, 1.8],
}
STEPS = {"side_current": 1e-6, "input_density": 0.01e-6, "quad_density": 0.01e-6, "diode_ratio": 0.1}
SEED = 20261222
LOCAL_TRIES = 30
EVALUATIONS = 600           # cap on the count of candidate evaluations, grid and local search together
# the other end of the supply range, for a corner at the high (True) or low (False) end
OTHER_SUPPLY = {True: 3.0, False: 3.6}
WIDENING_PASSES = 4         # the input pair's widening to its noise share, solved again as its density falls
LOAD_PASSES = 3             # RL is set from the least gain; a pass that finds a lesser gain elsewhere resets it


# the stages of a candidate's check, cheapest first
STAGES = ("bias_checks", "gain_checks", "wiring_checks", "law_checks")


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    side_current: float
    input_density: float
    quad_density: float
    diode_ratio: float

    def label(self):
        return (f"side {self.side_current * 1e6:.4g} uA, M1 {self.input_density * 1e6:.4g} uA/um, "
                f"quad {self.quad_density * 1e6:.4g} uA/sq, diodes x{self.diode_ratio:.3g}")


@dataclasses.dataclass
class Check:
    """One row or target at one corner: the figure, its bound and whether it holds."""

    row: str
    corner: str
    value: float
    bound: float
    sense: str      # "max" or "min"
    limit: float    # the specification's limit, or the target's own value where no row stands behind it

    @property
    def ok(self):
        return self.value <= self.bound if self.sense == "max" else self.value >= self.bound

    @property
    def slack(self):
        scale = abs(self.bound) or 1.0
        return (self.bound - self.value) / scale if self.sense == "max" else (self.value - self.bound) / scale


@dataclasses.dataclass
class Verdict:
    point: Point
    design: dict
    checks: list
    supply: float = math.inf
    error: str = ""

    @property
    def feasible(self):
        return not self.error and bool(self.checks) and all(check.ok for check in self.checks)

    @property
    def failed(self):
        return [check for check in self.checks if not check.ok]

    def least_slack(self):
        return min((check.slack for check in self.checks), default=-math.inf)


def keep(first, second):
    """Of two candidates, the feasible one with less supply current; on equal current the one with more slack,
    and on a full tie the first."""
    if first is None or not first.feasible:
        return second if second is not None and second.feasible else first
    if second is None or not second.feasible:
        return first
    if round(second.supply, 12) < round(first.supply, 12):
        return second
    if round(second.supply, 12) == round(first.supply, 12) and second.least_slack() > first.least_slack():
        return second
    return first


def bound(limit, sense, margin):
    """The bound a figure must meet: the limit moved inwards by the margin."""
    if margin is None:
        return limit
    kind, amount = margin
    step = amount * abs(limit) if kind == "relative" else amount
    return limit - step if sense == "max" else limit + step


# Limits

@dataclasses.dataclass(frozen=True)
class Limits:
    supply: float
    gain: float
    bandwidth: float
    noise: float
    law: float
    feedthrough: float


def read_limits(path=predict.LIMITS, supply=None):
    """The rows that the sizer holds, from the locked specification; supply may be tightened by an option."""
    try:
        rows = predict.read_limits(path)
    except (predict.PredictError, corners.CornerError) as error:
        raise SizingError(str(error)) from error

    def value(row, key):
        try:
            return float(rows[row][key])
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: the row {row} has no {key} limit") from error

    found = Limits(value("supply_current", "max"), value("gain_max", "min"), value("bandwidth", "min"),
                   value("input_noise", "max"), value("law_error", "max"), value("feedthrough", "max"))
    if supply is not None:
        if not supply > 0:
            raise SizingError(f"the supply limit must be positive, not {supply:g} uA")
        found = dataclasses.replace(found, supply=min(found.supply, supply))
    return found


# Sizes from a point

def nfet(length, fingers, units):
    from .tables import WIDTH
    return {"w": round(WIDTH * fingers * units, 4), "l": length, "fingers": fingers, "finger_width": WIDTH,
            "units": units}


def even_up(value):
    return max(2, 2 * math.ceil(value / 2 - 1e-9))


def grid_up(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 6)


class Sizer:
    def __init__(self, limits, tables_folder=None, names=None, say=print):
        self.limits = limits
        self.folder = tables_folder
        self.corners = [corner for corner in corners.everything() if not names or corner.name in names]
        if not self.corners:
            raise SizingError("no corner to size at")
        self.say = say
        self.order = [(stage, corner.name) for stage in STAGES for corner in self.corners]
        self.tables = {corner.name: self.table(corner) for corner in self.corners}
        self.typical = self.tables.get("tt") or self.tables[self.corners[0].name]
        self.lengths = [float(length) for length in self.typical.axes["l"]]
        # the corner whose gain sets RL first: the least-gain crossing where the configuration has it
        least = next((corner for corner in self.corners if corner.name == "ss_hot_low_passives"), self.corners[0])
        centre, half = TARGETS["common_mode_v"], TARGETS["common_mode_window_v"]
        self.pilot = f"{least.name}/physical/{round(centre - half, 6):g}"
        self.wires = {}
        self.count = 0
        self.rejections = {}
        self.drawn_cache = {}
        self.verdicts = {}
        self.binding = {}
        self.budgets = {}
        self.areas = {}

    def table(self, corner):
        try:
            path = lookup.find(NFET, corner.table, self.folder)
        except TableError as error:
            raise SizingError(f"the table of {NFET} at {corner.table}: {error}") from error
        try:
            table = lookup.Table.load(path)
        except (TableError, OSError, ValueError, KeyError) as error:
            raise SizingError(f"the table {path} can't be read: {error}") from error
        if table.name != lookup.device_name(NFET) or table.corner != corner.table:
            raise SizingError(f"the table {path} holds {table.name} at {table.corner}, not {NFET} at {corner.table}")
        return table

    def table_length(self, least):
        for length in self.lengths:
            if length >= max(least, LEAST_LENGTH) - 1e-9:
                return length
        return None

    def feedthrough_budget(self, density):
        """The sum 8 / AD + 4 / AQ (1/um^2) that keeps the 3-sigma feedthrough at its target, at the corner where
        n UT of a quad device at this current per square is least."""
        if density in self.budgets:
            return self.budgets[density]
        least = math.inf
        for name, table in self.tables.items():
            try:
                vgs = table.vgs_for_density(density / LEAST_LENGTH, LEAST_LENGTH, 1.5, 1.1)
                least = min(least, 1 / table.at("gm_id", table.width, LEAST_LENGTH, float(vgs), 1.5, 1.1))
            except TableError as error:
                raise SizingError(f"the quad at {density * 1e6:.3g} uA per square at {name}: {error}") from error
        sigma = TARGETS["feedthrough_3sigma"] / 3 / model.FEEDTHROUGH_CALIBRATION
        self.budgets[density] = (sigma * 4 * least / model.VT_MISMATCH) ** 2
        return self.budgets[density]

    def derive(self, point, load=None, noise=True):
        """Every size and the bias of a point, with RL at load ohm a side (a first guess without it). Without noise,
        the noise budget's bounds are left out, which move no current: the search orders its grid so."""
        side = point.side_current
        devices = {}

        # input pair at its current per width, or wider where its share of the noise budget asks more area
        from .tables import WIDTH
        width = side / point.input_density
        pair = nfet(LENGTHS["M1"], FINGERS["M1"], even_up(width / (WIDTH * FINGERS["M1"])))
        # the noise per area moves a little as the current per width falls, so the widening is solved again
        for done in range(WIDENING_PASSES + 1 if noise else 0):
            least = self.pair_area(pair, side)
            if pair["w"] * pair["l"] >= least:
                break
            if done == WIDENING_PASSES:
                raise SizingError(f"the input pair does not reach its share of the noise budget in {WIDENING_PASSES} "
                                  f"widenings ({pair['w']:g} um against {least:.0f} um2)")
            pair = nfet(LENGTHS["M1"], FINGERS["M1"], even_up(least / pair["l"] / (WIDTH * FINGERS["M1"])))
        devices["M1"] = devices["M2"] = pair

        # tails: the mirror's ratio in fingers of the tables' width
        ratio = TARGETS["mirror_ratio"]
        devices["M7"] = devices["M8"] = nfet(LENGTHS["tail"], FINGERS["tail"], ratio)
        devices["MB"] = nfet(LENGTHS["tail"], FINGERS["tail"], 1)

        # quad and diodes from the feedthrough budget, at table lengths
        budget = self.feedthrough_budget(point.quad_density)
        quad_area = 4 / (TARGETS["quad_feedthrough_share"] * budget)
        squares = side / point.quad_density
        length = self.table_length(math.sqrt(quad_area / squares))
        if length is None:
            raise SizingError(f"the quad needs {quad_area:.0f} um2 at {squares:.0f} squares, longer than any table")
        # the plan's four quad rows take an even count of units of each device
        units = even_up(squares * length / (WIDTH * FINGERS["quad"]))
        quad = nfet(length, FINGERS["quad"], units)
        for name in ("M3", "M4", "M5", "M6"):
            devices[name] = quad
        density = side / (quad["w"] / quad["l"])
        diode_area = 8 / ((1 - TARGETS["quad_feedthrough_share"]) * budget)
        length = TARGETS["diode_length"]
        if length not in self.lengths:
            raise SizingError(f"the diodes' length of {length:g} um is not a table length")
        units = even_up(diode_area / length / (WIDTH * FINGERS["diode"]))
        diode = nfet(length, FINGERS["diode"], units)
        devices["MD1"] = devices["MD2"] = diode
        control = point.diode_ratio * density * diode["w"] / diode["l"]
        units = max(1, round(control / TARGETS["level_density"] * LENGTHS["level"] / (WIDTH * FINGERS["level"])))
        devices["MS"] = nfet(LENGTHS["level"], FINGERS["level"], units)

        # degeneration from the share at tt, bypass from fT of M1 there
        point_tt = self.input_point(pair, side)
        gm, gmb = point_tt.gm, point_tt.gmb
        share = TARGETS["degeneration_share"]
        rd = 2 * share / (gm - share * (gm + gmb))
        segment = grid_up(passives.xhigh_po_length(rd / RD_SEGMENTS, RD_WIDTH), RD_GRID)
        rd = RD_SEGMENTS * passives.xhigh_po_resistance(RD_WIDTH, segment)
        greatest = self.greatest_rd(gm, gmb) if noise else math.inf
        if rd > greatest:
            raise SizingError(f"RD of {rd:.0f} ohm for the degeneration share is past the {greatest:.0f} ohm "
                              f"that its share of the noise budget allows")
        devices["RD"] = {"w": RD_WIDTH, "l": segment, "units": RD_SEGMENTS, "ohms": round(rd, 1)}
        ft = gm / (2 * math.pi * point_tt.cgg)
        bypass = 1 / (2 * math.pi * rd * ft)
        mim = max(grid_up(passives.mim_size(bypass / 2), MIM_GRID), passives.MIM_MIN_SIDE) \
            if bypass / 2 > passives.mim_capacitance(passives.MIM_MIN_SIDE, passives.MIM_MIN_SIDE) else passives.MIM_MIN_SIDE
        for name in ("CD1", "CD2"):
            devices[name] = {"w": mim, "l": mim, "farads": passives.mim_capacitance(mim, mim)}

        # loads: a first guess from the gain limit at tt, or the value the gain solve asks
        if load is None:
            gain = 10 ** ((self.limits.gain + MARGINS["gain_max"][1]) / 20)
            load = 1.3 * gain * (1 + (gm + gmb) * rd / 2) / gm
        segment = grid_up(passives.xhigh_po_length(load / RL_SEGMENTS, RL_WIDTH), RL_GRID)
        rl = RL_SEGMENTS * passives.xhigh_po_resistance(RL_WIDTH, segment)
        if noise and rl > self.greatest_rl():
            raise SizingError(f"RL of {rl:.0f} ohm is past the {self.greatest_rl():.0f} ohm that its share of the "
                              f"noise budget allows at the least gain")
        for name in ("RL1", "RL2"):
            devices[name] = {"w": RL_WIDTH, "l": segment, "units": RL_SEGMENTS, "ohms": round(rl, 1)}

        order = ("M1", "M2", "RD", "CD1", "CD2", "M7", "M8", "MB", "M3", "M4", "M5", "M6", "MD1", "MD2", "MS", "RL1", "RL2")
        return {
            "bias": {
                "side_current_ua": round(side * 1e6, 6),
                "control_current_ua": round(control * 1e6, 6),
                "reference_current_ua": round(side / ratio * 1e6, 6),
                "input_common_mode_v": TARGETS["common_mode_v"],
            },
            "devices": {name: dict(devices[name]) for name in order},
        }

    # The noise budget's bounds on the input pair, RD and RL, each from its share of the budget's power

    def allowed(self, group):
        """A group's part of the noise budget, in V rms."""
        budget = bound(self.limits.noise, "max", MARGINS["input_noise"]) * 1e-6
        return budget * math.sqrt(TARGETS["noise_shares"][group])

    def pair_area(self, pair, side):
        """The least gate area (um2) of each input device for the pair's share: the pair's input noise over the
        band, from every corner's noise table at its own source-fed bias, falls as 1 / (W L) at a fixed current
        per width."""
        key = (pair["w"], pair["l"], pair["fingers"], side)
        if key in self.areas:
            return self.areas[key]
        frequencies = np.logspace(math.log10(model.BAND[0]), math.log10(model.BAND[1]), model.NOISE_POINTS)
        worst = 0.0
        for name, table in self.tables.items():
            try:
                point = table.source_fed(pair["w"], pair["l"], side, TARGETS["common_mode_v"], 1.1, pair["fingers"])
                density = table.noise_at(pair["w"], pair["l"], point.vgs, point.vds, point.vsb, frequencies,
                                         pair["fingers"])
            except TableError as error:
                raise SizingError(f"the input pair's noise at {name}: {error}") from error
            worst = max(worst, 2 * model.integrate(frequencies, density / point.gm ** 2))
        self.areas[key] = pair["w"] * pair["l"] * worst / self.allowed("input pair") ** 2
        return self.areas[key]

    def greatest_rd(self, gm, gmb):
        """RD whose thermal noise, referred to the input as (gm + gmb) / gm of itself, fills its share at 85 C."""
        kt4 = 4 * model.BOLTZMANN * (max(corner.temp for corner in self.corners) + model.ZERO_CELSIUS)
        band = model.BAND[1] - model.BAND[0]
        return self.allowed("degeneration") ** 2 / (kt4 * band * ((gm + gmb) / gm) ** 2)

    def greatest_rl(self):
        """RL (each side) whose thermal noise, both loads referred through the least allowed gain, fills its share
        at the hottest corner."""
        kt4 = 4 * model.BOLTZMANN * (max(corner.temp for corner in self.corners) + model.ZERO_CELSIUS)
        band = model.BAND[1] - model.BAND[0]
        gain = 10 ** (bound(self.limits.gain, "min", MARGINS["gain_max"]) / 20)
        return self.allowed("loads") ** 2 * gain ** 2 / (2 * kt4 * band)

    def input_gm(self, design):
        point = self.input_point(design["devices"]["M1"], design["bias"]["side_current_ua"] * 1e-6)
        return point.gm, point.gmb

    def input_point(self, pair, side):
        """M1 at tt with its source fed by the side current and its drain near the first cut's xa (1.1 V)."""
        try:
            return self.typical.source_fed(pair["w"], pair["l"], side, TARGETS["common_mode_v"], 1.1, pair["fingers"])
        except TableError as error:
            raise SizingError(f"the input pair at {side * 1e6:.3g} uA: {error}") from error

    # Evaluation

    def wiring(self, design):
        key = json.dumps(design["devices"], sort_keys=True)
        if key not in self.wires:
            try:
                self.wires[key] = parasitics.wiring(design)
            except Exception as error:
                raise SizingError(f"the layout plan of the candidate: {error}") from error
        return self.wires[key]

    def evaluate(self, point, full=False):
        """The candidate of a point with RL from its least gain, judged at every corner; stops at the first miss
        unless full. A point judged before is not judged again."""
        if not full and point in self.verdicts:
            return self.verdicts[point]
        verdict = self.evaluate_new(point, full)
        if not full:
            self.verdicts[point] = verdict
        return verdict

    def evaluate_new(self, point, full):
        self.count += 1
        try:
            design = self.derive(point)
        except (SizingError, ValueError) as error:
            return Verdict(point, {}, [], error=str(error))
        for _ in range(LOAD_PASSES):
            try:
                design = self.derive(point, self.load_for(design))
            except (SizingError, ValueError, model.ModelError, TableError) as error:
                return Verdict(point, design, [], error=str(error))
            verdict = self.judge(point, design, full)
            gains = [check for check in verdict.checks if check.row == "gain_max" and not check.ok]
            if not gains or verdict.error:
                return verdict
            self.pilot = min(gains, key=lambda check: check.slack).corner
        return verdict

    def load_for(self, design):
        """RL (ohm a side) that puts the least gain at the pilot corner on its bound, gain taken as RL times the
        cell's transconductance."""
        corner_name, set_name, common = self.pilot.split("/")
        corner = next(corner for corner in self.corners if corner.name == corner_name)
        solver = model.Solver(self.with_common(design, float(common)), corner, self.folder,
                              physical=set_name == "physical")
        gain = abs(solver.dc(0.0).network({}).gain(model.GAIN_FREQUENCY))
        wanted = 10 ** (bound(self.limits.gain, "min", MARGINS["gain_max"]) / 20)
        return design["devices"]["RL1"]["ohms"] * wanted / gain * 1.0005

    @staticmethod
    def with_common(design, common):
        changed = dict(design)
        changed["bias"] = dict(design["bias"], input_common_mode_v=common)
        return changed

    def judge(self, point, design, full):
        """Every check of a candidate, stage by stage at each corner. The stage and corner that last rejected a
        candidate go first, so that a hopeless candidate costs one look."""
        checks = []
        verdict = Verdict(point, design, checks)
        solvers = {}
        try:
            for stage, name in list(self.order):
                corner = next(corner for corner in self.corners if corner.name == name)
                for check in getattr(self, stage)(design, corner, solvers):
                    checks.append(check)
                    if not check.ok:
                        self.rejections[check.row] = self.rejections.get(check.row, 0) + 1
                        self.order.remove((stage, name))
                        self.order.insert(0, (stage, name))
                        if not full:
                            return verdict
        except (SizingError, model.ModelError, TableError, ValueError) as error:
            verdict.error = str(error)
            return verdict
        supplies = [check.value for check in checks if check.row == "supply_current"]
        verdict.supply = max(supplies) * 1e-6
        return verdict

    def solvers(self, design, corner, cache, common=None, physical=False):
        key = (corner.name, common, physical)
        if key not in cache:
            used = design if common is None else self.with_common(design, common)
            solver = model.Solver(used, corner, self.folder, physical=physical)
            cache[key] = (solver, solver.dc(0.0))
        return cache[key]

    def commons(self):
        centre, half = TARGETS["common_mode_v"], TARGETS["common_mode_window_v"]
        return (None, round(centre - half, 6), round(centre + half, 6))

    def bias_checks(self, design, corner, cache):
        solver, operating = self.solvers(design, corner, cache)
        name = corner.name
        supply = operating.supply * 1e6
        yield Check("supply_current", name, supply, bound(self.limits.supply, "max", MARGINS["supply_current"]),
                    "max", self.limits.supply)
        for pin in ("ctl1", "iref"):
            room = corner.vdd - operating.nodes[pin]
            yield Check(f"room:{pin}", name, room, TARGETS["room_v"], "min", TARGETS["room_v"])
        # the supply moves only the outputs, so the window's ends are judged at the corner's own supply
        for common in self.commons():
            supplies = (corner.vdd,) if common is not None else (corner.vdd, OTHER_SUPPLY[corner.vdd > 3.3])
            for vdd in supplies:
                used, operating = self.solvers(design, corner, cache, common)
                if vdd != corner.vdd:
                    operating = used.dc(0.0, vdd=vdd)
                margins = model.saturation(operating)
                device = min(sorted(margins), key=lambda item: margins[item])
                where = f"{name}/{vdd:g} V" + ("" if common is None else f"/{common:g} V")
                yield Check(f"saturation:{device}", where, margins[device], TARGETS["saturation_v"], "min",
                            TARGETS["saturation_v"])
        if name == "tt":
            share = operating.network({}).share()
            yield Check("degeneration_share", name, share, 1 / 3, "min", 1 / 3)

    def gain_checks(self, design, corner, cache):
        for common in self.commons():
            for physical in (False, True):
                _, operating = self.solvers(design, corner, cache, common, physical)
                gain = 20 * math.log10(abs(operating.network({}).gain(model.GAIN_FREQUENCY)))
                where = f"{corner.name}/{'physical' if physical else 'wiring'}/" \
                        f"{TARGETS['common_mode_v'] if common is None else common:g}"
                yield Check("gain_max", where, gain, bound(self.limits.gain, "min", MARGINS["gain_max"]), "min",
                            self.limits.gain)
                # the bandwidth without wiring bounds the one with it from above, so a miss here is final
                if common is None:
                    bandwidth = operating.network({}).bandwidth() * 1e-6
                    yield Check("bandwidth", where.replace("wiring", "schematic").replace("physical", "physical schematic"),
                                bandwidth, bound(self.limits.bandwidth, "min", MARGINS["bandwidth"]), "min",
                                self.limits.bandwidth)

    def wiring_checks(self, design, corner, cache):
        wires = self.wiring(design)
        for common in self.commons():
            for physical in (False, True):
                _, operating = self.solvers(design, corner, cache, common, physical)
                network = operating.network(wires)
                where = f"{corner.name}/{'physical' if physical else 'wiring'}/" \
                        f"{TARGETS['common_mode_v'] if common is None else common:g}"
                yield Check("bandwidth", where, network.bandwidth() * 1e-6,
                            bound(self.limits.bandwidth, "min", MARGINS["bandwidth"]), "min", self.limits.bandwidth)
                if common is None and physical:
                    figures, shares = model.figures(network, corner.temp)
                    noise = figures["input_noise_uv"]
                    yield Check("input_noise", where, noise, bound(self.limits.noise, "max", MARGINS["input_noise"]),
                                "max", self.limits.noise)
                    allowed = bound(self.limits.noise, "max", MARGINS["input_noise"])
                    for group, share in TARGETS["noise_shares"].items():
                        part = noise * math.sqrt(shares[group])
                        limit = allowed * math.sqrt(share)
                        yield Check(f"noise:{group}", where, part, limit, "max", limit)

    def law_checks(self, design, corner, cache):
        solver, _ = self.solvers(design, corner, cache)
        _, error, _ = model.law(solver)
        yield Check("law_error", corner.name, error, bound(self.limits.law, "max", MARGINS["law_error"]), "max",
                    self.limits.law)
        sigma, _ = model.feedthrough(solver)
        yield Check("feedthrough", corner.name, 3 * sigma, TARGETS["feedthrough_3sigma"], "max", self.limits.feedthrough)

    # Search

    def drawn(self, point):
        """The supply current (A) that a point draws by design: two sides, its control current and the reference,
        or None where its sizes can't be drawn."""
        if point not in self.drawn_cache:
            try:
                bias = self.derive(point, noise=False)["bias"]
                self.drawn_cache[point] = 1e-6 * (2 * bias["side_current_ua"] + bias["control_current_ua"]
                                                  + bias["reference_current_ua"])
            except (SizingError, ValueError, TableError):
                self.drawn_cache[point] = None
        return self.drawn_cache[point]

    def search(self, grid=GRID, seed=SEED, tries=LOCAL_TRIES, cap=EVALUATIONS):
        start = time.monotonic()
        points = [Point(*values) for values in product(*grid.values())]
        drawable = [point for point in points if self.drawn(point) is not None]
        if not drawable:
            raise SizingError(f"none of the {len(points)} grid points can be drawn on the tables")
        drawable.sort(key=lambda point: round(self.drawn(point), 12))
        under = [point for point in drawable if self.drawn(point) <= self.limits.supply * 1e-6]
        if not under:
            raise SizingError(f"no grid point draws less than the supply limit of {self.limits.supply:g} uA "
                              f"(the least draws {self.drawn(drawable[0]) * 1e6:.1f} uA): supply_current binds")
        best = None
        self.say(f"size: grid of {len(points)} points on {len(grid)} axes, {len(under)} under the supply limit, "
                 f"tried in order of supply current")
        for point in under:
            if best is not None and best.feasible and self.drawn(point) > self.drawn(best.point) + 1e-12:
                break
            if self.count >= cap:
                self.say(f"size: stopped at the cap of {cap} evaluations")
                break
            verdict = self.evaluate(point)
            self.progress(verdict, start)
            best = keep(best, verdict)
        if best is None or not best.feasible:
            raise SizingError(self.infeasible())
        self.say(f"size: grid best {best.point.label()}, {best.supply * 1e6:.2f} uA, after {self.count} evaluations")

        # local search below the best point's side current, never to a point seen
        generator = random.Random(seed)
        for _ in range(tries):
            if self.count >= cap:
                self.say(f"size: stopped at the cap of {cap} evaluations")
                break
            near = [point for point in neighbours(best.point)
                    if point not in self.verdicts and self.drawn(point) is not None
                    and self.drawn(point) <= self.drawn(best.point) + 1e-12]
            if not near:
                self.say("size: every neighbour of the best point is judged")
                break
            verdict = self.evaluate(near[generator.randrange(len(near))])
            self.progress(verdict, start)
            if not verdict.feasible:
                self.blocked(verdict)
            best = keep(best, verdict)
        self.say(f"size: kept {best.point.label()}, {best.supply * 1e6:.2f} uA, {self.count} evaluations "
                 f"in {time.monotonic() - start:.1f} s")
        return best

    def blocked(self, verdict):
        """Count what stopped a point of less current than the best: the constraints that bind."""
        what = verdict.failed[0].row.split(":")[0] + " at " + verdict.failed[0].corner if verdict.failed else "no candidate"
        self.binding[what] = self.binding.get(what, 0) + 1

    def progress(self, verdict, start):
        if verdict.feasible:
            state = f"meets every row, {verdict.supply * 1e6:.2f} uA"
        elif verdict.error:
            state = f"no candidate: {verdict.error}"
        else:
            miss = verdict.failed[0]
            state = f"misses {miss.row} at {miss.corner} ({miss.value:.4g} against {miss.bound:.4g})"
        self.say(f"size: {self.count:4d} {verdict.point.label()}: {state} [{time.monotonic() - start:.1f} s]")

    def infeasible(self):
        rows = sorted(self.rejections.items(), key=lambda item: (-item[1], item[0]))
        named = ", ".join(f"{row} ({count} candidates)" for row, count in rows) or "none judged"
        return f"no candidate meets every row at every corner after {self.count} evaluations; the rows that bind: {named}"


def neighbours(point):
    """Points of less side current near point, in a fixed order: one or two steps down in side current, alone or
    with one step of another axis either way."""
    found = []
    for down in (1, 2):
        side = round(point.side_current - down * STEPS["side_current"], 12)
        found.append(dataclasses.replace(point, side_current=side))
        for axis, step in STEPS.items():
            if axis == "side_current":
                continue
            for steps in (-1, 1):
                values = dataclasses.asdict(point)
                values["side_current"] = side
                values[axis] = round(values[axis] + steps * step, 12)
                found.append(Point(**values))
    return [point for point in found if min(dataclasses.asdict(point).values()) > 0 and point.diode_ratio >= 1.0]


def product(*axes):
    if not axes:
        yield ()
        return
    for value in axes[0]:
        for rest in product(*axes[1:]):
            yield (value,) + rest


# Result

def tightest(verdict, count=5):
    """The checks with the least slack, one for each row, least first."""
    least = {}
    for check in verdict.checks:
        row = check.row.split(":")[0]
        if row not in least or check.slack < least[row].slack:
            least[row] = check
    return sorted(least.values(), key=lambda check: (check.slack, check.row))[:count]


def summary(verdict):
    rows = {}
    for check in verdict.checks:
        entry = rows.get(check.row)
        if entry is None or check.slack < entry["slack"]:
            rows[check.row] = {"corner": check.corner, "value": check.value, "bound": check.bound,
                               "limit": check.limit, "sense": check.sense, "slack": check.slack}
    return dict(sorted(rows.items()))


def result(sizer, verdict, tables_folder=None):
    design = verdict.design
    full = sizer.judge(verdict.point, design, full=True)
    if not full.feasible:
        misses = ", ".join(f"{check.row} at {check.corner}" for check in full.failed) or full.error
        raise SizingError(f"the kept design misses on its full check: {misses}")
    predicted = model.every_corner(design, tables_folder, [corner.name for corner in sizer.corners])
    typical = predicted.get("tt", next(iter(predicted.values())))
    shares = typical["noise_shares"]
    budget = bound(sizer.limits.noise, "max", MARGINS["input_noise"])
    total = typical["physical"]["input_noise_uv"]
    return {
        "generator": GENERATOR,
        "bias": design["bias"],
        "devices": design["devices"],
        "sizing": {
            "point": {"side_current_ua": verdict.point.side_current * 1e6,
                      "input_density_ua_per_um": verdict.point.input_density * 1e6,
                      "quad_density_ua_per_square": verdict.point.quad_density * 1e6,
                      "diode_ratio": verdict.point.diode_ratio},
            "common_mode_window_v": [round(TARGETS["common_mode_v"] - TARGETS["common_mode_window_v"], 6),
                                     round(TARGETS["common_mode_v"] + TARGETS["common_mode_window_v"], 6)],
            "evaluations": sizer.count,
            "binding": {what: count for what, count in sorted(sizer.binding.items(), key=lambda item: (-item[1], item[0]))},
            "tightest": [f"{check.row} at {check.corner}" for check in tightest(full)],
            "rows": summary(full),
            "noise_budget_uv": budget,
            "noise_bounds": {
                "input_pair_least_area_um2": sizer.pair_area(design["devices"]["M1"], verdict.point.side_current),
                "rd_greatest_ohms": sizer.greatest_rd(*sizer.input_gm(design)),
                "rl_greatest_ohms": sizer.greatest_rl(),
            },
            "noise_shares_tt": {group: {"of_total": shares[group],
                                        "of_budget": shares[group] * (total / budget) ** 2,
                                        "allowed": TARGETS["noise_shares"][group]}
                                for group in TARGETS["noise_shares"]},
        },
        "predicted": predicted,
    }


def rounded(value, digits=6):
    """Floats to a fixed count of significant digits, so that the written file is stable."""
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, float) or hasattr(value, "dtype"):
        number = float(value)
        return 0.0 if number == 0 else float(f"{number:.{digits}g}")
    return value


def write(path, content):
    text = json.dumps(rounded(content), indent=2) + "\n"
    partial = pathlib.Path(str(path) + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return text


def report(sizer, content, say=print):
    sizing = content["sizing"]
    say("size: row margins (least slack over every corner and set; slack is the distance to the sizer's bound)")
    for row, entry in sizing["rows"].items():
        say(f"size:   {row:34s} {entry['value']:10.4g} at {entry['corner']:38s} bound {entry['bound']:.4g}, "
            f"limit {entry['limit']:.4g}, slack {100 * entry['slack']:6.2f}%")
    say("size: binding (what stopped each point of less current near the kept one): "
        + ("; ".join(f"{what} ({count})" for what, count in sizing["binding"].items()) or "none judged"))
    say("size: tightest rows: " + "; ".join(sizing["tightest"]))
    bounds = sizing["noise_bounds"]
    devices = content["devices"]
    say(f"size: noise budget's bounds: each input device {bounds['input_pair_least_area_um2']:.0f} um2 or more "
        f"(has {devices['M1']['w'] * devices['M1']['l']:.0f}), RD {bounds['rd_greatest_ohms']:.0f} ohm or less "
        f"(has {devices['RD']['ohms']:.0f}), RL {bounds['rl_greatest_ohms']:.0f} ohm or less (has {devices['RL1']['ohms']:.0f})")
    say(f"size: noise at tt, each group's share of the budget's power ({sizing['noise_budget_uv']:.4g} uV squared), "
        "predicted against allowed: " + ", ".join(
            f"{group} {100 * entry['of_budget']:.1f}%/{100 * entry['allowed']:.0f}%"
            for group, entry in sizing["noise_shares_tt"].items()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hagstone size", description="size the Gilbert synapse on the tables")
    parser.add_argument("--out", default=str(DESIGN))
    parser.add_argument("--tables", default=None, help="folder of the device tables (default build/tables)")
    parser.add_argument("--limits", default=str(predict.LIMITS))
    parser.add_argument("--supply-limit", type=float, default=None, help="a tighter supply limit in uA")
    parser.add_argument("--cap", type=int, default=EVALUATIONS, help="the cap on the count of evaluations")
    parser.add_argument("--corners", default=None, help="size at these corners only, a comma list (for tests)")
    arguments = parser.parse_args(argv)
    names = arguments.corners.split(",") if arguments.corners else None
    start = time.monotonic()
    try:
        limits = read_limits(arguments.limits, arguments.supply_limit)
        sizer = Sizer(limits, arguments.tables, names)
        best = sizer.search(cap=arguments.cap)
        content = result(sizer, best, arguments.tables)
    except (SizingError, model.ModelError, TableError, corners.CornerError) as error:
        print(f"size: FAIL {error}; {arguments.out} is left as it was", file=sys.stderr)
        return 1
    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    write(arguments.out, content)
    report(sizer, content)
    print(f"size: wrote {arguments.out}, {content['predicted']['tt']['schematic']['supply_current_ua']:.2f} uA at tt, "
          f"{sizer.count} evaluations in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
