"""Model against ngspice on the schematic"""

import concurrent.futures
import copy
import json
import math

import pytest

from hagstone import corners, model, netlist, noise, post, predict
from hagstone.tables import TableError
from tests import spice

DESIGN = json.loads((spice.ROOT / "design/gilbert.json").read_text())
TABLES = spice.ROOT / "build" / "tables"
TT = corners.by_name("tt")


def tables_needed():
    path = TABLES / "nfet_g5v0d10v5_tt_27.npz"
    if not path.is_file():
        pytest.fail(f"no device table {path}: make tables builds it before make test")


def nfet(finger_width, length, fingers, units):
    return {"w": round(finger_width * fingers * units, 4), "l": length, "fingers": fingers,
            "finger_width": finger_width, "units": units}


def write_cell(folder, design):
    """The cell's netlist and bench bias of a design, with the model's DC solution as the benches' start."""
    folder.mkdir(parents=True, exist_ok=True)
    solver = model.Solver(design, TT, TABLES)
    nodes = solver.dc(0.0).nodes
    design = copy.deepcopy(design)
    design["predicted"] = {"tt": {"nodes": {name: nodes[name] for name in netlist.NODESET}}}
    (folder / "cell.spice").write_text(netlist.write(design))
    (folder / "bias.spice").write_text(netlist.bias(design))
    return folder / "cell.spice", folder / "bias.spice"


def simulated_law(folder, design):
    cell, bias = write_cell(folder, design)
    figures = spice.run(folder / "law", "benches/law.sp", netlist=cell, bias=bias)
    gains = {int(name.rsplit("_", 1)[1]): value for name, value in figures.items() if name.startswith("gain_split_")}
    return post.law_error(gains)[0]


def check(figure, predicted, simulated):
    verdict = predict.judge(figure, "tt", predicted, simulated)
    print(f"{figure}: model {predicted:.4g}, ngspice {simulated:.4g}, error {verdict.error_text()}, "
          f"tolerance {verdict.tolerance.text()}")
    assert verdict.passed, verdict.failure()


def test_every_kind_of_figure_against_the_benches_at_tt(tmp_path):
    tables_needed()
    cell, bias = write_cell(tmp_path, DESIGN)
    print("running the op, ac, noise and law benches on the schematic at tt")
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        runs = {bench: pool.submit(spice.run, tmp_path / bench, f"benches/{bench}.sp", netlist=cell, bias=bias)
                for bench in ("op", "ac", "noise", "law")}
        print("solving the model at tt")
        predicted = model.predict(DESIGN, TT, TABLES, wires={})["schematic"]
        figures = {bench: run.result() for bench, run in runs.items()}

    noise_figures = noise.input_noise(tmp_path / "noise", cell.read_text(), "gilbert", "typ", 27)
    gains = {int(name.rsplit("_", 1)[1]): value for name, value in figures["law"].items() if name.startswith("gain_split_")}
    check("supply_current_ua", predicted["supply_current_ua"], figures["op"]["supply_current_ua"])
    check("gain_max_db", predicted["gain_max_db"], figures["ac"]["gain_max_db"])
    check("bandwidth_mhz", predicted["bandwidth_mhz"], figures["ac"]["bandwidth_mhz"])
    check("degeneration_share", predicted["degeneration_share"], figures["ac"]["degeneration_share"])
    check("input_noise_uv", predicted["input_noise_uv"], noise_figures["input_noise"] * 1e6)
    check("law_error_pct", predicted["law_error_pct"], post.law_error(gains)[0])

    # the noise without the bodies holds the integration alone (design-review R16)
    check("input_noise_uv", predicted["input_noise_ngspice_uv"], noise_figures["input_noise_ngspice"] * 1e6)


def test_law_error_of_a_short_quad(tmp_path):
    """Quad and diodes at L = 0.5 um, where the diodes' low VDS skews the split (design-review R1)."""
    tables_needed()
    design = copy.deepcopy(DESIGN)
    for name in ("M3", "M4", "M5", "M6"):
        design["devices"][name] = nfet(10.5, 0.5, 4, 18)
    for name in ("MD1", "MD2"):
        design["devices"][name] = nfet(10.5, 0.5, 2, 10)
    predicted = model.law(model.Solver(design, TT, TABLES))[1]
    simulated = simulated_law(tmp_path, design)
    check("law_error_pct", predicted, simulated)
    assert simulated > 2


def test_law_error_with_diodes_at_a_tenth_of_the_quad_density(tmp_path):
    """Diodes of the quad's own size at a tenth of its current (design-review R13)."""
    tables_needed()
    design = copy.deepcopy(DESIGN)
    for name in ("MD1", "MD2"):
        design["devices"][name] = nfet(10.5, 1.0, 4, 10)
    design["bias"]["control_current_ua"] = 7.5
    predicted = model.law(model.Solver(design, TT, TABLES))[1]
    check("law_error_pct", predicted, simulated_law(tmp_path, design))


def test_rd_noise_refers_to_the_input_through_the_body_effect():
    # A noise voltage in series with RD reaches the input as (gm + gmb) / gm of itself.
    tables_needed()
    operating = model.Solver(DESIGN, TT, TABLES).dc(0.0)
    network = operating.network({})
    point = operating.biases["M1"]
    segment = network.solver.resistors["RD"].ngspice / 2
    adjoint = network.transfers(1e3)
    transfer = adjoint[network.index["sa"]] - adjoint[network.index["rd_1"]]
    referred = abs(transfer) / segment / abs(network.gain(1e3))
    hand = (point.gm + point.gmb) / point.gm
    print(f"RD noise at the input: model {referred:.4f} V/V, hand (gm + gmb) / gm = {hand:.4f}")
    assert referred == pytest.approx(hand, rel=0.03)


def test_wiring_lowers_the_bandwidth_and_keeps_the_gain():
    tables_needed()
    operating = model.Solver(DESIGN, TT, TABLES).dc(0.0)
    bare = operating.network({})
    wired = operating.network({"outp": 100e-15, "outn": 100e-15})
    print(f"bandwidth {bare.bandwidth() / 1e6:.2f} MHz bare, {wired.bandwidth() / 1e6:.2f} MHz with 100 fF on each output")
    assert wired.bandwidth() < bare.bandwidth() * 0.95
    assert abs(wired.gain(1e3)) == pytest.approx(abs(bare.gain(1e3)), rel=1e-4)


def test_physical_gain_falls_when_hot_and_rises_when_cold():
    # The body's temperature coefficient is negative, so hot bodies are lower than ngspice takes them.
    tables_needed()
    for name, sense in (("ss_hot", -1), ("ff_cold", 1)):
        corner = corners.by_name(name)
        plain = model.Solver(DESIGN, corner, TABLES).dc(0.0).network({})
        physical = model.Solver(DESIGN, corner, TABLES, physical=True).dc(0.0).network({})
        change = 20 * math.log10(abs(physical.gain(1e3)) / abs(plain.gain(1e3)))
        print(f"{name}: physical gain {change:+.3f} dB from ngspice's")
        assert change * sense > 0.05


def test_design_without_bias_fails():
    tables_needed()
    design = copy.deepcopy(DESIGN)
    del design["bias"]["control_current_ua"]
    with pytest.raises(model.ModelError, match="bias"):
        model.Solver(design, TT, TABLES)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableError, match="no table"):
        model.Solver(DESIGN, TT, tmp_path)


def test_common_mode_too_low_for_the_pair_fails():
    # at 0.3 V no source voltage above vss lets M1 carry the tail current
    tables_needed()
    design = copy.deepcopy(DESIGN)
    design["bias"]["input_common_mode_v"] = 0.3
    with pytest.raises(model.ModelError, match="sa at"):
        model.Solver(design, TT, TABLES).dc(0.0)
