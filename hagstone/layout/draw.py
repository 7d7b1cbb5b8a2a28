"""Draw the plan with klayout.db"""

import klayout.db as db

from . import mos, passives, plan, rings
from .tech import LAYERS, LABELS, PINS

# cut size, then the pad on the layer below and above
VIAS = {
    "via1": (0.15, "met1", 0.32, "met2", 0.32),
    "via2": (0.2, "met2", 0.37, "met3", 0.37),
    "via3": (0.2, "met3", 0.38, "met4", 0.38),
}


def dbox(box):
    return db.DBox(*box)


def draw_unit(layout, key):
    name = f"{key.kind}_{key.width:g}x{key.length:g}_{key.fingers}".replace(".", "p")
    if key.kind == "nfet":
        unit = mos.nfet_unit(layout, name, key.width, key.length, key.fingers)
        layers = {pin: "met1" for pin in unit.pins}
    elif key.kind == "res":
        unit = passives.xhigh_po_segment(layout, name, key.width, key.length)
        layers = {pin: "met1" for pin in unit.pins}
    elif key.kind == "mim":
        return routed_mim(layout, name, key)
    else:
        raise ValueError(f"no unit cell for {key.kind}")
    pins = {pin: (layers[pin], (box.left, box.bottom, box.right, box.top)) for pin, box in unit.pins.items()}
    return unit.cell, (unit.width, unit.height, pins)


def routed_mim(layout, name, key):
    """A MIM unit whose top plate also comes down to a met3 island above it, so both plates meet a riser on met3."""
    unit = passives.mim_unit(layout, name + "_core", key.width, key.length)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans()))
    plate = unit.pins["top"]

    # island past the keep-out of unrelated met3 around the capm
    centre = plan.snap(plate.right - 0.4)
    bottom = plan.snap(unit.height + passives.MIM_MET3_CLEARANCE)
    island = db.DBox(centre - 0.3, bottom, centre + 0.3, bottom + 0.6)
    metal = {key: layout.layer(*LAYERS[key]) for key in ("met3", "met4", "via3")}
    cell.shapes(metal["met3"]).insert(island)
    cell.shapes(metal["met4"]).insert(db.DBox(centre - 0.3, plate.top - 1.0, centre + 0.3, island.top))
    middle = island.center().y
    cell.shapes(metal["via3"]).insert(db.DBox(centre - 0.1, middle - 0.1, centre + 0.1, middle + 0.1))
    pins = {"top": ("met3", (island.left, island.bottom, island.right, island.top)),
            "bottom": ("met3", (unit.pins["bottom"].left, unit.pins["bottom"].bottom, unit.pins["bottom"].right, unit.pins["bottom"].top))}
    return cell, (unit.width, plan.snap(island.top + 0.1), pins)


def ring_outer(box, rungs):
    outer = rings.ring_outer(dbox(box), rungs=rungs)
    return (outer.left, outer.bottom, outer.right, outer.top)


def draw_rings(layout, top, layout_plan):
    for group in layout_plan.groups:
        if not group.ring:
            continue
        ring = rings.guard_ring(layout, top, dbox(group.box), rungs=group.rungs)
        _, _, track, x = next(tie for tie in layout_plan.ring_ties if tie[0] == group.name)
        side = ring.sides["top"]
        middle = (side.bottom + side.top) / 2
        top.shapes(layout.layer(*LAYERS["met2"])).insert(
            db.DBox(x - plan.RISER_WIDTH / 2, track - 0.2, x + plan.RISER_WIDTH / 2, middle + 0.2))
        draw_via(layout, top, "via2", x, track)
        draw_via(layout, top, "via1", x, middle)


def draw_via(layout, cell, name, x, y):
    cut, below, below_pad, above, above_pad = VIAS[name]
    for key, size in ((name, cut), (below, below_pad), (above, above_pad)):
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def draw(design, name="gilbert"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer = {key: layout.layer(*LAYERS[key]) for key in LAYERS}

    # unit cells, once a size
    cells, units = {}, {}
    for group in plan.groups(design):
        for row in group.rows:
            for slot in row:
                if slot.key not in cells:
                    cells[slot.key], units[slot.key] = draw_unit(layout, slot.key)

    layout_plan = plan.build(design, units, ring_outer)

    # units
    for slot in layout_plan.slots:
        top.insert(db.DCellInstArray(cells[slot.key].cell_index(), db.DTrans(slot.x, slot.y)))

    # wires and vias
    for wire in layout_plan.wires:
        top.shapes(layer[wire.layer]).insert(dbox(wire.box))
    for via in layout_plan.vias:
        draw_via(layout, top, via.layer, via.x, via.y)

    # guard rings, each tied to the vss track of its top channel
    draw_rings(layout, top, layout_plan)

    # net labels on the spines
    for net, metal, box in layout_plan.labels:
        shape = dbox(box)
        top.shapes(layout.layer(*PINS[metal])).insert(shape)
        top.shapes(layout.layer(*LABELS[metal])).insert(db.DText(net, db.DTrans(shape.center().x, shape.center().y)))
    return layout, layout_plan


def write(design, path):
    layout, _ = draw(design)
    layout.write(path)
