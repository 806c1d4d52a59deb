#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "sizing" / "gmid_sweep.sp"
BUILD = ROOT / "build" / "sizing"
KIT = "ihp-sg13g2"

CORNERS = {  # name: (MOS library section, temperature in C)
    "tt": ("mos_tt", 27),
    "ss_hot": ("mos_ss", 125),
    "ss_cold": ("mos_ss", -40),
    "ff_cold": ("mos_ff", -40),
    "ff_hot": ("mos_ff", 125),
}

DEVICES = {"sg13_hv_nmos": ("n", "dn", "gn"), "sg13_hv_pmos": ("p", "dp", "gp")}
LENGTHS_UM = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
WIDTH_UM = 10.0
VDS = 1.0
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.8, 0.02
QUANTITIES = ("ids", "gm", "gds", "cgs", "cgg", "vth", "vdss")

COLUMNS = ("device", "corner", "temp", "w_um", "l_um", "vgs", "vds", "id", "gm", "gds",
           "cgs", "cgg", "vth", "vdsat", "gm_id", "gm_gds", "id_per_um", "cgs_per_um",
           "cgg_per_um")


def instance(device, index):
    prefix = DEVICES[device][0]
    return f"{prefix}{index}"


def vector(device, index, quantity):
    return f"@n.x{instance(device, index)}.n{device}[{quantity}]"


def write_deck(corner, run_dir, pdk_root):
    library, temp = CORNERS[corner]
    devices, saves = [], []
    for device, (_, drain, gate) in DEVICES.items():
        for index, length in enumerate(LENGTHS_UM, start=1):
            devices.append(f"X{instance(device, index)} {drain} {gate} 0 0 {device} "
                           f"w={WIDTH_UM:g}u l={length:g}u ng=1")
            saves.append("save " + " ".join(vector(device, index, q) for q in QUANTITIES))

    fields = {
        "@CORNER@": corner,
        "@PDK_ROOT@": str(pdk_root),
        "@MOSLIB@": library,
        "@TEMP@": f"{temp:g}",
        "@VDS@": f"{VDS:g}",
        "@DEVICES@": "\n".join(devices),
        "@SAVES@": "\n".join(saves),
        "@VGS_START@": f"{VGS_START:g}",
        "@VGS_STOP@": f"{VGS_STOP:g}",
        "@VGS_STEP@": f"{VGS_STEP:g}",
        "@OUTPUT@": "sweep.txt",
    }
    text = TEMPLATE.read_text()
    for token, value in fields.items():
        text = text.replace(token, value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise RuntimeError(f"unfilled fields in the sweep template: {left}")
    deck = run_dir / "gmid_sweep.sp"
    deck.write_text(text)
    return deck


def read_wrdata(path):
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise RuntimeError(f"{path}: no sweep data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise RuntimeError(f"{path}:{number}: {len(cells)} cells, expected {len(names)}")
        rows.append(dict(zip(names, map(float, cells))))
    return rows


def run_corner(corner):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    run_dir = BUILD / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit", run_dir / ".spiceinit")
    deck = write_deck(corner, run_dir, pdk_root)
    output = run_dir / "sweep.txt"
    output.unlink(missing_ok=True)

    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT)
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = (run_dir / "ngspice.log").read_text()
    if result.returncode != 0 or "error" in log_text.lower() or not output.exists():
        raise RuntimeError(f"ngspice failed for corner {corner}, see {run_dir / 'ngspice.log'}")

    data = read_wrdata(output)
    expected = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    if len(data) != expected:
        raise RuntimeError(f"corner {corner}: {len(data)} sweep points, expected {expected}")

    temp = CORNERS[corner][1]
    for device in DEVICES:
        rows = []
        for index, length in enumerate(LENGTHS_UM, start=1):
            for point in data:
                # PMOS values come out with mixed signs, so every table holds magnitudes.
                value = {q: abs(point[vector(device, index, q)]) for q in QUANTITIES}
                if not all(math.isfinite(v) for v in value.values()) or value["ids"] <= 0 \
                        or value["gds"] <= 0:
                    raise RuntimeError(f"corner {corner}, {device} L={length}u: bad operating point")
                rows.append({
                    "device": device, "corner": corner, "temp": temp, "w_um": WIDTH_UM,
                    "l_um": length, "vgs": point["v-sweep"], "vds": VDS, "id": value["ids"],
                    "gm": value["gm"], "gds": value["gds"], "cgs": value["cgs"],
                    "cgg": value["cgg"], "vth": value["vth"], "vdsat": value["vdss"],
                    "gm_id": value["gm"] / value["ids"], "gm_gds": value["gm"] / value["gds"],
                    "id_per_um": value["ids"] / WIDTH_UM,
                    "cgs_per_um": value["cgs"] / WIDTH_UM,
                    "cgg_per_um": value["cgg"] / WIDTH_UM,
                })
        table = run_dir / f"{device}.csv"
        with open(table, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            for row in rows:
                writer.writerow({k: v if isinstance(v, str) else f"{v:.6g}" for k, v in row.items()})
        print(f"{corner}: {table.relative_to(ROOT)} ({len(rows)} points)")


def main():
    parser = argparse.ArgumentParser(description="Sweep the sg13_hv devices for gm/ID tables.")
    parser.add_argument("--corner", required=True, choices=[*CORNERS, "all"])
    args = parser.parse_args()
    for corner in CORNERS if args.corner == "all" else [args.corner]:
        run_corner(corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
