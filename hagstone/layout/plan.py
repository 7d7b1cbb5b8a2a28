"""Placement and routing plan of the Gilbert synapse"""

import dataclasses

from .. import circuit
from . import rings

# routing grid, in um
RISER_WIDTH = 0.32
RISER_PITCH = 0.8
RISER_MARGIN = 0.4
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
CHANNEL_MARGIN = 0.8
TRACK_MARGIN = 0.5
SPINE_WIDTH = 0.6
SPINE_PITCH = 1.6
SPINE_MARGIN = 2.0
GROUP_GAP = 1.5
GROUP_MARGIN = 1.6
RUNG_CLEARANCE = max(0.6, rings.CLEARANCE)
RUNG_WIDTH = 0.41
UNIT_GAP = {"nfet": 0.7, "res": 1.0, "mim": 1.5}

# pin order of each kind of unit, in the order of the circuit's nets
TERMINALS = {"nfet": ("d", "g", "s", "b"), "res": ("a", "b", "sub"), "mim": ("top", "bottom")}

# the layer that a pin lies on, and the via that joins it to a riser
PIN_VIAS = {"met1": "via1", "met3": "via2"}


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
    x: float = 0.0
    y: float = 0.0


@dataclasses.dataclass
class Wire:
    layer: str
    net: str
    box: tuple


@dataclasses.dataclass
class Via:
    layer: str
    net: str
    x: float
    y: float


@dataclasses.dataclass
class Group:
    name: str
    rows: list
    box: tuple = None
    ring: bool = True
    rungs: list = dataclasses.field(default_factory=list)
    symmetric: bool = False


@dataclasses.dataclass
class Plan:
    groups: list
    slots: list
    wires: list
    vias: list
    labels: list
    ring_ties: list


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

    # tail mirror: ABBA runs with MB in the centre, MS after the row
    count = len(pools["M7"]) + len(pools["M8"])
    left = [("M7" if index % 4 in (0, 3) else "M8") for index in range(count // 2)]
    tail = fill([left + ["MB"] + list(reversed(left))], some("M7", "M8", "MB"), pools["M7"][0].key, "tail")
    tail[0] += pools["MS"] + [dummy(pools["MS"][0].key, "dummy_level")]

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


def riser_columns(slot, width, pins):
    """One riser for each net of the unit, evenly inside its outline and over every pin of that net."""
    nets = []
    for net in slot.nets.values():
        if net not in nets:
            nets.append(net)

    # order the nets by where their pins lie, left to right
    def centre(net):
        spans = [pins[pin][1] for pin, pin_net in slot.nets.items() if pin_net == net]
        return sum((left + right) / 2 for left, _, right, _ in spans) / len(spans)

    nets.sort(key=centre)
    usable = width - 2 * RISER_MARGIN
    if len(nets) > 1 and usable / (len(nets) - 1) < RISER_PITCH:
        raise ValueError(f"{slot.name} is {width} um wide, too narrow for {len(nets)} risers")
    step = usable / (len(nets) - 1) if len(nets) > 1 else 0
    columns = {}
    for index, net in enumerate(nets):
        column = RISER_MARGIN + index * step if len(nets) > 1 else width / 2
        spans = [pins[pin][1] for pin, pin_net in slot.nets.items() if pin_net == net]
        low = max(left for left, _, _, _ in spans) + RISER_WIDTH / 2
        high = min(right for _, _, right, _ in spans) - RISER_WIDTH / 2
        if low > high:
            raise ValueError(f"{slot.name}: the pins of {net} share no column")
        columns[net] = round(slot.x + min(max(column, low), high), 3)
    placed = sorted(columns.values())
    if any(b - a < RISER_PITCH - 1e-6 for a, b in zip(placed, placed[1:])):
        raise ValueError(f"{slot.name}: risers closer than {RISER_PITCH} um")
    return columns


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def build(design, units, ring_outer):
    """Place every slot and route every net.

    units maps a UnitKey to (width, height, pins), with pins as name -> (layer, (left, bottom, right, top)), and
    ring_outer maps an inner box and its rungs to the ring's outer box. Trunks run on met3 over a row whose units
    use nothing above met1, and in a channel above a row of MIM units.
    """
    all_groups = groups(design)
    slots, wires, vias, ties = [], [], [], []
    trunks = {}
    y = 0.0

    for group in all_groups:
        inner_left = GROUP_MARGIN
        inner_bottom = y
        top = y + GROUP_MARGIN

        # A row's tracks set the gap above it. In a common-centroid array of n rows, the gaps above rows k and
        # n - 2 - k take the greater track count of the two, so that the rows stay in point symmetry.
        extra = ("vss",) if group.ring else ()
        counts = [len(row_nets(row, extra)) for row in group.rows]
        if group.symmetric:
            last = len(counts) - 2
            counts = [max(count, counts[last - index]) if index <= last else count
                      for index, count in enumerate(counts)]
        for row_index, row in enumerate(group.rows):
            # place the row
            x = inner_left
            height = 0.0
            for slot in row:
                width, unit_height, _ = units[slot.key]
                slot.x, slot.y = snap(x), snap(top)
                x += width + UNIT_GAP[slot.key.kind]
                height = max(height, unit_height)
                slots.append(slot)
            row_top = top + height
            nets = row_nets(row, extra)
            count = counts[row_index]

            # tracks over the row where its units leave met3 free, else in a channel above it
            over = all(slot.key.kind != "mim" for slot in row) and count * TRACK_PITCH <= height - 2 * TRACK_MARGIN
            base = top + TRACK_MARGIN if over else row_top + CHANNEL_MARGIN
            tracks = {net: snap(base + TRACK_WIDTH / 2 + index * TRACK_PITCH) for index, net in enumerate(nets)}
            channel_top = row_top if over else row_top + 2 * CHANNEL_MARGIN + count * TRACK_PITCH

            # tap rung between rows, so that no device is far from a substrate tie
            if group.ring and row_index < len(group.rows) - 1:
                group.rungs.append((snap(channel_top + RUNG_CLEARANCE), snap(channel_top + RUNG_CLEARANCE + RUNG_WIDTH)))
                channel_top += 2 * RUNG_CLEARANCE + RUNG_WIDTH
            elif over:
                channel_top += CHANNEL_MARGIN

            # risers from each pin up to its track
            for slot in row:
                width, _, pins = units[slot.key]
                for net, column in riser_columns(slot, width, pins).items():
                    lowest = highest = None
                    for pin, pin_net in slot.nets.items():
                        if pin_net != net:
                            continue
                        layer, (left, bottom, right, pin_top) = pins[pin]
                        if layer not in PIN_VIAS:
                            raise ValueError(f"{slot.name}.{pin} is on {layer}, which no riser reaches")
                        middle = slot.y + (bottom + pin_top) / 2
                        vias.append(Via(PIN_VIAS[layer], net, column, snap(middle)))
                        lowest = middle if lowest is None else min(lowest, middle)
                        highest = middle if highest is None else max(highest, middle)
                    track = tracks[net]
                    low, high = min(lowest, track, highest), max(highest, track, lowest)
                    wires.append(Wire("met2", net, (snap(column - RISER_WIDTH / 2), snap(low - 0.2),
                                                    snap(column + RISER_WIDTH / 2), snap(high + 0.2))))
                    vias.append(Via("via2", net, column, track))
                    trunks.setdefault(net, []).append((track, column))
            top = snap(channel_top)
        right = max(slot.x + units[slot.key][0] for row in group.rows for slot in row) + GROUP_MARGIN
        group.box = (0.0, inner_bottom, snap(right), top)
        if group.ring:
            outer = ring_outer(group.box, group.rungs)
            tie = snap(GROUP_MARGIN / 2)
            ties.append((group.name, group.box, tracks["vss"], tie))
            trunks.setdefault("vss", []).append((tracks["vss"], tie))
            y = snap(outer[3] + GROUP_GAP + (inner_bottom - outer[1]))
        else:
            y = snap(top + GROUP_GAP)

    # spines right of every ring, one a net
    edge = max(ring_outer(group.box, group.rungs)[2] if group.ring else group.box[2] for group in all_groups)
    spines = {}
    for index, net in enumerate(sorted(trunks, key=lambda name: (name not in circuit.PORTS, name))):
        spines[net] = snap(edge + SPINE_MARGIN + index * SPINE_PITCH)

    # trunks from their risers to the net's spine
    labels = []
    for net, points in trunks.items():
        spine = spines[net]
        by_track = {}
        for track, column in points:
            by_track.setdefault(track, []).append(column)
        for track, columns in by_track.items():
            wires.append(Wire("met3", net, (snap(min(columns) - 0.3), snap(track - TRACK_WIDTH / 2),
                                            snap(spine + SPINE_WIDTH / 2), snap(track + TRACK_WIDTH / 2))))
            vias.append(Via("via3", net, spine, track))
        low, high = min(by_track), max(by_track)
        box = (snap(spine - SPINE_WIDTH / 2), snap(low - 0.3), snap(spine + SPINE_WIDTH / 2), snap(high + 0.3))
        wires.append(Wire("met4", net, box))
        labels.append((net, "met4", box))

    return Plan(all_groups, slots, wires, vias, labels, ties)
