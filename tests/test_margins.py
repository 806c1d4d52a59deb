import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.margins import (MeasureError, crossings, divider_zero_pole, gain_db,
                             read_response, worst_margin)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "measure" / "loop_post.py"
LOADS = ("50u", "150u", "500u", "1m5", "5m")
LIGHT_LOADS = ("0", "10u", "25u")
FREQUENCY = np.logspace(1, 9, 161)  # 10 Hz to 1 GHz, 20 points a decade


# HELPERS
def write_response(path, f, values):
    lines = [" frequency       re(t)           im(t)          "]
    lines += [f" {x:.8e} {v.real: .8e} {v.imag: .8e} " for x, v in zip(f, values)]
    path.write_text("\n".join(lines) + "\n")


def poles(f, a0, *corners):
    t = np.full(len(f), a0, dtype=complex)
    for corner in corners:
        t /= 1 + 1j * f / corner
    return t


def two_pole_reference(a0, p1, p2):
    # |T|^2 = 1 is a quadratic in f^2
    u = np.roots([1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2])
    fc = math.sqrt(max(u.real))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def two_crossing_loop(f, first_margin, second_margin):
    """|T| crosses 1 downward near 1.07 kHz and upward near 117 kHz."""
    x = np.log10(f)
    roots = (3.03, 5.07)
    log_gain = 0.4 * (x - roots[0]) * (x - roots[1])
    points = (1.0, roots[0], roots[1])
    phase = np.polyval(np.polyfit(points, (0.0, first_margin - 180, second_margin - 180), 2), x)
    return 10**log_gain * np.exp(1j * np.radians(phase)), [10**r for r in roots]


def divider(f, rf1, rf2, cf2, cfb=0.0):
    s = 2j * np.pi * f
    lower = rf1 / (1 + s * rf1 * cfb)
    upper = rf2 / (1 + s * rf2 * cf2)
    return lower / (lower + upper)


def run_post(folder, *options):
    return subprocess.run([sys.executable, str(POST), *options, str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


def write_bench(folder, outer_p2, all_p2):
    """Two two-pole loop files a load plus a divider, second pole set per load."""
    folder.mkdir(exist_ok=True)
    for load in outer_p2:
        write_response(folder / f"loop_outer_{load}.dat", FREQUENCY,
                       poles(FREQUENCY, 1000, 1e3, outer_p2[load]))
        write_response(folder / f"loop_all_{load}.dat", FREQUENCY,
                       poles(FREQUENCY, 1000, 1e3, all_p2[load]))
    write_response(folder / "divider.dat", FREQUENCY, divider(FREQUENCY, 50e3, 70e3, 1e-12))
    return folder


def parse(stdout):
    pairs = []
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unexpected stdout line {line!r}"
        pairs.append((match[1], float(match[2])))
    return pairs


# SINGLE CROSSING
@pytest.mark.parametrize("p2", [1e6, 3e5, 3e6])
def test_two_pole_margin_and_crossover(p2):
    t = poles(FREQUENCY, 1000, 1e3, p2)
    fc, margin = two_pole_reference(1000, 1e3, p2)
    (found_fc, found_margin), = crossings(FREQUENCY, t)
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert found_fc == pytest.approx(fc, rel=0.02)


def test_two_pole_factor_two_is_seen():
    fc, margin = two_pole_reference(1000, 1e3, 1e6)
    found_fc, found_margin = crossings(FREQUENCY, poles(FREQUENCY, 1000, 1e3, 2e6))[0]
    assert abs(found_margin - margin) > 5
    assert abs(found_fc / fc - 1) > 0.1


def test_three_equal_poles():
    # 2 sqrt(2) over three poles at 10 kHz crosses at 10 kHz with 45 deg left
    t = poles(FREQUENCY, 2 * math.sqrt(2), 1e4, 1e4, 1e4)
    (fc, margin), = crossings(FREQUENCY, t)
    assert margin == pytest.approx(45, abs=0.5)
    assert fc == pytest.approx(1e4, rel=0.02)


def test_ngspice_file():
    f, t = read_response(CASES / "margins_ngspice_two_pole.dat")
    fc, margin = two_pole_reference(1000, 1e3, 1e6)
    (found_fc, found_margin), = crossings(f, t)
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert found_fc == pytest.approx(fc, rel=0.02)
    assert gain_db(f, t, 10e3) == pytest.approx(20 * math.log10(1000 / math.hypot(1, 10)), abs=0.1)


def rational(f, gain, zeros, poles_left, poles_right):
    s = 2j * np.pi * np.asarray(f)
    t = gain * np.ones_like(s)
    for zero in zeros:
        t = t * (1 + s / (2 * np.pi * zero))
    for pole in poles_left:
        t = t / (1 + s / (2 * np.pi * pole))
    for pole in poles_right:
        t = t / (1 - s / (2 * np.pi * pole))
    return t


def test_right_half_plane_poles_read_from_minus_one():
    # Two open-loop poles in the right half plane at 10 Hz and 1 kHz, zeros at 1 kHz and
    # 10 kHz, a pole at 1 MHz. The phase rises through 180 deg while |T| > 1, and the
    # margin is the angle between T and -1 at the crossing.
    args = (1e3, (1e3, 1e4), (1e6,), (10, 1e3))
    numerator = 1e3 * np.poly1d([1 / (2 * np.pi * 1e3), 1]) * np.poly1d([1 / (2 * np.pi * 1e4), 1])
    denominator = (np.poly1d([1 / (2 * np.pi * 1e6), 1]) * np.poly1d([-1 / (2 * np.pi * 10), 1])
                   * np.poly1d([-1 / (2 * np.pi * 1e3), 1]))
    assert np.all((denominator + numerator).roots.real < 0)
    f = np.logspace(-2, 11, 261)
    t = rational(f, *args)
    (fc, margin), = crossings(f, t)
    expected_fc = brentq(lambda x: abs(rational([x], *args)[0]) - 1, 1e3, 1e8)
    expected = 180 - abs(math.degrees(np.angle(rational([expected_fc], *args)[0])))
    assert fc == pytest.approx(expected_fc, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin == pytest.approx(167.4, abs=0.5)


def test_swapped_sign_raises():
    with pytest.raises(MeasureError, match="negative feedback"):
        crossings(FREQUENCY, -poles(FREQUENCY, 1000, 1e3, 1e6))


def test_rising_phase_without_encirclement_raises():
    # Two right-half-plane poles: the phase rises to 169 deg at the crossing near 10 kHz and
    # -1 is never circled, so the closed loop keeps both poles and 349 deg is no margin.
    t = 100 / (1 - 1j * FREQUENCY / 1e3) ** 2
    with pytest.raises(MeasureError, match="above 180"):
        crossings(FREQUENCY, t)


def test_never_crossing_raises():
    with pytest.raises(MeasureError, match="never crosses"):
        crossings(FREQUENCY, poles(FREQUENCY, 0.5, 1e3, 1e6))
    with pytest.raises(MeasureError, match="never crosses"):
        crossings(FREQUENCY, poles(FREQUENCY, 1e12, 1e3, 1e6))


def test_gain_db():
    t = poles(FREQUENCY, 1000, 1e3, 1e6)
    expected = 20 * math.log10(abs(poles(np.array([1e4]), 1000, 1e3, 1e6)[0]))
    assert gain_db(FREQUENCY, t, 1e4) == pytest.approx(expected, abs=0.05)
    with pytest.raises(MeasureError, match="outside"):
        gain_db(FREQUENCY, t, 5.0)


# TWO CROSSINGS
@pytest.mark.parametrize("first, second", [(40.0, 70.0), (70.0, 40.0)])
def test_worst_of_two_crossings(first, second):
    t, roots = two_crossing_loop(FREQUENCY, first, second)
    found = crossings(FREQUENCY, t)
    assert [fc for fc, _ in found] == pytest.approx(roots, rel=0.02)
    assert [m for _, m in found] == pytest.approx([first, second], abs=0.5)
    assert worst_margin(FREQUENCY, t) == pytest.approx(min(first, second), abs=0.5)


# DIVIDER
@pytest.mark.parametrize("cfb", [0.0, 50e-15])
def test_divider_zero_pole(cfb):
    rf1, rf2, cf2 = 50e3, 70e3, 1e-12
    zero, pole = divider_zero_pole(FREQUENCY, divider(FREQUENCY, rf1, rf2, cf2, cfb))
    parallel = rf1 * rf2 / (rf1 + rf2)
    assert zero == pytest.approx(1 / (2 * math.pi * cf2 * rf2), rel=0.01)
    assert pole == pytest.approx(1 / (2 * math.pi * (cf2 + cfb) * parallel), rel=0.01)


def test_divider_without_lead_raises():
    with pytest.raises(MeasureError, match="no phase lead"):
        divider_zero_pole(FREQUENCY, divider(FREQUENCY, 50e3, 70e3, 0.0, 1e-12))


def test_divider_unsettled_raises():
    f = np.logspace(1, 6, 101)
    with pytest.raises(MeasureError, match="not settled"):
        divider_zero_pole(f, divider(f, 50e3, 70e3, 1e-12))


# FILE READING
@pytest.mark.parametrize("name, message", [
    ("margins_missing.dat", "missing"),
    ("margins_header_only.dat", "fewer than 2"),
    ("margins_no_header.dat", "header"),
    ("margins_garbled.dat", "expected 3 numbers"),
    ("margins_short_line.dat", "expected 3 numbers"),
    ("margins_nan.dat", "NaN"),
    ("margins_repeated_frequency.dat", "increasing"),
])
def test_bad_file_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        read_response(CASES / name)


def test_empty_file_raises(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_response(tmp_path / "empty.dat")


# POST SCRIPT
def test_post_prints_every_figure(tmp_path):
    folder = write_bench(tmp_path / "run", dict.fromkeys(LOADS, 1e6), dict.fromkeys(LOADS, 1e6))
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    pairs = parse(result.stdout)
    values = dict(pairs)
    fc, margin = two_pole_reference(1000, 1e3, 1e6)

    assert [n for n, _ in pairs].count("pm_deg") == 10
    for load in LOADS:
        assert values[f"pm_deg_all_{load}"] == pytest.approx(margin, abs=0.5)
        assert values[f"crossover_khz_{load}"] == pytest.approx(fc / 1e3, rel=0.02)
        assert values[f"gain_10k_db_{load}"] == pytest.approx(20 * math.log10(1000 / math.hypot(1, 10)), abs=0.1)

    zero = 1 / (2 * math.pi * 1e-12 * 70e3)
    pole = 1 / (2 * math.pi * 1e-12 * 50e3 * 70e3 / 120e3)
    assert values["zf_khz"] == pytest.approx(zero / 1e3, rel=0.01)
    assert values["pf_khz"] == pytest.approx(pole / 1e3, rel=0.01)
    assert values["pf_over_crossover_5m"] == pytest.approx(pole / fc, rel=0.03)


def test_post_divider_without_lead_keeps_the_margins(tmp_path):
    # Cf2 across the lower resistor: a lag pole, no zero.
    folder = write_bench(tmp_path / "run", dict.fromkeys(LOADS, 1e6), dict.fromkeys(LOADS, 1e6))
    write_response(folder / "divider.dat", FREQUENCY,
                   (50e3 / 120e3) / (1 + 1j * FREQUENCY / 3e6))
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert "no phase lead" in result.stderr
    values = dict(parse(result.stdout))
    fc, margin = two_pole_reference(1000, 1e3, 1e6)
    assert values["pm_deg_outer_50u"] == pytest.approx(margin, abs=0.5)
    assert not any(name.startswith(("pf_", "zf_")) for name in values)


def test_post_unsettled_divider_still_fails(tmp_path):
    folder = write_bench(tmp_path / "run", dict.fromkeys(LOADS, 1e6), dict.fromkeys(LOADS, 1e6))
    f = np.logspace(5, 6, 21)
    write_response(folder / "divider.dat", f, divider(f, 50e3, 70e3, 1e-12))
    result = run_post(folder)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("worst_load", ["50u", "5m"])
def test_post_worst_load_in_both_orders(tmp_path, worst_load):
    outer = {load: 3e6 for load in LOADS}
    outer[worst_load] = 3e5
    folder = write_bench(tmp_path / "run", outer, dict.fromkeys(LOADS, 1e6))
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    pairs = parse(result.stdout)
    values = dict(pairs)

    low = two_pole_reference(1000, 1e3, 3e5)[1]
    assert min(v for n, v in pairs if n == "pm_deg") == pytest.approx(low, abs=0.5)
    assert values[f"pm_deg_outer_{worst_load}"] == pytest.approx(low, abs=0.5)
    others = [values[f"pm_deg_outer_{load}"] for load in LOADS if load != worst_load]
    assert min(others) > low + 10


@pytest.mark.parametrize("worst_load", ["50u", "5m"])
def test_post_doublet_ratio_takes_the_worst_load(tmp_path, worst_load):
    outer = {load: 1e6 for load in LOADS}
    outer[worst_load] = 4e6
    folder = write_bench(tmp_path / "run", outer, dict.fromkeys(LOADS, 1e6))
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    pairs = parse(result.stdout)
    values = dict(pairs)

    pole = 1 / (2 * math.pi * 1e-12 * 50e3 * 70e3 / 120e3)
    fast = two_pole_reference(1000, 1e3, 4e6)[0]
    ratios = [v for n, v in pairs if n == "pf_over_crossover"]
    assert len(ratios) == 5
    assert min(ratios) == pytest.approx(pole / fast, rel=0.03)
    assert values[f"pf_over_crossover_{worst_load}"] == pytest.approx(pole / fast, rel=0.03)
    others = [values[f"pf_over_crossover_{load}"] for load in LOADS if load != worst_load]
    assert min(others) > 1.2 * min(ratios)


def test_post_light_loads(tmp_path):
    folder = write_bench(tmp_path / "run", dict.fromkeys(LIGHT_LOADS, 3e5), dict.fromkeys(LIGHT_LOADS, 1e6))
    result = run_post(folder, "--light")
    assert result.returncode == 0, result.stderr
    values = dict(parse(result.stdout))
    low = two_pole_reference(1000, 1e3, 3e5)[1]
    for load in LIGHT_LOADS:
        assert values[f"pm_deg_outer_{load}"] == pytest.approx(low, abs=0.5)
    assert "pm_deg_outer_50u" not in values


def test_post_light_loads_need_their_files(tmp_path):
    folder = write_bench(tmp_path / "run", dict.fromkeys(LOADS, 1e6), dict.fromkeys(LOADS, 1e6))
    result = run_post(folder, "--light")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("first, second", [(40.0, 70.0), (70.0, 40.0)])
def test_post_worst_crossing_in_both_orders(tmp_path, first, second):
    folder = write_bench(tmp_path / "run", dict.fromkeys(LOADS, 1e6), dict.fromkeys(LOADS, 1e6))
    t, roots = two_crossing_loop(FREQUENCY, first, second)
    write_response(folder / "loop_all_1m5.dat", FREQUENCY, t)
    write_response(folder / "loop_outer_1m5.dat", FREQUENCY, t)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    values = dict(parse(result.stdout))
    assert values["pm_deg_all_1m5"] == pytest.approx(40, abs=0.5)
    assert values["pm_deg_outer_1m5"] == pytest.approx(40, abs=0.5)
    assert values["crossover_khz_1m5"] == pytest.approx(roots[-1] / 1e3, rel=0.02)


def test_post_uses_signoff_dir(tmp_path):
    folder = write_bench(tmp_path / "run", dict.fromkeys(LOADS, 1e6), dict.fromkeys(LOADS, 1e6))
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            cwd=ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert len(parse(result.stdout)) == 42


def test_post_without_folder_fails():
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            cwd=ROOT, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""


def broken_missing(folder):
    (folder / "loop_outer_500u.dat").unlink()


def broken_divider(folder):
    (folder / "divider.dat").unlink()


def broken_garbled(folder):
    path = folder / "loop_all_5m.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def broken_never_crossing(folder):
    write_response(folder / "loop_outer_50u.dat", FREQUENCY, poles(FREQUENCY, 0.5, 1e3, 1e6))


def broken_swapped_sign(folder):
    write_response(folder / "loop_all_150u.dat", FREQUENCY, -poles(FREQUENCY, 1000, 1e3, 1e6))


@pytest.mark.parametrize("breakage", [broken_missing, broken_divider, broken_garbled,
                                      broken_never_crossing, broken_swapped_sign])
def test_post_fails_without_output(tmp_path, breakage):
    folder = write_bench(tmp_path / "run", dict.fromkeys(LOADS, 1e6), dict.fromkeys(LOADS, 1e6))
    breakage(folder)
    result = run_post(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "loop_post:" in result.stderr
