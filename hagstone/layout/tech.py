"""SKY130 layer map and grid."""

from dataclasses import dataclass, field

# GDS layer and datatype of each drawing layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "urpm": (79, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# label and pin purposes of each routing layer
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# database unit and manufacturing grid, in um
DBU = 0.001
GRID = 0.005


def snap(value, grid=GRID):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / grid) * grid, 6)


@dataclass
class Unit:
    """A drawn unit cell: its outline from the origin and its pins by name."""

    cell: object
    width: float
    height: float
    pins: dict = field(default_factory=dict)
