#!/usr/bin/env python3
"""Size the invref OTA from the gm/ID tables and predict it at every corner."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from invref.tables import Table, TableError  # noqa: E402

# corner: model condition, VDD, rppd sheet (ohm/sq), cap_cmim factor
CORNERS = {
    "typical": ("typical", 1.20, 260.0, 1.0),
    "slow_hot": ("slow_hot", 1.08, 286.0, 1.1),
    "slow_cold": ("slow_cold", 1.08, 286.0, 1.1),
    "fast_cold": ("fast_cold", 1.32, 234.0, 0.9),
}
TEMPERATURE = {"typical": 27.0, "slow_hot": 105.0, "slow_cold": -40.0, "fast_cold": -40.0}
RPPD_SHEET = 260.0
RPPD_TC1 = 170e-6
RPPD_END_OHM_UM = 35.0      # contact resistance of one end, times the width in um
CMIM_AREA = 1.5e-15         # F/um2
CMIM_EDGE = 40e-18          # F/um

# NMOS current unit of M5, M7, M8 and the test copy: one finger w=2u l=5u
UNIT_W_UM, UNIT_L_UM, UNIT_UA = 2.0, 5.0, 2.0
IBIAS_UA = 10.0

# input pair, fixed by the interface
PAIR_W_UM, PAIR_L_UM, PAIR_FINGERS = 12.0, 1.0, 4

# design choices
# M6 runs wider than a gm/ID of 15 would need, because its lower VSG lifts x1 and
# gives M2 the VDS that the gain at 1.08 V needs. L = 0.3 um keeps its gate, the
# bulk of C1, small enough for the second pole at fast_cold.
DRIVER_L_UM = 0.3
MIRROR_L_UM = 0.5
M6_GM_ID = 22.5
MIRROR_FINGERS, DRIVER_FINGERS = 6, 64   # same finger width in the mirror and the driver
FINGER_STEP_UM = 0.5
CC_F = 0.80e-12
RZ_W_UM = 1.0
RZ_WINDOW_FRACTION = 0.97   # Rz*gm6 against the top of its window, at the corner nearest it
# output cascode on M7 and its gate leg in the bias: a PMOS leg of 6 mirror
# fingers into a diode at the cascode's density stacked on one diode unit, so
# the cascode's source sits near vbn
CASCODE_W_UM, CASCODE_L_UM, CASCODE_FINGERS = 60.0, 0.5, 10
LEG_UA = IBIAS_UA * 6 / 32
LEG_DIODE_W_UM, LEG_DIODE_L_UM = 1.2, 0.5
SOURCE_OHM = 5e3
LOAD_F = 2e-12
WIRE_F_PER_UM = 0.2e-15
ROUTE_UM = {"x1": 30, "out": 50, "tail": 20, "d3": 20, "xz": 10}
CC_BOTTOM_FRACTION = 0.1
OUTPUT_LEVELS = (0.65, 0.75, 0.85)
HEADROOM_MARGIN = 0.05


def unit_counts():
    """Fingers of the NMOS unit in each current source."""
    return {"m8": 5, "m5": 30, "m7": 100, "copy": 3}


def unit_currents_ua(counts=None, ibias_ua=IBIAS_UA):
    counts = counts or unit_counts()
    per_unit = ibias_ua / counts["m8"]
    return {name: count * per_unit for name, count in counts.items()}


def rppd_ohm(width_um, length_um, sheet=RPPD_SHEET, temperature=27.0):
    body = sheet * length_um / (width_um + 0.006)
    return (body + 2 * RPPD_END_OHM_UM / width_um) * (1 + RPPD_TC1 * (temperature - 27.0))


def rppd_length_um(ohm, width_um):
    return (ohm - 2 * RPPD_END_OHM_UM / width_um) * (width_um + 0.006) / RPPD_SHEET


def cmim_farad(width_um, length_um, factor=1.0):
    return factor * (CMIM_AREA * width_um * length_um + CMIM_EDGE * 2 * (width_um + length_um))


def cmim_side_um(farad):
    side = math.sqrt(farad / CMIM_AREA)
    for _ in range(20):
        side = math.sqrt((farad - CMIM_EDGE * 4 * side) / CMIM_AREA)
    return side


def second_pole_hz(gm6, c1, c2, cc):
    return gm6 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))


def second_stage(frequency, gm1, gm6, g1, g2, c1, c2, cc, cgd6, rz, c_plate):
    """Nodal solution of the second stage (x1, xz, out) driven by gm1 per volt of input."""
    s = 2j * np.pi * frequency
    admittance = np.array([
        [g1 + s * (c1 + cgd6) + 1 / rz, -1 / rz, -s * cgd6],
        [-1 / rz, 1 / rz + s * (c_plate + cc), -s * cc],
        [gm6 - s * cgd6, -s * cc, g2 + s * (c2 + cc + cgd6)],
    ])
    return -np.linalg.solve(admittance, np.array([gm1, 0, 0]))[2]


def loop_gain(frequency, stage, poles=(), zeros=()):
    """Loop gain of the follower; stage(f) is the second-stage response, poles and zeros in Hz."""
    value = stage(frequency)
    for pole in poles:
        value = value / (1 + 1j * frequency / pole)
    for zero in zeros:
        value = value * (1 + 1j * frequency / zero)
    return value


def unity_gain(stage, poles=(), zeros=()):
    """Loop UGF (Hz) and phase margin (deg) of loop_gain."""
    magnitude = lambda log_f: math.log(abs(loop_gain(10 ** log_f, stage, poles, zeros)))
    low, high = 0.0, 12.0
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise ValueError("loop gain does not cross unity between 1 Hz and 1 THz")
    crossing = 10 ** brentq(magnitude, low, high, xtol=1e-9)
    grid = np.logspace(0, math.log10(crossing), 400)
    phase = np.unwrap([np.angle(loop_gain(f, stage, poles, zeros)) for f in grid])
    return crossing, 180.0 - math.degrees(phase[0] - phase[-1])


def current_for_gm(table, gm, width_um, length_um, vds, vsb):
    """Drain current (A) at which a device of width_um reaches gm."""
    def error(log_current):
        current = math.exp(log_current)
        density = current / (width_um * 1e-6)
        return current * table.lookup("gm_id", length_um, vds, vsb, id_w=density) - gm
    return math.exp(brentq(error, math.log(1e-7), math.log(3e-4), xtol=1e-10))


@dataclass
class Sizes:
    pmos_finger_um: float
    mirror_w_um: float
    driver_w_um: float
    cc_side_um: float
    rz_length_um: float
    rz_ohm: float


def pick_sizes(tables):
    pmos = tables["pmos", "typical"]
    density = pmos.lookup("id_w", DRIVER_L_UM, 0.45, gm_id=M6_GM_ID)
    driver_w = unit_currents_ua()["m7"] * 1e-6 / density * 1e6
    finger = FINGER_STEP_UM * round(driver_w / DRIVER_FINGERS / FINGER_STEP_UM)
    cc_side = round(cmim_side_um(CC_F), 2)

    # Rz below the top of its window at the corner where it comes nearest
    trial = Sizes(finger, finger * MIRROR_FINGERS, finger * DRIVER_FINGERS, cc_side, 1, 1)
    ratios = []
    for corner, (_, _, sheet, _) in CORNERS.items():
        point = operating_point(tables, corner, 0.75, trial)
        rz_per_typical = point["rz"] / rppd_ohm(RZ_W_UM, 1)
        ratios.append(point["rz_top"] / point["gm6"] / rz_per_typical)
    rz = RZ_WINDOW_FRACTION * min(ratios)
    rz_length = round(rppd_length_um(rz, RZ_W_UM), 2)
    return Sizes(finger, finger * MIRROR_FINGERS, finger * DRIVER_FINGERS, cc_side, rz_length,
                 rppd_ohm(RZ_W_UM, rz_length))


def current_scale(tables, corner):
    """Bias current at a corner over its typical value, from gm1*RB held constant."""
    condition, _, sheet, _ = CORNERS[corner]
    typical = tables["nmos", "typical"]
    pair_density = 30e-6 / (PAIR_W_UM * 1e-6)
    gm_typical = 30e-6 * typical.lookup("gm_id", PAIR_L_UM, 0.4, 0.3, id_w=pair_density)
    rb_ratio = sheet / RPPD_SHEET * (1 + RPPD_TC1 * (TEMPERATURE[corner] - 27.0))
    current = current_for_gm(tables["nmos", condition], gm_typical / rb_ratio,
                             PAIR_W_UM, PAIR_L_UM, 0.4, 0.3)
    return current / 30e-6


def operating_point(tables, corner, level, sizes, scale=None):
    condition, vdd, sheet, cap_factor = CORNERS[corner]
    nmos, pmos = tables["nmos", condition], tables["pmos", condition]
    scale = current_scale(tables, corner) if scale is None else scale
    counts = unit_counts()
    currents = {name: value * 1e-6 * scale for name, value in unit_currents_ua(counts).items()}
    i1 = currents["m5"] / 2
    i7 = currents["m7"]
    pair_density = i1 / (PAIR_W_UM * 1e-6)
    unit_density = UNIT_UA * 1e-6 * scale / (UNIT_W_UM * 1e-6)
    driver_density = i7 / (sizes.driver_w_um * 1e-6)
    mirror_density = i1 / (sizes.mirror_w_um * 1e-6)

    # node voltages
    vsd6 = vdd - level
    vsg6 = pmos.lookup("vgs", DRIVER_L_UM, vsd6, id_w=driver_density)
    x1 = vdd - vsg6
    vsg3 = pmos.lookup("vgs", MIRROR_L_UM, vsg6, id_w=mirror_density)
    d3 = vdd - vsg3
    tail = level - 0.4
    for _ in range(30):
        vgs1 = nmos.lookup("vgs", PAIR_L_UM, x1 - tail, tail, id_w=pair_density)
        tail = level - vgs1

    def n(quantity, vds):
        return nmos.lookup(quantity, PAIR_L_UM, vds, tail, id_w=pair_density)

    def driver(quantity):
        return pmos.lookup(quantity, DRIVER_L_UM, vsd6, id_w=driver_density)

    def mirror(quantity, vsd):
        return pmos.lookup(quantity, MIRROR_L_UM, vsd, id_w=mirror_density)

    def unit(quantity, vds):
        return nmos.lookup(quantity, UNIT_L_UM, vds, 0.0, id_w=unit_density)

    # cascode gate from the bias leg, then the cascode's source (sink)
    leg_current = LEG_UA * 1e-6 * scale
    ncs = nmos.lookup("vgs", UNIT_L_UM, 0.4, 0.0, id_w=leg_current / (UNIT_W_UM * 1e-6))
    vcn = ncs + nmos.lookup("vgs", LEG_DIODE_L_UM, 0.3, ncs,
                            id_w=leg_current / (LEG_DIODE_W_UM * 1e-6))
    cascode_density = i7 / (CASCODE_W_UM * 1e-6)
    sink = ncs
    for _ in range(30):
        sink = vcn - nmos.lookup("vgs", CASCODE_L_UM, level - sink, sink, id_w=cascode_density)

    def cascode(quantity):
        return nmos.lookup(quantity, CASCODE_L_UM, level - sink, sink, id_w=cascode_density)

    gm1 = i1 * n("gm_id", x1 - tail)
    gds2 = i1 * n("gds_id", x1 - tail)
    gds4 = i1 * mirror("gds_id", vsg6)
    gm3 = i1 * mirror("gm_id", vsg3)
    gm6 = i7 * driver("gm_id")
    gds6 = i7 * driver("gds_id")
    # M7 seen through its cascode, body effect left out
    gds7 = i7 * unit("gds_id", sink) * cascode("gds_id") / cascode("gm_id")
    gain = gm1 / (gds2 + gds4) * gm6 / (gds6 + gds7)

    # capacitances
    pair_w = PAIR_W_UM * 1e-6
    mirror_w = sizes.mirror_w_um * 1e-6
    driver_w = sizes.driver_w_um * 1e-6
    cascode_w = CASCODE_W_UM * 1e-6
    wire = {node: WIRE_F_PER_UM * length for node, length in ROUTE_UM.items()}
    cc = cmim_farad(sizes.cc_side_um, sizes.cc_side_um, cap_factor)
    cgd6 = driver_w * driver("cgd_w")
    cgg6 = driver_w * driver("cgg_w")
    cc_total = cc + cgd6
    c_plate = CC_BOTTOM_FRACTION * cc + wire["xz"]
    c1_node = (cgg6 - cgd6 + pair_w * n("cdd_w", x1 - tail)
               + mirror_w * mirror("cdd_w", vsg6) + wire["x1"])
    c1 = c1_node + c_plate
    cgg1 = pair_w * n("cgg_w", d3 - tail)
    c2 = (LOAD_F + driver_w * driver("cdd_w") + cascode_w * cascode("cdd_w")
          + cgg1 + wire["out"])
    cd3 = (2 * mirror_w * mirror("cgg_w", vsg3) + pair_w * n("cdd_w", d3 - tail)
           + mirror_w * mirror("cjd_w", vsg3) + wire["d3"])
    c_input = pair_w * (n("cgg_w", x1 - tail) + n("cgd_w", x1 - tail)) / 2

    rz = rppd_ohm(RZ_W_UM, sizes.rz_length_um, sheet, TEMPERATURE[corner])
    gbw = gm1 / (2 * math.pi * cc_total)
    fp2 = second_pole_hz(gm6, c1, c2, cc_total)
    fp3 = 1 / (2 * math.pi * rz * c1)
    fmirror = gm3 / (2 * math.pi * cd3)
    finput = 1 / (2 * math.pi * SOURCE_OHM * c_input)
    fzero = 1 / (2 * math.pi * cc_total * (rz - 1 / gm6))
    def stage(frequency):
        return second_stage(frequency, gm1, gm6, gds2 + gds4, gds6 + gds7, c1_node, c2, cc,
                            cgd6, rz, c_plate)
    ugf, pm = unity_gain(stage, [fmirror, finput], [2 * fmirror])

    # headroom, each against VDsat
    vdsat2 = n("vdsat", x1 - tail)
    vdsat5 = unit("vdsat", tail)
    vdsat6 = driver("vdsat")
    vdsat7 = unit("vdsat", sink)
    vdsat_cascode = cascode("vdsat")
    return {
        "scale": scale, "vdd": vdd, "i1": i1, "i7": i7, "ibias": IBIAS_UA * 1e-6 * scale,
        "x1": x1, "tail": tail, "d3": d3, "vgs1": level - tail, "vsg6": vsg6,
        "gm_id1": gm1 / i1, "gm_id6": gm6 / i7, "gm1": gm1, "gm3": gm3, "gm6": gm6,
        "gain_db": 20 * math.log10(gain), "cc": cc_total, "c1": c1, "c2": c2, "cd3": cd3,
        "c_input": c_input, "rz": rz, "rz_gm6": rz * gm6, "rz_top": 1 + c2 / cc_total,
        "gbw": gbw, "fp2": fp2, "fp3": fp3, "fmirror": fmirror, "finput": finput,
        "fzero": fzero, "ugf": ugf, "pm": pm,
        "vdsat2": vdsat2, "vdsat5": vdsat5, "vdsat6": vdsat6, "vdsat7": vdsat7,
        "vdsat_cascode": vdsat_cascode, "sink": sink, "vcn": vcn,
        "supply": IBIAS_UA * 1e-6 * scale * 2 + leg_current + currents["m5"] + i7,
    }


def headroom(tables, corner, sizes, scale=None):
    top = operating_point(tables, corner, 0.85, sizes, scale)
    bottom = operating_point(tables, corner, 0.65, sizes, scale)
    return {
        "input_top": top["x1"] - top["tail"] - top["vdsat2"],
        "output_top": top["vdd"] - 0.85 - top["vdsat6"],
        "input_bottom": bottom["tail"] - bottom["vdsat5"],
        "sink": min(top["sink"] - top["vdsat7"], bottom["sink"] - bottom["vdsat7"]),
        "cascode": 0.65 - bottom["sink"] - bottom["vdsat_cascode"],
    }


def print_report(tables, sizes):
    point = operating_point(tables, "typical", 0.75, sizes)
    counts = unit_counts()
    currents = unit_currents_ua(counts)
    print("Devices (typical, out at 0.75 V)")
    print(f"{'name':5} {'type':5} {'W um':>8} {'L um':>6} {'ng':>4} {'I uA':>7} {'gm/ID':>6}")
    rows = [
        ("m1", "nmos", PAIR_W_UM, PAIR_L_UM, PAIR_FINGERS, point["i1"], point["gm_id1"]),
        ("m2", "nmos", PAIR_W_UM, PAIR_L_UM, PAIR_FINGERS, point["i1"], point["gm_id1"]),
        ("m3", "pmos", sizes.mirror_w_um, MIRROR_L_UM, MIRROR_FINGERS, point["i1"], point["gm3"] / point["i1"]),
        ("m4", "pmos", sizes.mirror_w_um, MIRROR_L_UM, MIRROR_FINGERS, point["i1"], point["gm3"] / point["i1"]),
        ("m6", "pmos", sizes.driver_w_um, DRIVER_L_UM, DRIVER_FINGERS, point["i7"], point["gm_id6"]),
        ("m7c", "nmos", CASCODE_W_UM, CASCODE_L_UM, CASCODE_FINGERS, point["i7"],
         tables["nmos", "typical"].lookup("gm_id", CASCODE_L_UM, 0.75 - point["sink"], point["sink"],
                                          id_w=point["i7"] / (CASCODE_W_UM * 1e-6))),
    ]
    nmos = tables["nmos", "typical"]
    for name in ("m5", "m7", "m8"):
        density = 1e-6 * currents[name] / (counts[name] * UNIT_W_UM * 1e-6)
        rows.append((name, "nmos", counts[name] * UNIT_W_UM, UNIT_L_UM, counts[name],
                     1e-6 * currents[name],
                     nmos.lookup("gm_id", UNIT_L_UM, 0.5, 0.0, id_w=density)))
    for name, kind, width, length, fingers, current, efficiency in rows:
        print(f"{name:5} {kind:5} {width:8.2f} {length:6.2f} {fingers:4d} {current * 1e6:7.1f} {efficiency:6.2f}")
    print(f"cc    cap_cmim w=l={sizes.cc_side_um:.2f} um, {cmim_farad(sizes.cc_side_um, sizes.cc_side_um) * 1e15:.0f} fF")
    print(f"rz    rppd w={RZ_W_UM:.2f} um l={sizes.rz_length_um:.2f} um, {sizes.rz_ohm:.0f} ohm")
    print(f"copy  {counts['copy']} units, {currents['copy']:.1f} uA = tail/{currents['m5'] / currents['copy']:.0f}")
    print()

    print("Corners (out at 0.75 V unless marked)")
    fields = [
        ("bias scale", "scale", 1, ".3f"), ("Ibias uA", "ibias", 1e6, ".2f"),
        ("supply uA", "supply", 1e6, ".0f"), ("gm1 uS", "gm1", 1e6, ".0f"),
        ("gm/ID 1", "gm_id1", 1, ".2f"), ("gm6 mS", "gm6", 1e3, ".2f"),
        ("gm/ID 6", "gm_id6", 1, ".2f"), ("Cc+Cgd6 fF", "cc", 1e15, ".0f"),
        ("C1 fF", "c1", 1e15, ".0f"), ("C2 fF", "c2", 1e15, ".0f"),
        ("Rz ohm", "rz", 1, ".0f"), ("Rz*gm6", "rz_gm6", 1, ".2f"),
        ("window top", "rz_top", 1, ".2f"), ("GBW MHz", "gbw", 1e-6, ".1f"),
        ("fp2 MHz", "fp2", 1e-6, ".1f"), ("fz MHz", "fzero", 1e-6, ".1f"),
        ("Rz*C1 pole MHz", "fp3", 1e-6, ".0f"), ("mirror MHz", "fmirror", 1e-6, ".0f"),
        ("input MHz", "finput", 1e-6, ".0f"), ("UGF MHz", "ugf", 1e-6, ".1f"),
        ("PM deg", "pm", 1, ".1f"), ("x1 V", "x1", 1, ".3f"), ("tail V", "tail", 1, ".3f"),
        ("vcn V", "vcn", 1, ".3f"), ("sink V", "sink", 1, ".3f"),
    ]
    results = {corner: operating_point(tables, corner, 0.75, sizes) for corner in CORNERS}
    gains = {corner: [operating_point(tables, corner, level, sizes)["gain_db"]
                      for level in OUTPUT_LEVELS] for corner in CORNERS}
    rooms = {corner: headroom(tables, corner, sizes) for corner in CORNERS}
    print(f"{'':18}" + "".join(f"{corner:>11}" for corner in CORNERS))
    for label, key, factor, form in fields:
        print(f"{label:18}" + "".join(f"{results[corner][key] * factor:>11{form}}" for corner in CORNERS))
    for index, level in enumerate(OUTPUT_LEVELS):
        print(f"{f'A0 dB at {level:.2f}':18}" + "".join(f"{gains[corner][index]:>11.1f}" for corner in CORNERS))
    for key, label in (("input_top", "room top mV"), ("output_top", "room out mV"),
                       ("input_bottom", "room bottom mV"), ("sink", "room M7 mV"),
                       ("cascode", "room cascode mV")):
        print(f"{label:18}" + "".join(f"{rooms[corner][key] * 1e3:>11.0f}" for corner in CORNERS))
    short = [f"{corner} {key}" for corner in ("slow_hot", "slow_cold")
             for key, value in rooms[corner].items() if value < HEADROOM_MARGIN]
    print("headroom: " + ("every margin at least 50 mV at the slow corners" if not short
                          else "below 50 mV: " + ", ".join(short)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=Path("build/gmid"))
    arguments = parser.parse_args()
    try:
        tables = {(device, condition): Table.load(arguments.tables, device, condition)
                  for device in ("nmos", "pmos") for condition, *_ in CORNERS.values()}
    except (FileNotFoundError, TableError) as error:
        sys.exit(str(error))
    print_report(tables, pick_sizes(tables))


if __name__ == "__main__":
    main()
