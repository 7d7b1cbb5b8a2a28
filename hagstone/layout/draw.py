"""Draw the plan with klayout.db, the fallback path, and the cells and labels that both paths write"""

import klayout.db as db

from . import grids, plan
from .tech import DBU, LABELS, LAYERS, PINS


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def make_cell(layout, cell):
    """A klayout.db cell holding the rectangles of a geometry cell."""
    target = layout.create_cell(cell.name)
    for layer, boxes in cell.shapes.items():
        shapes = target.shapes(layout.layer(*LAYERS[layer]))
        for box in boxes:
            shapes.insert(db.Box(*box))
    return target


def put(cell, child, x, y):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))


def label(layout, cell, net, layer, box):
    """A pin shape and its net's text at the shape's centre."""
    shape = db.Box(*box)
    cell.shapes(layout.layer(*PINS[layer])).insert(shape)
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(net, db.Trans(shape.center().x, shape.center().y)))


def draw(design, name="gilbert", layout_plan=None):
    """The plan drawn with klayout.db alone, as a layout and the plan."""
    layout_plan = layout_plan or plan.build(design)
    layout = new_layout()
    top = layout.create_cell(name)

    # units, once a size
    cells = {key: make_cell(layout, unit) for key, unit in layout_plan.units.items()}
    for slot in layout_plan.slots:
        put(top, cells[slot.key], slot.x, slot.y)

    # wires, and vias once a kind
    for route in layout_plan.routes:
        top.shapes(layout.layer(*LAYERS[route.layer])).insert(db.Box(*route.box))
    vias = {}
    for via in layout_plan.vias:
        if via.cell not in vias:
            vias[via.cell] = make_cell(layout, grids.via_cell(via.cell))
        put(top, vias[via.cell], via.x, via.y)

    # guard rings, drawn where they stand
    for ring in layout_plan.rings:
        put(top, make_cell(layout, ring), 0, 0)

    # net labels on the spines
    for found in layout_plan.labels:
        label(layout, top, found.net, found.layer, found.box)
    return layout, layout_plan
