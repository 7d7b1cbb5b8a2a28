"""Device table study helpers"""

import importlib.util
import pathlib

import pytest
from scipy.optimize import brentq

from hagstone import corners
from hagstone.lookup import Table
from tests.test_lookup import COARSE, ekv_current, write_table

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "tools" / "study_tables.py"
spec = importlib.util.spec_from_file_location("study_tables", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
StudyError = study.StudyError

NETLIST = """* cell
.subckt cell vdd vss inp ctl1
xm1_1_1 xa inp sa vss sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=1 ad=1 as=2 pd=0.3 ps=13
xm1_1_2 xa inp sa vss sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=1 ad=1 as=1 pd=0.3 ps=0.3
xm1_2_1 xa inp sa vss sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=1 ad=1 as=2 pd=0.3 ps=13
xmd1_1_1 ctl1 ctl1 cs vss sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=3.75
xm10_1_1 xb inp sb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends cell
"""
BENCH = "* bench\nxdut vdd 0 inp ctl1 cell\n.control\nop\n.endc\n.end\n"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("study")


# Netlist

def test_devices_from_the_netlist():
    devices = study.parse_devices(NETLIST, ["M1", "MD1"])
    m1 = devices["M1"]
    print(f"M1: {m1.fingers} fingers of {m1.finger_width} um, nodes {m1.drain} {m1.gate} {m1.source} {m1.body}")
    assert (m1.fingers, m1.finger_width, m1.l, m1.w) == (3, 12.5, 1.0, 37.5)
    assert (m1.drain, m1.gate, m1.source, m1.body, m1.instance) == ("xa", "inp", "sa", "vss", "xm1_1_1")
    assert devices["MD1"].fingers == 1 and devices["MD1"].model == "nfet_g5v0d10v5"


def test_garbled_or_missing_devices_fail():
    mixed = NETLIST.replace("xm1_2_1 xa inp sa vss sky130_fd_pr__nfet_g5v0d10v5 w=12.5",
                            "xm1_2_1 xa inp sa vss sky130_fd_pr__nfet_g5v0d10v5 w=12")
    cases = [
        (NETLIST, ["M2"], "no finger of M2"),
        (mixed, ["M1"], "fingers of M1 differ"),
        (NETLIST.replace("w=10.5 l=3.75", "l=3.75"), ["MD1"], "garbled finger line"),
        (NETLIST.replace("w=10.5", "w=wide"), ["MD1"], "garbled w or l"),
        (NETLIST.replace("ctl1 ctl1 cs vss sky130_fd_pr__nfet_g5v0d10v5", "ctl1 ctl1 cs vss sky130_fd_pr__nfet_01v8"),
         ["MD1"], "the tables cover"),
    ]
    for text, names, message in cases:
        print(f"{names}: {message}")
        with pytest.raises(StudyError, match=message):
            study.parse_devices(text, names)


def test_design_must_match_the_netlist():
    devices = study.parse_devices(NETLIST, ["M1"])
    study.check_design(devices, {"devices": {"M1": {"w": 37.5, "l": 1.0}}})
    with pytest.raises(StudyError, match="W = 37.5 um, L = 1 um in the netlist but W = 40 um"):
        study.check_design(devices, {"devices": {"M1": {"w": 40.0, "l": 1.0}}})
    with pytest.raises(StudyError, match="no device M1"):
        study.check_design(devices, {"devices": {}})


def test_ports_and_vectors():
    ports = study.port_map(NETLIST, BENCH)
    assert ports == {"vdd": "vdd", "vss": "0", "inp": "inp", "ctl1": "ctl1"}
    assert [study.vector(node, ports) for node in ("inp", "vss", "xa")] == ["v(inp)", None, "v(xdut.xa)"]
    with pytest.raises(StudyError, match="no xdut line"):
        study.port_map(NETLIST, BENCH.replace("xdut", "xcell"))
    with pytest.raises(StudyError, match="connects 3 nets to the 4 ports"):
        study.port_map(NETLIST, BENCH.replace("vdd 0 inp ctl1", "vdd 0 inp"))
    with pytest.raises(StudyError, match="no .subckt line"):
        study.port_map("* empty\n", BENCH)


# ngspice text

def test_printed_values():
    log = "v(xdut.xa) = 1.275178e+00\n@m.x0.msky130_fd_pr__nfet_g5v0d10v5[gm] = 8.171643e-05\nv(inp) = garbled\n"
    values = study.printed(log, ["v(xdut.xa)", "@m.x0.msky130_fd_pr__nfet_g5v0d10v5[gm]"])
    assert values["v(xdut.xa)"] == pytest.approx(1.275178)
    with pytest.raises(StudyError, match=r"printed no v\(inp\)"):
        study.printed(log, ["v(inp)"])


def test_prints_go_into_the_one_control_section():
    text = study.with_prints(BENCH, ["print v(inp)"])
    assert text.index("version") < text.index("op") < text.index("print v(inp)") < text.index(".endc")
    with pytest.raises(StudyError, match="exactly one .control"):
        study.with_prints(BENCH + BENCH, ["print v(inp)"])


def test_corners_come_from_the_sign_off_configuration():
    print(", ".join(f"{corner.name} at {corner.table}, {corner.label}" for corner in study.CORNERS))
    assert study.CORNERS == (corners.by_name("tt"), corners.by_name("ss_hot"))
    assert [corner.table for corner in study.CORNERS] == ["tt_27", "ss_85"]


def test_header_names_the_corner_files(tmp_path):
    corner = study.CORNERS[1]
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    files = study.model_files(corner)
    for name in files[:-1]:
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text("* empty\n")
    with pytest.raises(StudyError, match="the kit lacks rescap/res_high__cap_high__lin.spice"):
        study.header(corner, tmp_path)
    (combined / files[-1]).write_text("* empty\n")
    lines = study.header(corner, tmp_path)
    print("\n".join(lines[-4:]))
    assert f".include {combined / 'continuous/parameters_res_high.spice'}" in lines
    assert lines[-2:] == [".temp 85", ".param vdd=3"]
    with pytest.raises(StudyError, match="unknown passives 'nominal'"):
        study.header(corners.Corner("odd", "ss", 3.0, 85.0, res="nominal"), tmp_path)
    low = study.model_files(corners.by_name("ss_hot_low_passives"))
    assert "continuous/parameters_res_low.spice" in low and "rescap/res_low__cap_low__lin.spice" in low


def test_derived_quantities():
    values = study.derived({"id": 1e-6, "gm": 2e-5, "gmb": 5e-6, "gds": 1e-7, "cgg": 1e-14})
    assert values["gm_id"] == pytest.approx(20.0) and values["n"] == pytest.approx(1.25)
    with pytest.raises(StudyError, match="positive id and gm"):
        study.derived({"id": 1e-6, "gm": 0.0, "gmb": 0.0, "gds": 0.0, "cgg": 0.0})


# Look-up helpers

def test_diode_against_the_formula(folder):
    table = Table.load(write_table(folder / "nfet_g5v0d10v5_tt_27.npz"))
    vs = 0.5
    for vgs in (0.5, 1.3):
        current = 2 * ekv_current(1.0, vgs, vgs, vs)
        point = study.diode(table, 20.0, 1.0, current, vs, fingers=2)
        print(f"{current:.4e} A into the diode: VGS {point.vgs:.5f} V against {vgs} V")
        assert point.vgs == pytest.approx(vgs, abs=2e-3)
        assert point.vds == point.vgs and point.vsb == vs

    # Stay just inside the top of the grid, then go just past it
    top = 2 * ekv_current(1.0, 3.6, 3.6, vs)
    assert study.diode(table, 20.0, 1.0, 0.999 * top, vs).vgs < 3.6
    with pytest.raises(StudyError, match="is outside the .* that VGS 0 V to 3.6 V gives .* VDS = VGS, VSB = 0.5 V"):
        study.diode(table, 20.0, 1.0, 1.01 * top, vs)
    with pytest.raises(StudyError, match="must be positive"):
        study.diode(table, 20.0, 1.0, 0.0, vs)
    hand = brentq(lambda vgs: 2 * ekv_current(1.0, vgs, vgs, vs) - 1e-6, 0.1, 3.0)
    assert study.diode(table, 20.0, 1.0, 1e-6, vs).vgs == pytest.approx(hand, abs=2e-3)


def test_least_gm_in_both_orders(folder):
    print("writing three corners with channel-length modulation 0, 0.05 and 0.2 per volt")
    tables = {corner: Table.load(write_table(folder / f"lam_{corner}.npz", COARSE, corner, lam=lam))
              for corner, lam in [("ss_85", 0.0), ("tt_27", 0.05), ("ff_m40", 0.2)]}
    device = study.Device("M1", "d", "g", "s", "b", "nfet_g5v0d10v5", 10.0, 1.0, 2, "xm1_1_1")
    for order in (list(tables), list(tables)[::-1]):
        found = study.least_gm({corner: tables[corner] for corner in order}, device, 2e-5, 1.6, 2.5)
        print(f"order {order}: " + ", ".join(f"{corner} {1e6 * gm:.2f} uS" for corner, gm in found["gm"].items()))
        assert found["least"] == "ss_85"
        assert found["least_gm"] == min(found["gm"].values())
        assert len(set(found["gm"].values())) == 3


def test_missing_tables_fail_before_any_run(tmp_path, capsys):
    code = study.main(["--tables", str(tmp_path / "none"), "--out", str(tmp_path / "out"),
                       "--figures", str(tmp_path / "figures")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "no table" in error and "make tables" in error
    assert not (tmp_path / "out" / "study.json").exists()


# Lone fingers in ngspice

def test_lone_deck_refuses_an_unknown_feed():
    case = ("M1/ten", "nfet_g5v0d10v5", 10.0, 1.0, "drain", {"vg": 1.5, "vd": 1.3, "vs": 0.5, "id": 1e-6})
    with pytest.raises(StudyError, match="unknown feed 'drain'"):
        study.lone_deck(study.CORNERS[0], [case])


def test_lone_fingers_land_on_their_current(tmp_path):
    bias = {"vg": 1.5, "vd": 1.3, "vs": 0.49, "id": 3.7e-6}
    cases = [
        ("source", "nfet_g5v0d10v5", 10.0, 1.0, "source", bias),
        ("diode", "nfet_g5v0d10v5", 10.0, 3.75, "diode", {"vg": 2.46, "vd": 2.46, "vs": 1.25, "id": 4.8e-7}),
        ("gate", "nfet_g5v0d10v5", 10.0, 1.0, "gate", {"vg": 2.46, "vd": 3.04, "vs": 1.28, "id": 1.76e-6}),
    ]
    text, names = study.lone_deck(study.CORNERS[1], cases)
    log = study.run_spice(tmp_path, text)
    values = study.printed(log, [name for _, nodes, quantity in names for name in nodes + quantity])
    for (key, _, _, _, _, wanted), (_, nodes, quantity) in zip(cases, names):
        vg, vd, vs = (values[name] for name in nodes)
        current = values[quantity[0]]
        print(f"{key}: {current:.6e} A against {wanted['id']:.6e} A, VG {vg:.4f} V, VD {vd:.4f} V, VS {vs:.4f} V")
        assert current == pytest.approx(wanted["id"], rel=study.LANDING)
        if key != "source":
            assert vs == pytest.approx(wanted["vs"], abs=1e-6)
        if key == "gate":
            assert vd == pytest.approx(wanted["vd"], abs=1e-6)
        if key == "diode":
            assert vg == vd
