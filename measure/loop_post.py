import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.margins import (MeasureError, NoLead, divider_zero_pole, gain_db,
                             margin_and_crossover, read_response)

BREAKS = ("all", "outer")
LOADS = ("50u", "150u", "500u", "1m5", "5m")
LIGHT_LOADS = ("0", "10u", "25u")
GAIN_FREQUENCY = 10e3


def measure(folder, loads=LOADS):
    """Return (name, value) pairs for the loop testbench, or raise."""
    folder = Path(folder)
    lines = []

    # A divider without lead has no p_f, so its figures are left out and their row goes
    # unmeasured, while the margins, which do not depend on it, are still printed.
    f, h = read_response(folder / "divider.dat")
    try:
        zero, pole = divider_zero_pole(f, h)
    except NoLead as error:
        print(f"loop_post: divider.dat: {error}, so no doublet figures", file=sys.stderr)
        zero = pole = None
    except MeasureError as error:
        raise MeasureError(f"divider.dat: {error}") from None

    for break_name in BREAKS:
        for load in loads:
            name = f"loop_{break_name}_{load}.dat"
            f, t = read_response(folder / name)
            try:
                margin, crossover = margin_and_crossover(f, t)
                gain = gain_db(f, t, GAIN_FREQUENCY)
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}") from None
            lines += [("pm_deg", margin), (f"pm_deg_{break_name}_{load}", margin)]

            if break_name == "outer":
                lines += [(f"crossover_khz_{load}", crossover / 1e3),
                          (f"gain_10k_db_{load}", gain)]
                if pole is not None:
                    lines += [("pf_over_crossover", pole / crossover),
                              (f"pf_over_crossover_{load}", pole / crossover)]

    if pole is not None:
        lines += [("zf_khz", zero / 1e3), ("pf_khz", pole / 1e3)]
    for name, value in lines:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return lines


def main(argv):
    args = argv[1:]
    loads = LOADS
    if args[:1] == ["--light"]:
        args, loads = args[1:], LIGHT_LOADS
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: no run folder (set SIGNOFF_DIR or pass a folder)", file=sys.stderr)
        return 2
    try:
        lines = measure(folder, loads)
    except (MeasureError, OSError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
