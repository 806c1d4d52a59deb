import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop
from model.blocks import LOAD_TAGS, BlockError, Workspace, small_signal, static_output, transfer_curves, transistors
from model.parameters import ModelError, read_parameters

SHOWN = ("model_pm_deg_outer", "model_pm_deg_all", "model_crossover_hz_outer", "model_zf_hz",
         "model_pf_hz", "model_output_pole_hz", "model_ea_pole_hz", "model_pf_over_crossover",
         "model_gain_10k_db", "model_closed_loop_max_real_hz", "model_closed_loop_min_damping",
         "model_inner_loop_max_real_hz", "model_psrr_10k_db", "model_line_regulation_mv_per_v",
         "model_load_regulation_mv_per_ma", "model_noise_v_rthz")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def parameter_tables(space, corner):
    """Operating points and parameters at each load, written as the model's parameter table."""
    curves = transfer_curves(space)
    points, entries = {}, []
    for tag, load in LOAD_TAGS.items():
        point = static_output(space, load, curves)
        points[tag] = point
        entries.append({"corner": corner, "load_a": load,
                        "parameters": small_signal(space, point, load)})
    path = space.folder / "model_parameters.json"
    path.write_text(json.dumps(entries, indent=1))
    return points, {loop.load_tag(table.load_a): table.parameters for table in read_parameters(path)}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    space = Workspace(folder / "blocks", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                      ROOT / "ip" / "ldo.spice", env["SIGNOFF_VDD"])
    points, tables = parameter_tables(space, env["SIGNOFF_CORNER"])
    reference = transistors(space)

    # model_* figures come from the loop model, transistor_* from the whole regulator on the
    # same netlist, and error_mv compares their static outputs.
    lines = []
    for tag, load in LOAD_TAGS.items():
        point, model = points[tag], loop.figures(tables[tag])
        error = 1e3 * abs(point["v_out"] - reference[("vout", load)])
        lines += [("error_mv", error),
                  (f"model_vout_v_{tag}", point["v_out"]),
                  (f"transistor_vout_v_{tag}", reference[("vout", load)]),
                  (f"model_offset_uv_{tag}", 1e6 * point["offset"])]
        lines += [(f"{name}_{tag}", model[name]) for name in SHOWN]
        lines += [(f"transistor_pm_deg_outer_{tag}", reference[("pm_deg_outer", load)]),
                  (f"transistor_pm_deg_all_{tag}", reference[("pm_deg_all", load)]),
                  (f"transistor_crossover_hz_outer_{tag}", 1e3 * reference[("crossover_khz_outer", load)]),
                  (f"transistor_psrr_10k_db_{tag}", reference[("psrr_10k_db", load)])]
    lines.append(("model_pm_deg", loop.worst_margin(tables)["model_pm_deg"]))

    for name, value in lines:
        if math.isfinite(value):
            print(f"{name} = {float(value):.6g}")
        else:
            print(f"model: {name} is {value}, not printed (no such pole or zero)",
                  file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
