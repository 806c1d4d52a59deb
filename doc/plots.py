import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.margins import MeasureError, read_columns, read_response, unwrapped_phase_deg  # noqa: E402

CONFIG = "signoff/ldo.toml"
CORNER = "tt"
BENCHES = ("loop", "load_step", "load_step_fast", "line_step", "psrr", "startup", "noise", "wakeup",
           "limit")
LOADS = (("50u", "50 uA"), ("5m", "5 mA"))
STARTUP_ORDERS = {
    1: "VREF and IBIAS present",
    2: "VREF and IBIAS ramp with VIN",
    3: "VREF late (15 us)",
    4: "IBIAS late (15 us)",
}
# The wakeup bench holds EN high from the start, low from 5 to 55 us, then high again.
EN_FALL = 5e-6
EN_RISE = 55e-6
# The limit bench holds 5 mA until 40 us, then ramps the load to 30 mA.
RAMP_START = 40e-6
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# FILE READING
def read_waveforms(path, count):
    """Read an ngspice wrdata file with one scale and count - 1 values a line, as columns."""
    try:
        data = read_columns(path, count)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: first column is not strictly increasing")
    return tuple(data[:, i] for i in range(count))


def read_waveform(path):
    """Read a two-column ngspice wrdata file (scale, value) with its header line."""
    return read_waveforms(path, 2)


def read_noise_nv(path):
    """Output noise density from a wrdata file in V/rtHz, returned in nV/rtHz."""
    f, density = read_waveform(path)
    if np.any(density < 0):
        raise PlotError(f"{path}: negative noise density")
    return f, density * 1e9


def read_loop(path):
    try:
        f, t = read_response(path)
        return f, 20 * np.log10(np.abs(t)), unwrapped_phase_deg(t)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


# RUN FOLDERS
def run_folders(runs, bench, corner=CORNER):
    """Run folders that signoff sim left for one bench at one corner, one per supply point."""
    base = Path(runs) / f"{Path(CONFIG).stem}.sim.{bench}" / "spec" / bench
    folders = sorted(p for p in base.glob(f"{corner}*")
                     if p.is_dir() and (p.name == corner or p.name.startswith(corner + "_")))
    if not folders:
        raise PlotError(f"{base}: no run folder for corner {corner}")
    return folders


def supply_label(folder, corner=CORNER):
    """'2.7 V' from a folder named tt_vdd_2.7, or '' for a folder without a supply point."""
    rest = folder.name[len(corner):]
    if not rest:
        return ""
    if not rest.startswith("_vdd_"):
        raise PlotError(f"{folder}: run folder name not understood")
    return f"{rest[len('_vdd_'):]} V"


def only_folder(runs, bench):
    folders = run_folders(runs, bench)
    if len(folders) != 1:
        raise PlotError(f"{bench}: expected one run folder, found {len(folders)}")
    return folders[0]


def check_fresh(path, since):
    if since is not None and path.stat().st_mtime < since:
        raise PlotError(f"{path}: older than this run of the simulations")


# FIGURES
def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def finish(figure, title, bench, png, note=""):
    figure.suptitle(title, fontsize=10)
    source = f"Extracted core, corner {CORNER}, bench {bench}"
    figure.text(0.01, 0.01, source + (f", {note}" if note else ""), fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)
    plt.close(figure)
    return png


def plot_loop(runs, out, since=None):
    folder = only_folder(runs, "loop")
    figure, (gain_axes, phase_axes) = new_figure(2, 1, sharex=True)
    for break_name, style in (("outer", "-"), ("all", "--")):
        for load, label in LOADS:
            path = folder / f"loop_{break_name}_{load}.dat"
            check_fresh(path, since)
            f, gain, phase = read_loop(path)
            name = f"{'outer loop' if break_name == 'outer' else 'every loop'}, {label}"
            gain_axes.semilogx(f, gain, style, label=name, linewidth=1)
            phase_axes.semilogx(f, phase, style, label=name, linewidth=1)
    gain_axes.axhline(0, color="0.6", linewidth=0.5)
    phase_axes.axhline(-180, color="0.6", linewidth=0.5)
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=7, ncol=2)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    return finish(figure, "Loop gain at 50 uA and 5 mA", "loop", out / "loop_gain.png")


def plot_load_step(runs, out, bench, edge, png, since=None):
    path = only_folder(runs, bench) / f"{bench}.dat"
    check_fresh(path, since)
    t, v = read_waveform(path)
    figure, (up_axes, down_axes) = new_figure(1, 2, sharey=True)
    for axes, start, name in ((up_axes, 40e-6, "50 uA to 5 mA at 40 us"),
                              (down_axes, 100e-6, "5 mA to 50 uA at 100 us")):
        window = (t >= start - 5e-6) & (t <= start + 20e-6)
        axes.plot(t[window] * 1e6, v[window], linewidth=1)
        axes.set_title(name, fontsize=8)
        axes.set_xlabel("time (us)")
        axes.grid(True, linewidth=0.3)
    up_axes.set_ylabel("VOUT (V)")
    return finish(figure, f"Load step with {edge} edges", bench, out / png)


def plot_line_step(runs, out, since=None):
    folder = only_folder(runs, "line_step")
    figure, (up_axes, down_axes) = new_figure(1, 2, sharey=True)
    for load, label in LOADS:
        path = folder / f"line_step_{load}.dat"
        check_fresh(path, since)
        t, v = read_waveform(path)
        for axes, start in ((up_axes, 40e-6), (down_axes, 80e-6)):
            window = (t >= start - 5e-6) & (t <= start + 20e-6)
            axes.plot(t[window] * 1e6, v[window], linewidth=1, label=label)
    up_axes.set_title("VIN 2.7 to 3.6 V at 40 us", fontsize=8)
    down_axes.set_title("VIN 3.6 to 2.7 V at 80 us", fontsize=8)
    for axes in (up_axes, down_axes):
        axes.set_xlabel("time (us)")
        axes.grid(True, linewidth=0.3)
    up_axes.set_ylabel("VOUT (V)")
    up_axes.legend(fontsize=7)
    return finish(figure, "Line step with 1 us edges", "line_step", out / "line_step.png")


def plot_psrr(runs, out, since=None):
    figure, axes = new_figure()
    for folder in run_folders(runs, "psrr"):
        path = folder / "psrr.dat"
        check_fresh(path, since)
        f, rejection = read_waveform(path)
        axes.semilogx(f, rejection, linewidth=1, label=f"VIN {supply_label(folder)}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    return finish(figure, "PSRR at 5 mA", "psrr", out / "psrr.png")


def plot_startup(runs, out, since=None):
    folder = only_folder(runs, "startup")
    figure, grid = new_figure(2, 2, sharex=True, sharey=True)
    for (order, name), axes in zip(STARTUP_ORDERS.items(), grid.flat):
        for load, label in LOADS:
            path = folder / f"startup_{order}_{load}.dat"
            check_fresh(path, since)
            t, v = read_waveform(path)
            axes.plot(t * 1e6, v, linewidth=1, label=label)
        axes.set_title(f"order {order}: {name}", fontsize=8)
        axes.grid(True, linewidth=0.3)
    for axes in grid[1]:
        axes.set_xlabel("time (us)")
    for axes in grid[:, 0]:
        axes.set_ylabel("VOUT (V)")
    grid[0, 0].legend(fontsize=7)
    note = f"VIN ramp to {supply_label(folder)} in 10 us"
    return finish(figure, "Start-up", "startup", out / "startup.png", note)


def plot_noise(runs, out, since=None):
    path = only_folder(runs, "noise") / "noise_density.dat"
    check_fresh(path, since)
    f, density = read_noise_nv(path)
    figure, axes = new_figure()
    axes.loglog(f, density, linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    return finish(figure, "Output noise density at 5 mA", "noise", out / "noise.png",
                  "estimate from .noise")


def plot_wakeup(runs, out, since=None):
    figure, (out_axes, ready_axes) = new_figure(2, 1, sharex=True,
                                               gridspec_kw={"height_ratios": (3, 1)})
    for folder in run_folders(runs, "wakeup"):
        for load, label in LOADS:
            path = folder / f"wakeup_{load}.dat"
            check_fresh(path, since)
            t, vout, ready, _ = read_waveforms(path, 4)
            window = (t >= EN_RISE - 5e-6) & (t <= EN_RISE + 40e-6)
            name = f"VIN {supply_label(folder)}, {label}"
            out_axes.plot((t[window] - EN_RISE) * 1e6, vout[window], linewidth=1, label=name)
            ready_axes.plot((t[window] - EN_RISE) * 1e6, ready[window], linewidth=1)
    out_axes.set_ylabel("VOUT (V)")
    ready_axes.set_ylabel("READY (V)")
    ready_axes.set_xlabel("time after EN rises (us)")
    out_axes.legend(fontsize=7)
    for axes in (out_axes, ready_axes):
        axes.grid(True, linewidth=0.3)
    return finish(figure, "Wake-up from shutdown", "wakeup", out / "wakeup.png",
                  "supply, VREF and bias settled")


def plot_mode_timing(runs, out, since=None):
    folder = run_folders(runs, "wakeup")[-1]
    path = folder / "wakeup_5m.dat"
    check_fresh(path, since)
    t, vout, ready, en = read_waveforms(path, 4)
    figure, grid = new_figure(3, 1, sharex=True)
    for axes, v, name in zip(grid, (en, vout, ready), ("EN (V)", "VOUT (V)", "READY (V)")):
        axes.plot(t * 1e6, v, linewidth=1)
        axes.set_ylabel(name, fontsize=8)
        for edge in (EN_FALL, EN_RISE):
            axes.axvline(edge * 1e6, color="0.6", linewidth=0.5, linestyle="--")
        axes.grid(True, linewidth=0.3)
    grid[-1].set_xlabel("time (us)")
    note = f"VIN {supply_label(folder)}, 5 mA load sink throughout"
    return finish(figure, "Shutdown and wake-up", "wakeup", out / "mode_timing.png", note)


def plot_limit(runs, out, since=None):
    figure, axes = new_figure()
    for folder in run_folders(runs, "limit"):
        path = folder / "limit_ramp.dat"
        check_fresh(path, since)
        t, vout, load = read_waveforms(path, 3)
        ramp = t >= RAMP_START
        axes.plot(load[ramp] * 1e3, vout[ramp], linewidth=1, label=f"VIN {supply_label(folder)}")
    axes.axvline(5, color="0.6", linewidth=0.5, linestyle="--")
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return finish(figure, "Output against load current", "limit", out / "current_limit.png",
                  "load ramped from 5 to 30 mA in 100 us")


def plot_all(runs, out, since=None):
    out.mkdir(parents=True, exist_ok=True)
    return [
        plot_loop(runs, out, since),
        plot_load_step(runs, out, "load_step", "1 us", "load_step.png", since),
        plot_load_step(runs, out, "load_step_fast", "100 ns", "load_step_fast.png", since),
        plot_psrr(runs, out, since),
        plot_startup(runs, out, since),
        plot_line_step(runs, out, since),
        plot_noise(runs, out, since),
        plot_wakeup(runs, out, since),
        plot_mode_timing(runs, out, since),
        plot_limit(runs, out, since),
    ]


# SIMULATIONS
def simulate(bench):
    # The loop bench's post script needs numpy, so this interpreter's folder goes first on PATH.
    environment = dict(os.environ)
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment.get('PATH', '')}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER]
    print("== " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=environment)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited with {result.returncode}")


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("--reuse", action="store_true",
                        help="plot from the run folders already there, without simulating")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="where signoff sim leaves its run folders")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    options = parser.parse_args(argv[1:])

    start = time.time()
    try:
        since = None
        if not options.reuse:
            # File times are whole seconds on some file systems.
            since = int(start) - 1
            for bench in BENCHES:
                simulate(bench)
        written = plot_all(options.runs, options.out, since)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for png in written:
        print(f"{png.relative_to(ROOT) if png.is_relative_to(ROOT) else png}: "
              f"{png.stat().st_size // 1024} kB")
    print(f"plots: {len(written)} figures in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
