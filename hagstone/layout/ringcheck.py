"""Guard ring check on the drawn GDS"""

import argparse
import dataclasses
import json
import pathlib
import sys
import time

import klayout.db as db

from . import rings
from .tech import LABELS, LAYERS, PINS

# A point of a ring's tap counts as contacted when a cut lies within this reach of it in x and in y. The rings as
# drawn leave no tap more than 0.28 um from a licon or an mcon, and 0.5 um still catches three cuts missing in a row.
CONTACT_REACH = 0.5

# the ring's inner clearance, its width and its outer keep-out, as rings.ring_outer lays them around a group
RING_MARGIN = 2 * rings.CLEARANCE + rings.RING_WIDTH

# at most this many places are listed for one fault
LISTED = 4


class CheckError(Exception):
    """The check can't reach a verdict."""


@dataclasses.dataclass
class Verdict:
    group: str
    faults: list
    state: str = ""


def um(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def where(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def places(region, dbu):
    boxes = sorted((polygon.bbox() for polygon in region.each_merged()), key=lambda box: (box.bottom, box.left))
    text = ", ".join(where(box, dbu) for box in boxes[:LISTED])
    return text + (f" and {len(boxes) - LISTED} more" if len(boxes) > LISTED else "")


def inner_point(polygon):
    """A point inside the polygon, from its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def read_gds(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"can't read {path}: no such file (make layout draws it)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"can't read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} holds {len(tops)} top cells, so the cell to check is unknown")
    return layout, tops[0]


class Connectivity:
    """The flattened cell's layers and its nets from tap up to met4."""

    def __init__(self, layout, top):
        layout.flatten(top.cell_index(), -1, True)
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.flat = {key: self.region(key) for key in ("tap", "psdm", "nsdm", "licon", "li", "mcon", "met1")}
        self.ptap = (self.flat["tap"] & self.flat["psdm"]) - self.flat["nsdm"]

        # conductors, with each via3 split by whether it lands on a MIM top plate
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layer = {}
        for key in ("tap", "diff", "poly", "poly_res", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
                    "met3", "via3", "capm", "met4"):
            layer[key] = l2n.make_layer(layout.layer(*LAYERS[key]), f"{key}_drawn")
            if key in PINS:
                layer[key] += l2n.make_layer(layout.layer(*PINS[key]), f"{key}_pin")
        layer["diff"] -= layer["poly"]
        layer["poly"] -= layer["poly_res"]
        via3 = layer.pop("via3")
        layer["via3_plate"] = via3 & layer["capm"]
        layer["via3"] = via3 - layer["capm"]
        del layer["poly_res"]
        for key, region in layer.items():
            if not l2n.is_persisted(region):
                l2n.register(region, key)
            l2n.connect(region)
        for lower, upper in (("tap", "licon"), ("diff", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
                             ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"),
                             ("via2", "met3"), ("met3", "via3"), ("via3", "met4"), ("capm", "via3_plate"),
                             ("via3_plate", "met4")):
            l2n.connect(layer[lower], layer[upper])
        l2n.extract_netlist()
        self.l2n, self.layer = l2n, layer

        # labels by the net that they sit on
        self.labels = {}
        for key in LABELS:
            for purpose in (LABELS[key], PINS[key]):
                for shape in top.shapes(layout.layer(*purpose)).each(db.Shapes.STexts):
                    net = l2n.probe_net(layer[key], shape.text.trans.disp)
                    if net is not None:
                        self.labels.setdefault(net.cluster_id, set()).add(shape.text.string)

        ties = {net for net, names in self.labels.items() if "vss" in names}
        if not ties:
            raise CheckError("no metal of the cell carries a vss label, so no ring can be traced to vss")
        if len(ties) > 1:
            raise CheckError(f"vss labels sit on {len(ties)} nets that the metal doesn't join")
        self.vss = ties.pop()

    def region(self, key):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[key])))

    def net_names(self, point):
        net = self.l2n.probe_net(self.layer["tap"], point)
        if net is None:
            raise CheckError(f"no net found on the tap at ({um(point.x, self.dbu)}, {um(point.y, self.dbu)}) um")
        return net.cluster_id, sorted(self.labels.get(net.cluster_id, ()))


def check_group(cell, name, box_um, ringed=True):
    """Trace the ring around one group box, given in um."""
    dbu = cell.dbu
    box = db.DBox(*box_um).to_itype(dbu)
    window = box.enlarged(round(RING_MARGIN / dbu))
    area = db.Region(window)
    tap = (cell.ptap & area).merged()
    faults = [] if ringed else ["the plan draws no ring around it"]

    # a ring at all
    if (tap - db.Region(box)).is_empty():
        return Verdict(name, faults + [f"no p+ ring around the group, {where(box, dbu)}"])

    # closed about the whole box
    free = (area - tap).merged()
    outside = free.interacting(area - db.Region(window.enlarged(-1)))
    if not (outside & db.Region(box)).is_empty():
        band = db.Region(window.enlarged(round(-rings.CLEARANCE / dbu))) - db.Region(box.enlarged(round(rings.CLEARANCE / dbu)))
        gap = outside & band
        faults.append(f"gap in the p+ ring at {places(gap if not gap.is_empty() else outside & db.Region(box), dbu)}")

    # contacts from the tap to li, and from that li to met1
    licon = cell.flat["licon"].inside(tap).inside(cell.flat["li"])
    strap = cell.flat["li"].interacting(licon)
    mcon = cell.flat["mcon"].inside(strap).inside(cell.flat["met1"])
    reach = round(CONTACT_REACH / dbu)
    for cuts, what in ((licon, "licon from tap to li"), (mcon, "mcon from the ring's li to met1")):
        if cuts.is_empty():
            faults.append(f"uncontacted: no {what}")
            continue
        bare = tap - cuts.sized(reach)
        if not bare.is_empty():
            faults.append(f"uncontacted: tap more than {CONTACT_REACH} um from any {what.split()[0]} at {places(bare, dbu)}")

    # every piece of the ring on vss
    nets = {}
    for polygon in tap.each_merged():
        net, names = cell.net_names(inner_point(polygon))
        nets[net] = names
    for net, names in nets.items():
        if net == cell.vss and names == ["vss"]:
            continue
        if not names:
            faults.append("not joined to vss: its net carries no label")
        elif "vss" not in names:
            faults.append(f"on another net: {', '.join(names)}, not vss")
        else:
            faults.append(f"on a net that carries {', '.join(names)}")

    counts = f"{licon.count()} licon and {mcon.count()} mcon"
    return Verdict(name, faults, f"closed p+ ring, {counts}, on vss")


def check(gds, groups):
    """Check the GDS against groups, given as (name, box in um, ringed) triples."""
    layout, top = read_gds(gds)
    try:
        cell = Connectivity(layout, top)
        return [check_group(cell, *group) for group in groups]
    except RuntimeError as error:
        raise CheckError(f"can't trace the nets of {gds}: {str(error).splitlines()[0]}") from None


def plan_groups(design):
    """The plan's groups of the design, as check takes them."""
    from . import plan
    from .geometry import um

    return [(group.name, tuple(um(edge) for edge in group.box), group.ring) for group in plan.build(design).groups]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ringcheck", description="Check the guard ring of every group of the plan")
    parser.add_argument("--design", default="design/gilbert.json")
    parser.add_argument("--gds", default="build/gds/gilbert.gds")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    print(f"ringcheck: {arguments.gds} against the plan of {arguments.design}")

    # groups from the plan, then the rings from the GDS
    try:
        try:
            design = json.loads(pathlib.Path(arguments.design).read_text())
        except (OSError, ValueError) as error:
            raise CheckError(f"can't read the design {arguments.design}: {error}") from None
        try:
            groups = plan_groups(design)
        except (KeyError, ValueError) as error:
            raise CheckError(f"can't plan the design {arguments.design}: {error}") from None
        if not groups:
            raise CheckError(f"the plan of {arguments.design} has no groups")
        verdicts = check(arguments.gds, groups)
    except CheckError as error:
        print(f"ringcheck: FAIL {error}")
        return 1

    # one line a group
    width = max(len(verdict.group) for verdict in verdicts)
    for verdict in verdicts:
        if verdict.faults:
            for fault in verdict.faults:
                print(f"ringcheck: FAIL {verdict.group}: {fault}")
        else:
            print(f"ringcheck: {verdict.group:<{width}}  ok, {verdict.state}")
    failed = [verdict.group for verdict in verdicts if verdict.faults]
    elapsed = time.monotonic() - start
    if failed:
        print(f"ringcheck: FAIL {len(failed)} of {len(verdicts)} groups ({', '.join(failed)}) in {elapsed:.1f} s")
        return 1
    print(f"ringcheck: PASS {len(verdicts)} groups, each in a closed contacted p+ ring on vss, in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
