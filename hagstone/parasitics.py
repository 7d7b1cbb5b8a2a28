"""Parasitic capacitances from the kit"""

import ast
import dataclasses
import functools
import json
import math
import os
import pathlib
import re

import numpy as np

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

DBU = 0.001

# the layout's layers that Magic extracts, by the plane of the technology file that holds each
PLANES = {"diff": "active", "fet": "active", "poly": "active", "li": "locali", "met1": "metal1", "met2": "metal2",
          "met3": "metal3", "met4": "metal4"}
WIRING = ("li", "met1", "met2", "met3", "met4")
EDGE_LAYERS = ("poly",) + WIRING

# the type lists of the extract section, by the layers that stand for them; wells, deep nwell and met5 are not drawn
LAYOUT_TYPES = {"allactivenonfet": ("diff",), "allactive": ("diff", "fet"), "*poly": ("poly",),
                "allpolynonres": ("poly", "fet"), "allli": ("li",), "allm1": ("met1",), "allm2": ("met2",),
                "allm3": ("met3",), "allm4": ("met4",)}
ABSENT_TYPES = ("nwell", "pwell", "dnwell", "allm5")
RULE_WORDS = {"units": (2,), "planeorder": (3,), "sidehalo": (2,), "defaultareacap": (4, 6),
              "defaultperimeter": (4, 6), "defaultsidewall": (4, 5), "defaultoverlap": (6,), "defaultsideoverlap": (6,)}

# the cut layers of a unit cell, with the conductors below and above each
CUTS = {"licon": (("sd", "gate"), "li"), "mcon": (("li",), "met1"), "via1": (("met1",), "met2"),
        "via2": (("met2",), "met3"), "via3": (("met3",), "met4")}
SHAPE_LAYERS = {"sd": "diff", **{layer: layer for layer in WIRING}}

# Magic's extractor spreads an edge's fringe over the distance d from it as (2/pi) atan(m d), with m this factor
# times the area or overlap capacitance in aF/um2
FRINGE_MULT = 0.02

# nets compared with an extracted netlist
COMPARED = ("outp", "outn", "xa", "sa", "cs")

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

@dataclasses.dataclass(frozen=True)
class Rules:
    """The capacitance rules of the default variant of the Magic technology file's extract section, for the layers
    that the layout draws. Area and overlap capacitances are in aF/um2, perimeter and fringe capacitances in aF/um,
    and a sidewall is (aF, um) for C = aF * run / (gap + um)."""

    order: dict
    halo: float
    area: dict
    perimeter: dict
    sidewall: dict
    overlap: dict
    fringe: tuple

    def plane(self, layer):
        return self.order[PLANES[layer]]

    def between(self, first, second):
        """The layers on the planes strictly between the planes of two layers."""
        low, high = sorted((self.plane(first), self.plane(second)))
        return tuple(layer for layer in PLANES if low < self.plane(layer) < high)

    def spread(self, layer, other=None):
        """How fast, in 1/um, the fringe of an edge of layer reaches other, or the substrate if other is None."""
        if other is None:
            return FRINGE_MULT * self.area.get(layer, 0.0)
        return FRINGE_MULT * self.overlap.get((layer, other), self.overlap.get((other, layer), 0.0))


def type_list(text, plane, path, raw):
    """The layout's layers that a type list of the extract section names, checked against the plane it gives."""
    layers = []
    for name in text.split(","):
        if name in ABSENT_TYPES:
            continue
        if name not in LAYOUT_TYPES:
            raise ParasiticError(f"{path}: {raw.strip()!r} names {name}, which no layer of the layout stands for")
        layers += [layer for layer in LAYOUT_TYPES[name] if layer not in layers]
    wrong = [layer for layer in layers if PLANES[layer] != plane]
    if wrong:
        raise ParasiticError(f"{path}: {raw.strip()!r} puts {', '.join(wrong)} on plane {plane}")
    return tuple(layers)


@functools.lru_cache(maxsize=8)
def _rules(path, stamp):
    order, values, overlap, fringe = {}, {}, {}, []
    halo, microns, section, active = None, False, False, True
    for raw in pathlib.Path(path).read_text(errors="replace").splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        keyword = words[0]
        if keyword == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or "()" in names
            continue
        if not active or keyword not in RULE_WORDS:
            continue
        if len(words) not in RULE_WORDS[keyword]:
            raise ParasiticError(f"{path}: {raw.strip()!r} has {len(words) - 1} fields")
        if keyword == "units":
            microns = words[1] == "microns"
            continue
        try:
            numbers = [float(word) for word in words[-(2 if keyword == "defaultsidewall" and len(words) == 5 else 1):]]
        except ValueError as error:
            raise ParasiticError(f"{path}: {raw.strip()!r} has no number") from error
        if keyword == "planeorder":
            order[words[1]] = numbers[0]
        elif keyword == "sidehalo":
            halo = numbers[0]
        elif keyword == "defaultoverlap":
            # Magic keeps the first overlap capacitance of a pair of types
            for upper in type_list(words[1], words[2], path, raw):
                for lower in type_list(words[3], words[4], path, raw):
                    overlap.setdefault((upper, lower), numbers[0])
        elif keyword == "defaultsideoverlap":
            edges, targets = type_list(words[1], words[2], path, raw), type_list(words[3], words[4], path, raw)
            if edges and targets:
                fringe.append((edges, targets, numbers[0]))
        else:
            key = {"defaultareacap": "area", "defaultperimeter": "perimeter", "defaultsidewall": "sidewall"}[keyword]
            value = (numbers[0], numbers[1] if len(numbers) > 1 else 0.0) if key == "sidewall" else numbers[0]
            layers = type_list(words[1], words[2], path, raw)
            if layers and len(words) == 6:
                raise ParasiticError(f"{path}: {raw.strip()!r} gives a capacitance to a plane, not to the substrate")
            for layer in layers:
                if values.setdefault((key, layer), value) != value:
                    raise ParasiticError(f"{path} gives {keyword} of {words[1]} twice")
    if not section:
        raise ParasiticError(f"{path} has no extract section")
    if not microns:
        raise ParasiticError(f"{path}: the extract section is not in units microns")
    if halo is None:
        raise ParasiticError(f"{path}: the extract section gives no sidehalo")
    missing = sorted(set(PLANES.values()) - set(order))
    if missing:
        raise ParasiticError(f"{path}: the extract section gives no planeorder for {', '.join(missing)}")
    table = {key: {layer: value for (kind, layer), value in values.items() if kind == key}
             for key in ("area", "perimeter", "sidewall")}
    keywords = {"area": "defaultareacap", "perimeter": "defaultperimeter", "sidewall": "defaultsidewall"}
    for layer in EDGE_LAYERS:
        for key, word in keywords.items():
            if layer not in table[key]:
                raise ParasiticError(f"{path} gives no {word} for {layer}")
    return Rules(order, halo, table["area"], table["perimeter"], table["sidewall"], overlap, tuple(fringe))


def extract_rules(kit=KIT):
    path = kit_file(kit, "magic", f"{kit}.tech")
    status = path.stat()
    return _rules(str(path), (status.st_mtime_ns, status.st_size))


# Layout

def scratch_layout(design):
    """The layout plan, its unit cells drawn once a size, and its guard rings, in a scratch layout."""
    from .layout import draw, plan

    routes = plan.build(design)
    layout = draw.new_layout()
    cells = {key: draw.make_cell(layout, unit) for key, unit in routes.units.items()}
    units = {key: (unit.width, unit.height, unit.pins) for key, unit in routes.units.items()}
    rings = layout.create_cell("rings")
    for ring in routes.rings:
        draw.put(rings, draw.make_cell(layout, ring), 0, 0)
    return layout, cells, units, routes, rings


def layout_plan(design):
    from .layout import plan

    return plan.build(design)


def drawn(layout, cell, name):
    import klayout.db as db

    from .layout.tech import LAYERS

    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def unit_shapes(layout, cell, pins):
    """The shapes of a unit cell on each extracted layer by the pin that they reach through the unit's contacts and
    vias, and the number of shapes that reach no pin. Poly over diffusion is the gate's fet layer, and diffusion
    between gates is the source or drain. Resistor poly is left out, since the extract section gives resistor
    types no capacitance, and so is the MIM's capm, whose plane has no rules."""
    import klayout.db as db

    poly = drawn(layout, cell, "poly").not_interacting(drawn(layout, cell, "poly_res"))
    diff = drawn(layout, cell, "diff")
    conductors = {"sd": diff - poly, "gate": poly}
    for layer in WIRING:
        conductors[layer] = drawn(layout, cell, layer)
    pieces = {name: list(region.each()) for name, region in conductors.items()}
    parent = {(name, index): (name, index) for name, found in pieces.items() for index in range(len(found))}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # join the pieces that a cut reaches on both sides; a via3 on the capm reaches the top plate, not met3
    capm = drawn(layout, cell, "capm")
    for cut, (lowers, upper) in CUTS.items():
        cuts = drawn(layout, cell, cut)
        if cut == "via3":
            cuts = cuts.not_interacting(capm)
        for lower in lowers:
            for low, low_piece in enumerate(pieces[lower]):
                reached = cuts & db.Region(low_piece)
                if reached.is_empty():
                    continue
                for high, high_piece in enumerate(pieces[upper]):
                    if not (reached & db.Region(high_piece)).is_empty():
                        parent[root((lower, low))] = root((upper, high))

    # name each group by the pin that lies on it
    names = {}
    for pin, (layer, box) in pins.items():
        centre = db.Box(*box).center()
        hits = [index for index, piece in enumerate(pieces.get(layer, [])) if piece.inside(centre)]
        if len(hits) != 1:
            raise ParasiticError(f"the pin {pin} of {cell.name} lies on {len(hits)} {layer} shapes")
        group = root((layer, hits[0]))
        if names.setdefault(group, pin) != pin:
            raise ParasiticError(f"the pins {names[group]} and {pin} of {cell.name} are joined inside the unit")

    found, lost = {}, 0
    for name, named_pieces in pieces.items():
        for index, piece in enumerate(named_pieces):
            pin = names.get(root((name, index)))
            if pin is None:
                lost += 1
                continue
            region = db.Region(piece)
            parts = {"fet": region & diff, "poly": region - diff} if name == "gate" else {SHAPE_LAYERS[name]: region}
            for layer, part in parts.items():
                found.setdefault(layer, {}).setdefault(pin, db.Region()).insert(part)
    return found, lost


def layout_shapes(design):
    """Every extracted layer of the layout as {layer: {net: Region}} in database units, and the number of unit shapes
    that reach no pin and are left out. Units take their nets from the plan's slots, the guard rings and their ties
    are vss, and the plan's wires and via pads carry their own nets."""
    import klayout.db as db

    from .layout import grids

    layout, cells, units, routes, rings = scratch_layout(design)
    shapes = {}

    def add(layer, net, region):
        shapes.setdefault(layer, {}).setdefault(net, db.Region()).insert(region)

    # units at their slots
    lost = 0
    by_key = {key: unit_shapes(layout, cell, units[key][2]) for key, cell in cells.items()}
    for slot in routes.slots:
        found, left = by_key[slot.key]
        lost += left
        move = db.Trans(slot.x, slot.y)
        for layer, by_pin in found.items():
            for pin, region in by_pin.items():
                if pin not in slot.nets:
                    raise ParasiticError(f"{slot.name} has no net on its pin {pin}")
                add(layer, slot.nets[pin], region.transformed(move))

    # rings and rungs
    add("diff", "vss", drawn(layout, rings, "tap"))
    for layer in WIRING:
        add(layer, "vss", drawn(layout, rings, layer))

    # wires and via pads
    for route in routes.routes:
        if route.layer not in WIRING:
            raise ParasiticError(f"the plan draws a wire of {route.net} on {route.layer}, which is not extracted here")
        add(route.layer, route.net, db.Region(db.Box(*route.box)))
    for via in routes.vias:
        _, below, below_pad, above, above_pad = grids.VIAS[via.cell]
        for layer, pad in ((below, below_pad), (above, above_pad)):
            add(layer, via.net, db.Region(db.Box(via.x - pad // 2, via.y - pad // 2, via.x + pad // 2, via.y + pad // 2)))

    for by_net in shapes.values():
        for net in by_net:
            by_net[net] = by_net[net].merged()
    return shapes, lost


# Extraction

def fraction(spread, near, far):
    """The share of an edge's fringe that lands between near and far um from the edge, as Magic spreads it."""
    return (2 / math.pi) * (np.arctan(spread * far) - np.arctan(spread * near))


def boxes_of(region):
    """The boxes of a Manhattan region as an (n, 4) array of left, bottom, right and top."""
    import klayout.db as db

    found = [polygon.bbox() for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each()]
    return np.array([(box.left, box.bottom, box.right, box.top) for box in found], dtype=np.int64).reshape(-1, 4)


def overlapping(first, second, cell=4000):
    """The index pairs of the boxes of two arrays that overlap with a positive area, and each overlap, found through a
    grid of cells in database units."""
    if not len(first) or not len(second):
        none = np.zeros(0, dtype=np.int64)
        return none, none, np.zeros((0, 4), dtype=np.int64)

    def cells(boxes):
        left, bottom = boxes[:, 0] // cell, boxes[:, 1] // cell
        up = (boxes[:, 3] - 1) // cell - bottom + 1
        count = ((boxes[:, 2] - 1) // cell - left + 1) * up
        owner = np.repeat(np.arange(len(boxes)), count)
        step = np.arange(count.sum()) - np.repeat(np.cumsum(count) - count, count)
        return owner, left[owner] + step // up[owner], bottom[owner] + step % up[owner]

    first_owner, first_x, first_y = cells(first)
    second_owner, second_x, second_y = cells(second)
    low = min(first_y.min(), second_y.min())
    span = max(first_y.max(), second_y.max()) - low + 1
    first_key = first_x * span + first_y - low
    second_key = second_x * span + second_y - low
    order = np.argsort(second_key, kind="stable")
    start = np.searchsorted(second_key[order], first_key, "left")
    count = np.searchsorted(second_key[order], first_key, "right") - start
    which = np.repeat(np.arange(len(first_key)), count)
    step = np.arange(count.sum()) - np.repeat(np.cumsum(count) - count, count)
    one, other = first_owner[which], second_owner[order[start[which] + step]]
    common = np.stack([np.maximum(first[one, 0], second[other, 0]), np.maximum(first[one, 1], second[other, 1]),
                       np.minimum(first[one, 2], second[other, 2]), np.minimum(first[one, 3], second[other, 3])],
                      axis=1)

    # keep each pair once, in the cell that holds the lower left corner of its overlap
    keep = ((common[:, 2] > common[:, 0]) & (common[:, 3] > common[:, 1])
            & (common[:, 0] // cell == first_x[which]) & (common[:, 1] // cell == first_y[which]))
    return one[keep], other[keep], common[keep]


class Extraction:
    """The capacitances of Magic's extraction with the kit's rules, over shapes given as {layer: {net: Region}}: area
    and perimeter to the substrate, overlap between planes, sidewall within a plane, and the fringe of every edge
    spread over the side halo up to the nearest shape of its own layer. What lies on the planes between two layers
    shields them from each other, and what lies under an edge or a shape shields it from the substrate."""

    def __init__(self, shapes, rules):
        import klayout.db as db

        self.db = db
        self.shapes = {layer: by_net for layer, by_net in shapes.items() if layer in PLANES and by_net}
        self.rules = rules
        self.nets = sorted({net for by_net in self.shapes.values() for net in by_net})
        self.ground = np.zeros(len(self.nets))
        self.couple = np.zeros((len(self.nets), len(self.nets)))
        self.unions, self.visible = {}, {}
        frame = db.Box()
        for by_net in self.shapes.values():
            for part in by_net.values():
                frame += part.bbox()
        self.frame = frame.enlarged(round((rules.halo + 1) / DBU))

    def union(self, layers):
        layers = tuple(layer for layer in layers if layer in self.shapes)
        if layers not in self.unions:
            region = self.db.Region()
            for layer in layers:
                for part in self.shapes[layer].values():
                    region.insert(part)
            self.unions[layers] = region.merged()
        return self.unions[layers]

    def boxes(self, layer, shield=()):
        """The boxes of a layer less the shield layers, and the index of the net of each."""
        key = (layer, shield)
        if key not in self.visible:
            if not shield:
                found, nets = [np.zeros((0, 4), dtype=np.int64)], [np.zeros(0, dtype=np.int64)]
                for net, part in self.shapes.get(layer, {}).items():
                    found.append(boxes_of(part))
                    nets.append(np.full(len(found[-1]), self.nets.index(net)))
                self.visible[key] = (np.concatenate(found), np.concatenate(nets))
            else:
                # shapes of two nets never touch, so each box of what is left lies on one net
                whole, whole_net = self.boxes(layer)
                found = boxes_of(self.union((layer,)) - self.union(shield))
                nets = np.full(len(found), -1)
                one, other, _ = overlapping(found, whole)
                nets[one] = whole_net[other]
                if (nets < 0).any():
                    raise ParasiticError(f"{(nets < 0).sum()} pieces of {layer} lie on no net")
                self.visible[key] = (found, nets)
        return self.visible[key]

    def add(self, first, second, values):
        """Add coupling between the nets of two index arrays where they differ."""
        apart = first != second
        np.add.at(self.couple, (np.minimum(first, second)[apart], np.maximum(first, second)[apart]), values[apart])

    def run(self):
        rules = self.rules
        for layer, by_net in self.shapes.items():
            for net, part in by_net.items():
                self.ground[self.nets.index(net)] += rules.area.get(layer, 0.0) * part.area() * DBU * DBU

        # overlap of a layer on one below, less what the planes between shield
        for (upper, lower), value in rules.overlap.items():
            if upper not in self.shapes or lower not in self.shapes or rules.plane(upper) <= rules.plane(lower):
                continue
            above, above_net = self.boxes(upper)
            below, below_net = self.boxes(lower, rules.between(upper, lower))
            one, other, common = overlapping(above, below)
            covered = (common[:, 2] - common[:, 0]) * (common[:, 3] - common[:, 1]) * DBU * DBU
            np.add.at(self.ground, above_net[one], -rules.area.get(upper, 0.0) * covered)
            self.add(above_net[one], below_net[other], value * covered)

        # edges along both axes
        for layer in EDGE_LAYERS:
            if layer in self.shapes:
                for across in (False, True):
                    self.edges(layer, across)
        return self

    def edges(self, layer, across):
        """Every edge of a layer that faces along x (along y if across): its perimeter capacitance, the sidewall to
        the nearest shape of the layer and the shielding of its fringe by that shape, and its fringe into the gap to
        the layers of other planes."""
        db, rules = self.db, self.rules
        turn = (lambda boxes: boxes[:, [1, 0, 3, 2]]) if across else (lambda boxes: boxes)
        transform = db.Trans(db.Trans.M45) if across else db.Trans()
        halo = round(rules.halo / DBU)
        frame = db.Region(self.frame).transformed(transform)
        outer = frame.bbox()

        # slabs of space, each bounded along x by one edge of the layer or by the frame
        gaps = boxes_of(frame - self.union((layer,)).transformed(transform))
        low, bottom, high, top = gaps.T
        shapes, shape_net = self.boxes(layer)
        shapes = turn(shapes)
        others = [other for other in PLANES if PLANES[other] == PLANES[layer] and other != layer]
        beside = turn(np.concatenate([self.boxes(other)[0] for other in others])) if others else None

        # find the net on each side of each slab with a probe just inside the shape there; an edge on the active
        # plane faces space only where no diffusion lies against it
        sides = []
        start = np.where(top - bottom > 2, bottom + 1, bottom)
        stop = np.where(top - bottom > 2, top - 1, top)
        for edge, step, limit in ((low, -1, outer.left), (high, 1, outer.right)):
            probes = np.stack([np.minimum(edge + step, edge + 2 * step), start,
                               np.maximum(edge + step, edge + 2 * step), stop], axis=1)
            net = np.full(len(gaps), -1)
            one, other, _ = overlapping(probes, shapes)
            net[one] = shape_net[other]
            net[edge == limit] = -1
            facing = net >= 0
            if beside is not None:
                inner = np.stack([np.minimum(edge - step, edge - 2 * step), start,
                                  np.maximum(edge - step, edge - 2 * step), stop], axis=1)
                facing[overlapping(inner, beside)[0]] = False
            sides.append((net, facing))

        # perimeter, shielding by the nearest shape inside the halo, and sidewall
        run = (top - bottom) * DBU
        gap = (high - low) * DBU
        reach = np.minimum(high - low, halo)
        perimeter = rules.perimeter[layer]
        wall, offset = rules.sidewall[layer]
        spread = rules.spread(layer)
        bands, band_net, band_edge, band_sign = [], [], [], []
        for (net, facing), (other, other_facing), edge, sign in ((sides[0], sides[1], low, 1),
                                                                  (sides[1], sides[0], high, -1)):
            closed = facing & (other >= 0) & (high - low < halo)
            np.add.at(self.ground, net[facing], perimeter * run[facing])
            np.add.at(self.ground, net[closed], -perimeter * (1 - fraction(spread, 0.0, gap[closed])) * run[closed])
            walled = closed & other_facing
            self.add(net[walled], other[walled], wall / 2 * run[walled] / (gap[walled] + offset))
            far = edge + sign * reach
            bands.append(np.stack([np.minimum(edge, far), bottom, np.maximum(edge, far), top], axis=1)[facing])
            band_net.append(net[facing])
            band_edge.append(edge[facing])
            band_sign.append(np.full(facing.sum(), sign))
        bands, band_net = np.concatenate(bands), np.concatenate(band_net)
        band_edge, band_sign = np.concatenate(band_edge), np.concatenate(band_sign)

        # fringe into the gap, to what of each layer of another plane the planes between leave in view
        targets = {}
        for edges, others, value in rules.fringe:
            if layer in edges:
                for other in others:
                    targets[other] = targets.get(other, 0.0) + value
        for other, value in targets.items():
            if other not in self.shapes:
                continue
            seen, seen_net = self.boxes(other, rules.between(layer, other))
            one, piece, common = overlapping(bands, turn(seen))
            sign = band_sign[one]
            near = np.where(sign > 0, common[:, 0] - band_edge[one], band_edge[one] - common[:, 2]) * DBU
            far = np.where(sign > 0, common[:, 2] - band_edge[one], band_edge[one] - common[:, 0]) * DBU
            length = (common[:, 3] - common[:, 1]) * DBU
            if rules.plane(other) < rules.plane(layer):
                np.add.at(self.ground, band_net[one], -perimeter * fraction(spread, near, far) * length)
            self.add(band_net[one], seen_net[piece], value * fraction(rules.spread(layer, other), near, far) * length)

    def grounds(self):
        """Capacitance of each net to the substrate, in aF."""
        return dict(zip(self.nets, self.ground.tolist()))

    def couplings(self):
        """Capacitance between each pair of nets, in aF, keyed by the pair in sorted order."""
        first, second = np.nonzero(self.couple)
        return {(self.nets[a], self.nets[b]): float(self.couple[a, b]) for a, b in zip(first, second)}


def extraction(design, kit=KIT):
    rules = extract_rules(kit)
    shapes, _ = layout_shapes(design)
    return Extraction(shapes, rules).run()


def coupling(design, kit=KIT):
    """Capacitance in farads between each pair of nets of the layout, keyed by the pair in sorted order."""
    return {pair: value * ATTOFARAD for pair, value in extraction(design, kit).couplings().items()}


def wiring(design, kit=KIT):
    """Capacitance in farads of each net to AC ground: its capacitance to the substrate, and every coupling to another
    net counted whole, as if that net were grounded."""
    found = extraction(design, kit)
    total = {net: value * ATTOFARAD for net, value in found.grounds().items()}
    for (first, second), value in found.couplings().items():
        total[first] += value * ATTOFARAD
        total[second] += value * ATTOFARAD
    return total


# Against an extracted netlist

VALUE = re.compile(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")


def netlist_capacitors(path):
    """(net, net, farads) of every capacitor of an extracted SPICE netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParasiticError(f"no extracted netlist at {path}")
    found = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = raw.split("$", 1)[0].split()
        if not words or words[0][0] not in "cC":
            continue
        match = VALUE.fullmatch(words[3]) if len(words) >= 4 else None
        if match is None:
            raise ParasiticError(f"{path}:{number}: can't read the capacitor {raw.strip()!r}")
        scale = {**SUFFIX, "a": 1e-18}.get((match.group(2) or "").lower(), 1.0)
        found.append((words[1], words[2], float(match.group(1)) * scale))
    if not found:
        raise ParasiticError(f"{path} holds no capacitor")
    return found


def reported_wiring(path):
    """The total wiring capacitance in fF of a sign-off report.json."""
    path = pathlib.Path(path)
    try:
        value = json.loads(path.read_text())["figures"]["gilbert.wiring_fF"]
    except FileNotFoundError as error:
        raise ParasiticError(f"no sign-off report at {path}") from error
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ParasiticError(f"{path} gives no figure gilbert.wiring_fF: {error}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ParasiticError(f"{path} gives wiring_fF as {value!r}")
    return float(value)


def against_extracted(design, path, nets=COMPARED, ground="vss", kit=KIT):
    """Each net's wiring beside the sum of the extracted netlist's capacitors on it, in farads, and the totals of
    both. The extraction ties the substrate to the ground net, so the ground net's own capacitance to the substrate
    is left out of the model's total."""
    found = extraction(design, kit)
    grounds, couplings = found.grounds(), found.couplings()
    model = dict(grounds)
    for (first, second), value in couplings.items():
        model[first] += value
        model[second] += value
    capacitors = netlist_capacitors(path)
    extracted = {}
    for first, second, value in capacitors:
        extracted[first] = extracted.get(first, 0.0) + value
        extracted[second] = extracted.get(second, 0.0) + value
    missing = [net for net in nets if net not in model or net not in extracted]
    if missing:
        raise ParasiticError(f"missing from the layout or from {path}: {', '.join(missing)}")
    rows = [(net, model[net] * ATTOFARAD, extracted[net]) for net in nets]
    total = (sum(grounds.values()) - grounds.get(ground, 0.0) + sum(couplings.values())) * ATTOFARAD
    return rows, (total, sum(value for _, _, value in capacitors))


def main(arguments=None):
    import argparse
    import time

    parser = argparse.ArgumentParser(prog="python3 -m hagstone.parasitics",
                                     description="the wiring estimate against the netlist of a sign-off extraction")
    parser.add_argument("folder", nargs="?", default="build/signoff/gilbert", help="the sign-off run's folder")
    parser.add_argument("--design", default="design/gilbert.json")
    options = parser.parse_args(arguments)
    start = time.monotonic()
    folder = pathlib.Path(options.folder)
    try:
        design = json.loads(pathlib.Path(options.design).read_text())
        rows, (model, extracted) = against_extracted(design, folder / "netlists" / "gilbert.spice")
        reported = reported_wiring(folder / "report.json")
    except (OSError, json.JSONDecodeError, ParasiticError) as error:
        print(f"parasitics: {error}")
        return 1
    for net, estimate, found in rows:
        print(f"{net}: model {estimate * 1e15:.1f} fF, extracted {found * 1e15:.1f} fF, "
              f"{100 * (estimate / found - 1):+.1f}%")
    print(f"total: model {model * 1e15:.1f} fF, extracted netlist {extracted * 1e15:.1f} fF, "
          f"report.json {reported:.1f} fF, {100 * (model * 1e15 / reported - 1):+.1f}%")
    print(f"parasitics: compared in {time.monotonic() - start:.1f} s")
    return 0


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


if __name__ == "__main__":
    raise SystemExit(main())
