"""Parasitic capacitances from the kit"""

import ast
import dataclasses
import functools
import math
import os
import pathlib
import re

from . import netlist

KIT = "sky130A"

# Switches of every corner section of the kit's sky130.lib.spice that is not a Monte Carlo one
NOMINAL = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0, "process_mc_factor": 1.0, "mismatch_factor": 1.0}

PASSIVE_FILES = {"typical": "nom", "low": "low", "high": "high"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# model dimensions are in um, as the kit's .option scale=1.0u
MICRON = 1e-6
ATTOFARAD = 1e-18

# the plan's wiring layers and their names in the Magic extract section
WIRING_LAYERS = {"met2": ("allm2", "metal2"), "met3": ("allm3", "metal3"), "met4": ("allm4", "metal4")}

JUNCTION = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs",
            "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg", "tnom", "permod")
GEOMETRY = ("dwc", "xl", "xw", "wlc", "wwc", "wwlc", "wln", "wwn")

# drain parameters that BSIM4 takes from the source ones when the model card leaves them out
DRAIN = {"cjd": "cjs", "mjd": "mjs", "pbd": "pbs", "cjswd": "cjsws", "mjswd": "mjsws", "pbswd": "pbsws",
         "cjswgd": "cjswgs", "mjswgd": "mjswgs", "pbswgd": "pbswgs"}


class ParasiticError(Exception):
    pass


# Kit files

def libs_tech(kit=KIT):
    if "PDK_ROOT" not in os.environ:
        raise ParasiticError("PDK_ROOT is not set, so the kit can't be found")
    folder = pathlib.Path(os.environ["PDK_ROOT"], kit, "libs.tech")
    if not folder.is_dir():
        raise ParasiticError(f"no kit at {folder}")
    return folder


def kit_file(kit, *parts):
    path = libs_tech(kit).joinpath(*parts)
    if not path.is_file():
        raise ParasiticError(f"the kit lacks {path}")
    return path


@functools.lru_cache(maxsize=64)
def _statements(path, stamp):
    text = pathlib.Path(path).read_text(errors="replace")
    found = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not found:
                raise ParasiticError(f"{path}: a continuation line with nothing to continue: {raw.strip()!r}")
            found[-1] += " " + line[1:].strip()
        elif line:
            found.append(line)
    return tuple(found)


def statements(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    status = pathlib.Path(path).stat()
    return _statements(str(path), (status.st_mtime_ns, status.st_size))


# SPICE expressions

ASSIGNMENT = re.compile(r"(?<![\w.])([A-Za-z_][\w]*)\s*=(?!=)")
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
# Monte Carlo draws stand at their mean, since every switch that scales them is off in NOMINAL
FUNCTIONS = {"min": min, "max": max, "abs": abs, "sqrt": math.sqrt, "exp": math.exp, "log": math.log,
             "tanh": math.tanh, "pow": math.pow, "gauss": lambda mean, *rest: mean, "agauss": lambda mean, *rest: mean}


def assignments(text, where):
    """The leading words and the name = value pairs of a statement, values split only outside brackets and quotes."""
    depth, quoted, depths = 0, False, []
    for character in text:
        depths.append(depth + quoted)
        if character == "'":
            quoted = not quoted
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
    marks = [match for match in ASSIGNMENT.finditer(text) if depths[match.start()] == 0]
    words = text[: marks[0].start()].split() if marks else text.split()
    values = {}
    for match, following in zip(marks, marks[1:] + [None]):
        value = text[match.end(): following.start() if following else len(text)].strip()
        if not value:
            raise ParasiticError(f"{where}: {match.group(1)} has no value")
        values[match.group(1).lower()] = value
    return words, values


class Scope:
    """Named SPICE expressions, evaluated when asked for, with an outer scope for the names they lack."""

    def __init__(self, texts, where, outer=None):
        self.texts = {name.lower(): value for name, value in texts.items()}
        self.where = where
        self.outer = outer
        self.values = {}
        self.busy = set()

    def get(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.texts:
            if self.outer is None:
                raise ParasiticError(f"{name} is not defined in {self.where}")
            return self.outer.get(name)
        if name in self.busy:
            raise ParasiticError(f"{name} refers to itself in {self.where}")
        self.busy.add(name)
        try:
            value = self.evaluate(self.texts[name], name)
        finally:
            self.busy.discard(name)
        self.values[name] = value
        return value

    def evaluate(self, text, what="an expression"):
        value = text if isinstance(text, (int, float)) else evaluate(text, self, f"{what} in {self.where}")
        return float(value)


def evaluate(text, scope, what):
    source = text.replace("{", "(").replace("}", ")").replace("'", " ").replace("^", "**")
    source = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)),
                        source)
    try:
        tree = ast.parse(source.strip(), mode="eval")
    except SyntaxError as error:
        raise ParasiticError(f"{what}: can't parse {text!r}") from error

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope.get(node.id)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS
                and not node.keywords):
            return FUNCTIONS[node.func.id.lower()](*(value(argument) for argument in node.args))
        raise ParasiticError(f"{what}: {ast.unparse(node)!r} is not a SPICE expression that is read here")

    try:
        return value(tree.body)
    except (ZeroDivisionError, ValueError, OverflowError) as error:
        raise ParasiticError(f"{what}: {text!r} can't be evaluated: {error}") from error


def parameters(path):
    """Every .param of a SPICE file."""
    status = pathlib.Path(path).stat()
    return dict(_parameters(str(path), (status.st_mtime_ns, status.st_size)))


@functools.lru_cache(maxsize=64)
def _parameters(path, stamp):
    found = {}
    for line in statements(path):
        if line.lower().startswith(".param"):
            found.update(assignments(line[len(".param"):], path)[1])
    return tuple(found.items())


def corner_scope(kit, process=None, cap=None):
    """The kit's global parameters at a process and cap corner, without Monte Carlo."""
    texts = dict(NOMINAL)
    combined = ("combined", "continuous")
    texts.update(parameters(kit_file(kit, *combined, "models_global.spice")))
    if process is not None:
        if process not in PROCESSES:
            raise ParasiticError(f"unknown process {process!r}, expected one of {', '.join(PROCESSES)}")
        texts.update(parameters(kit_file(kit, *combined, f"parameters_fet_{process}.spice")))
    if cap is not None:
        if cap not in PASSIVE_FILES:
            raise ParasiticError(f"unknown cap corner {cap!r}, expected one of {', '.join(PASSIVE_FILES)}")
        texts.update(parameters(kit_file(kit, *combined, f"parameters_cap_{PASSIVE_FILES[cap]}.spice")))
    return Scope(texts, f"the kit's parameters ({process or '-'} process, {cap or '-'} cap)")


@dataclasses.dataclass
class Subcircuit:
    name: str
    path: pathlib.Path
    header: dict
    parameters: dict
    lines: list

    def scope(self, outer, given):
        texts = {**self.header, **self.parameters, **{name.lower(): value for name, value in given.items()}}
        return Scope(texts, f"{self.name} in {self.path}", outer)

    def element(self, name):
        for line in self.lines:
            if line.split()[0].lower() == name.lower():
                return assignments(line, self.path)
        raise ParasiticError(f"{self.path}: {self.name} has no element {name}")


def subcircuit(path, name):
    found, inside = None, False
    for line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if found is not None:
                raise ParasiticError(f"{path} defines {name} twice")
            found = Subcircuit(name, path, assignments(line, path)[1], {}, [])
            inside = True
        elif found is not None and inside:
            if keyword == ".ends":
                inside = False
            elif keyword == ".param":
                found.parameters.update(assignments(line[len(".param"):], path)[1])
            else:
                found.lines.append(line)
    if found is None:
        raise ParasiticError(f"{path} holds no subcircuit {name}")
    if inside:
        raise ParasiticError(f"{path}: {name} has no .ends")
    return found


# Wiring

def extract_coefficients(kit=KIT):
    """Area (aF/um2) and perimeter (aF/um) capacitance of each wiring layer to the substrate, from the default
    variant of the Magic technology file's extract section."""
    path = kit_file(kit, "magic", f"{kit}.tech")
    found = {layer: {} for layer in WIRING_LAYERS}
    section, active = False, True
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or "()" in names
        elif active and words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4:
            for layer, (types, plane) in WIRING_LAYERS.items():
                if words[1:3] == [types, plane]:
                    try:
                        value = float(words[3])
                    except ValueError as error:
                        raise ParasiticError(f"{path}: {raw.strip()!r} has no number") from error
                    if found[layer].setdefault(words[0], value) != value:
                        raise ParasiticError(f"{path} gives {words[0]} of {types} twice")
    if not section:
        raise ParasiticError(f"{path} has no extract section")
    coefficients = {}
    for layer, values in found.items():
        missing = [key for key in ("defaultareacap", "defaultperimeter") if key not in values]
        if missing:
            raise ParasiticError(f"{path} gives no {' or '.join(missing)} for {WIRING_LAYERS[layer][0]}")
        coefficients[layer] = (values["defaultareacap"], values["defaultperimeter"])
    return coefficients


def layout_plan(design):
    """The layout plan, with the unit cells drawn as the layout draws them to learn their outlines and pins."""
    import klayout.db as db

    from .layout import draw, plan

    layout = db.Layout()
    layout.dbu = 0.001
    units = {}
    for group in plan.groups(design):
        for row in group.rows:
            for slot in row:
                if slot.key not in units:
                    units[slot.key] = draw.draw_unit(layout, slot.key)[1]
    return plan.build(design, units, draw.ring_outer)


def wiring_boxes(design):
    """The plan's metal of each net on each wiring layer in um: its wires and the via pads on those layers. The via1
    pads on met1 are left out, since they lie on the units' own met1 pins."""
    from .layout import draw

    boxes = {}
    routes = layout_plan(design)
    for wire in routes.wires:
        if wire.layer not in WIRING_LAYERS:
            raise ParasiticError(f"the plan draws a wire of {wire.net} on {wire.layer}, which has no coefficient here")
        boxes.setdefault(wire.net, {}).setdefault(wire.layer, []).append(wire.box)
    for via in routes.vias:
        _, below, below_pad, above, above_pad = draw.VIAS[via.layer]
        for layer, pad in ((below, below_pad), (above, above_pad)):
            if layer in WIRING_LAYERS:
                boxes.setdefault(via.net, {}).setdefault(layer, []).append(
                    (via.x - pad / 2, via.y - pad / 2, via.x + pad / 2, via.y + pad / 2))
    return boxes


def net_capacitance(layers, coefficients):
    """Capacitance to the substrate of one net's boxes in um on each layer, with the boxes of a layer merged so that
    an overlap counts once."""
    import klayout.db as db

    dbu = 0.001
    total = 0.0
    for layer, boxes in layers.items():
        if layer not in coefficients:
            raise ParasiticError(f"no capacitance coefficients for {layer}")
        region = db.Region()
        for left, bottom, right, top in boxes:
            region.insert(db.Box(round(left / dbu), round(bottom / dbu), round(right / dbu), round(top / dbu)))
        region.merge()
        area_cap, perimeter_cap = coefficients[layer]
        total += (region.area() * dbu * dbu * area_cap + region.perimeter() * dbu * perimeter_cap) * ATTOFARAD
    return total


def wiring(design, kit=KIT):
    """Capacitance in farads of each net's routing to the substrate, from the plan's met2 risers, met3 trunks, met4
    spines and via pads. Coupling between nets is not modelled: a net's whole area and fringe capacitance goes to
    the substrate, and the units' own metal is left to the units."""
    coefficients = extract_coefficients(kit)
    return {net: net_capacitance(layers, coefficients) for net, layers in wiring_boxes(design).items()}


# Junctions

@dataclasses.dataclass(frozen=True)
class Bin:
    name: str
    values: dict


def nfet_bins(kit=KIT):
    """The model cards of the thick-oxide nfet, in file order."""
    path = kit_file(kit, "combined", "continuous", "models_fet.spice")
    status = path.stat()
    return path, _bins(path, (status.st_mtime_ns, status.st_size))


@functools.lru_cache(maxsize=16)
def _bins(path, stamp):
    device = subcircuit(path, NFET)
    transistor = [line for line in device.lines if line[0].lower() == "m"]
    if len(transistor) != 1 or len(transistor[0].split()) < 6:
        raise ParasiticError(f"{path}: {NFET} holds no single transistor line")
    base = transistor[0].split()[5].lower()
    bins = []
    for line in device.lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 2 and words[1].lower().startswith(base + "."):
            bins.append(Bin(words[1], assignments(" ".join(words[3:]), path)[1]))
    if not bins:
        raise ParasiticError(f"{path} holds no model card {base}.N for {NFET}")
    return tuple(bins)


def model_bin(length, width, kit=KIT):
    """The bin of L and W in um. A size on an edge that two bins share belongs to the bin that starts there, as
    ngspice 45 takes it (its show command names nhv_model.18 at L = 1 um and nhv_model.23 at L = 4 um), and the top
    edge of the last bin still belongs to it."""
    path, bins = nfet_bins(kit)
    found = []
    for card in bins:
        try:
            edges = [round(float(card.values[key]) / MICRON, 6) for key in ("lmin", "lmax", "wmin", "wmax")]
        except KeyError as error:
            raise ParasiticError(f"{path}: {card.name} gives no {error.args[0]}") from error
        except ValueError as error:
            raise ParasiticError(f"{path}: {card.name} has a bin edge that is not a number") from error
        found.append((card, edges))
    length, width = round(length, 6), round(width, 6)
    for closed in (False, True):
        for card, (lmin, lmax, wmin, wmax) in found:
            if inside(length, lmin, lmax, closed) and inside(width, wmin, wmax, closed):
                return path, card
    raise ParasiticError(f"{path} has no {NFET} bin for L = {length:g} um and W = {width:g} um")


def inside(value, low, high, closed):
    return low <= value <= high if closed else low <= value < high


@dataclasses.dataclass(frozen=True)
class Junction:
    """One side's junction parameters at one process and temperature: (F/m2 or F/m, potential, grading) of the
    bottom, the sidewall and the gate-edge sidewall, and the effective junction width in m."""

    bottom: tuple
    sidewall: tuple
    gate_edge: tuple
    weff: float
    permod: int

    def capacitance(self, area, perimeter, reverse):
        """Capacitance of one finger's drain or source from its area in m2 and perimeter in m at a reverse bias.

        With permod = 1 the perimeter includes the gate edge, so the sidewall is what is left after taking away the
        junction width. A part whose zero-bias capacitance is not positive is left out, as ngspice's BSIM4 does under
        reverse bias (at exactly zero bias ngspice 45's BSIM4v5 would add a negative sidewall)."""
        if reverse < 0:
            raise ParasiticError(f"the junction is forward biased by {-reverse:g} V, which is not modelled")
        outer_edge = perimeter - self.weff if self.permod == 1 else perimeter
        total = 0.0
        for (unit, potential, grading), size in ((self.bottom, area), (self.sidewall, outer_edge),
                                                 (self.gate_edge, self.weff)):
            zero_bias = unit * size
            if zero_bias > 0:
                total += zero_bias * (1 + reverse / potential) ** -grading
        return total


def junctions_of(length, finger_width, process, temp, kit=KIT):
    """The drain and source junctions of one finger of L and W in um at a process and a temperature in C."""
    path, card = model_bin(length, finger_width, kit)
    scope = Scope(card.values, f"{card.name} in {path}", corner_scope(kit, process))

    def value(name):
        if name not in card.values:
            raise ParasiticError(f"{path}: {card.name} gives no {name}")
        return scope.get(name)

    values = {name: value(name) for name in JUNCTION + GEOMETRY}
    for drain, source in DRAIN.items():
        values[drain] = scope.get(drain) if drain in card.values else values[source]
    values["dwj"] = scope.get("dwj") if "dwj" in card.values else values["dwc"]
    if values["permod"] not in (0, 1):
        raise ParasiticError(f"{path}: {card.name} has permod {values['permod']:g}, not 0 or 1")

    # effective junction width, with dwj binned by dwc's length and width terms as BSIM4 does
    new_length = length * MICRON + values["xl"]
    new_width = finger_width * MICRON + values["xw"]
    terms = (values["wlc"] / new_length ** values["wln"] + values["wwc"] / new_width ** values["wwn"]
             + values["wwlc"] / (new_length ** values["wln"] * new_width ** values["wwn"]))
    weff = new_width - 2 * (values["dwj"] + terms)
    if weff <= 0:
        raise ParasiticError(f"{card.name}: the junction width of W = {finger_width:g} um is not positive")

    # temperature, with BSIM4's clamps of a capacitance at zero and a potential at 0.01 V
    rise = temp - values["tnom"]

    def part(capacitance, potential, grading, tc, tp):
        factor = 1 + values[tc] * rise
        return (values[capacitance] * factor if factor >= 0 else 0.0, max(values[potential] - values[tp] * rise, 0.01),
                values[grading])

    found = {}
    for side, key in (("drain", "d"), ("source", "s")):
        found[side] = Junction(part(f"cj{key}", f"pb{key}", f"mj{key}", "tcj", "tpb"),
                               part(f"cjsw{key}", f"pbsw{key}", f"mjsw{key}", "tcjsw", "tpbsw"),
                               part(f"cjswg{key}", f"pbswg{key}", f"mjswg{key}", "tcjswg", "tpbswg"),
                               weff, int(values["permod"]))
    return found


def size_of(size):
    try:
        return (float(size["l"]), float(size["finger_width"]), int(size["fingers"]), int(size.get("units", 1)))
    except (KeyError, TypeError, ValueError) as error:
        raise ParasiticError(f"the device size {size!r} lacks l, finger_width or fingers: {error}") from error


def finger_junctions(size, process, temp, v_drain_body, v_source_body, kit=KIT):
    """Drain and source junction capacitance of each finger of one unit, with the netlist's diffusion."""
    length, finger_width, fingers, _ = size_of(size)
    sides = junctions_of(length, finger_width, process, temp, kit)
    found = []
    for index in range(fingers):
        ad, as_, pd, ps = netlist.finger_diffusion(finger_width, index, fingers)
        found.append((sides["drain"].capacitance(ad * MICRON ** 2, pd * MICRON, v_drain_body),
                      sides["source"].capacitance(as_ * MICRON ** 2, ps * MICRON, v_source_body)))
    return found


def junction(size, process, temp, v_drain_body, v_source_body, kit=KIT):
    """Drain and source junction capacitance in farads of one nfet_g5v0d10v5 device of the design (every finger of
    every unit), at temp in C with both junctions reverse biased by the given volts."""
    _, _, _, units = size_of(size)
    fingers = finger_junctions(size, process, temp, v_drain_body, v_source_body, kit)
    return units * sum(drain for drain, _ in fingers), units * sum(source for _, source in fingers)


# Passives

def resistor(width, length, cap, process, kit=KIT):
    """Capacitance in farads that res_xhigh_po hangs from each end of one segment to the substrate, at a cap corner
    (the poly-to-substrate oxide follows the cap corner) and a process (the poly edge bias)."""
    combined = ("combined", "continuous")
    outer = corner_scope(kit, process, cap)
    body = subcircuit(kit_file(kit, *combined, "models_resistors.spice"), RESISTOR)
    parasitic_path = kit_file(kit, *combined, "models_capacitors.spice")
    ends = []
    for name in ("xc0", "xc1"):
        words, given = body.element(name)
        if len(words) != 4:
            raise ParasiticError(f"{body.path}: {RESISTOR}'s {name} is not one subcircuit on two nodes")
        inner = body.scope(outer, {"w": width, "l": length})
        values = {key: inner.evaluate(given[key], f"{name}.{key}") for key in ("w", "l", "m") if key in given}
        if set(values) != {"w", "l", "m"}:
            raise ParasiticError(f"{body.path}: {RESISTOR}'s {name} gives no w, l and m")
        model = subcircuit(parasitic_path, words[3])
        capacitor = [line for line in model.lines if line[0].lower() == "c"]
        if len(capacitor) != 1:
            raise ParasiticError(f"{parasitic_path}: {words[3]} holds no single capacitor")
        _, capacitor_values = assignments(capacitor[0], parasitic_path)
        if "c" not in capacitor_values:
            raise ParasiticError(f"{parasitic_path}: {words[3]}'s capacitor has no c =")
        scope = model.scope(outer, {"w": values["w"], "l": values["l"]})
        ends.append(values["m"] * scope.evaluate(capacitor_values["c"], "c"))
    if not math.isclose(ends[0], ends[1], rel_tol=1e-12):
        raise ParasiticError(f"{RESISTOR} hangs {ends[0]:.4g} F and {ends[1]:.4g} F on its two ends")
    return ends[0]


def mim(width, length, cap, kit=KIT):
    """Capacitance in farads of one cap_mim_m3_1 of width and length in um at a cap corner."""
    body = subcircuit(kit_file(kit, "combined", "continuous", "models_capacitors.spice"), MIM)
    capacitor = [line for line in body.lines if line[0].lower() == "c"]
    if len(capacitor) != 1:
        raise ParasiticError(f"{body.path}: {MIM} holds no single capacitor")
    _, values = assignments(capacitor[0], body.path)
    if "c" not in values:
        raise ParasiticError(f"{body.path}: {MIM}'s capacitor has no c =")
    return body.scope(corner_scope(kit, cap=cap), {"w": width, "l": length}).evaluate(values["c"], "c")
