"""Parasitic capacitances"""

import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import time

import pytest

from hagstone import netlist, ngspice, parasitics
from hagstone.layout import grids
from hagstone.layout.geometry import um
from hagstone.parasitics import ParasiticError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "parasitics"
DESIGN = json.loads((ROOT / "design" / "gilbert.json").read_text())

# ngspice evaluates the same BSIM4 equations and kit expressions, so 3% holds only rounding, and still fails the
# junctions without the ff process factor (16%) or a resistor end at the resistor's corner instead of the cap's (19%)
SPICE_TOLERANCE = 0.03
# Magic applies the same rules; its contact regions and its walk along tiles, which the model leaves out, move a net of
# the cell by about 1%, and 10% still fails the plan's wires alone to the substrate (-68% on outp)
WIRE_TOLERANCE = 0.10

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
UNITS = {"input": {"l": 1.0, "finger_width": 12.5, "fingers": 4, "units": 1},
         "tail": {"l": 4.0, "finger_width": 6.0, "fingers": 2, "units": 1}}
BIASES = ((1.0, 0.5), (3.0, 2.0))
SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


@pytest.fixture
def nokit(tmp_path, monkeypatch):
    """A copy of the made-up kit under a PDK_ROOT of its own, to garble."""
    shutil.copytree(CASES / "nokit", tmp_path / "nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / "nokit" / "libs.tech"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Wiring

MADE_UP_TECH = """tech
 nokit
end

extract
 style ngspice variants (),(hrhc)
 cscale 1
 variants *
 units microns
 sidehalo 5
 planeorder well 0
 planeorder active 1
 planeorder locali 2
 planeorder metal1 3
 planeorder metal2 4
 planeorder metal3 5
 planeorder metal4 6
 variants ()
 defaultareacap     *poly active 100
 defaultperimeter   *poly active 50
 defaultsidewall    *poly active 10
 variants (hrhc)
 defaultareacap     allm2 metal2 99
 variants ()
 defaultareacap     allm2 metal2 10
 variants *
 defaultperimeter   allm2 metal2 20
 defaultsidewall    allm2 metal2 30 0.5
 defaultoverlap     allm2 metal2 nwell,pwell well 10
 defaultoverlap     allm2 metal2 allactive active 3
 defaultoverlap     allm2 metal2 allpolynonres active 4
 defaultsideoverlap allm2 metal2 allpolynonres active 6
 defaultsideoverlap allm2 metal2 allm5 metal5 7
"""
for _layer, _plane in (("allli", "locali"), ("allm1", "metal1"), ("allm3", "metal3"), ("allm4", "metal4")):
    MADE_UP_TECH += (f" defaultareacap {_layer} {_plane} 1\n defaultperimeter {_layer} {_plane} 2\n"
                     f" defaultsidewall {_layer} {_plane} 3 0.1\n")
MADE_UP_TECH += "end\n"


@pytest.fixture
def made_up(nokit):
    """The made-up kit with an extract section of every kind of rule."""
    tech = nokit / "magic" / "nokit.tech"
    tech.write_text(MADE_UP_TECH)
    return tech


def shapes_of(boxes):
    """{layer: {net: Region}} of (layer, net, box in um) triples."""
    import klayout.db as db

    found = {}
    for layer, net, box in boxes:
        found.setdefault(layer, {}).setdefault(net, db.Region()).insert(db.DBox(*box).to_itype(0.001))
    return {layer: {net: part.merged() for net, part in by_net.items()} for layer, by_net in found.items()}


def extracted_by_model(boxes):
    found = parasitics.Extraction(shapes_of(boxes), parasitics.extract_rules()).run()
    return found.grounds(), found.couplings()


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def magic_capacitors(folder, layout, name):
    """Extract a layout with Magic and the kit's technology: (node, node, farads) of every capacitor."""
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.tcl").write_text(f"crashbackups stop\ndrc off\ngds read {name}.gds\nload {name}\n"
                                        f"extract do local\nextract all\next2spice cthresh 0\n"
                                        f"ext2spice -o {name}.spice\nquit -noprompt\n")
    rc = pathlib.Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), f"{name}.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    netlist_path = folder / f"{name}.spice"
    assert netlist_path.is_file(), f"Magic wrote no netlist: {done.stdout[-1500:]}"
    found = [(a, b, spice_number(value)) for a, b, value in
             re.findall(r"(?m)^C\d+ (\S+) (\S+) (\S+)", netlist_path.read_text())]
    assert found, f"Magic extracted no capacitor: {done.stdout[-1500:]}"
    return found


def new_layout():
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def extracted_by_magic(folder, boxes):
    """Substrate and coupling capacitance of labelled boxes, as Magic extracts them, in aF."""
    import klayout.db as db
    from hagstone.layout.tech import LABELS, LAYERS

    layout = new_layout()
    cell = layout.create_cell("probe")
    labelled = set()
    for layer, net, box in boxes:
        shape = db.DBox(*box)
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
        if net not in labelled:
            labelled.add(net)
            cell.shapes(layout.layer(*LABELS[layer])).insert(db.DText(net, db.DTrans(shape.center().x,
                                                                                     shape.center().y)))
    grounds, couplings = {}, {}
    for first, second, value in magic_capacitors(folder, layout, "probe"):
        if "VSUBS" in (first, second):
            net = second if first == "VSUBS" else first
            grounds[net] = grounds.get(net, 0.0) + value / parasitics.ATTOFARAD
        else:
            pair = tuple(sorted((first, second)))
            couplings[pair] = couplings.get(pair, 0.0) + value / parasitics.ATTOFARAD
    return grounds, couplings


def check_against_magic(boxes, magic):
    grounds, couplings = extracted_by_model(boxes)
    magic_grounds, magic_couplings = magic
    for net in sorted(set(grounds) | set(magic_grounds)):
        print(f"{net} to the substrate: model {grounds.get(net, 0):.1f} aF, Magic {magic_grounds.get(net, 0):.1f} aF")
        assert grounds.get(net, 0) == pytest.approx(magic_grounds.get(net, 0), rel=WIRE_TOLERANCE)
    for pair in sorted(set(couplings) | set(magic_couplings)):
        print(f"{pair[0]} to {pair[1]}: model {couplings.get(pair, 0):.1f} aF, "
              f"Magic {magic_couplings.get(pair, 0):.1f} aF")
        assert couplings.get(pair, 0) == pytest.approx(magic_couplings.get(pair, 0), rel=WIRE_TOLERANCE)
    return grounds, couplings


def test_tracks_and_crossing_against_magic(tmp_path):
    """Two met3 trunks at the plan's width and pitch over a met2 riser of the plan's width that crosses both."""
    length = 50.0
    width, pitch, riser = um(grids.TRACK.width), um(grids.TRACK_PITCH), um(grids.RISER.width)
    boxes = [("met3", "a", (0.0, 0.0, length, width)),
             ("met3", "b", (0.0, pitch, length, pitch + width)),
             ("met2", "c", (20.0, -5.0, 20.0 + riser, 5.0))]
    grounds, couplings = check_against_magic(boxes, extracted_by_magic(tmp_path, boxes))
    assert couplings[("a", "b")] > grounds["a"] > couplings[("a", "c")] > 0


def test_halo_and_nearest_shape_against_magic(tmp_path):
    """A trunk couples to another just inside the side halo and not at the halo, and only to the nearer of two
    trunks, whichever of them is named first."""
    halo = parasitics.extract_rules().halo
    width = um(grids.TRACK.width)
    boxes = [("met3", "a", (0.0, 0.0, 20.0, width)), ("met3", "b", (0.0, width + halo - 0.005, 20.0, 2 * width + halo)),
             ("met3", "c", (40.0, 0.0, 60.0, width)), ("met3", "d", (40.0, width + halo, 60.0, 2 * width + halo))]
    for start, (near, far) in ((80.0, ("f", "g")), (120.0, ("i", "h"))):
        boxes += [("met3", "e" if near == "f" else "j", (start, 0.0, start + 20.0, width)),
                  ("met3", near, (start, 1.0, start + 20.0, 1.0 + width)),
                  ("met3", far, (start, 3.0, start + 20.0, 3.0 + width))]
    _, couplings = check_against_magic(boxes, extracted_by_magic(tmp_path, boxes))
    assert couplings[("a", "b")] > 0 and ("c", "d") not in couplings
    assert couplings[("e", "f")] > 0 and ("e", "g") not in couplings
    assert couplings[("i", "j")] > 0 and ("h", "j") not in couplings


def test_cell_against_magic(tmp_path):
    """Every net of the drawn cell against Magic's extraction of the flattened layout."""
    from hagstone.layout import draw

    layout, _ = draw.draw(DESIGN)
    layout.top_cell().flatten(True)
    magic_capacitors(tmp_path, layout, "gilbert")
    rows, (model, extracted) = parasitics.against_extracted(DESIGN, tmp_path / "gilbert.spice")
    for net, estimate, found in rows:
        print(f"{net}: model {estimate * 1e15:.1f} fF, Magic {found * 1e15:.1f} fF")
        assert estimate == pytest.approx(found, rel=WIRE_TOLERANCE)
    print(f"every net: model {model * 1e15:.1f} fF, Magic {extracted * 1e15:.1f} fF")
    assert model == pytest.approx(extracted, rel=WIRE_TOLERANCE)


def test_wiring_of_every_net():
    start = time.time()
    found = parasitics.wiring(DESIGN)
    seconds = time.time() - start
    couplings = parasitics.coupling(DESIGN)
    shapes, lost = parasitics.layout_shapes(DESIGN)
    print(f"wiring of {len(found)} nets in {seconds:.2f} s, outp {found['outp'] * 1e15:.1f} fF, "
          f"outn {found['outn'] * 1e15:.1f} fF, {len(couplings)} couplings")
    nets = {net for by_net in shapes.values() for net in by_net}
    assert set(found) == nets and nets >= {route.net for route in parasitics.layout_plan(DESIGN).routes}
    assert lost == 0
    assert all(value > 0 for value in found.values())
    assert all(first < second for first, second in couplings)

    # each coupling is counted whole on both of its nets
    ground = {net: value - sum(other for pair, other in couplings.items() if net in pair)
              for net, value in found.items()}
    assert all(value > 0 for value in ground.values())
    assert sum(found.values()) == pytest.approx(sum(ground.values()) + 2 * sum(couplings.values()))


def test_overlaps_count_once(made_up):
    overlapping = {"met2": {"a": [(0, 0, 10, 1), (5, 0, 15, 1)]}}
    union = {"met2": {"a": [(0, 0, 15, 1)]}}
    found = []
    for boxes in (overlapping, union):
        shapes = shapes_of([(layer, net, box) for layer, by_net in boxes.items() for net, parts in by_net.items()
                            for box in parts])
        found.append(parasitics.Extraction(shapes, parasitics.extract_rules("nokit")).run().grounds()["a"])
    print(f"two overlapping boxes {found[0]:.1f} aF, their union {found[1]:.1f} aF")
    assert found[0] == pytest.approx(found[1]) == pytest.approx(15 * 10.0 + 32 * 20.0)


def test_boxes_that_overlap():
    import numpy as np

    first = np.array([(0, 0, 10000, 100), (20000, 0, 20100, 100), (0, 500, 100, 600)])
    second = np.array([(5000, 50, 30000, 150), (100, 500, 200, 600)])
    for one, other in ((first, second), (second, first)):
        a, b, common = parasitics.overlapping(one, other)
        pairs = sorted(zip(a.tolist(), b.tolist()))
        print(f"overlaps {pairs}")
        assert len(pairs) == 2 and len(set(pairs)) == 2
        assert sorted(((box[2] - box[0]) * (box[3] - box[1])) for box in common) == [50 * 100, 50 * 5000]


def test_unit_pins_and_their_faults():
    import klayout.db as db
    from hagstone.layout import draw
    from hagstone.layout.tech import LAYERS

    layout = new_layout()
    for unit in parasitics.layout_plan(DESIGN).units.values():
        cell, pins = draw.make_cell(layout, unit), unit.pins
        found, lost = parasitics.unit_shapes(layout, cell, pins)
        print(f"{cell.name}: {', '.join(sorted(found))} on pins {', '.join(sorted(pins))}")
        assert lost == 0 and set().union(*found.values()) == set(pins)

    # a bridge that joins two pins, and a pin on no shape
    cell = layout.create_cell("bridged")
    metal = layout.layer(*LAYERS["met1"])
    for box in ((0, 0, 1000, 1000), (2000, 0, 3000, 1000), (0, 400, 3000, 600)):
        cell.shapes(metal).insert(db.Box(*box))
    with pytest.raises(ParasiticError, match="joined inside the unit"):
        parasitics.unit_shapes(layout, cell, {"a": ("met1", (0, 0, 1000, 1000)), "b": ("met1", (2000, 0, 3000, 1000))})
    with pytest.raises(ParasiticError, match="lies on 0 met1 shapes"):
        parasitics.unit_shapes(layout, cell, {"a": ("met1", (5000, 5000, 6000, 6000))})


def test_extract_section(made_up):
    rules = parasitics.extract_rules("nokit")
    print(rules)
    assert rules.halo == 5.0 and rules.plane("met2") == 4
    assert rules.area == {"poly": 100.0, "met2": 10.0, "li": 1.0, "met1": 1.0, "met3": 1.0, "met4": 1.0}
    assert rules.sidewall["met2"] == (30.0, 0.5) and rules.sidewall["poly"] == (10.0, 0.0)
    assert rules.between("met2", "diff") == ("li", "met1") == rules.between("diff", "met2")
    assert rules.fringe == ((("met2",), ("poly", "fet"), 6.0),)

    # the first overlap of a pair of layers holds, in either order of the rules
    assert rules.overlap == {("met2", "diff"): 3.0, ("met2", "fet"): 3.0, ("met2", "poly"): 4.0}
    assert rules.spread("met2", "fet") == pytest.approx(0.06) == rules.spread("fet", "met2")
    edit(made_up, " defaultoverlap     allm2 metal2 allactive active 3\n", "")
    rule = " defaultsideoverlap allm2 metal2 allpolynonres"
    edit(made_up, rule, " defaultoverlap     allm2 metal2 allactive active 3\n" + rule)
    assert parasitics.extract_rules("nokit").overlap == {("met2", "fet"): 4.0, ("met2", "poly"): 4.0,
                                                         ("met2", "diff"): 3.0}


@pytest.mark.parametrize("old, new, message", [
    (" units microns\n", "", "not in units microns"),
    (" sidehalo 5\n", "", "no sidehalo"),
    (" planeorder metal2 4\n", "", "no planeorder for metal2"),
    ("allm5 metal5 7", "allm9 metal5 7", "names allm9"),
    ("defaultperimeter   allm2 metal2 20", "defaultperimeter   allm2 metal3 20", "puts met2 on plane metal3"),
    ("defaultperimeter   allm2 metal2 20", "defaultperimeter   allm2 metal2 2O", "has no number"),
    ("defaultperimeter   allm2 metal2 20", "defaultperimeter   allm2 metal2", "has 2 fields"),
    (" defaultsidewall    allm2 metal2 30 0.5\n", " defaultsidewall    allm2 metal2 30 0.5\n"
     " defaultsidewall    allm2 metal2 31\n", "defaultsidewall of allm2 twice"),
    ("defaultperimeter   allm2 metal2 20", "defaultperimeter   allm2 metal2 well 20", "has 4 fields"),
    ("defaultareacap     *poly active 100", "defaultareacap     *poly active nwell well 100", "to a plane"),
    (" defaultsidewall    *poly active 10\n", "", "no defaultsidewall for poly"),
    ("extract\n", "extract_no\n", "no extract section"),
])
def test_extract_section_faults(made_up, old, new, message):
    edit(made_up, old, new)
    with pytest.raises(ParasiticError, match=message) as caught:
        parasitics.extract_rules("nokit")
    print(caught.value)


def test_missing_technology_file(made_up):
    made_up.unlink()
    with pytest.raises(ParasiticError, match="lacks") as caught:
        parasitics.wiring(DESIGN, "nokit")
    print(caught.value)


def test_extracted_netlist_and_report(tmp_path):
    netlist_path = tmp_path / "gilbert.spice"
    netlist_path.write_text("* extracted\n.subckt gilbert a b c\nX0 a b c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
                            "C0 a b 1.5f\nC1 a vss 2e-15 $ **FLOATING\nc2 b c 250a\n.ends\n")
    assert parasitics.netlist_capacitors(netlist_path) == [("a", "b", pytest.approx(1.5e-15)),
                                                           ("a", "vss", pytest.approx(2e-15)),
                                                           ("b", "c", pytest.approx(2.5e-16))]
    for text, message in (("C0 a b\n", "can't read"), ("C0 a b 1.5x\n", "can't read"), ("* nothing\n", "no capacitor")):
        netlist_path.write_text(text)
        with pytest.raises(ParasiticError, match=message):
            parasitics.netlist_capacitors(netlist_path)
    with pytest.raises(ParasiticError, match="no extracted netlist"):
        parasitics.netlist_capacitors(tmp_path / "missing.spice")

    # a net that the netlist lacks
    netlist_path.write_text("C0 outp outn 1f\n")
    with pytest.raises(ParasiticError, match="missing from the layout or from .*: xa, sa, cs$"):
        parasitics.against_extracted(DESIGN, netlist_path)

    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"gilbert.wiring_fF": 2366.2}}))
    assert parasitics.reported_wiring(report) == 2366.2
    for figures, message in (({}, "no figure"), ({"gilbert.wiring_fF": -1.0}, "as -1.0"),
                             ({"gilbert.wiring_fF": True}, "as True"), ({"gilbert.wiring_fF": "2366"}, "as '2366'")):
        report.write_text(json.dumps({"figures": figures}))
        with pytest.raises(ParasiticError, match=message):
            parasitics.reported_wiring(report)
    report.write_text("{")
    with pytest.raises(ParasiticError, match="no figure"):
        parasitics.reported_wiring(report)
    with pytest.raises(ParasiticError, match="no sign-off report"):
        parasitics.reported_wiring(tmp_path / "missing.json")


def test_command_against_a_sign_off_folder(tmp_path, capsys):
    folder = tmp_path / "gilbert"
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / "gilbert.spice").write_text(
        "".join(f"C{index} {net} vss 300f\n" for index, net in enumerate(parasitics.COMPARED)))
    (folder / "report.json").write_text(json.dumps({"figures": {"gilbert.wiring_fF": 1500.0}}))
    assert parasitics.main([str(folder), "--design", str(ROOT / "design" / "gilbert.json")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "outp: model" in printed and "report.json 1500.0 fF" in printed
    (folder / "report.json").unlink()
    assert parasitics.main([str(folder), "--design", str(ROOT / "design" / "gilbert.json")]) == 1


# ngspice runs, side by side

def junction_deck(corner, temp):
    library = ngspice.library()
    lines = ["* junction capacitance of the netlist's fingers", f".lib {library} {corner}", f".temp {temp}",
             "vd d 0 0", "vs s 0 0"]
    names = []
    for unit, size in UNITS.items():
        for index in range(size["fingers"]):
            ad, as_, pd, ps = netlist.finger_diffusion(size["finger_width"], index, size["fingers"])
            name = f"x{unit}{index}"
            names.append(name)
            lines.append(f"{name} d 0 s 0 {NFET} w={size['finger_width']:g} l={size['l']:g} "
                         f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
    lines.append(".control")
    for drain, source in BIASES:
        lines += [f"alter vd dc={drain}", f"alter vs dc={source}", "op"]
        lines += [f"print @m.{name}.m{NFET}[capbd] @m.{name}.m{NFET}[capbs]" for name in names]
    lines += [f"show m.x{unit}0.m{NFET} : model" for unit in UNITS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


PASSIVES_DECK = """* resistor end and MIM capacitance at 1 MHz, from an ac current into each node
.lib {library} hl
.temp 27
xr a 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=1.2
ia 0 a dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=10.03 l=10.03
rc c 0 1e12
ic 0 c dc 0 ac 1
.control
ac lin 1 1meg 1meg
let resistor_end = imag(1/v(a))/(2*pi*1e6)
let mim = imag(1/v(c))/(2*pi*1e6)
print resistor_end mim
.endc
.end
"""


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("parasitics")
    decks = {"tt": junction_deck("tt", 27), "ff": junction_deck("ff", -40),
             "passives": PASSIVES_DECK.format(library=ngspice.library())}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        print(f"running {len(decks)} ngspice decks")
        runs = {name: pool.submit(ngspice.run, folder / name, text) for name, text in decks.items()}
        results = {name: run.result() for name, run in runs.items()}
    for name, result in results.items():
        assert result.code == 0, f"ngspice failed on {name}: {result.log[-2000:]}"
    return {name: result.stdout for name, result in results.items()}


@pytest.mark.parametrize("corner, process, temp", [("tt", "tt", 27), ("ff", "ff", -40)])
def test_junctions_against_ngspice(spice, corner, process, temp):
    printed = [float(value) for value in re.findall(r"(?m)^@m\.\S+\[capb[ds]\] = (\S+)", spice[corner])]
    count = sum(size["fingers"] for size in UNITS.values())
    assert len(printed) == 2 * count * len(BIASES)
    position = 0
    for drain_bias, source_bias in BIASES:
        for unit, size in UNITS.items():
            model = parasitics.finger_junctions(size, process, temp, drain_bias, source_bias)
            for index, (drain, source) in enumerate(model):
                simulated = printed[position: position + 2]
                position += 2
                print(f"{corner} {temp} C, {unit} finger {index} at {drain_bias} V, {source_bias} V: drain "
                      f"{drain * 1e15:.4f} fF against {simulated[0] * 1e15:.4f} fF, source {source * 1e15:.4f} fF "
                      f"against {simulated[1] * 1e15:.4f} fF")
                assert drain == pytest.approx(simulated[0], rel=SPICE_TOLERANCE)
                assert source == pytest.approx(simulated[1], rel=SPICE_TOLERANCE)
            whole = parasitics.junction({**size, "units": 3}, process, temp, drain_bias, source_bias)
            assert whole == pytest.approx((3 * sum(d for d, _ in model), 3 * sum(s for _, s in model)))

    # the bins ngspice took, one of them on a shared edge
    taken = re.findall(r"(?m)^\s*model\s+\w+:(nhv_model\.\d+)", spice[corner])
    expected = [parasitics.model_bin(size["l"], size["finger_width"])[1].name for size in UNITS.values()]
    print(f"bins taken by ngspice {taken}, by the model {expected}")
    assert taken == expected


def test_passives_against_ngspice(spice):
    printed = dict(re.findall(r"(?m)^(resistor_end|mim) = (\S+)", spice["passives"]))
    assert set(printed) == {"resistor_end", "mim"}

    # the kit's hl section holds high resistors and low caps, and the end capacitance follows the cap corner
    end = parasitics.resistor(5.73, 1.2, "low", "tt")
    capacitor = parasitics.mim(10.03, 10.03, "low")
    print(f"res_xhigh_po end {end * 1e15:.4f} fF against {float(printed['resistor_end']) * 1e15:.4f} fF, "
          f"MIM {capacitor * 1e15:.3f} fF against {float(printed['mim']) * 1e15:.3f} fF")
    assert end == pytest.approx(float(printed["resistor_end"]), rel=SPICE_TOLERANCE)
    assert capacitor == pytest.approx(float(printed["mim"]), rel=SPICE_TOLERANCE)
    assert parasitics.resistor(5.73, 1.2, "high", "tt") > 1.3 * end


# The formulas on the made-up kit

def test_junction_formulas(nokit):
    size = {"l": 3.0, "finger_width": 10.0, "fingers": 2, "units": 3}
    factor = 0.001485 / 0.00135
    weff = 10.0 - 2 * 0.01
    ad, as_, pd, ps = netlist.finger_diffusion(10.0, 0, 2)
    assert weff < pd < ps

    # 80 C against tnom = 30 C, the inner drain strip holding half of its perimeter
    bottom = 1e-3 * factor * (1 + 1e-3 * 50)
    sidewall = 1e-10 * factor * (1 + 5e-4 * 50)
    gate_edge = 5e-11 * factor
    drain = (bottom * ad * 1e-12 * (1 + 1.0 / 0.7) ** -0.5 + sidewall * (pd - weff) * 1e-6 * (1 + 1.0 / 0.35) ** -0.25
             + gate_edge * weff * 1e-6 * (1 + 1.0 / 0.6) ** -0.75)
    source = (bottom * as_ * 1e-12 * (1 + 0.5 / 0.7) ** -0.5 + sidewall * (ps - weff) * 1e-6 * (1 + 0.5 / 0.35) ** -0.25
              + gate_edge * weff * 1e-6 * (1 + 0.5 / 0.6) ** -0.75)
    found = parasitics.junction(size, "tt", 80, 1.0, 0.5, "nokit")
    print(f"made-up kit: drain {found[0] * 1e15:.4f} fF, source {found[1] * 1e15:.4f} fF")
    assert found == pytest.approx((6 * drain, 6 * source), rel=1e-9)

    # zero bias keeps the parts' zero-bias values; a forward bias is refused
    zero = parasitics.junction(size, "tt", 30, 0.0, 0.0, "nokit")
    assert zero[0] == pytest.approx(6 * (1e-3 * factor * ad * 1e-12 + 1e-10 * factor * (pd - weff) * 1e-6
                                         + 5e-11 * factor * weff * 1e-6))
    with pytest.raises(ParasiticError, match="forward"):
        parasitics.junction(size, "tt", 27, -0.1, 0.5, "nokit")


def test_temperature_clamps(nokit):
    def source(temp):
        return parasitics.junctions_of(3.0, 10.0, "tt", temp, "nokit")["source"]

    # the sidewall potential 0.4 V - 1e-3 V/K * rise stops at 0.01 V past a rise of 390 K
    assert source(30 + 389.5).sidewall[1] == pytest.approx(0.0105)
    assert source(30 + 390.5).sidewall[1] == pytest.approx(0.01)

    # the bottom capacitance 1 + 1e-3/K * rise stops at zero past a fall of 1000 K
    assert source(30 - 999.5).bottom[0] == pytest.approx(1.1e-3 * 0.0005)
    assert source(30 - 1000.5).bottom[0] == 0.0
    print("clamps of the potential at 0.01 V and of the capacitance at zero")


def test_bins_on_shared_edges(nokit):
    def taken(length):
        return parasitics.model_bin(length, 10.0, "nokit")[1].name

    assert (taken(1.9999), taken(2.0), taken(3.9999), taken(4.0)) == ("nhv_model.2", "nhv_model.1", "nhv_model.1",
                                                                       "nhv_model.1")

    # the same cards in the other order give the same bins
    models = nokit / "combined" / "continuous" / "models_fet.spice"
    text = models.read_text()
    first, second = text.index(".model nhv_model.1"), text.index(".model nhv_model.2")
    end = text.index(".ends")
    models.write_text(text[:first] + text[second:end] + text[first:second] + text[end:])
    assert (taken(1.9999), taken(2.0), taken(4.0)) == ("nhv_model.2", "nhv_model.1", "nhv_model.1")
    for length in (0.999, 4.001):
        with pytest.raises(ParasiticError, match="no sky130_fd_pr__nfet_g5v0d10v5 bin"):
            taken(length)


def test_passive_formulas(nokit):
    end = parasitics.resistor(1.41, 4.0, "low", "tt", "nokit")
    assert end == pytest.approx(0.5 * (1.41 - 0.056) * (4.0 + 2.08) * 1.06e-4 * 1e-12 * 0.8)
    assert parasitics.mim(10.0, 5.0, "typical", "nokit") == pytest.approx(2e-15 * 10.15 * 5.15)
    assert parasitics.mim(10.0, 5.0, "low", "nokit") == pytest.approx(1.8e-15 * 10.05 * 5.05)
    print(f"made-up kit: resistor end {end * 1e15:.4f} fF")


# Faults of the kit's files

def test_no_kit(monkeypatch):
    with pytest.raises(ParasiticError, match="no kit at") as caught:
        parasitics.mim(10, 10, "typical", "nokit")
    print(caught.value)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ParasiticError, match="PDK_ROOT"):
        parasitics.junction(UNITS["input"], "tt", 27, 1.0, 1.0)


def test_missing_files_and_names(nokit):
    size = {"l": 3.0, "finger_width": 10.0, "fingers": 2}
    with pytest.raises(ParasiticError, match="unknown process"):
        parasitics.junction(size, "xx", 27, 1.0, 1.0, "nokit")
    with pytest.raises(ParasiticError, match="parameters_fet_ss.spice") as caught:
        parasitics.junction(size, "ss", 27, 1.0, 1.0, "nokit")
    print(caught.value)
    with pytest.raises(ParasiticError, match="unknown cap corner"):
        parasitics.mim(10, 10, "nom", "nokit")
    with pytest.raises(ParasiticError, match="parameters_cap_high.spice"):
        parasitics.mim(10, 10, "high", "nokit")
    with pytest.raises(ParasiticError, match="lacks l, finger_width or fingers"):
        parasitics.junction({"l": 3.0, "fingers": 2}, "tt", 27, 1.0, 1.0, "nokit")
    (nokit / "combined" / "continuous" / "models_capacitors.spice").unlink()
    with pytest.raises(ParasiticError, match="lacks .*models_capacitors.spice"):
        parasitics.resistor(1.41, 4.0, "low", "tt", "nokit")


@pytest.mark.parametrize("old, new, message", [
    ("+ tpb = 2E-3 tpbsw = 1E-3 tpbswg = 0\n\n.model nhv_model.2", "+ tpbsw = 1E-3 tpbswg = 0\n\n.model nhv_model.2",
     "nhv_model.1 gives no tpb"),
    ("cjs = {1.0E-03*sw_func_nsd_pw_cj}", "cjs = {1.0E-03*}", "can't parse"),
    ("cjs = {1.0E-03*sw_func_nsd_pw_cj}", "cjs = {1.0E-03*sw_func_nsd_pw}", "sw_func_nsd_pw is not defined"),
    ("cjs = {1.0E-03*sw_func_nsd_pw_cj}", "cjs = {1.0E-03*lookup(2)}", "not a SPICE expression"),
    ("+ level = 54 lmin = 2E-6", "+ level = 54 lmin = 2E-6x", "not a number"),
    ("permod = 1\n+ dwc = 1E-8 xl = 0 xw = 0 wlc = 0 wwc = 0 wwlc = 0 wln = 1 wwn = 1\n+ cjs = {1.0E-03",
     "permod = 2\n+ dwc = 1E-8 xl = 0 xw = 0 wlc = 0 wwc = 0 wwlc = 0 wln = 1 wwn = 1\n+ cjs = {1.0E-03", "permod 2"),
    ("Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model", "Msky130_fd_pr__nfet_g5v0d10v5  d g s b other_model",
     "no model card other_model"),
    (".ends sky130_fd_pr__nfet_g5v0d10v5", "", "has no .ends"),
])
def test_garbled_model_card(nokit, old, new, message):
    edit(nokit / "combined" / "continuous" / "models_fet.spice", old, new)
    with pytest.raises(ParasiticError, match=message) as caught:
        parasitics.junction({"l": 3.0, "finger_width": 10.0, "fingers": 2}, "tt", 27, 1.0, 1.0, "nokit")
    print(caught.value)


@pytest.mark.parametrize("name, old, new, message", [
    ("models_resistors.spice", "xc1 r1 sub", "xd1 r1 sub", "has no element xc1"),
    ("models_resistors.spice", "l = {l+2.08} m = 0.5\nxc1", "l = {l+2.08}\nxc1", "gives no w, l and m"),
    ("models_resistors.spice", "w = {weff} l = {l+2.08} m = 0.5\nrbody", "w = {weff} l = {l+2.18} m = 0.5\nrbody",
     "on its two ends"),
    ("models_capacitors.spice", "c0 r0 sub  c = ", "c0 r0 sub  value = ", "has no c ="),
    ("models_capacitors.spice", ".subckt  sky130_fd_pr__model__parasitic__cap_p2ps", ".subckt  other",
     "no subcircuit sky130_fd_pr__model__parasitic__cap_p2ps"),
    ("parameters_cap_low.spice", ".param sw_fox_poly_cap", ".param sw_fox_poly", "sw_fox_poly_cap is not defined"),
])
def test_garbled_resistor_model(nokit, name, old, new, message):
    edit(nokit / "combined" / "continuous" / name, old, new)
    with pytest.raises(ParasiticError, match=message) as caught:
        parasitics.resistor(1.41, 4.0, "low", "tt", "nokit")
    print(caught.value)
