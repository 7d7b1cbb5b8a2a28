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
from hagstone.layout import plan
from hagstone.parasitics import ParasiticError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "parasitics"
DESIGN = json.loads((ROOT / "design" / "gilbert.json").read_text())

# ngspice evaluates the same BSIM4 equations and kit expressions, so 3% holds only rounding, and still fails the
# junctions without the ff process factor (16%) or a resistor end at the resistor's corner instead of the cap's (19%)
SPICE_TOLERANCE = 0.03
# Magic's extraction uses the same coefficients, and shares the fringe of nearby shapes between them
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

def test_wiring_of_every_routed_net():
    start = time.time()
    found = parasitics.wiring(DESIGN)
    seconds = time.time() - start
    routed = {wire.net for wire in parasitics.layout_plan(DESIGN).wires}
    print(f"wiring of {len(found)} nets in {seconds:.2f} s, {sum(found.values()) * 1e15:.0f} fF in all, "
          f"outp {found['outp'] * 1e15:.1f} fF, outn {found['outn'] * 1e15:.1f} fF")
    assert set(found) == routed
    assert all(value > 0 for value in found.values())


def test_overlaps_count_once():
    coefficients = {"met2": (10.0, 20.0), "met3": (5.0, 30.0)}
    overlapping = parasitics.net_capacitance({"met3": [(0, 0, 10, 1), (5, 0, 15, 1)]}, coefficients)
    union = parasitics.net_capacitance({"met3": [(0, 0, 15, 1)]}, coefficients)
    print(f"two overlapping boxes {overlapping * 1e18:.1f} aF, their union {union * 1e18:.1f} aF")
    assert overlapping == pytest.approx(union) == pytest.approx((15 * 5.0 + 32 * 30.0) * 1e-18)
    both = parasitics.net_capacitance({"met3": [(0, 0, 15, 1)], "met2": [(0, 0, 15, 1)]}, coefficients)
    assert both == pytest.approx(union + (15 * 10.0 + 32 * 20.0) * 1e-18)
    with pytest.raises(ParasiticError, match="met1"):
        parasitics.net_capacitance({"met1": [(0, 0, 1, 1)]}, coefficients)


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


def test_track_and_riser_against_magic(tmp_path):
    import klayout.db as db
    from hagstone.layout.tech import LABELS, LAYERS

    shapes = {"track": ("met3", (0.0, 0.0, 100.0, plan.TRACK_WIDTH)),
              "riser": ("met2", (0.0, 50.0, plan.RISER_WIDTH, 70.0))}
    layout = new_layout()
    cell = layout.create_cell("probe")
    for name, (layer, box) in shapes.items():
        shape = db.DBox(*box)
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
        cell.shapes(layout.layer(*LABELS[layer])).insert(db.DText(name, db.DTrans(shape.center().x, shape.center().y)))
    extracted = {a: value for a, b, value in magic_capacitors(tmp_path, layout, "probe") if b == "VSUBS"}
    assert set(extracted) == set(shapes)

    coefficients = parasitics.extract_coefficients()
    for name, (layer, box) in shapes.items():
        estimate = parasitics.net_capacitance({layer: [box]}, coefficients)
        print(f"{name} on {layer}: estimate {estimate * 1e15:.3f} fF, Magic {extracted[name] * 1e15:.3f} fF")
        assert estimate == pytest.approx(extracted[name], rel=WIRE_TOLERANCE)


def test_plan_wiring_against_magic(tmp_path):
    """The sum over every net against Magic's extraction of the plan's wires alone, where the capacitance that
    Magic splits between substrate and coupling adds up to the same area and fringe."""
    import klayout.db as db
    from hagstone.layout import draw
    from hagstone.layout.tech import LABELS, LAYERS

    routes = parasitics.layout_plan(DESIGN)
    layout = new_layout()
    cell = layout.create_cell("wires")
    for wire in routes.wires:
        cell.shapes(layout.layer(*LAYERS[wire.layer])).insert(db.DBox(*wire.box))
    for via in routes.vias:
        cut, below, below_pad, above, above_pad = draw.VIAS[via.layer]
        for layer, size in ((via.layer, cut), (below, below_pad), (above, above_pad)):
            if layer not in ("met1", "via1"):
                cell.shapes(layout.layer(*LAYERS[layer])).insert(
                    db.DBox(via.x - size / 2, via.y - size / 2, via.x + size / 2, via.y + size / 2))
    for net, metal, box in routes.labels:
        centre = db.DBox(*box).center()
        cell.shapes(layout.layer(*LABELS[metal])).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
    extracted = magic_capacitors(tmp_path, layout, "wires")
    total = sum(value for _, _, value in extracted)
    estimate = sum(parasitics.wiring(DESIGN).values())
    print(f"plan wiring: estimate {estimate * 1e15:.1f} fF, Magic {total * 1e15:.1f} fF in {len(extracted)} capacitors")
    assert estimate == pytest.approx(total, rel=WIRE_TOLERANCE)


def test_default_variant_of_the_extract_section(nokit):
    assert parasitics.extract_coefficients("nokit") == {"met2": (10.0, 20.0), "met3": (5.0, 30.0), "met4": (2.0, 40.0)}


def test_extract_section_faults(nokit):
    tech = nokit / "magic" / "nokit.tech"
    edit(tech, " defaultperimeter   allm3 metal3 30.0\n", "")
    with pytest.raises(ParasiticError, match="defaultperimeter for allm3"):
        parasitics.extract_coefficients("nokit")
    edit(tech, " variants *\n", " variants *\n defaultareacap allm2 metal2 11.0\n")
    with pytest.raises(ParasiticError, match="twice"):
        parasitics.extract_coefficients("nokit")
    tech.write_text("tech\n nokit\nend\n")
    with pytest.raises(ParasiticError, match="no extract section"):
        parasitics.extract_coefficients("nokit")
    tech.unlink()
    with pytest.raises(ParasiticError, match="lacks") as caught:
        parasitics.wiring(DESIGN, "nokit")
    print(caught.value)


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
    assert pd < weff < ps

    # 80 C against tnom = 30 C, inner drain strip with only its gate edge
    bottom = 1e-3 * factor * (1 + 1e-3 * 50)
    sidewall = 1e-10 * factor * (1 + 5e-4 * 50)
    gate_edge = 5e-11 * factor
    drain = bottom * ad * 1e-12 * (1 + 1.0 / 0.7) ** -0.5 + gate_edge * weff * 1e-6 * (1 + 1.0 / 0.6) ** -0.75
    source = (bottom * as_ * 1e-12 * (1 + 0.5 / 0.7) ** -0.5 + sidewall * (ps - weff) * 1e-6 * (1 + 0.5 / 0.35) ** -0.25
              + gate_edge * weff * 1e-6 * (1 + 0.5 / 0.6) ** -0.75)
    found = parasitics.junction(size, "tt", 80, 1.0, 0.5, "nokit")
    print(f"made-up kit: drain {found[0] * 1e15:.4f} fF, source {found[1] * 1e15:.4f} fF")
    assert found == pytest.approx((6 * drain, 6 * source), rel=1e-9)

    # zero bias keeps the parts' zero-bias values; a forward bias is refused
    zero = parasitics.junction(size, "tt", 30, 0.0, 0.0, "nokit")
    assert zero[0] == pytest.approx(6 * (1e-3 * factor * ad * 1e-12 + 5e-11 * factor * weff * 1e-6))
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
