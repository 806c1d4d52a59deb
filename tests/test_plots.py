import importlib.util
import math
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# HELPERS
def write_table(path, names, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{x: .10e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_runs(runs):
    """A complete set of run folders at tt, as signoff sim leaves them."""
    def folder(bench, name="tt"):
        return runs / f"ldo.sim.{bench}" / "spec" / bench / name

    f = np.logspace(-1, 9, 201)
    for break_name in ("outer", "all"):
        for load in ("50u", "5m"):
            t = 1e5 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e6))
            write_table(folder("loop") / f"loop_{break_name}_{load}.dat",
                        ("frequency", "re_t", "im_t"), f, t.real, t.imag)

    time = np.linspace(0, 160e-6, 1601)
    dip = 1.2 - 0.1 * np.exp(-np.abs(time - 41e-6) / 1e-6)
    write_table(folder("load_step") / "load_step.dat", ("time", "v(VOUT)"), time, dip)
    write_table(folder("load_step_fast") / "load_step_fast.dat", ("time", "v(VOUT)"), time, dip)

    time = np.linspace(0, 120e-6, 1201)
    for load in ("50u", "5m"):
        write_table(folder("line_step") / f"line_step_{load}.dat", ("time", "v(VOUT)"), time,
                    1.2 + 0.05 * np.exp(-np.abs(time - 41e-6) / 1e-6))

    f = np.logspace(2, 8, 121)
    for vdd in ("2.7", "3.6"):
        write_table(folder("psrr", f"tt_vdd_{vdd}") / "psrr.dat", ("frequency", "rejection"),
                    f, 90 - 20 * np.log10(1 + f / 1e3))

    time = np.linspace(0, 90e-6, 901)
    for order in (1, 2, 3, 4):
        for load in ("50u", "5m"):
            write_table(folder("startup", "tt_vdd_3.3") / f"startup_{order}_{load}.dat",
                        ("time", "v(VOUT)"), time, 1.2 * (1 - np.exp(-time / 5e-6)))

    time = np.linspace(0, 115e-6, 1151)
    en = np.where((time > 5e-6) & (time < 55e-6), 0.0, 1.2)
    vout = np.where(en > 0, 1.2, 0.0)
    ready = np.where(en > 0, 3.3, 0.0)
    for vdd in ("2.7", "3.6"):
        for load in ("50u", "5m"):
            write_table(folder("wakeup", f"tt_vdd_{vdd}") / f"wakeup_{load}.dat",
                        ("time", "v(VOUT)", "v(READY)", "v(EN)"), time, vout, ready, en)

    time = np.linspace(0, 140e-6, 1401)
    load = np.where(time < 40e-6, 5e-3, 5e-3 + 25e-3 * (time - 40e-6) / 100e-6)
    vout = 1.2 * np.minimum(1, 12e-3 / load)
    for vdd in ("2.7", "3.6"):
        write_table(folder("limit", f"tt_vdd_{vdd}") / "limit_ramp.dat",
                    ("time", "v(VOUT)", "i(VLOADMETER)"), time, vout, load)

    f = np.logspace(2, 8, 61)
    write_table(folder("noise") / "noise_density.dat", ("frequency", "onoise_spectrum"),
                f, 1e-7 * (1 + 1e4 / f) / (1 + f / 1e6))
    return runs


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# WAVEFORM FILES
def test_waveform_values():
    t, v = plots.read_waveform(CASES / "plots_waveform.dat")
    assert t == pytest.approx([0, 10e-9, 20e-9, 50e-9, 100e-9], abs=1e-15)
    assert v == pytest.approx([1.2, 1.199, 1.15, 1.18, 1.201], abs=1e-12)
    assert t[np.argmin(v)] == pytest.approx(20e-9, abs=1e-15)


@pytest.mark.parametrize("name, message", [
    ("plots_absent.dat", "file missing"),
    ("plots_garbled.dat", r":3: expected 2 numbers"),
    ("plots_header_only.dat", "fewer than 2 data lines"),
    ("plots_no_header.dat", "not a header"),
    ("plots_extra_column.dat", r":3: expected 2 numbers"),
    ("plots_repeated_time.dat", "not strictly increasing"),
    ("plots_noise_nan.dat", "NaN"),
])
def test_broken_waveform_fails(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_waveform(CASES / name)


def test_four_columns(tmp_path):
    write_table(tmp_path / "wakeup.dat", ("time", "v(VOUT)", "v(READY)", "v(EN)"),
                [0, 1e-6, 2e-6], [0.0, 0.6, 1.2], [0.0, 0.0, 3.3], [1.2, 1.2, 1.2])
    t, vout, ready, en = plots.read_waveforms(tmp_path / "wakeup.dat", 4)
    assert t == pytest.approx([0, 1e-6, 2e-6], abs=1e-15)
    assert vout == pytest.approx([0.0, 0.6, 1.2])
    assert ready == pytest.approx([0.0, 0.0, 3.3])
    assert en == pytest.approx([1.2, 1.2, 1.2])
    with pytest.raises(plots.PlotError, match=r":2: expected 4 numbers"):
        plots.read_waveforms(CASES / "plots_waveform.dat", 4)


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(plots.PlotError, match="empty file"):
        plots.read_waveform(tmp_path / "empty.dat")


# NOISE
def test_noise_in_nanovolts():
    f, density = plots.read_noise_nv(CASES / "plots_noise.dat")
    assert f == pytest.approx([1e4, 1e5, 1e6])
    assert density == pytest.approx([156.0, 99.5, 57.8], rel=1e-9)


def test_negative_noise_fails(tmp_path):
    write_table(tmp_path / "noise.dat", ("frequency", "onoise_spectrum"), [1e4, 1e5], [1e-7, -1e-7])
    with pytest.raises(plots.PlotError, match="negative"):
        plots.read_noise_nv(tmp_path / "noise.dat")


# LOOP GAIN
def test_loop_gain_and_phase():
    # 1000 over poles at 1 kHz and 1 MHz, read at 10 kHz
    f, gain, phase = plots.read_loop(CASES / "margins_ngspice_two_pole.dat")
    at = np.flatnonzero(np.isclose(f, 1e4))[0]
    assert gain[at] == pytest.approx(20 * math.log10(1000 / math.hypot(1, 10)), abs=0.01)
    assert phase[at] == pytest.approx(-math.degrees(math.atan(10) + math.atan(0.01)), abs=0.1)


def test_loop_positive_feedback_fails(tmp_path):
    f = np.logspace(1, 8, 141)
    t = -1000 / (1 + 1j * f / 1e3)
    write_table(tmp_path / "loop.dat", ("frequency", "re_t", "im_t"), f, t.real, t.imag)
    with pytest.raises(plots.PlotError, match="negative feedback"):
        plots.read_loop(tmp_path / "loop.dat")


def test_loop_garbled_fails():
    with pytest.raises(plots.PlotError, match="expected 3 numbers"):
        plots.read_loop(CASES / "margins_garbled.dat")


# RUN FOLDERS
def test_run_folders_and_supplies(tmp_path):
    base = tmp_path / "ldo.sim.psrr" / "spec" / "psrr"
    for name in ("tt_vdd_3.6", "ss_hot_vdd_2.7", "ttx", "tt_vdd_2.7"):
        (base / name).mkdir(parents=True)
    folders = plots.run_folders(tmp_path, "psrr")
    assert [p.name for p in folders] == ["tt_vdd_2.7", "tt_vdd_3.6"]
    assert [plots.supply_label(p) for p in folders] == ["2.7 V", "3.6 V"]
    with pytest.raises(plots.PlotError, match="expected one run folder, found 2"):
        plots.only_folder(tmp_path, "psrr")
    with pytest.raises(plots.PlotError, match="no run folder"):
        plots.run_folders(tmp_path, "noise")


def test_unknown_folder_suffix_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="not understood"):
        plots.supply_label(tmp_path / "tt_temp_27")


# WHOLE SCRIPT
def test_all_figures(tmp_path):
    runs = write_runs(tmp_path / "runs")
    out = tmp_path / "plots"
    assert plots.main(["plots.py", "--reuse", "--runs", str(runs), "--out", str(out)]) == 0
    pngs = sorted(p.name for p in out.glob("*.png"))
    assert pngs == sorted(["loop_gain.png", "load_step.png", "load_step_fast.png", "psrr.png",
                           "startup.png", "line_step.png", "noise.png", "wakeup.png",
                           "mode_timing.png", "current_limit.png"])
    for name in pngs:
        assert png_size(out / name) == (640, 400)
        assert (out / name).stat().st_size < 100_000


@pytest.mark.parametrize("broken, message", [
    ("ldo.sim.startup/spec/startup/tt_vdd_3.3/startup_3_5m.dat", "startup_3_5m.dat: file missing"),
    ("ldo.sim.noise/spec/noise/tt/noise_density.dat", "noise_density.dat:5: expected 2 numbers"),
    ("ldo.sim.wakeup/spec/wakeup/tt_vdd_3.6/wakeup_5m.dat", "wakeup_5m.dat: file missing"),
    ("ldo.sim.wakeup/spec/wakeup/tt_vdd_2.7/wakeup_50u.dat", "wakeup_50u.dat:5: expected 4 numbers"),
    ("ldo.sim.limit/spec/limit/tt_vdd_3.6/limit_ramp.dat", "limit_ramp.dat: file missing"),
    ("ldo.sim.limit/spec/limit/tt_vdd_2.7/limit_ramp.dat", "limit_ramp.dat:5: expected 3 numbers"),
])
def test_missing_or_garbled_run_fails(tmp_path, capsys, broken, message):
    runs = write_runs(tmp_path / "runs")
    path = runs / broken
    if "missing" in message:
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[4] = lines[4].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    out = tmp_path / "plots"
    assert plots.main(["plots.py", "--reuse", "--runs", str(runs), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err


def test_no_runs_fails(tmp_path, capsys):
    assert plots.main(["plots.py", "--reuse", "--runs", str(tmp_path),
                       "--out", str(tmp_path / "plots")]) == 1
    assert "no run folder for corner tt" in capsys.readouterr().err
