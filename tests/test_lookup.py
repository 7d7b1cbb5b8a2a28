"""Device table look-up"""

import json
import math
import pathlib
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from hagstone import lookup, ngspice, tables
from hagstone.lookup import Table, TableError

CUT = pathlib.Path(__file__).parent / "cases" / "tables" / "nfet_g5v0d10v5_tt_27.npz"
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
SPICE_QUANTITIES = ("id", "gm", "gmbs", "gds", "cgg", "cgso", "cgdo", "cgbo")

UT = lookup.BOLTZMANN * (27 + lookup.ZERO_CELSIUS) / lookup.CHARGE
SLOPE = 1.3
PHI = 0.8
KP = 60e-6
WIDTH = 10.0
GRID = {
    "l": np.array([0.5, 1.0, 4.0]),
    "vsb": np.linspace(0, 2, 9),
    "vds": np.linspace(0, 3.6, 37),
    "vgs": np.linspace(0, 3.6, 181),
}
COARSE = {"l": np.array([1.0, 4.0]), "vsb": np.linspace(0, 1, 3), "vds": np.linspace(0, 3, 7), "vgs": np.linspace(0, 3, 31)}


# Synthetic tables

def ekv_current(l, vgs, vds, vsb, vt0=0.7, gamma=0.5, lam=0.02):
    """EKV drain current of one 10 um instance, close to KP W / (2 SLOPE L) (VGS - VTH)^2 well above threshold."""
    beta = KP * WIDTH / l
    vth = vt0 + gamma * (np.sqrt(PHI + vsb) - math.sqrt(PHI))
    drive = np.logaddexp(0, (vgs - vth) / (2 * SLOPE * UT))
    return 2 * SLOPE * beta * UT ** 2 * drive ** 2 * (1 + lam * vds) * (1 - np.exp(-vds / UT))


def write_table(path, grid=GRID, corner="tt_27", step=1e-6, **model):
    """A table in format 1 from the EKV formula, with derivatives by central differences."""
    l, vsb, vds, vgs = np.meshgrid(*(grid[axis] for axis in lookup.AXES), indexing="ij")
    vth = model.get("vt0", 0.7) + model.get("gamma", 0.5) * (np.sqrt(PHI + vsb) - math.sqrt(PHI))

    def current(dg=0.0, dd=0.0, db=0.0):
        return ekv_current(l, vgs + dg, vds + dd, vsb + db, **model)

    gm = (current(dg=step) - current(dg=-step)) / (2 * step)
    cgg = 5e-15 * WIDTH * l * (0.2 + 0.8 / (1 + np.exp(-(vgs - vth) / 0.1)))
    arrays = {
        "id": current(),
        "gm": gm,
        "gds": (current(dd=step) - current(dd=-step)) / (2 * step),
        "gmb": (current(db=-step) - current(db=step)) / (2 * step),
        "cgg": cgg, "cgs": 0.6 * cgg, "cgd": 0.1 * cgg,
        "cdb": np.full(l.shape, 1e-15 * WIDTH), "csb": np.full(l.shape, 2e-15 * WIDTH), "vth": vth,
    }

    # Keep noise on every other point, away from VDS = 0, where the drain current and its noise vanish
    noise = {axis: grid[axis][::2] for axis in lookup.AXES}
    noise["vds"] = grid["vds"][1::2]
    frequencies = np.array([1e3, 1e7])
    picked = np.ix_(*(np.isin(grid[axis], noise[axis]) for axis in lookup.AXES))
    thermal = 4 * lookup.BOLTZMANN * 300.15 * (2 / 3) * gm[picked]
    sid = np.stack([thermal + 1e-12 * arrays["id"][picked] / frequency for frequency in frequencies], axis=-1)

    process, temp = corner.split("_")
    arrays.update(grid)
    arrays.update({f"noise_{axis}": noise[axis] for axis in lookup.AXES})
    arrays.update({
        "noise_frequencies": frequencies, "sid": sid, "width": WIDTH, "device": MODEL, "kit": "sky130A",
        "corner": corner, "process": process, "temp": float(temp.replace("m", "-")), "ngspice": "synthetic",
        "units": json.dumps({name: "-" for name in tables.UNITS}), "notes": "EKV formula", "format": 1,
    })
    np.savez_compressed(path, **arrays)
    return path


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("tables")


@pytest.fixture(scope="module")
def table(folder):
    print("writing a synthetic EKV table")
    return Table.load(write_table(folder / "nfet_g5v0d10v5_tt_27.npz"))


@pytest.fixture(scope="module")
def square(folder):
    print("writing a synthetic table without body effect or channel-length modulation")
    return Table.load(write_table(folder / "square.npz", gamma=0.0, lam=0.0))


def rewrite(source, target, **changes):
    """A copy of a table file with some arrays replaced (None drops one)."""
    with np.load(source) as archive:
        arrays = {name: archive[name] for name in archive.files}
    for name, value in changes.items():
        if value is None:
            del arrays[name]
        else:
            arrays[name] = value
    np.savez_compressed(target, **arrays)
    return target


# Scaling and interpolation

def test_grid_point_scales_with_width(table):
    index = (1, 2, 20, 60)
    point = dict(l=1.0, vsb=GRID["vsb"][2], vds=GRID["vds"][20], vgs=GRID["vgs"][60])
    for name in lookup.QUANTITIES:
        single = table.at(name, 10.0, **point)
        assert single == pytest.approx(table.arrays[name][index], rel=1e-9)
        expected = single if name == "vth" else 3 * single
        assert table.at(name, 30.0, fingers=3, **point) == pytest.approx(expected, rel=1e-9)
    print(f"id {table.at('id', 10.0, **point):.4e} A at one instance, every quantity scales with W")


def test_log_interpolation_in_weak_inversion(table):
    vgs = np.array([0.41, 0.43, 0.45, 0.47])
    for vsb, limit in [(0.25, 1e-3), (0.375, 3e-2)]:
        looked = table.at("id", 25.0, 1.0, vgs, 1.55, vsb)
        exact = 2.5 * ekv_current(1.0, vgs, 1.55, vsb)
        error = np.max(np.abs(looked / exact - 1))
        ratio = table.at("gm_id", 25.0, 1.0, vgs, 1.55, vsb)
        step = 1e-6
        slope = (np.log(ekv_current(1.0, vgs + step, 1.55, vsb)) - np.log(ekv_current(1.0, vgs - step, 1.55, vsb))) / (2 * step)
        ratio_error = np.max(np.abs(ratio / slope - 1))
        print(f"VSB = {vsb} V, id from {exact[0]:.3e} A: largest error {error:.2e} in id, {ratio_error:.2e} in gm/ID")
        assert error < limit
        assert ratio_error < 1e-3
    assert table.at("n", 25.0, 1.0, 0.3, 1.5, 0.0) == pytest.approx(SLOPE, rel=0.02)


def test_length_between_table_lengths(table):
    with pytest.raises(TableError, match="not one of the table's lengths"):
        table.at("id", 10.0, 2.0, 1.2, 1.5, 0.5)
    looked = table.at("id", 10.0, 2.0, 1.2, 1.5, 0.5, interpolate_l=True)
    exact = ekv_current(2.0, 1.2, 1.5, 0.5)
    print(f"L = 2 um between 1 and 4 um: {looked:.4e} A against {exact:.4e} A")
    assert looked == pytest.approx(exact, rel=1e-2)


def test_noise_scales_with_width(table):
    density = table.noise(20.0, 4.0, 0.9, 0.5, 0.25)
    print(f"drain current noise {density[0]:.3e} and {density[1]:.3e} A^2/Hz")
    assert density.shape == (2,)
    assert density[0] > density[1] > 0
    assert np.allclose(table.noise(40.0, 4.0, 0.9, 0.5, 0.25), 2 * density)
    with pytest.raises(TableError, match="noise lengths"):
        table.noise(20.0, 1.0, 0.9, 0.5, 0.25)


@pytest.mark.parametrize("axis", ["vgs", "vds", "vsb", "l"])
def test_each_edge_of_each_axis(table, axis):
    point = dict(l=1.0, vgs=1.0, vds=1.0, vsb=0.5)
    for edge, past in [(GRID[axis][0], -1e-3), (GRID[axis][-1], 1e-3)]:
        point[axis] = edge + past
        label = lookup.LABELS[axis][0]
        print(f"{label} = {point[axis]:g} past the edge at {edge:g}")
        with pytest.raises(TableError, match=rf"{label} = .* outside the table's range"):
            table.at("gm", 10.0, interpolate_l=True, **point)
        point[axis] = edge - past
        assert table.at("gm", 10.0, interpolate_l=True, **point) > 0


def test_bad_arguments(table):
    with pytest.raises(TableError, match="unknown quantity"):
        table.at("beta", 10.0, 1.0, 1.0, 1.0, 0.0)
    with pytest.raises(TableError, match="width must be positive"):
        table.at("id", 0.0, 1.0, 1.0, 1.0, 0.0)
    with pytest.raises(TableError, match="fingers"):
        table.at("id", 10.0, 1.0, 1.0, 1.0, 0.0, fingers=0)


# Corners

def test_worst_corner_in_both_orders(folder):
    print("writing three coarse corners with thresholds 0.65 V, 0.70 V and 0.75 V")
    tables = [Table.load(write_table(folder / f"{corner}.npz", COARSE, corner, vt0=vt0))
              for corner, vt0 in [("ff_m40", 0.65), ("tt_27", 0.7), ("ss_85", 0.75)]]
    point = (10.0, 1.0, 0.8, 1.0, 0.0)
    for order in (tables, tables[::-1]):
        least = lookup.worst(order, "id", *point, pick=min)
        most = lookup.worst(order, "id", *point, pick=max)
        print(f"order {[table.corner for table in order]}: least at {least[1]}, most at {most[1]}")
        assert least == (pytest.approx(tables[2].at("id", *point)), "ss_85")
        assert most == (pytest.approx(tables[0].at("id", *point)), "ff_m40")
    named = lookup.worst({table.corner: table for table in tables[::-1]},
                         lambda table: table.degenerated(10.0, 1.0, 1.5, 2.0, 2e3).vs, pick=max)
    assert named[1] == "ff_m40"
    with pytest.raises(TableError, match="pick"):
        lookup.worst(tables, "id", *point, pick=sorted)
    with pytest.raises(TableError, match="no tables"):
        lookup.worst([], "id", *point)


# Files

def test_find_rejects_names(folder, table):
    assert lookup.find("nfet_g5v0d10v5", "tt_27", folder) == table.path
    assert Table.open(MODEL, "tt_27", folder).corner == "tt_27"
    for arguments, message in [
        (("nfet_g5v0d10v5", "tt_27", folder, "nokit"), "unknown kit 'nokit'"),
        (("nfet_01v8", "tt_27", folder), "unknown device 'nfet_01v8'"),
        (("nfet_g5v0d10v5", "tt_25", folder), "unknown corner 'tt_25'"),
        (("nfet_g5v0d10v5", "ss_85", folder / "none"), "no table"),
    ]:
        print(f"find{arguments[:2] + arguments[3:]}: {message}")
        with pytest.raises(TableError, match=message):
            lookup.find(*arguments)


def test_missing_truncated_and_garbled_files(folder, table):
    source = table.path
    truncated = folder / "truncated.npz"
    truncated.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    garbled = folder / "garbled.npz"
    garbled.write_bytes(np.random.default_rng(3).bytes(4096))
    wrong = dict(GRID)
    wrong["vds"] = wrong["vds"][::-1]
    cases = [
        (folder / "absent.npz", "no table"),
        (truncated, "can't read table"),
        (garbled, "can't read table"),
        (rewrite(source, folder / "shape.npz", gm=np.zeros((3, 9, 37, 180))), "gm has shape"),
        (rewrite(source, folder / "dropped.npz", gmb=None), "lacks gmb"),
        (rewrite(source, folder / "order.npz", vds=wrong["vds"]), "vds must be finite and strictly increasing"),
        (rewrite(source, folder / "format.npz", format=2), "format must be the integer 1, not 2"),
        (rewrite(source, folder / "kit.npz", kit="nokit"), "kit 'nokit'"),
        (rewrite(source, folder / "device.npz", device="sky130_fd_pr__nfet_01v8"), "unknown device"),
        (rewrite(source, folder / "corner.npz", corner="ss_m40"), "does not match corner"),
        (rewrite(source, folder / "nan.npz", cgg=np.full((3, 9, 37, 181), np.nan)), "cgg holds values that are not finite"),
        (rewrite(source, folder / "noise.npz", noise_vgs=np.array([0.05, 0.1])), "noise_vgs is not a subset"),
    ]
    for path, message in cases:
        print(f"{path.name}: {message}")
        with pytest.raises(TableError, match=message):
            Table.load(path)
    pfet = Table.load(rewrite(source, folder / "pfet.npz", device="sky130_fd_pr__pfet_g5v0d10v5"))
    assert pfet.name == "pfet_g5v0d10v5"


# Inverse cases

def test_density_round_trip(table):
    for vgs, vds, vsb in [(0.337, 1.23, 0.41), (0.912, 0.55, 0.0), (2.05, 3.1, 1.7)]:
        density = table.at("density", 10.0, 1.0, vgs, vds, vsb)
        back = table.bias_for_density(density, 1.0, vds, vsb)
        print(f"{density:.3e} A/um at VGS = {vgs} V gives back {back:.6f} V")
        assert back == pytest.approx(vgs, abs=1e-6)
    with pytest.raises(TableError, match="outside the"):
        table.bias_for_density(1.0, 1.0, 1.0, 0.0)


def test_degenerated_against_square_law(square):
    # Square law well above threshold, id = a (vg - vsource - vt0 - id rs)^2
    a = KP * 20.0 / 1.0 / (2 * SLOPE)
    for vg, rs, vsource in [(2.2, 2e3, 0.0), (2.5, 5e3, 0.3)]:
        drive = vg - vsource - 0.7
        b = 2 * a * drive * rs + 1
        hand = (b - math.sqrt(b * b - 4 * a * a * rs * rs * drive * drive)) / (2 * a * rs * rs)
        point = square.degenerated(20.0, 1.0, vg, 3.0, rs, vsource)
        print(f"VG = {vg} V, RS = {rs:g} ohm to {vsource} V: id {point.id:.5e} A, square law {hand:.5e} A")
        assert point.id == pytest.approx(hand, rel=1e-3)
        assert point.vs == pytest.approx(vsource + hand * rs, rel=1e-3)
        assert point.gm == pytest.approx(2 * math.sqrt(a * hand), rel=2e-3)
        assert point.gm_effective == pytest.approx(point.gm / (1 + point.gm * rs), rel=1e-6)


def test_degenerated_with_body_effect(table):
    vg, vd, rs = 1.6, 2.5, 4e3

    def mismatch(vs):
        return 2 * ekv_current(1.0, vg - vs, vd - vs, vs) - vs / rs

    vs = brentq(mismatch, 0.0, 1.0, xtol=1e-12)
    point = table.degenerated(20.0, 1.0, vg, vd, rs)
    print(f"VS {point.vs:.5f} V against {vs:.5f} V, gmb / gm {point.gmb / point.gm:.3f}")
    assert point.vs == pytest.approx(vs, abs=5e-4)
    assert point.id == pytest.approx(point.vs / rs, rel=1e-8)
    assert point.vsb == point.vs and point.vg == pytest.approx(vg) and point.vd == pytest.approx(vd)

    # Feed the source from a tail and get the gate back
    fed = table.with_current(20.0, 1.0, point.id, vd, point.vs)
    assert fed.vg == pytest.approx(vg, abs=1e-6)

    # Take no resistor as the plain device at the source node
    plain = table.degenerated(20.0, 1.0, vg, vd, 0.0, vsource=0.2)
    assert plain.id == pytest.approx(table.at("id", 20.0, 1.0, vg - 0.2, vd - 0.2, 0.2))

    # Refuse a resistor too large for the VSB range
    with pytest.raises(TableError, match="source voltage lies"):
        table.degenerated(20.0, 1.0, 3.6, 3.6, 1e9, vsource=1.9)


def test_source_fed_against_the_formula(table):
    vg, vd = 1.6, 2.5
    for vs in (0.3, 0.9):
        id = 2 * ekv_current(1.0, vg - vs, vd - vs, vs)
        point = table.source_fed(20.0, 1.0, id, vg, vd, fingers=2)
        print(f"{id:.4e} A fed to the source: VS {point.vs:.5f} V against {vs} V")
        assert point.vs == pytest.approx(vs, abs=5e-4)
        assert point.id == pytest.approx(id, rel=1e-8)
        assert point.vg == pytest.approx(vg) and point.vd == pytest.approx(vd)

    # Agree with the degenerated solve at the same current
    degenerated = table.degenerated(20.0, 1.0, vg, vd, 4e3)
    assert table.source_fed(20.0, 1.0, degenerated.id, vg, vd).vs == pytest.approx(degenerated.vs, abs=1e-6)


def test_source_fed_just_past_the_grid(table):
    vg, vd = 1.6, 2.5

    # Lowest source voltage is VSB = 0, highest is where VGS reaches 0
    floor = 2 * ekv_current(1.0, vg, vd, 0.0)
    print(f"{floor:.4e} A puts the source at VSB = 0")
    assert table.source_fed(20.0, 1.0, 0.999 * floor, vg, vd).vs > 0
    with pytest.raises(TableError, match="source voltage lies below 0 V, where VSB leaves the grid"):
        table.source_fed(20.0, 1.0, 1.01 * floor, vg, vd)
    ceiling = float(table.at("id", 20.0, 1.0, 0.0, vd - vg, vg))
    assert table.source_fed(20.0, 1.0, 1.01 * ceiling, vg, vd).vs < vg
    with pytest.raises(TableError, match="source voltage lies above 1.6 V, where VGS leaves the grid"):
        table.source_fed(20.0, 1.0, 0.99 * ceiling, vg, vd)

    # Refuse a gate so high that no source voltage is on the grid
    with pytest.raises(TableError, match="no source voltage keeps the device inside the grid"):
        table.source_fed(20.0, 1.0, 1e-6, 5.7, 5.7)

    # Refuse a current that is not a positive number
    for id, message in [(0.0, "must be positive"), (-1e-6, "must be positive"), ("lots", "must be a number"),
                        (float("nan"), "must be finite")]:
        with pytest.raises(TableError, match=message):
            table.source_fed(20.0, 1.0, id, vg, vd)


# Cut table against ngspice

def test_cut_table_loads():
    cut = Table.load(CUT)
    print(f"{cut}: L {cut.lengths} um, {cut.arrays['id'].size} points, {cut.ngspice}")
    assert cut.name == "nfet_g5v0d10v5" and cut.corner == "tt_27"


def operating_points(folder, circuits):
    """Run one ngspice op on several single-device circuits and return each device's figures.

    Each circuit is (w, l, fingers, vg, vd, vs, rs): a source voltage vs when rs is 0,
    otherwise a resistor rs from the source to ground. Gate capacitance is formed as the
    tables form it, and also measured by an ac run where the source is held.
    """
    library = ngspice.library()
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* look-up against ngspice", f".lib {library} tt", ".temp 27"]
    names = []
    for index, (w, l, fingers, vg, vd, vs, rs) in enumerate(circuits):
        lines.append(f"xm{index} d{index} g{index} s{index} 0 {MODEL} w={w} l={l} nf={fingers}")
        lines += [f"vg{index} g{index} 0 dc {vg} ac 1", f"vd{index} d{index} 0 {vd}"]
        lines.append(f"rs{index} s{index} 0 {rs}" if rs else f"vs{index} s{index} 0 {vs}")
        device = f"@m.xm{index}.m{MODEL}"
        names.append({"vs": f"v(s{index})", **{name: f"{device}[{name}]" for name in SPICE_QUANTITIES}})
    prints = [name for circuit in names for name in circuit.values()]
    gates = [f"imag(i(vg{index}))/(2*pi*1e6)" for index, circuit in enumerate(circuits) if not circuit[-1]]
    lines += [".control", "op", *(f"print {name}" for name in prints), "ac lin 1 1e6 1e6",
              *(f"print {name}" for name in gates), ".endc", ".end"]
    done = ngspice.run(folder, "\n".join(lines) + "\n", deck="op.sp", timeout=300)
    if done.code:
        raise RuntimeError(f"ngspice failed: {done.log[-2000:]}")
    printed = dict(re.findall(r"(?m)^(\S+) = ([-+0-9.eE]+)$", done.stdout))
    missing = [name for name in prints + gates if name not in printed]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")

    # Form the table quantities
    results = []
    for index, circuit in enumerate(names):
        value = {key: float(printed[name]) for key, name in circuit.items()}
        value["gmb"] = value.pop("gmbs")
        value["cgg"] = value["cgg"] + value.pop("cgso") + value.pop("cgdo") + value.pop("cgbo")
        gate = f"imag(i(vg{index}))/(2*pi*1e6)"
        if gate in printed:
            value["cgg_ac"] = -float(printed[gate])
        results.append(value)
    return results


def midway(axis, target):
    """The middle of the grid interval nearest to target."""
    index = int(np.clip(np.searchsorted(axis, target), 1, len(axis) - 1))
    return (axis[index - 1] + axis[index]) / 2


def test_cut_table_against_ngspice(tmp_path):
    cut = Table.load(CUT)
    w, l, fingers = 2 * cut.width, cut.lengths[0], 2

    # Bias midway between grid points near 1 uA/um, VDS = 1.6 V and VSB = 0.5 V
    vds = midway(cut.axes["vds"], 1.6)
    vsb = midway(cut.axes["vsb"], 0.5)
    vgs = midway(cut.axes["vgs"], cut.bias_for_density(1e-6, l, vds, vsb))
    between = cut.operating_point(w, l, vgs, vds, vsb, fingers)

    # Degenerate with a resistor that lands the source just below vsb
    rs = 1.1 * vsb / between.id
    solved = cut.degenerated(w, l, between.vg, between.vd, rs, fingers=fingers)

    print(f"ngspice op at W = {w:g} um in {fingers} fingers, L = {l:g} um, VGS {vgs:.4f} V, VDS {vds:.4f} V, "
          f"VSB {vsb:.4f} V, and degenerated by {rs:.0f} ohm")
    direct, degenerated = operating_points(tmp_path, [(w, l, fingers, between.vg, between.vd, between.vs, 0),
                                                      (w, l, fingers, between.vg, between.vd, 0, rs)])

    # Allow for linear interpolation over the cut grid's steps
    limits = {"id": 0.05, "gm": 0.05, "gmb": 0.05, "gds": 0.1, "cgg": 0.02}
    for name, point, spice in [("between grid points", between, direct), ("degenerated", solved, degenerated)]:
        for quantity, limit in limits.items():
            ours = getattr(point, quantity)
            error = ours / spice[quantity] - 1
            print(f"{name} {quantity}: table {ours:.4e}, ngspice {spice[quantity]:.4e}, {100 * error:+.2f}%")
            assert abs(error) < limit
    print(f"gate capacitance from the ac run {direct['cgg_ac']:.4e} F")
    assert between.cgg == pytest.approx(direct["cgg_ac"], rel=limits["cgg"])
    print(f"degenerated source {solved.vs:.5f} V, ngspice {degenerated['vs']:.5f} V")
    assert solved.vs == pytest.approx(degenerated["vs"], rel=0.01)
