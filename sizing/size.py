#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.gmid import GmIdTable  # noqa: E402
from sizing.sweep import BUILD, CORNERS  # noqa: E402

# BUDGETS
IBIAS = 2e-6
I_TAIL, I_LOAD, I_SHUNT = 6 * IBIAS, 10 * IBIAS, IBIAS
I_PAIR = I_TAIL / 2
I_PASS_MAX, I_PASS_MIN = 5e-3, 90e-6  # full load, 50 uA load plus divider
VSG_PASS = 1.15  # wide for light-load gm and the load step, not for dropout
C_LOAD = 200e-12
FC = 1e6
F_SHUNT = 200e3
ZERO_OVER_FC = 1.1
CMIM = 1.5e-15  # F/um2

# DEVICE CHOICES
L_MIRROR_P, GMID_MIRROR_P = 4.0, 3.6
L_PAIR, GMID_PAIR = 2.0, 9.3
L_MIRROR_N, GMID_MIRROR_N = 4.0, 6.45
L_SHUNT, GMID_SHUNT = 1.0, 14.8
FINGERS_M4, FINGERS_M6 = 3, 10
L_PASS, FINGER_PASS = 0.5, 10.0
FINGER_MAX = 10.0
GRID = 0.05

# DIVIDER
R_UNIT = 2.5e3
UNITS_F2, UNITS_F1 = 7, 5
R_WIDTH, R_AREA_MIN = 5.0, 45.0
SHEET = {"tt": 1360.0, "ss": 1700.0, "ff": 1020.0}  # rhigh typ, wcs, bcs in ohm/sq
TC1, TC2 = -2300e-6, 2.1e-6  # rhigh, referred to 27 C

KINDS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


@dataclass
class Device:
    name: str
    kind: str
    l_um: float
    fingers: int
    finger_um: float
    current: float

    @property
    def w_um(self):
        return self.fingers * self.finger_um


def load(corner):
    return {kind: GmIdTable(BUILD / corner / f"{device}.csv", device)
            for kind, device in KINDS.items()}


def snap(width):
    return max(GRID, round(width / GRID) * GRID)


def split(width):
    fingers = math.ceil(width / FINGER_MAX)
    return fingers, snap(width / fingers)


def size(design, slow):
    pmos, nmos = design["p"], design["n"]
    devices = []

    # PMOS MIRROR
    fingers, finger = split(IBIAS / pmos.at_gmid(L_MIRROR_P, GMID_MIRROR_P).id_per_um)
    for name, ratio in (("M1", 1), ("M8", 6), ("M7", 10), ("M10", 1)):
        devices.append(Device(name, "p", L_MIRROR_P, ratio * fingers, finger, ratio * IBIAS))

    # INPUT PAIR
    fingers, finger = split(I_PAIR / pmos.at_gmid(L_PAIR, GMID_PAIR).id_per_um)
    devices += [Device(name, "p", L_PAIR, fingers, finger, I_PAIR) for name in ("M2", "M3")]

    # NMOS MIRROR AND GAIN STAGE
    # M4 and M6 share one finger and one current per finger, so the EA output sits at
    # the Vgs that M6 needs and the systematic offset is zero.
    per_finger = I_PAIR / FINGERS_M4
    if not math.isclose(I_LOAD / FINGERS_M6, per_finger):
        raise ValueError("M6 must run at the current per finger of M4")
    finger = snap(per_finger / nmos.at_gmid(L_MIRROR_N, GMID_MIRROR_N).id_per_um)
    devices += [Device("M4", "n", L_MIRROR_N, FINGERS_M4, finger, I_PAIR),
                Device("M5", "n", L_MIRROR_N, FINGERS_M4, finger, I_PAIR),
                Device("M6", "n", L_MIRROR_N, FINGERS_M6, finger, I_LOAD)]

    # SHUNT DIODE
    fingers, finger = split(I_SHUNT / nmos.at_gmid(L_SHUNT, GMID_SHUNT).id_per_um)
    devices.append(Device("M9", "n", L_SHUNT, fingers, finger, I_SHUNT))

    # PASS DEVICE
    width = I_PASS_MAX / slow["p"].at_vgs(L_PASS, VSG_PASS).id_per_um
    devices.append(Device("MP", "p", L_PASS, math.ceil(width / FINGER_PASS), FINGER_PASS,
                          I_PASS_MAX))
    return {device.name: device for device in devices}


def operate(tables, device, current=None):
    current = device.current if current is None else current
    point = tables[device.kind].at_density(device.l_um, current / device.w_um)
    return {"current": current, "vgs": point.vgs, "gm_id": point.gm_id,
            "gm": point.gm_id * current, "gm_gds": point.gm_gds,
            "cgs": point.cgs_per_um * device.w_um, "cgg": point.cgg_per_um * device.w_um}


def row(label, device, op):
    return (f"{label:<12}{KINDS[device.kind]:<14}{device.w_um:8.2f}{device.l_um:6.2f}"
            f"{device.fingers:5d}{device.finger_um:7.2f}{op['current'] * 1e6:9.1f}"
            f"{op['vgs']:7.3f}{op['gm_id']:7.2f}{op['gm'] * 1e6:9.1f}{op['gm_gds']:8.0f}"
            f"{op['cgs'] * 1e15:9.1f}{op['cgg'] * 1e15:9.1f}{device.w_um * device.l_um:9.1f}")


def resistance(units, corner):
    process, temp = CORNERS[corner][0].split("_")[1], CORNERS[corner][1]
    delta = temp - 27
    return units * R_UNIT * SHEET[process] / SHEET["tt"] * (1 + TC1 * delta + TC2 * delta**2)


def main():
    parser = argparse.ArgumentParser(description="Size the regulator from gm/ID tables.")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    args = parser.parse_args()

    design, slow, here = load("tt"), load("ss_cold"), load(args.corner)
    devices = size(design, slow)
    library, temp = CORNERS[args.corner]
    print(f"Corner {args.corner} ({library}, {temp} C). Geometry from tt, MP from ss_cold.")
    print()

    # DEVICES
    print(f"{'device':<12}{'model':<14}{'W/um':>8}{'L/um':>6}{'ng':>5}{'Wf/um':>7}{'I/uA':>9}"
          f"{'|Vgs|':>7}{'gm/ID':>7}{'gm/uS':>9}{'gm/gds':>8}{'Cgs/fF':>9}{'Cgg/fF':>9}"
          f"{'WL/um2':>9}")
    ops = {name: operate(here, device) for name, device in devices.items()}
    for name, device in devices.items():
        print(row(name, device, ops[name]))
    mp = devices["MP"]
    pass_light = operate(here, mp, I_PASS_MIN)
    pass_light_tt = operate(design, mp, I_PASS_MIN)
    print(row("MP@90uA", mp, pass_light))
    print(row("MP@90uA tt", mp, pass_light_tt))
    print()

    # DIVIDER
    unit_l = R_UNIT / SHEET["tt"] * R_WIDTH
    if unit_l * R_WIDTH < R_AREA_MIN:
        raise ValueError(f"rhigh unit area {unit_l * R_WIDTH:.1f} um2 below {R_AREA_MIN} um2")
    rf2, rf1 = resistance(UNITS_F2, args.corner), resistance(UNITS_F1, args.corner)
    print(f"rhigh unit          w = {R_WIDTH:.2f} um, l = {unit_l:.2f} um, "
          f"{unit_l * R_WIDTH:.1f} um2, {R_UNIT / 1e3:.2f} kohm typical")
    print(f"Rf2, Rf1            {rf2 / 1e3:.2f} kohm ({UNITS_F2} units), "
          f"{rf1 / 1e3:.2f} kohm ({UNITS_F1} units)")
    print(f"divider current     {1.2 / (rf1 + rf2) * 1e6:.1f} uA at 1.2 V")
    print()

    # LOOP
    beta = UNITS_F1 / (UNITS_F1 + UNITS_F2)
    gm = {name: ops[name]["gm"] for name in ("M2", "M6", "M9")}
    gm_tt = {name: operate(design, devices[name])["gm"] for name in ("M2", "M6", "M9")}
    cc1 = beta * gm_tt["M2"] / gm_tt["M9"] * gm_tt["M6"] / (2 * math.pi * FC)
    cs = gm_tt["M9"] / (2 * math.pi * F_SHUNT)
    cf2 = 1 / (2 * math.pi * ZERO_OVER_FC * FC * resistance(UNITS_F2, "tt"))
    fc = beta * gm["M2"] / gm["M9"] * gm["M6"] / (2 * math.pi * cc1)
    figures = [
        ("beta", f"{beta:.4f}"),
        ("gm2/gm9", f"{gm['M2'] / gm['M9']:.2f}"),
        ("Cc1", f"{cc1 * 1e12:.2f} pF, {cc1 / CMIM:.0f} um2 cmim (fc = 1 MHz at tt)"),
        ("fc", f"{fc / 1e6:.3f} MHz"),
        ("Cs", f"{cs * 1e12:.2f} pF, {cs / CMIM:.0f} um2 cmim (200 kHz at tt)"),
        ("gm9/(2 pi Cs)", f"{gm['M9'] / (2 * math.pi * cs) / 1e3:.1f} kHz"),
        ("Cf2", f"{cf2 * 1e12:.2f} pF, {cf2 / CMIM:.0f} um2 cmim (z_f = 1.1 fc at tt)"),
        ("z_f", f"{1 / (2 * math.pi * cf2 * rf2) / 1e6:.3f} MHz"),
        ("p_out 50 uA", f"{pass_light['gm'] / (2 * math.pi * C_LOAD) / 1e6:.3f} MHz"),
        ("p_out 5 mA", f"{ops['MP']['gm'] / (2 * math.pi * C_LOAD) / 1e6:.3f} MHz"),
        ("MP gate, 50 uA", f"{pass_light['cgg'] * 1e12:.3f} pF"),
        ("MP gate, 5 mA", f"{ops['MP']['cgg'] * 1e12:.3f} pF"),
    ]
    for label, value in figures:
        print(f"{label:<20}{value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
