"""First-cut design point from the hand equations"""

import json
import math
import os
import pathlib

from . import corners
from .layout import passives

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VT_MISMATCH = 8.2e-3  # V um, the kit's sw_mm_vth0 for the thick-oxide nfet
LOAD = 1e-12

# operating point of M1 (W 200 um, L 1 um) at 75 uA, VDS 0.8 V, VSB 0.49 V, from ngspice on the kit's models.
# The gate capacitance holds the overlaps (cgg + cgso + cgdo + cgbo), as the device tables do, because
# BSIM4's cgg alone is about a quarter lower and would undersize the bypass.
M1_POINT = {
    "tt": {"gm": 1.321e-3, "gmb": 0.408e-3, "cgg": 498.6e-15},
    "ss_hot": {"gm": 1.126e-3, "gmb": 0.351e-3},
    "ff_cold": {"gm": 1.655e-3, "gmb": 0.507e-3},
}

# sheet resistance factor of each resistor corner
SHEET_FACTOR = {"typical": 1.0, "high": 1.15, "low": 0.85}
HAND_CORNERS = ("tt", "ss_hot", "ff_cold")

# overdrive of the tail sinks at tt, from the same ngspice operating point
TAIL_OVERDRIVE = 0.26

# slope factor of the quad at its own VSB near 1.25 V (the plan's worst value is taken at every corner)
SLOPE = 1.45

# input device noise over 1 kHz to 1 MHz at W 20 um, L 1 um and 50 uA (tt), falling as 1 / sqrt(W L)
INPUT_NOISE_REFERENCE = {"noise": 28.6e-6, "area": 20.0}
BAND = (1e3, 1e6)

# drain capacitance that the quad adds to each output, per um of one device's width
QUAD_DRAIN_PER_UM = 0.6e-15

TARGETS = {
    "side_current": 75e-6,
    "control_current": 20e-6,
    "mirror_ratio": 6,
    "input_common_mode": 1.5,
    "share": 1 / 3,
    "degeneration": 0.5,
    "gain_tt": 2.6,
    "quad_area": 420.0,
    "diode_area": 1400.0,
}


def nfet(finger_width, length, fingers, units):
    return {"w": round(finger_width * fingers * units, 4), "l": length, "fingers": fingers,
            "finger_width": finger_width, "units": units}


def degeneration_resistor(point, share, degeneration):
    """The least RD that keeps both gm RD/2 / (1 + x) >= share and x = (gm + gmb) RD/2 >= degeneration."""
    gm, gmb = point["gm"], point["gmb"]
    if gm * (1 - share) - share * gmb <= 0:
        raise ValueError("no degeneration resistor reaches that share")
    by_share = 2 * share / (gm - share * (gm + gmb))
    by_degeneration = 2 * degeneration / (gm + gmb)
    return max(by_share, by_degeneration)


def transconductance(point, resistance):
    gm, gmb = point["gm"], point["gmb"]
    x = (gm + gmb) * resistance / 2
    return gm / (1 + x), gm * resistance / 2 / (1 + x)


def feedthrough_3sigma(diode_area, quad_area, temp):
    ut = BOLTZMANN * (temp + 273.15) / CHARGE
    diode, quad = VT_MISMATCH / math.sqrt(diode_area), VT_MISMATCH / math.sqrt(quad_area)
    return 3 * math.sqrt(8 * diode ** 2 + 4 * quad ** 2) / (4 * SLOPE * ut)


def input_noise(input_area, rd, rl, gain, tail_gm, temp):
    """Hand estimate of the input-referred rms noise over the band, and each group's part, in V."""
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    width = BAND[1] - BAND[0]
    parts = {
        "input pair": math.sqrt(2) * INPUT_NOISE_REFERENCE["noise"] * math.sqrt(INPUT_NOISE_REFERENCE["area"] / input_area),
        "tails": math.sqrt(2 * kt4 * (2 / 3) * tail_gm * width) * rd / 2,
        "degeneration": math.sqrt(kt4 * rd * width),
        "loads": math.sqrt(2 * kt4 * rl * width) / gain,
    }
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


def design(targets=TARGETS):
    tt = M1_POINT["tt"]

    # degeneration: two equal 5.73 um segments
    rd_min = degeneration_resistor(tt, targets["share"], targets["degeneration"])
    rd_segment = passives.xhigh_po_length(rd_min / 2, 5.73)
    rd_segment = math.ceil(rd_segment * 20) / 20
    rd = 2 * passives.xhigh_po_resistance(5.73, rd_segment)

    # load from the gain target at tt, two 1.41 um segments a side
    gm_cell, share = transconductance(tt, rd)
    rl_wanted = targets["gain_tt"] / gm_cell
    rl_segment = round(passives.xhigh_po_length(rl_wanted / 2, 1.41), 2)
    rl = 2 * passives.xhigh_po_resistance(1.41, rl_segment)

    # bypass from fT of M1 at tt, split in two
    ft = tt["gm"] / (2 * math.pi * tt["cgg"])
    bypass = 1 / (2 * math.pi * rd * ft)
    side = round(passives.mim_size(bypass / 2), 2)

    # quad at L = 1 um and diodes at the quad's current per square
    quad = nfet(10.5, 1.0, 4, round(targets["quad_area"] / 42))
    # diodes of the quad's total width, long enough for the quad's current per square
    diode_length = round(quad["l"] * targets["side_current"] / targets["control_current"], 2)
    diode = nfet(10.5, diode_length, 2, 2 * quad["units"])
    if diode["w"] * diode["l"] < targets["diode_area"]:
        raise ValueError("the diodes fall short of their gate area")

    reference = targets["side_current"] / targets["mirror_ratio"]
    devices = {
        "M1": nfet(12.5, 1.0, 4, 4),
        "M2": nfet(12.5, 1.0, 4, 4),
        "RD": {"w": 5.73, "l": rd_segment, "units": 2, "ohms": round(rd, 1)},
        "CD1": {"w": side, "l": side, "farads": passives.mim_capacitance(side, side)},
        "CD2": {"w": side, "l": side, "farads": passives.mim_capacitance(side, side)},
        "M7": nfet(6.0, 4.0, 2, targets["mirror_ratio"]),
        "M8": nfet(6.0, 4.0, 2, targets["mirror_ratio"]),
        "MB": nfet(6.0, 4.0, 2, 1),
        "M3": quad, "M4": quad, "M5": quad, "M6": quad,
        "MD1": diode, "MD2": diode,
        "MS": nfet(4.0, 4.0, 2, 1),
        "RL1": {"w": 1.41, "l": rl_segment, "units": 2, "ohms": round(rl, 1)},
        "RL2": {"w": 1.41, "l": rl_segment, "units": 2, "ohms": round(rl, 1)},
    }

    # hand predictions at each corner
    predicted = {}
    quad_density = targets["side_current"] / (quad["w"] / quad["l"])
    diode_density = targets["control_current"] / (diode["w"] / diode["l"])
    for name in HAND_CORNERS:
        corner = corners.by_name(name)
        point = M1_POINT[name]
        scale = SHEET_FACTOR[corner.res]
        gm_corner, share_corner = transconductance(point, rd * scale)
        gain = gm_corner * rl * scale
        capacitance = LOAD + 2 * quad["w"] * QUAD_DRAIN_PER_UM
        predicted[name] = {
            "supply_current_ua": round(1e6 * (2 * targets["side_current"] + targets["control_current"] + reference), 2),
            "gain_max_db": round(20 * math.log10(gain), 2),
            "bandwidth_mhz": round(1e-6 / (2 * math.pi * rl * scale * capacitance), 2),
            "degeneration_share": round(share_corner, 4),
            "feedthrough_3sigma": round(feedthrough_3sigma(diode["w"] * diode["l"], quad["w"] * quad["l"], corner.temp), 4),
        }
    tail_gm = 2 * targets["side_current"] / TAIL_OVERDRIVE
    noise, parts = input_noise(devices["M1"]["w"] * devices["M1"]["l"], rd, rl, 10 ** (predicted["tt"]["gain_max_db"] / 20), tail_gm, 27)
    predicted["tt"]["input_noise_uv"] = round(noise * 1e6, 2)

    return {
        "generator": "hagstone design (sizes from hagstone/design_point.py, predictions from hagstone/model.py); do not edit, run make design",
        "bias": {
            "side_current_ua": targets["side_current"] * 1e6,
            "control_current_ua": targets["control_current"] * 1e6,
            "reference_current_ua": round(reference * 1e6, 3),
            "input_common_mode_v": targets["input_common_mode"],
        },
        "densities_ua_per_square": {"quad": round(quad_density * 1e6, 4), "diode": round(diode_density * 1e6, 4)},
        "devices": devices,
        "hand": {
            "rd_least_ohms": round(rd_min, 1),
            "ft_mhz": round(ft * 1e-6, 1),
            "bypass_pf": round(bypass * 1e12, 4),
            "degeneration_x": round((tt["gm"] + tt["gmb"]) * rd / 2, 4),
            "noise_parts_uv": {name: round(value * 1e6, 2) for name, value in parts.items()},
            "predicted": predicted,
        },
    }


def write(path, tables_folder=None):
    """The hand design point with the model's predictions at every corner and crossing, written whole or not at all."""
    from . import model
    result = design()
    result["predicted"] = model.every_corner(result, tables_folder)
    text = json.dumps(rounded(result), indent=2) + "\n"
    partial = pathlib.Path(str(path) + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return text


def rounded(value, digits=6):
    """Floats to a fixed count of significant digits, so that the written file is stable."""
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, float) or hasattr(value, "dtype"):
        number = float(value)
        return 0.0 if number == 0 else float(f"{number:.{digits}g}")
    return value
