"""Unit cells of the plan by key."""

from hagstone.layout import mos, passives
from hagstone.layout.geometry import dbu
from hagstone.layout.grids import VIAS

# the top plate's met4 strap up to its met3 island, in database units
STRAP_WIDTH = 600
STRAP_INSET = 400
STRAP_OVER_PLATE = 1000
ISLAND = 600
ISLAND_MARGIN = 100


def cell_name(key):
    return f"{key.kind}_{key.width:g}x{key.length:g}_{key.fingers}".replace(".", "p")


def unit(key):
    """The cell of a unit key: any object with kind, width, length and fingers, sizes in um."""
    if key.kind == "nfet":
        return mos.nfet_unit(cell_name(key), key.width, key.length, key.fingers)
    if key.kind == "res":
        return passives.xhigh_po_segment(cell_name(key), key.width, key.length)
    if key.kind == "mim":
        return routed_mim(cell_name(key), key.width, key.length)
    raise ValueError(f"no unit cell for {key.kind}")


def routed_mim(name, width, length):
    """A MIM unit whose top plate also comes down to a met3 island above it, so both plates meet a riser on met3."""
    cell = passives.mim_unit(name, width, length)
    _, plate = cell.pins["top"]

    # place the island past the keep-out of unrelated met3 around the capm
    centre = plate[2] - STRAP_INSET
    bottom = cell.height + dbu(passives.MIM_MET3_CLEARANCE)
    island = cell.add("met3", centre - ISLAND // 2, bottom, centre + ISLAND // 2, bottom + ISLAND)

    # strap the plate to the island through one via3
    cell.add("met4", centre - STRAP_WIDTH // 2, plate[3] - STRAP_OVER_PLATE, centre + STRAP_WIDTH // 2, island[3])
    middle = bottom + ISLAND // 2
    half = VIAS["via3"][0] // 2
    cell.add("via3", centre - half, middle - half, centre + half, middle + half)

    cell.pin("top", "met3", island)
    cell.height = island[3] + ISLAND_MARGIN
    return cell
