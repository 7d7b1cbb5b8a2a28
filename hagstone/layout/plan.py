"""Placement and routing plan of the Gilbert synapse, in database units on the grids of grids.py"""

import dataclasses

from .. import circuit
from . import grids, rings, units as unit_cells
from .geometry import STEP, dbu

# placement: gaps between unit outlines by kind, from a group's box to its units, and between the rings' keep-outs
UNIT_GAP = {"nfet": 700, "res": 1000, "mim": 1500}
GROUP_MARGIN = 1000
GROUP_GAP = 500

# routing: a riser's least distance from its unit's edge, the tracks' margin inside a row or a channel, the spines'
# distance from the groups beside them, and a rung of tap between the rows of a ring with its clearance
RISER_MARGIN = 400
TRACK_MARGIN = 500
CHANNEL_MARGIN = 800
SPINE_MARGIN = 2000
RUNG_CLEARANCE = max(600, dbu(rings.CLEARANCE))
RUNG_WIDTH = 410

# the least space between met3 shapes (m3.2), and the step of the search for a side group's height
MET3_SPACE = 300
SHIFT = 500
SHIFTS = 400

# the floorplan: the main column from the bottom up, the side column right of the spines, and the group on top of both
MAIN = ("tail", "input")
SIDE = ("resistors", "bypass")
TOP = ("quad",)

# pin order of each kind of unit, in the order of the circuit's nets
TERMINALS = {"nfet": ("d", "g", "s", "b"), "res": ("a", "b", "sub"), "mim": ("top", "bottom")}

# the grid whose via joins a pin's layer to a riser
PIN_GRIDS = {"met1": "pins", "met3": "risers"}


@dataclasses.dataclass(frozen=True)
class UnitKey:
    kind: str
    width: float
    length: float
    fingers: int = 1


@dataclasses.dataclass
class Slot:
    name: str
    key: UnitKey
    nets: dict
    x: int = 0
    y: int = 0


@dataclasses.dataclass
class Route:
    """A straight wire of a net between two points of a routing grid."""

    grid: str
    net: str
    start: tuple
    end: tuple

    @property
    def layer(self):
        return grids.GRIDS[self.grid].layer(self.start, self.end)

    @property
    def box(self):
        return grids.GRIDS[self.grid].box(self.start, self.end)


@dataclasses.dataclass
class Via:
    """The via of a routing grid at one of its crossings."""

    grid: str
    net: str
    x: int
    y: int

    @property
    def cell(self):
        return grids.GRIDS[self.grid].via


@dataclasses.dataclass
class Label:
    net: str
    layer: str
    box: tuple


@dataclasses.dataclass
class Group:
    name: str
    rows: list
    box: tuple = None
    ring: bool = True
    rungs: list = dataclasses.field(default_factory=list)
    symmetric: bool = False
    tracks: list = dataclasses.field(default_factory=list)
    tie: tuple = None


@dataclasses.dataclass
class Plan:
    groups: list
    slots: list
    routes: list
    vias: list
    labels: list
    units: dict
    rings: list


def unit_key(device):
    size = device.size
    if device.kind == "nfet":
        return UnitKey("nfet", float(size["finger_width"]), float(size["l"]), int(size["fingers"]))
    return UnitKey(device.kind, float(size["w"]), float(size["l"]))


def slots_by_device(design):
    found = {}
    for instance in circuit.instances(design):
        pins = TERMINALS[instance.device.kind]
        nets = dict(zip(pins, instance.nets))
        nets.pop({"nfet": "b", "res": "sub"}.get(instance.device.kind), None)
        found.setdefault(instance.device.name, []).append(Slot(instance.name, unit_key(instance.device), nets))
    return found


def dummy(key, name):
    body = {"nfet": "b", "res": "sub"}.get(key.kind)
    return Slot(name, key, {pin: "vss" for pin in TERMINALS[key.kind] if pin != body})


def used_all(pools, offsets):
    for name, pool in pools.items():
        if offsets[name] != len(pool):
            raise ValueError(f"the pattern places {offsets[name]} of the {len(pool)} units of {name}")


def fill(patterns, pools, key, prefix):
    """Rows of units in the order that the patterns name their devices, each row with a dummy at both ends."""
    offsets = {name: 0 for name in pools}
    rows = []
    for index, pattern in enumerate(patterns):
        row = []
        for name in pattern:
            if offsets[name] >= len(pools[name]):
                raise ValueError(f"the pattern asks for more units of {name} than the design has")
            row.append(pools[name][offsets[name]])
            offsets[name] += 1
        rows.append([dummy(key, f"dummy_{prefix}_{index}_l")] + row + [dummy(key, f"dummy_{prefix}_{index}_r")])
    used_all(pools, offsets)
    return rows


QUAD = ("M3", "M4", "M5", "M6")

# An odd quad count leaves one unit of each device without a twin under the array's point reflection, and four
# equal rows can't give it its own common centroid. Those four units sit amid the diodes in the middle of the two
# inner rows and reflect onto their partner, so the ctl1 pair (M3, M6) and the ctl2 pair (M4, M5) still share the
# array's centre. Each device misses it by up to a unit pitch across and half a row pitch up, over its count.
PARTNER = {"M3": "M6", "M6": "M3", "M4": "M5", "M5": "M4"}


def quad_rows(count, diode_slots):
    """The quad array's two lower rows by device name, and the (row, index) of each unit that reflects onto its
    partner."""
    rows, crossed = [], []
    for row_index in range(2):
        diode = [("MD1", "MD2")[(row_index + k) % 2] for k in range(diode_slots)]
        if count % 2 == 0:
            quad = [QUAD[(2 * row_index + k) % 4] for k in range(count)]
            rows.append(quad[: count // 2] + diode + quad[count // 2:])
            continue
        cycle = [QUAD[k % 4] for k in range(2 * count - 2)]
        half = (count - 1) // 2
        if row_index == 0:
            quad = cycle[:count]
            rows.append(quad[:half] + diode + quad[half:])
        else:
            quad = cycle[count:]
            split = (diode_slots + 1) // 2
            rows.append(quad[: half - 1] + diode[:split] + ["M3", "M4"] + diode[split:] + quad[half - 1:])
            crossed += [(1, half - 1 + split), (1, half + split)]
    return rows, crossed


def groups(design):
    """The matched groups, each a list of rows of slots, from the bottom up."""
    pools = slots_by_device(design)

    def some(*names):
        return {name: pools[name] for name in names}

    # tail mirror: two rows, ABBA with MB in the centre over BAAB with MS in the centre
    count = len(pools["M7"])
    if count != len(pools["M8"]) or count % 4:
        raise ValueError("the tail needs equal unit counts of M7 and M8, a multiple of 4 each")
    first = [("M7" if index % 4 in (0, 3) else "M8") for index in range(count // 2)]
    second = [("M8" if name == "M7" else "M7") for name in first]
    level = ["MS"] * len(pools["MS"])
    tail = fill([first + ["MB"] * len(pools["MB"]) + first[::-1], second + level + second[::-1]],
                some("M7", "M8", "MB", "MS"), pools["M7"][0].key, "tail")

    # control quad: four rows in point symmetry about the array's centre, diodes in the middle
    count, diodes = len(pools["M3"]), len(pools["MD1"])
    if count < 2 or any(len(pools[name]) != count for name in QUAD):
        raise ValueError("the quad array needs equal unit counts of M3 to M6, at least 2 each")
    if diodes % 2 or len(pools["MD2"]) != diodes:
        raise ValueError("the quad array needs equal and even unit counts of MD1 and MD2")
    lower, crossed = quad_rows(count, diodes // 2)
    upper = [list(reversed(row)) for row in reversed(lower)]
    for row_index, index in crossed:
        row = upper[len(lower) - 1 - row_index]
        row[len(row) - 1 - index] = PARTNER[row[len(row) - 1 - index]]
    quad = fill(lower + upper, some(*QUAD, "MD1", "MD2"), pools["M3"][0].key, "quad")

    # input pair: ABBA over BAAB, dummies at both ends
    units = len(pools["M1"])
    if units % 2:
        raise ValueError("the input pair needs an even unit count")
    first = (["M1", "M2", "M2", "M1"] * units)[:units]
    second = [("M2" if name == "M1" else "M1") for name in first]
    inputs = fill([first, second], some("M1", "M2"), pools["M1"][0].key, "input")

    # degeneration segments in a row of their own, loads interdigitated above them
    if len(pools["RL1"]) != len(pools["RL2"]):
        raise ValueError("RL1 and RL2 need equal segment counts")
    loads = []
    for index in range(len(pools["RL1"])):
        loads += [("RL1", "RL2")[index % 2], ("RL2", "RL1")[index % 2]]
    resistors = fill([["RD"] * len(pools["RD"])], some("RD"), pools["RD"][0].key, "rd")
    resistors += fill([loads], some("RL1", "RL2"), pools["RL1"][0].key, "load")

    # bypass halves side by side, cross-connected by their nets
    bypass = [pools["CD1"] + pools["CD2"]]
    return [Group("tail", tail), Group("quad", quad, symmetric=True), Group("input", inputs, symmetric=True),
            Group("resistors", resistors), Group("bypass", bypass)]


# nets that carry no signal, placed between signal tracks as shields
QUIET = ("vss", "vdd", "cs", "ctl1", "ctl2", "iref")


def row_nets(row, extra=()):
    """The row's nets in track order, signal tracks alternating with quiet ones so that no two signals lie side by side."""
    names = []
    for slot in row:
        names += [net for net in slot.nets.values() if net not in names]
    names += [net for net in extra if net not in names]
    signals = sorted(net for net in names if net not in QUIET)
    quiet = sorted(net for net in names if net in QUIET)
    ordered = []
    while signals or quiet:
        if signals:
            ordered.append(signals.pop(0))
        if quiet:
            ordered.append(quiet.pop(0))
    return ordered



def snap(value):
    """The nearest point of the manufacturing grid."""
    return STEP * round(value / STEP)


def riser_columns(slot, cell):
    """One riser for each net of the unit, evenly inside its outline and over every pin of that net."""
    nets = []
    for net in slot.nets.values():
        if net not in nets:
            nets.append(net)

    def spans(net):
        return [cell.pins[pin][1] for pin, pin_net in slot.nets.items() if pin_net == net]

    # order the nets by where their pins lie, left to right
    nets.sort(key=lambda net: sum(left + right for left, _, right, _ in spans(net)) / len(spans(net)))
    usable = cell.width - 2 * RISER_MARGIN
    if len(nets) > 1 and usable < (len(nets) - 1) * grids.RISER_PITCH:
        raise ValueError(f"{slot.name} is {cell.width / 1000} um wide, too narrow for {len(nets)} risers")
    half = grids.RISER.width // 2
    columns = {}
    for index, net in enumerate(nets):
        column = RISER_MARGIN + index * usable / (len(nets) - 1) if len(nets) > 1 else cell.width / 2
        low = max(left for left, _, _, _ in spans(net)) + half
        high = min(right for _, _, right, _ in spans(net)) - half
        if low > high:
            raise ValueError(f"{slot.name}: the pins of {net} share no column")
        columns[net] = slot.x + min(max(snap(column), low), high)
    placed = sorted(columns.values())
    if any(b - a < grids.RISER_PITCH for a, b in zip(placed, placed[1:])):
        raise ValueError(f"{slot.name}: risers closer than {grids.RISER_PITCH / 1000} um")
    return columns


@dataclasses.dataclass
class Laid:
    """A group's routes, vias and tracks as (net, y, riser columns), with its last row's vss track."""

    routes: list
    vias: list
    tracks: list
    vss: int = None


def lay(group, units):
    """Place the group's rows from its box's lower left corner at the origin, with the risers from each pin to its
    track. Tracks run on met3 over a row whose units use nothing above met1, and in a channel above a row of MIM units."""
    laid = Laid([], [], [])

    # A row's tracks set the gap above it. In a common-centroid array of n rows, the gaps above rows k and n - 2 - k
    # take the greater track count of the two, so that the rows stay in point symmetry.
    extra = ("vss",) if group.ring else ()
    counts = [len(row_nets(row, extra)) for row in group.rows]
    if group.symmetric:
        last = len(counts) - 2
        counts = [max(count, counts[last - index]) if index <= last else count for index, count in enumerate(counts)]

    top = GROUP_MARGIN
    for row_index, row in enumerate(group.rows):
        # place the row
        x, height = GROUP_MARGIN, 0
        for slot in row:
            cell = units[slot.key]
            slot.x, slot.y = x, top
            x += cell.width + UNIT_GAP[slot.key.kind]
            height = max(height, cell.height)
        row_top = top + height
        nets = row_nets(row, extra)
        count = counts[row_index]

        # tracks over the row where its units leave met3 free, else in a channel above it
        over = all(slot.key.kind != "mim" for slot in row) and count * grids.TRACK_PITCH <= height - 2 * TRACK_MARGIN
        base = top + TRACK_MARGIN if over else row_top + CHANNEL_MARGIN
        tracks = {net: base + grids.TRACK.width // 2 + index * grids.TRACK_PITCH for index, net in enumerate(nets)}
        channel_top = row_top if over else row_top + 2 * CHANNEL_MARGIN + count * grids.TRACK_PITCH

        # tap rung between rows, so that no device is far from a substrate tie
        if group.ring and row_index < len(group.rows) - 1:
            group.rungs.append((channel_top + RUNG_CLEARANCE, channel_top + RUNG_CLEARANCE + RUNG_WIDTH))
            channel_top += 2 * RUNG_CLEARANCE + RUNG_WIDTH
        elif over:
            channel_top += CHANNEL_MARGIN

        # risers from each pin up to its track
        columns = {}
        for slot in row:
            cell = units[slot.key]
            for net, column in riser_columns(slot, cell).items():
                ends = [tracks[net]]
                for pin, pin_net in slot.nets.items():
                    if pin_net != net:
                        continue
                    layer, (_, bottom, _, pin_top) = cell.pins[pin]
                    if layer not in PIN_GRIDS:
                        raise ValueError(f"{slot.name}.{pin} is on {layer}, which no riser reaches")
                    middle = slot.y + snap((bottom + pin_top) / 2)
                    laid.vias.append(Via(PIN_GRIDS[layer], net, column, middle))
                    ends.append(middle)
                laid.routes.append(Route("risers", net, (column, min(ends)), (column, max(ends))))
                laid.vias.append(Via("risers", net, column, tracks[net]))
                columns.setdefault(net, []).append(column)
        # the top row's vss track also reaches the riser that ties the ring, in the group's left margin
        if group.ring and row_index == len(group.rows) - 1:
            columns.setdefault("vss", []).append(GROUP_MARGIN // 2)
            laid.vss = tracks["vss"]
        laid.tracks += [(net, tracks[net], found) for net, found in columns.items()]
        top = channel_top

    right = max(slot.x + units[slot.key].width for row in group.rows for slot in row) + GROUP_MARGIN
    group.box = (0, 0, right, top)
    return laid


def shift(group, laid, dx, dy):
    """Move a laid group by dx, dy."""
    for row in group.rows:
        for slot in row:
            slot.x, slot.y = slot.x + dx, slot.y + dy
    left, bottom, right, top = group.box
    group.box = (left + dx, bottom + dy, right + dx, top + dy)
    group.rungs = [(low + dy, high + dy) for low, high in group.rungs]
    for route in laid.routes:
        route.start = (route.start[0] + dx, route.start[1] + dy)
        route.end = (route.end[0] + dx, route.end[1] + dy)
    for via in laid.vias:
        via.x, via.y = via.x + dx, via.y + dy
    laid.tracks = [(net, y + dy, [column + dx for column in columns]) for net, y, columns in laid.tracks]
    if laid.vss is not None:
        laid.vss += dy


def outer(group):
    """The group's box with its ring and the ring's keep-out."""
    return rings.ring_outer(group.box, group.rungs) if group.ring else group.box


def move_to(group, laid, left, bottom):
    box = outer(group)
    shift(group, laid, left - box[0], bottom - box[1])


def trunks(laid, spines):
    """Each track as a met3 route from its risers to its net's spine."""
    found = []
    for net, y, columns in laid.tracks:
        ends = columns + [spines[net]]
        found.append(Route("risers", net, (min(ends), y), (max(ends), y)))
    return found


def clash(first, second):
    """Tell whether two met3 routes of different nets lie closer than the met3 space."""
    if first.net == second.net:
        return False
    a, b = first.box, second.box
    return (a[0] < b[2] + MET3_SPACE and b[0] < a[2] + MET3_SPACE
            and a[1] < b[3] + MET3_SPACE and b[1] < a[3] + MET3_SPACE)


def spine_order(groups, laid):
    """The nets in spine order, left to right: the nets that the side column doesn't carry, then those that it shares
    with the main column, then its own. A side track runs left to its spine and a main track right to its own, so
    this order leaves the fewest pairs that could meet between the columns."""
    nets = {name: {net for net, _, _ in laid[name].tracks} for name in laid}
    side = set().union(*(nets[name] for name in SIDE))
    beside = set().union(*(nets[name] for name in MAIN))
    every = set().union(*nets.values())
    return sorted(every, key=lambda net: (net in side, net in side and net not in beside, net))


def floorplan(groups, laid):
    """Place the groups and return the spines' x by net. The main column stacks its groups at the left, and the
    spines run up over its units, left of its narrowest group's edge. The side column stacks its groups beside the
    main column, each right of the main groups at its height and at the least height where its tracks clear those
    placed before. The top group sits over both columns with the spines over its units."""
    by_name = {group.name: group for group in groups}
    if set(by_name) != set(MAIN + SIDE + TOP):
        raise ValueError(f"the floorplan places {MAIN + SIDE + TOP}, the plan has {sorted(by_name)}")

    bottom = 0
    for name in MAIN:
        move_to(by_name[name], laid[name], 0, bottom)
        bottom = outer(by_name[name])[3] + GROUP_GAP
    main = [outer(by_name[name]) for name in MAIN]

    # spines on the trunk grid's pitch, the last one inside the narrowest main group
    order = spine_order(groups, laid)
    last = (min(box[2] for box in main) - SPINE_MARGIN) // grids.SPINE_PITCH * grids.SPINE_PITCH
    spines = {net: last - (len(order) - 1 - index) * grids.SPINE_PITCH for index, net in enumerate(order)}

    def beside(low, high):
        """The least left edge of a side group from low to high, clear of the main groups and the spines."""
        near = [box[2] for box in main if box[1] < high + GROUP_GAP and low < box[3] + GROUP_GAP]
        return snap(max(near + [last + SPINE_MARGIN - GROUP_GAP]) + GROUP_GAP)

    placed = [route for name in MAIN for route in trunks(laid[name], spines)]
    bottom = 0
    for name in SIDE:
        group = by_name[name]
        box = outer(group)
        height = box[3] - box[1]
        for _ in range(SHIFTS):
            move_to(group, laid[name], beside(bottom, bottom + height), bottom)
            own = trunks(laid[name], spines)
            if not any(clash(route, other) for route in own for other in placed):
                break
            bottom += SHIFT
        else:
            raise ValueError(f"no height within {SHIFTS * SHIFT / 1000} um clears the tracks of {name}")
        placed += own
        bottom = outer(group)[3] + GROUP_GAP

    top = max(outer(group)[3] for group in groups if group.name not in TOP) + GROUP_GAP
    for name in TOP:
        move_to(by_name[name], laid[name], 0, top)
        top = outer(by_name[name])[3] + GROUP_GAP
    return spines


def build(design):
    """Place every unit, route every net and ring every group."""
    all_groups = groups(design)
    units = {}
    for group in all_groups:
        for row in group.rows:
            for slot in row:
                if slot.key not in units:
                    units[slot.key] = unit_cells.unit(slot.key)
    laid = {group.name: lay(group, units) for group in all_groups}
    spines = floorplan(all_groups, laid)

    routes, vias, ring_cells = [], [], []
    for group in all_groups:
        routes += laid[group.name].routes + trunks(laid[group.name], spines)
        vias += laid[group.name].vias
        vias += [Via("trunks", net, spines[net], y) for net, y, _ in laid[group.name].tracks]

    # guard rings, each tied to the vss track of its group's top row by a riser in the group's left margin
    for group in all_groups:
        if not group.ring:
            continue
        ring = rings.guard_ring(f"ring_{group.name}", group.box, group.rungs)
        ring_cells.append(ring.cell)
        x, track = group.box[0] + GROUP_MARGIN // 2, laid[group.name].vss
        _, low, _, high = ring.sides["top"]
        middle = snap((low + high) / 2)
        routes.append(Route("risers", "vss", (x, track), (x, middle)))
        vias += [Via("risers", "vss", x, track), Via("pins", "vss", x, middle)]

    # spines, each labelled with its net
    labels = []
    for net, x in spines.items():
        ys = [y for group in all_groups for track_net, y, _ in laid[group.name].tracks if track_net == net]
        spine = Route("trunks", net, (x, min(ys)), (x, max(ys)))
        routes.append(spine)
        labels.append(Label(net, spine.layer, spine.box))

    tracks = [route for route in routes if route.layer == "met3"]
    for index, route in enumerate(tracks):
        for other in tracks[index + 1:]:
            if clash(route, other):
                raise ValueError(f"met3 of {route.net} at {route.box} and of {other.net} at {other.box} are too close")
    slots = [slot for group in all_groups for row in group.rows for slot in row]
    return Plan(all_groups, slots, routes, vias, labels, units, ring_cells)
