"""Draw the plan through laygo2"""

import klayout.db as db
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Instance, Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

from . import draw as klayout_draw, grids, plan
from .tech import LAYERS, PINS

LIBRARY = "hagstone"
DRAWING = "drawing"
PIN = "pin"

# laygo2's orientations as klayout.db ones; both move (x, y) the same way
TRANSFORMS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def geometry_cells(layout_plan):
    """Every geometry cell that the plan places, by name: its units, its vias and its rings."""
    found = {}
    cells = list(layout_plan.units.values()) + [grids.via_cell(grid.via) for grid in grids.GRIDS.values()]
    for cell in cells + list(layout_plan.rings):
        if cell.name in found and found[cell.name] != cell:
            raise ValueError(f"two different cells of the plan are named {cell.name}")
        found[cell.name] = cell
    return found


def extent(cell):
    """The box around every shape of a geometry cell, as laygo2 writes a bounding box."""
    boxes = [box for _, box in cell.boxes()]
    if not boxes:
        raise ValueError(f"{cell.name} has no shapes")
    return [[min(box[0] for box in boxes), min(box[1] for box in boxes)],
            [max(box[2] for box in boxes), max(box[3] for box in boxes)]]


def template(cell, bbox):
    pins = {name: Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, PIN], name=name, netname=name)
            for name, (layer, box) in cell.pins.items()}
    return NativeInstanceTemplate(libname=LIBRARY, cellname=cell.name, bbox=bbox, pins=pins)


def templates(layout_plan):
    """A laygo2 template for each cell of the plan, by cell name. A unit's outline runs from its origin, while a via
    is centred on its origin and a ring is drawn where it stands, so those two take the extent of their shapes."""
    units = {cell.name for cell in layout_plan.units.values()}
    found = {}
    for name, cell in geometry_cells(layout_plan).items():
        bbox = [[0, 0], [cell.width, cell.height]] if name in units else extent(cell)
        found[name] = template(cell, bbox)
    return found


def placement_grid():
    x_pitch, y_pitch = grids.PLACEMENT.pitch
    return PlacementGrid(name=grids.PLACEMENT.name,
                         vgrid=OneDimGrid(name=f"{grids.PLACEMENT.name}_x", scope=[0, x_pitch], elements=[0]),
                         hgrid=OneDimGrid(name=f"{grids.PLACEMENT.name}_y", scope=[0, y_pitch], elements=[0]))


def routing_grid(grid, found_templates):
    """A laygo2 routing grid of one track each way a pitch, with the grid's via at every crossing."""
    x_pitch, y_pitch = grid.pitch
    vertical, horizontal = grid.vertical, grid.horizontal

    def one(value):
        return CircularMapping([value])

    def layer(name, purpose):
        return CircularMapping([[name, purpose]], dtype=object)

    return RoutingGrid(
        name=grid.name,
        vgrid=OneDimGrid(name=f"{grid.name}_x", scope=[0, x_pitch], elements=[0]),
        hgrid=OneDimGrid(name=f"{grid.name}_y", scope=[0, y_pitch], elements=[0]),
        vwidth=one(vertical.width), hwidth=one(horizontal.width),
        vextension=one(vertical.extension), hextension=one(horizontal.extension),
        vlayer=layer(vertical.layer, DRAWING), hlayer=layer(horizontal.layer, DRAWING),
        pin_vlayer=layer(vertical.layer, PIN), pin_hlayer=layer(horizontal.layer, PIN),
        viamap=CircularMappingArray(np.array([[found_templates[grid.via]]], dtype=object), dtype=object),
        primary_grid="vertical",
    )


def routing_grids(found_templates):
    return {name: routing_grid(grid, found_templates) for name, grid in grids.GRIDS.items()}


def grid_point(grid, x, y, what):
    """The abstract coordinate of a point on a laygo2 grid. laygo2 answers None for a point off the grid."""
    m, n = grid.m[x], grid.n[y]
    if m is None or n is None:
        raise ValueError(f"{what} at ({x}, {y}) is off the {grid.name} grid")
    return [int(m), int(n)]


def design(layout_plan, name="gilbert"):
    """The plan as a laygo2 design: units and rings on the placement grid, and wires and vias on their routing grids."""
    found_templates = templates(layout_plan)
    placement = placement_grid()
    routing = routing_grids(found_templates)
    result = Design(name=name, libname=LIBRARY)

    # place the units at their slots
    for slot in layout_plan.slots:
        unit = found_templates[layout_plan.units[slot.key].name]
        instance = unit.generate(name=slot.name, netmap=dict(slot.nets))
        result.place(instance, placement, grid_point(placement, slot.x, slot.y, f"slot {slot.name}"))

    # draw the wires, then the vias that the plan lists
    for route in layout_plan.routes:
        if route.grid not in routing:
            raise ValueError(f"a route of {route.net} is on {route.grid}, which is no routing grid")
        if route.start[0] != route.end[0] and route.start[1] != route.end[1]:
            raise ValueError(f"the route of {route.net} from {route.start} to {route.end} is not straight")
        grid = routing[route.grid]
        ends = [grid_point(grid, *point, f"route of {route.net}") for point in (route.start, route.end)]
        wire = result.route(grid, np.array(ends))
        wire.netname = route.net
    for via in layout_plan.vias:
        if via.grid not in routing:
            raise ValueError(f"a via of {via.net} is on {via.grid}, which is no routing grid")
        grid = routing[via.grid]
        result.via(grid, grid_point(grid, via.x, via.y, f"via of {via.net}"))

    # place the guard rings where they stand
    for ring in layout_plan.rings:
        result.place(found_templates[ring.name].generate(name=ring.name), placement, [0, 0])

    # label the nets
    for found in layout_plan.labels:
        left, bottom, right, top = found.box
        result.append(Pin(xy=[[left, bottom], [right, top]], layer=[found.layer, PIN], netname=found.net))
    return result


def klayout_trans(instance):
    if instance.transform not in TRANSFORMS:
        raise ValueError(f"{instance.name}: no klayout.db translation of the transform {instance.transform!r}")
    x, y = (int(value) for value in instance.xy)
    return db.Trans(TRANSFORMS[instance.transform], x, y)


def layer_name(found, purpose):
    name, found_purpose = (str(value) for value in found.layer)
    if found_purpose != purpose:
        raise ValueError(f"{found.name}: {name} {found_purpose} is no {purpose} layer")
    return name


def to_klayout(laygo_design, layout_plan, name="gilbert"):
    """The laygo2 design as a klayout.db layout, read from laygo2's own objects. The cells come from the plan's
    geometry cells of the templates' names."""
    masters = geometry_cells(layout_plan)
    layout = klayout_draw.new_layout()
    top = layout.create_cell(name)
    cells = {}

    for key, found in laygo_design.items():
        kind = type(found)

        # place a unit, a via or a ring
        if kind is Instance:
            if found.shape is not None:
                raise ValueError(f"{key}: arrayed instances have no klayout.db translation")
            if found.libname != LIBRARY or found.cellname not in masters:
                raise ValueError(f"{key}: the plan has no cell {found.libname}/{found.cellname}")
            if found.cellname not in cells:
                cells[found.cellname] = klayout_draw.make_cell(layout, masters[found.cellname])
            top.insert(db.CellInstArray(cells[found.cellname].cell_index(), klayout_trans(found)))

        # draw a wire with its extensions
        elif kind is Rect:
            layer = layer_name(found, DRAWING)
            if layer not in LAYERS:
                raise ValueError(f"{key}: no layer {layer}")
            (left, bottom), (right, top_edge) = (tuple(int(value) for value in corner) for corner in found.bbox)
            across, along = int(found.hextension), int(found.vextension)
            box = db.Box(left - across, bottom - along, right + across, top_edge + along)
            top.shapes(layout.layer(*LAYERS[layer])).insert(box)

        # label a net
        elif kind is Pin:
            layer = layer_name(found, PIN)
            if layer not in PINS or found.elements is not None:
                raise ValueError(f"{key}: no pin of {found.netname} on {layer}")
            (left, bottom), (right, top_edge) = (tuple(int(value) for value in corner) for corner in found.bbox)
            klayout_draw.label(layout, top, found.netname, layer, (left, bottom, right, top_edge))

        else:
            raise ValueError(f"{key}: a laygo2 {kind.__name__} has no klayout.db translation")
    return layout


def draw(design_json, name="gilbert", layout_plan=None):
    """The plan drawn through laygo2, as a klayout.db layout and the plan."""
    layout_plan = layout_plan or plan.build(design_json)
    return to_klayout(design(layout_plan, name), layout_plan, name), layout_plan
