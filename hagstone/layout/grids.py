"""The plan's placement and routing grids and its vias, in database units, from the kit's rules."""

import dataclasses

from .geometry import STEP, Cell


@dataclasses.dataclass(frozen=True)
class PlacementGrid:
    name: str
    pitch: tuple


@dataclasses.dataclass(frozen=True)
class Wiring:
    """The wires that run one way on a routing grid: their layer, width and extension past each end point."""

    layer: str
    width: int
    extension: int


@dataclasses.dataclass(frozen=True)
class RoutingGrid:
    """Vertical wires stand on the x pitch and horizontal ones on the y pitch; the via joins the two at a crossing."""

    name: str
    pitch: tuple
    vertical: Wiring
    horizontal: Wiring
    via: str

    def on(self, x, y):
        return x % self.pitch[0] == 0 and y % self.pitch[1] == 0

    def box(self, start, end):
        """The rectangle of a straight wire from start to end."""
        (x0, y0), (x1, y1) = start, end
        if not (self.on(x0, y0) and self.on(x1, y1)):
            raise ValueError(f"{self.name}: the wire from {start} to {end} is off the grid")
        if x0 == x1:
            half, reach = self.vertical.width // 2, self.vertical.extension
            return (x0 - half, min(y0, y1) - reach, x0 + half, max(y0, y1) + reach)
        if y0 == y1:
            half, reach = self.horizontal.width // 2, self.horizontal.extension
            return (min(x0, x1) - reach, y0 - half, max(x0, x1) + reach, y0 + half)
        raise ValueError(f"{self.name}: the wire from {start} to {end} is not straight")

    def layer(self, start, end):
        return self.vertical.layer if start[0] == end[0] else self.horizontal.layer


# Every unit stands on the manufacturing grid, so units of any outline abut at the kit's gaps.
PLACEMENT = PlacementGrid("placement", (STEP, STEP))

# Risers rise on met2 from a unit's pins, over the unit, to the tracks, which run on met3 along the row. A riser
# stands over its pins wherever they lie, so both pitches are the manufacturing grid; the plan keeps risers
# RISER_PITCH apart and tracks TRACK_PITCH apart.
RISER = Wiring("met2", 320, 200)
TRACK = Wiring("met3", 500, 300)
PINS = RoutingGrid("pins", (STEP, STEP), RISER, Wiring("met1", 340, 0), "via1")
RISERS = RoutingGrid("risers", (STEP, STEP), RISER, TRACK, "via2")

# Spines run on met4 across the rows at the spine pitch: 0.6 um of met4 with 0.6 um between (met4 is 0.3 um wide
# and 0.3 um apart at least, m4.1 and m4.2).
SPINE = Wiring("met4", 600, 300)
SPINE_PITCH = 1200
TRUNKS = RoutingGrid("trunks", (SPINE_PITCH, STEP), SPINE, TRACK, "via3")

GRIDS = {grid.name: grid for grid in (PINS, RISERS, TRUNKS)}

# the least spacing of risers and of tracks, centre to centre
RISER_PITCH = 800
TRACK_PITCH = 1000

# a via's cut, then its pad on the layer below and on the layer above, as squares
VIAS = {
    "via1": (150, "met1", 320, "met2", 320),
    "via2": (200, "met2", 370, "met3", 370),
    "via3": (200, "met3", 380, "met4", 380),
}


def via_cell(name):
    """A via as a cell centred on its origin."""
    cut, below, below_pad, above, above_pad = VIAS[name]
    cell = Cell(name)
    for layer, size in ((name, cut), (below, below_pad), (above, above_pad)):
        cell.add(layer, -size // 2, -size // 2, size // 2, size // 2)
    return cell
