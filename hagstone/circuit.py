"""Gilbert synapse connectivity"""

import dataclasses

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ctl1", "ctl2", "iref")

# nets that the layout labels in the top cell besides the ports
PROBED = ("xa", "xb", "sa", "sb", "cs")


@dataclasses.dataclass(frozen=True)
class Device:
    """One device of the cell, made of `units` equal unit instances in parallel (or in series for resistors)."""

    name: str
    kind: str
    group: str
    nets: tuple
    size: dict

    @property
    def units(self):
        return int(self.size.get("units", 1))


# device, kind, layout group and nets (d g s b for an nfet, a b sub for a resistor, top bottom for a MIM)
TOPOLOGY = (
    ("M1", "nfet", "input", ("xa", "inp", "sa", "vss")),
    ("M2", "nfet", "input", ("xb", "inn", "sb", "vss")),
    ("RD", "res", "degeneration", ("sa", "sb", "vss")),
    ("CD1", "mim", "bypass", ("sa", "sb")),
    ("CD2", "mim", "bypass", ("sb", "sa")),
    ("M7", "nfet", "tail", ("sa", "iref", "vss", "vss")),
    ("M8", "nfet", "tail", ("sb", "iref", "vss", "vss")),
    ("MB", "nfet", "tail", ("iref", "iref", "vss", "vss")),
    ("M3", "nfet", "quad", ("outn", "ctl1", "xa", "vss")),
    ("M4", "nfet", "quad", ("outp", "ctl2", "xa", "vss")),
    ("M5", "nfet", "quad", ("outn", "ctl2", "xb", "vss")),
    ("M6", "nfet", "quad", ("outp", "ctl1", "xb", "vss")),
    ("MD1", "nfet", "quad", ("ctl1", "ctl1", "cs", "vss")),
    ("MD2", "nfet", "quad", ("ctl2", "ctl2", "cs", "vss")),
    ("MS", "nfet", "level", ("cs", "cs", "vss", "vss")),
    ("RL1", "res", "load", ("vdd", "outn", "vss")),
    ("RL2", "res", "load", ("vdd", "outp", "vss")),
)


def devices(design):
    """The cell's devices with the sizes of design (the parsed design/gilbert.json)."""
    sizes = design.get("devices")
    if not isinstance(sizes, dict):
        raise ValueError("the design has no 'devices' table")
    found = []
    for name, kind, group, nets in TOPOLOGY:
        if name not in sizes:
            raise ValueError(f"the design gives no size for {name}")
        found.append(Device(name, kind, group, nets, dict(sizes[name])))
    return found


def nets(design):
    """Every net of the cell, ports first."""
    names = list(PORTS)
    for device in devices(design):
        names += [net for net in device.nets if net not in names]
    return names


@dataclasses.dataclass(frozen=True)
class Instance:
    """One unit instance: the netlist's line and the layout's unit."""

    name: str
    device: Device
    index: int
    nets: tuple


def instances(design):
    """Every unit instance of the cell. A resistor's segments are in series through nets of its own."""
    found = []
    for device in devices(design):
        count = device.units
        if count < 1:
            raise ValueError(f"{device.name} has no units")
        for index in range(count):
            nets = device.nets
            if device.kind == "res":
                first, last, substrate = device.nets
                chain = [first] + [f"{device.name.lower()}_{k}" for k in range(1, count)] + [last]
                nets = (chain[index], chain[index + 1], substrate)
            found.append(Instance(f"x{device.name.lower()}_{index + 1}", device, index, nets))
    return found
