"""Device table look-up"""

import json
import math
import pathlib
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from hagstone import corners, lookup, ngspice, noise, tables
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
FREQUENCIES = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
FLICKER = 0.89

# Band power of noise_at against ngspice. The cubic in log-log came within 0.9% of ngspice's own
# 100-point-a-decade integral at four biases of the cut table, and 2% still catches the 3% to 6%
# excess of a power law drawn straight across each decade.
NOISE_BAND = 0.02

# A power law per decade of the table's own frequencies cuts across the bend of the flicker corner,
# which put it 3% to 6% high at the same biases.
DECADE_POWER_LAW = 0.07


# Synthetic tables

def ekv_current(l, vgs, vds, vsb, vt0=0.7, gamma=0.5, lam=0.02, bump=0.0):
    """EKV drain current of one 10 um instance, close to KP W / (2 SLOPE L) (VGS - VTH)^2 well above threshold.

    bump adds bump / 0.1 V to gm/ID at threshold, falling off within about 0.1 V, so that gm/ID
    rises again above its weak-inversion level before it falls.
    """
    beta = KP * WIDTH / l
    vth = vt0 + gamma * (np.sqrt(PHI + vsb) - math.sqrt(PHI))
    drive = np.logaddexp(0, (vgs - vth) / (2 * SLOPE * UT))
    return (2 * SLOPE * beta * UT ** 2 * drive ** 2 * (1 + lam * vds) * (1 - np.exp(-vds / UT))
            * np.exp(bump * np.tanh((vgs - vth) / 0.1)))


def write_table(path, grid=GRID, corner="tt_27", step=1e-6, thermal=1.0, **model):
    """A table of the current format from the EKV formula, with derivatives by central differences.

    sid is thermal noise (scaled by thermal) plus a flicker part falling as f^-FLICKER.
    """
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
        "cdg": -0.3 * cgg, "cdd": 0.02 * cgg, "cds": 0.25 * cgg, "csg": -0.5 * cgg, "csd": 0.01 * cgg,
        "css": 0.6 * cgg, "cgso": 0.05 * cgg, "cgdo": 0.05 * cgg, "cgbo": 0.0 * cgg,
    }

    # Keep noise on every other point, away from VDS = 0, where the drain current and its noise vanish
    noise = {axis: grid[axis][::2] for axis in lookup.AXES}
    noise["vds"] = grid["vds"][1::2]
    picked = np.ix_(*(np.isin(grid[axis], noise[axis]) for axis in lookup.AXES))
    sid = np.stack([flicker_and_thermal(arrays["id"][picked], gm[picked], frequency, thermal)
                    for frequency in FREQUENCIES], axis=-1)

    process, temp = corner.split("_")
    arrays.update(grid)
    arrays.update({f"noise_{axis}": noise[axis] for axis in lookup.AXES})
    arrays.update({
        "noise_frequencies": FREQUENCIES, "sid": sid, "width": WIDTH, "device": MODEL, "kit": "sky130A",
        "corner": corner, "process": process, "temp": float(temp.replace("m", "-")), "ngspice": "synthetic",
        "units": json.dumps({name: "-" for name in tables.UNITS}), "notes": "EKV formula", "format": tables.FORMAT,
    })
    np.savez_compressed(path, **arrays)
    return path


def flicker_and_thermal(id, gm, frequency, thermal=1.0):
    """Drain current noise density of the synthetic tables (A^2/Hz)."""
    return thermal * 4 * lookup.BOLTZMANN * 300.15 * (2 / 3) * gm + 1e-12 * id / frequency ** FLICKER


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
    print(f"drain current noise {density[0]:.3e} to {density[-1]:.3e} A^2/Hz")
    assert density.shape == (5,)
    assert np.all(np.diff(density) < 0) and density[-1] > 0
    assert np.allclose(table.noise(40.0, 4.0, 0.9, 0.5, 0.25), 2 * density)
    with pytest.raises(TableError, match="noise lengths"):
        table.noise(20.0, 1.0, 0.9, 0.5, 0.25)


# Noise at any frequency

def test_noise_at_the_table_frequencies_and_between(table):
    # A bias on the noise subgrid, so that only the frequency interpolation is tested
    bias = (20.0, 4.0, 0.88, 0.5, 0.5)
    assert np.allclose(table.noise_at(*bias, FREQUENCIES), table.noise(*bias), rtol=1e-12)
    between = np.logspace(3, 7, 401)
    looked = table.noise_at(*bias, between)
    exact = 2 * flicker_and_thermal(ekv_current(4.0, 0.88, 0.5, 0.5), table.at("gm", 10.0, 4.0, 0.88, 0.5, 0.5), between)
    error = np.max(np.abs(looked / exact - 1))
    band = between <= 1e6
    power = noise.integrate(between[band], looked[band]) / noise.integrate(between[band], exact[band]) - 1
    print(f"thermal and flicker noise between the table's frequencies: largest error {100 * error:.2f}%, "
          f"{100 * power:+.2f}% in power from 1 kHz to 1 MHz")
    assert error < 0.05
    assert abs(power) < NOISE_BAND


def test_noise_at_a_power_law_is_exact(folder):
    flicker = Table.load(write_table(folder / "flicker.npz", COARSE, thermal=0.0))
    frequencies = np.array([1e3, 2.2e3, 4.7e4, 3.3e6, 1e7])
    looked = flicker.noise_at(10.0, 1.0, 1.1, 2.0, 0.5, frequencies)
    exact = flicker_and_thermal(ekv_current(1.0, 1.1, 2.0, 0.5), 0.0, frequencies, thermal=0.0)
    print(f"flicker noise alone at {frequencies} Hz: largest error {np.max(np.abs(looked / exact - 1)):.1e}")
    assert np.allclose(looked, exact, rtol=1e-9)


def test_noise_at_over_arrays(table):
    gates, frequencies = np.array([0.8, 0.9, 1.0]), np.array([[2e3, 3e4], [4e5, 5e6]])
    looked = table.noise_at(20.0, 4.0, gates, 0.5, 0.25, frequencies)
    print(f"{len(gates)} biases at {frequencies.size} frequencies: shape {looked.shape}")
    assert looked.shape == (3, 2, 2)
    for index, vgs in enumerate(gates):
        for place in np.ndindex(frequencies.shape):
            assert looked[(index,) + place] == pytest.approx(table.noise_at(20.0, 4.0, vgs, 0.5, 0.25, frequencies[place]),
                                                             rel=1e-12)
    assert isinstance(table.noise_at(20.0, 4.0, 0.9, 0.5, 0.25, 1e4), float)


def test_noise_at_refuses_frequencies_outside_the_table(table):
    bias = (20.0, 4.0, 0.9, 0.5, 0.25)
    inside = table.noise_at(*bias, [1e3 * (1 + 1e-12), 1e7 * (1 - 1e-12), 1e3, 1e7])
    assert np.all(inside > 0)
    for frequencies, message in [(1e3 * (1 - 1e-6), "frequency 999.999 Hz is outside"),
                                 ([1e4, 1e7 * (1 + 1e-6)], r"frequency 1e\+07 Hz at point \(1,\) is outside"),
                                 ([1e4, 0.0], r"frequency 0 Hz at point \(1,\)"), (np.nan, "frequency nan Hz"),
                                 (-1e4, "frequency -10000 Hz"), ("audio", "must be numbers")]:
        print(f"{frequencies}: {message}")
        with pytest.raises(TableError, match=message):
            table.noise_at(*bias, frequencies)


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
        (rewrite(source, folder / "format.npz", format=1), "format must be the integer 3, not 1"),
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


def test_vgs_for_density_over_broadcast_arrays(table):
    gates = np.array([[0.35], [0.9], [2.2]])
    drains = np.array([0.55, 1.23, 3.1, 0.55])
    density = table.at("density", 10.0, 1.0, gates, drains, 0.41)
    found = table.vgs_for_density(density, 1.0, drains, 0.41)
    print(f"{density.size} densities from {density.min():.2e} to {density.max():.2e} A/um: "
          f"largest VGS error {np.max(np.abs(found - gates)):.1e} V")
    assert found.shape == (3, 4)
    assert np.allclose(found, np.broadcast_to(gates, found.shape), atol=1e-6)
    assert table.vgs_for_density(float(density[1, 2]), 1.0, 3.1, 0.41) == pytest.approx(found[1, 2], abs=1e-12)
    assert table.bias_for_density(float(density[1, 2]), 1.0, 3.1, 0.41) == pytest.approx(found[1, 2], abs=1e-12)


def test_vgs_for_density_of_a_diode(table):
    gates, sources = np.array([0.45, 1.3, 2.4]), np.array([0.0, 0.5, 1.25])
    density = 2 * ekv_current(1.0, gates, gates, sources) / 20.0
    found = table.vgs_for_density(density, 1.0, None, sources, diode=True)
    print(f"diodes at VSB {sources} V: VGS = VDS of {found} V against {gates} V")
    assert np.allclose(found, gates, atol=2e-3)
    assert np.allclose(table.at("density", 10.0, 1.0, found, found, sources), density, rtol=1e-6)


def test_solves_between_table_lengths(table):
    gates = np.array([0.45, 1.3, 2.4])
    density = table.at("density", 10.0, 2.0, gates, 1.5, 0.5, interpolate_l=True)
    found = table.vgs_for_density(density, 2.0, 1.5, 0.5, interpolate_l=True)
    diode = table.at("density", 10.0, 2.0, gates, gates, 0.5, interpolate_l=True)
    diodes = table.vgs_for_density(diode, 2.0, None, 0.5, diode=True, interpolate_l=True)
    vgs, _ = table.bias_for_gm_id(12.0, 2.0, 1.5, 0.5, interpolate_l=True)
    print(f"L = 2 um between 1 and 4 um: VGS {found} V, diodes {diodes} V, gm/ID 12 at {vgs:.4f} V")
    assert np.allclose(found, gates, atol=1e-9) and np.allclose(diodes, gates, atol=1e-9)
    assert table.at("gm_id", 10.0, 2.0, vgs, 1.5, 0.5, interpolate_l=True) == pytest.approx(12.0, rel=1e-9)
    with pytest.raises(TableError, match="not one of the table's lengths"):
        table.vgs_for_density(density, 2.0, None, 0.5, diode=True)


def test_vgs_for_density_just_inside_and_past_its_reach(table):
    drains, sources = np.array([1.0, 1.5, 2.0]), np.array([0.0, 0.2, 0.4])
    top = table.at("density", 10.0, 1.0, GRID["vgs"][-1], drains, sources)
    bottom = table.at("density", 10.0, 1.0, GRID["vgs"][0], drains, sources)
    inside = table.vgs_for_density(np.array([0.999 * top[0], 1.001 * bottom[1], top[2] / 2]), 1.0, drains, sources)
    assert inside[0] < GRID["vgs"][-1] and inside[1] > GRID["vgs"][0]
    for densities, message in [(np.array([top[0] / 2, 1.001 * top[1], 1.01 * top[2]]), "A/um at point \\(1,\\) is outside"),
                               (np.array([top[0] / 2, top[1] / 2, 0.999 * bottom[2]]), "at point \\(2,\\) is outside"),
                               (np.array([top[0] / 2, 0.0, -1.0]), "positive and finite, not 0 A/um at point \\(1,\\)"),
                               (np.array([np.nan, 1e-6, 1e-6]), "not nan A/um at point \\(0,\\)")]:
        print(f"{densities}: {message}")
        with pytest.raises(TableError, match=message):
            table.vgs_for_density(densities, 1.0, drains, sources)
    with pytest.raises(TableError, match=r"^0.0001\d+ A/um is outside the .* gives at L = 1 um, VDS = 1 V, VSB = 0 V"):
        table.bias_for_density(1.001 * top[0], 1.0, 1.0, 0.0)


def test_vgs_for_density_refuses_a_wrong_call(table):
    for arguments, keywords, message in [((1e-6, 1.0, 1.0, 0.0), {"diode": True}, "vds must be None"),
                                         ((1e-6, 1.0, None, 0.0), {}, "vds must be None"),
                                         ((np.ones(3) * 1e-6, 1.0, np.ones(2), 0.0), {}, "broadcast"),
                                         ((1e-6, 1.0, 1.0, 2.5), {}, "VSB = 2.5 V is outside"),
                                         ((1e-6, 2.0, 1.0, 0.0), {}, "not one of the table's lengths")]:
        print(f"vgs_for_density{arguments} {keywords}: {message}")
        with pytest.raises(TableError, match=message):
            table.vgs_for_density(*arguments, **keywords)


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


# gm/ID mode

@pytest.fixture(scope="module")
def bumped(folder):
    print("writing a synthetic table whose gm/ID rises again near threshold")
    return Table.load(write_table(folder / "bumped.npz", COARSE, gamma=0.0, bump=1.5))


def test_gm_id_with_one_answer(table):
    for gm_id, vds, vsb in [(5.0, 1.5, 0.0), (15.0, 2.0, 0.5), (25.0, 0.5, 0.25)]:
        vgs, density = table.bias_for_gm_id(gm_id, 1.0, vds, vsb)
        exact = float(table.at("gm_id", 10.0, 1.0, vgs, vds, vsb))
        step = 1e-6
        formula = (math.log(ekv_current(1.0, vgs + step, vds, vsb)) - math.log(ekv_current(1.0, vgs - step, vds, vsb))) / (2 * step)
        print(f"gm/ID {gm_id} at VDS {vds} V, VSB {vsb} V: VGS {vgs:.5f} V, {density:.3e} A/um, formula {formula:.4f} 1/V")
        assert exact == pytest.approx(gm_id, rel=1e-9)
        assert formula == pytest.approx(gm_id, rel=1e-2)
        assert density == pytest.approx(ekv_current(1.0, vgs, vds, vsb) / WIDTH, rel=1e-2)
    vgs, density = table.bias_for_gm_id(np.array([5.0, 15.0]), 1.0, np.array([[1.5], [2.0]]), 0.0)
    assert vgs.shape == density.shape == (2, 2)
    assert vgs[1, 0] == pytest.approx(table.bias_for_gm_id(5.0, 1.0, 2.0, 0.0)[0], abs=1e-12)


def test_gm_id_with_two_answers_is_refused(bumped):
    curve = bumped.at("gm_id", 10.0, 1.0, COARSE["vgs"], 1.5, 0.5)
    peak, level = curve.max(), curve[COARSE["vgs"] < 0.3].max()
    print(f"synthetic gm/ID levels at {level:.2f} and peaks at {peak:.2f} 1/V")
    assert peak > level + 2
    for gm_id in ((level + peak) / 2, peak * (1 - 1e-6)):
        with pytest.raises(TableError, match=r"2 VGS values give gm/ID = .* 1/V, .*: \d\.\d{4} V, \d\.\d{4} V; the mode refuses"):
            bumped.bias_for_gm_id(gm_id, 1.0, 1.5, 0.5)
    with pytest.raises(TableError, match="no VGS from 0 V to 3 V gives"):
        bumped.bias_for_gm_id(peak * (1 + 1e-6), 1.0, 1.5, 0.5)

    # One point of an array with two answers refuses the whole query
    below = curve.min() * 1.5
    assert bumped.bias_for_gm_id(below, 1.0, 1.5, 0.5)[0] > 1.0
    with pytest.raises(TableError, match="at point \\(1,\\)"):
        bumped.bias_for_gm_id(np.array([below, (level + peak) / 2]), 1.0, 1.5, 0.5)


def test_gm_id_outside_the_grid_is_refused(table):
    curve = table.at("gm_id", 10.0, 1.0, GRID["vgs"], 1.5, 0.0)
    least, most = curve.min(), curve.max()
    print(f"gm/ID from {least:.3f} to {most:.3f} 1/V over VGS at VDS 1.5 V, VSB 0")
    assert table.bias_for_gm_id(least * (1 + 1e-6), 1.0, 1.5, 0.0)[0] == pytest.approx(GRID["vgs"][-1], abs=1e-3)
    for gm_id, vds, vsb, message in [(least * (1 - 1e-6), 1.5, 0.0, "no VGS from 0 V to 3.6 V gives"),
                                     (40.0, 1.5, 0.0, "where gm/ID runs from"),
                                     (0.0, 1.5, 0.0, "gm/ID must be positive and finite, not 0 1/V"),
                                     (10.0, 3.7, 0.0, "VDS = 3.7 V is outside"),
                                     (10.0, 1.5, -0.1, "VSB = -0.1 V is outside"),
                                     (10.0, 0.0, 0.0, "gm/ID is not defined over VGS")]:
        print(f"gm/ID {gm_id} at VDS {vds} V, VSB {vsb} V: {message}")
        with pytest.raises(TableError, match=message):
            table.bias_for_gm_id(gm_id, 1.0, vds, vsb)


def test_gm_id_on_the_cut_table():
    cut = Table.load(CUT)
    l, vds, vsb = 1.0, 0.8, 0.6
    curve = cut.at("gm_id", 10.0, l, cut.axes["vgs"], vds, vsb)
    print(f"nfet at tt, L {l} um, VDS {vds} V, VSB {vsb} V: gm/ID {curve[0]:.2f} 1/V at VGS {cut.axes['vgs'][0]:g} V, "
          f"peak {curve.max():.2f} 1/V at {cut.axes['vgs'][np.argmax(curve)]:g} V")
    vgs, density = cut.bias_for_gm_id(10.0, l, vds, vsb)
    print(f"gm/ID 10: VGS {vgs:.4f} V, {1e6 * density:.3f} uA/um")
    assert 1.1 < vgs < 1.25
    with pytest.raises(TableError, match="2 VGS values give gm/ID = 20 1/V.*: 0.92.. V, 0.98.. V"):
        cut.bias_for_gm_id(20.0, l, vds, vsb)
    with pytest.raises(TableError, match="no VGS from 0.5 V to 1.6 V gives gm/ID = 20.5"):
        cut.bias_for_gm_id(20.5, l, vds, vsb)


# Corners

def test_corners_come_from_the_corners_and_crossings():
    print(f"look-up corners: {lookup.CORNERS}")
    assert lookup.CORNERS == tuple(corners.table_corners())
    assert [lookup.corner_temperature(corner) for corner in ("tt_27", "ss_m40", "ff_85")] == [27.0, -40.0, 85.0]
    with pytest.raises(TableError, match="unknown corner 'tt_26'"):
        lookup.corner_temperature("tt_26")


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


def noise_band(folder, l, vgs, vds, vsb, low, high, per_decade):
    """ngspice's own integral (A^2) of the drain current noise of one 10 um finger from low to high."""
    library = ngspice.library()
    lines = ["* drain current noise of one finger", f".lib {library} tt", ".temp 27",
             f"xm1 d g s 0 {MODEL} w={WIDTH:g} l={l:g}", f"vg g 0 dc {vgs + vsb:g} ac 1", f"vd d 0 dc {vds + vsb:g}",
             f"vs s 0 dc {vsb:g}", "hout out 0 vd 1",
             ".control", f"noise v(out) vg dec {per_decade} {low:g} {high:g}", "setplot noise2", "print onoise_total",
             ".endc", ".end", ""]
    done = ngspice.run(folder, "\n".join(lines), deck="noise.sp", timeout=300)
    tables.check_log(done.log)
    found = re.search(r"(?m)^onoise_total = ([-+0-9.eE]+)$", done.stdout)
    if done.code or not found:
        raise RuntimeError(f"ngspice gave no onoise_total: {done.log[-2000:]}")
    return float(found[1]) ** 2


def test_noise_band_against_ngspice(tmp_path):
    cut = Table.load(CUT)

    # Near the input device's bias, on the noise subgrid, so that only the frequencies are interpolated
    l, vgs, vds, vsb = 1.0, 1.0, 0.8, 0.4
    spice = noise_band(tmp_path, l, vgs, vds, vsb, 1e3, 1e6, 100)
    band = cut.frequencies[cut.frequencies <= 1e6]
    decades = noise.integrate(band, cut.noise_at(WIDTH, l, vgs, vds, vsb, band))
    dense = np.logspace(3, 6, 301)
    cubic = noise.integrate(dense, cut.noise_at(WIDTH, l, vgs, vds, vsb, dense))

    # A 1/f line and a white floor through 1 kHz and 10 MHz, the two frequencies of the earlier tables
    first, last = cut.noise(WIDTH, l, vgs, vds, vsb)[[0, -1]]
    flicker = (first - last) / (1 / cut.frequencies[0] - 1 / cut.frequencies[-1])
    line = flicker * math.log(1e3) + (last - flicker / cut.frequencies[-1]) * (1e6 - 1e3)

    print(f"drain current noise from 1 kHz to 1 MHz at L {l} um, VGS {vgs} V, VDS {vds} V, VSB {vsb} V:")
    print(f"  ngspice, 100 points a decade: {spice:.4e} A^2")
    print(f"  noise_at, cubic in log-log:   {cubic:.4e} A^2 ({100 * (cubic / spice - 1):+.2f}%)")
    print(f"  power law per decade:         {decades:.4e} A^2 ({100 * (decades / spice - 1):+.2f}%)")
    print(f"  1/f line through two:        {line:.4e} A^2 ({spice / line:.2f} times low in power)")
    assert abs(cubic / spice - 1) < NOISE_BAND
    assert abs(decades / spice - 1) < DECADE_POWER_LAW

    # The line misses by more than the 10% that make predict allows on noise
    assert spice / line > 1.2
