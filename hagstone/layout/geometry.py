"""Cells of rectangles in database units, drawn by no layout library."""

import dataclasses

from .tech import DBU, GRID, LAYERS

# database units a um, and the manufacturing grid in database units
PER_UM = round(1 / DBU)
STEP = round(GRID / DBU)


def dbu(um):
    """A length in um as a whole number of database units on the manufacturing grid."""
    value = round(um * PER_UM)
    if abs(um * PER_UM - value) > 1e-6 or value % STEP:
        raise ValueError(f"{um} um is off the {GRID} um grid")
    return value


def um(value):
    return round(value / PER_UM, 6)


def on_grid(*values):
    return all(isinstance(value, int) and not isinstance(value, bool) and value % STEP == 0 for value in values)


@dataclasses.dataclass
class Cell:
    """A cell of rectangles: shapes by layer name, the outline from the origin, and pins by name as (layer, box).
    Every box is (left, bottom, right, top) in database units on the manufacturing grid."""

    name: str
    width: int = 0
    height: int = 0
    shapes: dict = dataclasses.field(default_factory=dict)
    pins: dict = dataclasses.field(default_factory=dict)

    def add(self, layer, left, bottom, right, top):
        if layer not in LAYERS:
            raise ValueError(f"{self.name}: no layer {layer}")
        if not on_grid(left, bottom, right, top):
            raise ValueError(f"{self.name}: {layer} box {(left, bottom, right, top)} is off the grid")
        if left >= right or bottom >= top:
            raise ValueError(f"{self.name}: {layer} box {(left, bottom, right, top)} is empty")
        box = (left, bottom, right, top)
        self.shapes.setdefault(layer, []).append(box)
        return box

    def pin(self, name, layer, box):
        if box not in self.shapes.get(layer, []):
            raise ValueError(f"{self.name}: pin {name} is no {layer} shape of the cell")
        self.pins[name] = (layer, box)

    def boxes(self):
        """Every (layer, box) of the cell."""
        return [(layer, box) for layer, found in self.shapes.items() for box in found]
