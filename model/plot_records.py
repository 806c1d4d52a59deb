import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "records.sim.records" / "spec" / "records"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SIZE = (6.4, 4.0)
SOURCE = "loop model with parameters from the extracted core (make records)"


class RecordError(Exception):
    pass


def read_rows(path, columns):
    """Rows of a records CSV as float tuples in the order of columns."""
    if not path.is_file():
        raise RecordError(f"{path}: file missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(columns) - set(reader.fieldnames or ())
        if missing:
            raise RecordError(f"{path}: no column {', '.join(sorted(missing))}")
        try:
            rows = [tuple(float(row[name]) for name in columns) for row in reader]
        except (TypeError, ValueError):
            raise RecordError(f"{path}: garbled value") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than 2 rows")
    return rows


def save(figure, axis, path):
    axis.title.set_fontsize(8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def psrr(folder, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = read_rows(folder / corner / "records_psrr.csv", ("load_a", "frequency_hz", "model_psrr_db"))
        points = [(f, value) for load, f, value in rows if load == 5e-3]
        axis.semilogx(*zip(*points), label=corner)
    axis.set(xlabel="Frequency (Hz)", ylabel="PSRR (dB)", title=f"PSRR at 5 mA, {SOURCE}")
    save(figure, axis, out / "model_psrr.png")


def margin(folder, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = read_rows(folder / corner / "records_margin.csv",
                         ("load_a", "model_pm_deg_outer", "model_pm_deg_all"))
        loads = [max(load, 1e-7) for load, _, _ in rows]
        worst = [min(outer, every) for _, outer, every in rows]
        axis.semilogx(loads, worst, marker="o", markersize=3, label=corner)
    axis.axhline(45, color="gray", linestyle="--", linewidth=0.8)
    axis.axvline(50e-6, color="gray", linestyle=":", linewidth=0.8)
    axis.set(xlabel="Load current (A), no load drawn at 0.1 uA", ylabel="Phase margin (deg)",
             title=f"Worst loop margin, {SOURCE}")
    save(figure, axis, out / "model_margin.png")


def summary(folder):
    """The main figures of every corner, one line a figure, for the notes on the runs."""
    table = {}
    for corner in CORNERS:
        rows = read_rows_named(folder / corner / "records_figures.csv")
        table[corner] = rows
    names = [name for name in table[CORNERS[0]] if not name.startswith("model_vout_v_")]
    print("figure " + " ".join(CORNERS))
    for name in names:
        values = " ".join(f"{table[corner].get(name, float('nan')):.6g}" for corner in CORNERS)
        print(f"{name} {values}")


def read_rows_named(path):
    if not path.is_file():
        raise RecordError(f"{path}: file missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["name", "value"]:
            raise RecordError(f"{path}: expected the columns name and value")
        try:
            figures = {row["name"]: float(row["value"]) for row in reader}
        except (TypeError, ValueError):
            raise RecordError(f"{path}: garbled value") from None
    if not figures:
        raise RecordError(f"{path}: no figures")
    return figures


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else RUNS
    out = ROOT / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)
    try:
        psrr(folder, out)
        margin(folder, out)
        summary(folder)
    except RecordError as error:
        print(f"plot_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
