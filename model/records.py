import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop
from model.blocks import BlockError, Workspace, small_signal, static_output, transfer_curves
from model.parameters import ModelError, check_parameters
from model.run import environment

SUPPLIES = (2.7, 3.0, 3.3, 3.6)
LOADS = (50e-6, 150e-6, 500e-6, 1.5e-3, 5e-3)
LIGHT_LOADS = (0.0, 1e-6, 10e-6, 25e-6)
PSRR_FREQUENCY = np.logspace(2, 7, 51)   # 100 Hz to 10 MHz
PSRR_POINTS = {"1k": 1e3, "10k": 10e3, "100k": 100e3, "1meg": 1e6}


def supply_tag(supply):
    """2v7, 3v3: the supply in the figure names."""
    return f"{supply:.1f}".replace(".", "v")


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def output_grid(env, folder):
    """Static output over the input and load ranges."""
    rows, lines = [], []
    for supply in SUPPLIES:
        space = Workspace(folder / f"vin_{supply:g}", env["SIGNOFF_HEADER"],
                          env["SIGNOFF_NETLIST"], ROOT / "ip" / "ldo.spice", supply)
        curves = transfer_curves(space)
        for load in LOADS:
            v_out = static_output(space, load, curves)["v_out"]
            rows.append((supply, load, v_out))
            lines.append((f"model_vout_v_{supply_tag(supply)}_{loop.load_tag(load)}", v_out))

    grid = np.array(rows)
    for load in LOADS:
        column = grid[grid[:, 1] == load, 2]
        lines.append((f"model_line_mv_{loop.load_tag(load)}", 1e3 * (column.max() - column.min())))
    for supply in SUPPLIES:
        row = grid[grid[:, 0] == supply, 2]
        lines.append((f"model_load_mv_{supply_tag(supply)}", 1e3 * (row.max() - row.min())))
    lines.append(("model_vout_min_v", grid[:, 2].min()))
    lines.append(("model_vout_max_v", grid[:, 2].max()))
    write_csv(folder / "records_output.csv", ("vin_v", "load_a", "model_vout_v"), rows)
    return lines


def margin_and_psrr(env, folder):
    """Margins from no load to 5 mA, and PSRR from 100 Hz to 10 MHz at 50 uA and 5 mA."""
    space = Workspace(folder / "loads", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                      ROOT / "ip" / "ldo.spice", env["SIGNOFF_VDD"])
    curves = transfer_curves(space)
    margin_rows, psrr_rows, lines = [], [], []
    for load in LIGHT_LOADS + LOADS:
        tag = loop.load_tag(load)
        p = check_parameters(small_signal(space, static_output(space, load, curves), load))
        found = loop.margins(p)
        margin_rows.append((load, found["model_pm_deg_outer"], found["model_pm_deg_all"],
                            found["model_crossover_hz_outer"]))
        lines += [(f"model_pm_deg_outer_{tag}", found["model_pm_deg_outer"]),
                  (f"model_pm_deg_all_{tag}", found["model_pm_deg_all"])]
        if load in (50e-6, 5e-3):
            for row in loop.doublet_sweep(p):
                factor = f"{row['model_rc_factor']:.2f}".replace(".", "p")
                lines += [(f"model_pm_deg_rc_{factor}_{tag}", row["model_pm_deg"]),
                          (f"model_pf_over_crossover_rc_{factor}_{tag}", row["model_pf_over_crossover"])]
            psrr = loop.psrr_db(p, PSRR_FREQUENCY)
            psrr_rows += [(load, f, value) for f, value in zip(PSRR_FREQUENCY, psrr)]
            points = loop.psrr_db(p, np.array(list(PSRR_POINTS.values())))
            lines += [(f"model_psrr_db_{name}_{tag}", value)
                      for name, value in zip(PSRR_POINTS, points)]

    lines.append(("model_pm_deg_0_to_5m", min(min(row[1], row[2]) for row in margin_rows)))
    write_csv(folder / "records_margin.csv",
              ("load_a", "model_pm_deg_outer", "model_pm_deg_all", "model_crossover_hz"), margin_rows)
    write_csv(folder / "records_psrr.csv", ("load_a", "frequency_hz", "model_psrr_db"), psrr_rows)
    return lines


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    lines = output_grid(env, folder) + margin_and_psrr(env, folder)
    write_csv(folder / "records_figures.csv", ("name", "value"), lines)
    for name, value in lines:
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ModelError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
