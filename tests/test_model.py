import math
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.margins import divider_zero_pole
from model import loop
from model.parameters import NAMES, ModelError, check_parameters, read_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
F_MIRROR = 1e12  # mirror doublet far above every other pole
POLE_TOLERANCE = 1e-4  # what the mirror doublet moves the closed-loop poles by


# HELPERS
def typical(index=0):
    return dict(read_parameters(CASES / "model_typical.json")[index].parameters)


def second_order(a0, p1, p2, p3=None):
    """Parameters for T = a0/((1 + s/w1)(1 + s/w2)), with a gate pole w3 if p3 is given.

    Cs, Cc1 and Cf2 are 0 and FB, SHUNT, CZ and (without p3) GATE have no capacitance,
    so only EAOUT (p1) and OUT (p2) are slow.
    """
    p = typical()
    for name in ("cs", "cc1", "cf2", "c_fb", "c_sh", "c_gate", "c_gd6", "c_gd_p", "c_gs_p",
                 "g_gs_in", "c_gs_in", "g_ea_vin", "c_ea_vin", "g_gs_vin", "c_gs_vin"):
        p[name] = 0.0
    p["f_mirror"] = F_MIRROR
    p["c_ea"] = p["g_ea"] / (2 * math.pi * p1)
    p["c_out"] = output_conductance(p) / (2 * math.pi * p2)
    if p3 is not None:
        p["c_gate"] = p["g_gs"] / (2 * math.pi * p3)
    gain_to_gate = beta(p) * p["gm_ea"] / p["g_ea"] * p["gm6"] / p["g_gs"]
    p["gmp"] = a0 / gain_to_gate * output_conductance(p)
    return p


def beta(p):
    return p["rf1"] / (p["rf1"] + p["rf2"])


def output_conductance(p):
    return p["g_load"] + p["gdsp"] + 1 / (p["rf1"] + p["rf2"])


def mirror(f):
    s = 2j * np.pi * np.asarray(f)
    w_m = 2 * np.pi * F_MIRROR
    return (1 + s / (2 * w_m)) / (1 + s / w_m)


def two_pole(a0, p1, p2, f):
    s = 2j * np.pi * np.asarray(f)
    return a0 * mirror(f) / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def two_pole_reference(a0, p1, p2):
    # |T|^2 = 1 is a quadratic in f^2
    u = np.roots([1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2])
    fc = math.sqrt(max(u.real))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def closed_loop_roots(a0, *corners):
    """Roots in Hz of prod(1 + s/w) + a0, the mirror doublet left out."""
    polynomial = np.poly1d([1.0])
    for corner in corners:
        polynomial *= np.poly1d([1 / (2 * np.pi * corner), 1])
    return np.sort_complex((polynomial + a0).roots / (2 * np.pi))


def nearest(values, count):
    return np.sort_complex(sorted(values, key=abs)[:count])


def forward_gain(p, f):
    """FB to OUT of the second-order set, the loop gain over beta."""
    s = 2j * np.pi * np.asarray(f)
    return (p["gm_ea"] * mirror(f) / (p["g_ea"] + s * p["c_ea"]) * p["gm6"] / p["g_gs"]
            * p["gmp"] / (output_conductance(p) + s * p["c_out"]))


SETS = [(1000, 1e3, 1e6), (1000, 1e3, 3e5), (300, 1e4, 2e6)]


# NODAL EQUATIONS
def currents_leaving(p, v, s):
    """The nodal equations of the loop, each node's current, written out term by term."""
    w_m = 2 * np.pi * p["f_mirror"]
    m = (1 + s / (2 * w_m)) / (1 + s / w_m)
    fb, ea, sh, gate, cz, out = (v[name] for name in ("fb", "eaout", "shunt", "gate", "cz", "out"))
    vin, ref = v["vin"], v["vref"]
    return {
        "fb": (fb - out) * (1 / p["rf2"] + s * p["cf2"]) + fb * (1 / p["rf1"] + s * p["c_fb"]),
        "eaout": (p["gm_ea"] * m * (fb - ref) + (p["g_ea"] + s * p["c_ea"]) * ea
                  + s * p["cs"] * (ea - sh) + s * p["c_gd6"] * (ea - gate)
                  + (p["g_gs_in"] + s * p["c_gs_in"]) * ea
                  - (p["g_ea_vin"] + s * p["c_ea_vin"]) * vin),
        "shunt": s * p["cs"] * (sh - ea) + (p["gm9"] + s * p["c_sh"]) * sh,
        "gate": (p["gm6"] * ea + (p["g_gs"] + s * p["c_gate"]) * gate
                 + s * p["c_gd6"] * (gate - ea) + s * p["c_gd_p"] * (gate - out)
                 + s * p["cc1"] * (gate - cz) + s * p["c_gs_p"] * (gate - vin)
                 - (p["g_gs_vin"] + s * p["c_gs_vin"]) * vin),
        "cz": s * p["cc1"] * (cz - gate) + (cz - out) / p["rz"],
        "out": (-p["gmp"] * (vin - gate) - p["gdsp"] * (vin - out)
                + s * p["c_gd_p"] * (out - gate) + (out - cz) / p["rz"]
                + (p["g_load"] + s * p["c_out"]) * out
                + (out - fb) * (1 / p["rf2"] + s * p["cf2"])),
    }


@pytest.mark.parametrize("frequency", [0.0, 3e4, 2e6])
def test_matrix_is_the_nodal_equations(frequency):
    p = typical()
    p["g_gs_in"], p["g_gs_vin"] = 3e-8, -2e-7
    rng = np.random.default_rng(7)
    s = 2j * np.pi * frequency
    count = len(loop.COLUMNS)
    v = dict(zip(loop.COLUMNS, rng.normal(size=count) + 1j * rng.normal(size=count)))
    w_m = 2 * np.pi * p["f_mirror"]
    v["mirror"] = (v["fb"] - v["vref"]) / (1 + s / w_m)

    g, c = loop.matrices(p)
    vector = np.array([v[name] for name in loop.COLUMNS])
    found = dict(zip(loop.NODES, (g + s * c) @ vector))
    expected = currents_leaving(p, v, s)
    assert found["mirror"] == pytest.approx(0, abs=1e-12 * p["gm6"])
    for node in expected:
        assert found[node] == pytest.approx(expected[node], rel=1e-9, abs=1e-15)


# KNOWN SECOND-ORDER LOOP
@pytest.mark.parametrize("a0, p1, p2", SETS)
@pytest.mark.parametrize("name", list(loop.LOOPS))
def test_second_order_loop_gain(name, a0, p1, p2):
    p = second_order(a0, p1, p2)
    f = np.logspace(-1, 9, 41)
    assert loop.loop_gain(p, name, f) == pytest.approx(two_pole(a0, p1, p2, f), rel=1e-6)


@pytest.mark.parametrize("a0, p1, p2", SETS)
def test_second_order_margin_and_crossover(a0, p1, p2):
    fc, margin = two_pole_reference(a0, p1, p2)
    found = loop.margins(second_order(a0, p1, p2))
    for name in loop.LOOPS:
        assert found[f"model_crossover_hz_{name}"] == pytest.approx(fc, rel=0.01)
        assert found[f"model_pm_deg_{name}"] == pytest.approx(margin, abs=0.5)
    assert found["model_pm_deg"] == pytest.approx(margin, abs=0.5)


def test_second_order_factor_two_is_seen():
    fc, margin = two_pole_reference(1000, 1e3, 1e6)
    p = second_order(1000, 1e3, 1e6)
    p["gm_ea"] *= 2
    found = loop.margins(p)
    assert abs(found["model_crossover_hz_outer"] / fc - 1) > 0.1
    assert abs(found["model_pm_deg_outer"] - margin) > 5


@pytest.mark.parametrize("a0, p1, p2", SETS)
def test_second_order_closed_loop_poles(a0, p1, p2):
    p = second_order(a0, p1, p2)
    found = loop.closed_loop_poles(p)
    expected = closed_loop_roots(a0, p1, p2)
    poles = found["model_closed_loop_poles_hz"]
    assert len(poles) == 3  # with the mirror pole, far away
    assert nearest(poles, 2) == pytest.approx(expected, rel=POLE_TOLERANCE)
    assert found["model_closed_loop_max_real_hz"] == pytest.approx(expected.real.max(),
                                                                   rel=POLE_TOLERANCE)
    assert found["model_closed_loop_rhp_count"] == 0

    # s^2 + (p1 + p2) s + p1 p2 (1 + a0), unless the pair is real and the mirror pole is the least damped
    if (p1 + p2) ** 2 < 4 * p1 * p2 * (1 + a0):
        damping = (p1 + p2) / (2 * math.sqrt(p1 * p2 * (1 + a0)))
        assert found["model_closed_loop_min_damping"] == pytest.approx(damping, rel=POLE_TOLERANCE)


def test_second_order_inner_loop_is_open():
    # With the EA input held nothing closes a loop, so the poles are the open-loop ones.
    found = loop.closed_loop_poles(second_order(1000, 1e3, 1e6), hold_ea_input=True)
    assert found["model_inner_loop_poles_hz"] == pytest.approx([-1e3, -1e6, -F_MIRROR], rel=1e-6)
    assert found["model_inner_loop_max_real_hz"] == pytest.approx(-1e3, rel=1e-6)
    assert found["model_inner_loop_rhp_count"] == 0


def test_third_order_right_half_plane():
    # 1000 over poles at 1 kHz, 200 kHz and 200 kHz closes with a pair in the right half plane.
    p = second_order(1000, 1e3, 2e5, p3=2e5)
    expected = closed_loop_roots(1000, 1e3, 2e5, 2e5)
    found = loop.closed_loop_poles(p)
    assert nearest(found["model_closed_loop_poles_hz"], 3) == pytest.approx(expected,
                                                                           rel=POLE_TOLERANCE)
    assert found["model_closed_loop_max_real_hz"] == pytest.approx(expected.real.max(),
                                                                   rel=POLE_TOLERANCE)
    assert found["model_closed_loop_max_real_hz"] > 0
    assert found["model_closed_loop_rhp_count"] == 2

    def phase(f):
        return sum(math.degrees(math.atan(f / corner)) for corner in (1e3, 2e5, 2e5))

    fc = brentq(lambda f: 1000 / math.prod(math.hypot(1, f / c) for c in (1e3, 2e5, 2e5)) - 1,
                1e3, 1e8)
    margins = loop.margins(p)
    assert margins["model_crossover_hz_outer"] == pytest.approx(fc, rel=0.01)
    assert margins["model_pm_deg_outer"] == pytest.approx(180 - phase(fc), abs=0.5)
    assert margins["model_pm_deg_outer"] < 0


@pytest.mark.parametrize("name", list(loop.LOOPS))
def test_second_order_open_loop_poles_zeros(name):
    found = loop.open_loop_poles_zeros(second_order(1000, 1e3, 1e6), name)
    assert found[f"model_poles_hz_{name}"] == pytest.approx([-1e3, -1e6, -F_MIRROR], rel=1e-6)
    # the mirror doublet's zero at twice its pole
    assert found[f"model_zeros_hz_{name}"] == pytest.approx([-2 * F_MIRROR], rel=1e-6)


# TYPICAL SET
@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("name", list(loop.LOOPS))
def test_return_ratio_is_the_determinant_ratio(name, index):
    p = typical(index)
    g, c = loop.matrices(p)
    g0, c0 = loop.matrices({**p, loop.LOOPS[name]: 0.0})
    f = np.array([10.0, 1e4, 1e6, 3e7])
    t = loop.loop_gain(p, name, f)
    for frequency, value in zip(f, t):
        s = 2j * np.pi * frequency
        ratio = (np.linalg.det(g[:, :loop.SIZE] + s * c[:, :loop.SIZE])
                 / np.linalg.det(g0[:, :loop.SIZE] + s * c0[:, :loop.SIZE]))
        assert 1 + value == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("name", list(loop.LOOPS))
def test_typical_poles_and_zeros_are_roots(name):
    p = typical()
    found = loop.open_loop_poles_zeros(p, name)
    zeros, poles = found[f"model_zeros_hz_{name}"], found[f"model_poles_hz_{name}"]
    assert len(zeros) == len(poles) - 1

    # T vanishes at its zeros and blows up at its poles, against |T| at the same |s| on the axis
    for zero in zeros:
        at_zero, on_axis = loop.loop_gain(p, name, np.array([zero / 1j, abs(zero)]))
        assert abs(at_zero) < 1e-9 * abs(on_axis)
    for pole in poles:
        near, on_axis = loop.loop_gain(p, name, np.array([pole * (1 + 1e-9) / 1j, abs(pole)]))
        assert abs(near) > 1e6 * abs(on_axis)


def assert_roots_of_determinant(p, poles):
    g, c = loop.matrices(p)
    for pole in poles:
        singular = np.linalg.svd(g[:, :loop.SIZE] + 2 * np.pi * pole * c[:, :loop.SIZE],
                                 compute_uv=False)
        assert singular[-1] < 1e-10 * singular[0]


@pytest.mark.parametrize("hold", [False, True])
def test_typical_closed_loop_poles_are_roots(hold):
    p = typical()
    found = loop.closed_loop_poles(p, hold)
    name = "model_inner_loop" if hold else "model_closed_loop"
    poles = found[f"{name}_poles_hz"]
    assert len(poles) == loop.SIZE  # every node has a capacitance
    assert_roots_of_determinant({**p, "gm_ea": 0.0} if hold else p, poles)
    assert found[f"{name}_max_real_hz"] == max(poles.real)


def test_capacitor_loop_without_ground_capacitance():
    # Cc1 alone between GATE and CZ leaves C singular without a node that lacks capacitance.
    p = second_order(1000, 1e3, 1e6)
    p["cc1"] = 16e-12
    found = loop.closed_loop_poles(p)
    poles = found["model_closed_loop_poles_hz"]
    assert len(poles) == 4  # EAOUT, OUT, the mirror and GATE against CZ
    assert_roots_of_determinant(p, poles)
    assert found["model_closed_loop_rhp_count"] == np.count_nonzero(poles.real > 0)

    # T of every loop has two open-loop poles in the right half plane and never circles -1,
    # which measure.margins.crossings reads as 305.6 deg.
    assert found["model_closed_loop_rhp_count"] == 2
    with pytest.raises(ModelError, match="all loop: margin 305.6 deg is above 180"):
        loop.margins(p)


def test_outer_loop_poles_are_the_inner_loop():
    p = typical()
    open_loop = loop.open_loop_poles_zeros(p, "outer")["model_poles_hz_outer"]
    inner = loop.closed_loop_poles(p, hold_ea_input=True)["model_inner_loop_poles_hz"]
    assert np.sort_complex(open_loop) == pytest.approx(np.sort_complex(inner), rel=1e-9)


# SUPPLY, LOAD AND NOISE
def test_second_order_output_impedance_and_psrr():
    p = second_order(1000, 1e3, 1e6)
    f = np.logspace(0, 8, 17)
    s = 2j * np.pi * f
    closed = 1 + two_pole(1000, 1e3, 1e6, f)
    z_open = 1 / (output_conductance(p) + s * p["c_out"])
    assert loop.output_impedance(p, f) == pytest.approx(z_open / closed, rel=1e-6)
    supply = (p["gmp"] + p["gdsp"]) * z_open / closed
    assert loop.psrr_db(p, f) == pytest.approx(-20 * np.log10(np.abs(supply)), abs=1e-6)


def test_second_order_regulation():
    p = second_order(1000, 1e3, 1e6)
    closed = output_conductance(p) * 1001
    found = loop.regulation(p)
    assert found["model_line_regulation_mv_per_v"] == pytest.approx(
        1e3 * (p["gmp"] + p["gdsp"]) / closed, rel=1e-6)
    assert found["model_load_regulation_mv_per_ma"] == pytest.approx(-1 / closed, rel=1e-6)


def test_second_order_line_regulation_with_supply_couplings():
    p = second_order(1000, 1e3, 1e6)
    p["g_ea_vin"], p["g_gs_vin"] = 3e-8, -1e-7
    gate = (p["g_gs_vin"] - p["gm6"] * p["g_ea_vin"] / p["g_ea"]) / p["g_gs"]
    held = (p["gmp"] + p["gdsp"] - p["gmp"] * gate) / output_conductance(p)
    found = loop.regulation(p)["model_line_regulation_mv_per_v"]
    assert found == pytest.approx(1e3 * held / 1001, rel=1e-6)


def test_second_order_noise():
    p = second_order(1000, 1e3, 1e6)
    for name, value in (("en_ea", 40e-9), ("en_gs", 20e-9), ("en_pass", 5e-9), ("en_div", 11e-9)):
        p[name] = value
    f = 100e3
    s = 2j * np.pi * f
    closed = 1 + two_pole(1000, 1e3, 1e6, f)
    z_open = 1 / (output_conductance(p) + s * p["c_out"])
    forward = forward_gain(p, f)
    expected = {
        "ea": abs(forward / closed) * p["en_ea"],
        "gs": abs(p["gmp"] * z_open / (p["g_gs"] * closed)) * p["gm6"] * p["en_gs"],
        "pass": abs(z_open / closed) * p["gmp"] * p["en_pass"],
        # the divider's source also drives OUT through rf2
        "div": abs((z_open / p["rf2"] - forward) / closed) * p["en_div"],
    }
    found = loop.output_noise(p, f)
    total = math.sqrt(sum(value**2 for value in expected.values()))
    assert found["model_noise_v_rthz"] == pytest.approx(total, rel=1e-6)
    for name, value in expected.items():
        assert found[f"model_noise_v_rthz_{name}"] == pytest.approx(value, rel=1e-6)
        assert found[f"model_noise_share_{name}"] == pytest.approx(value**2 / total**2, rel=1e-6)
    assert sum(found[f"model_noise_share_{name}"] for name in expected) == pytest.approx(1)


# DIVIDER DOUBLET
@pytest.mark.parametrize("c_fb", [0.0, 150e-15])
def test_divider_doublet(c_fb):
    p = {**typical(), "c_fb": c_fb}
    found = loop.quoted(p)
    zero = 1 / (2 * math.pi * 17.5e3 * 6e-12)
    pole = (1 / 12.5e3 + 1 / 17.5e3) / (2 * math.pi * (6e-12 + c_fb))
    assert found["model_zf_hz"] == pytest.approx(zero, rel=1e-9)
    assert found["model_pf_hz"] == pytest.approx(pole, rel=1e-9)
    if c_fb == 0:
        assert found["model_pf_hz"] / found["model_zf_hz"] == pytest.approx(30 / 12.5, rel=1e-9)

    # the FB row of the matrix has the same doublet
    f = loop.FREQUENCY
    measured_zero, measured_pole = divider_zero_pole(f, loop.divider_response(p, f))
    assert measured_zero == pytest.approx(zero, rel=0.01)
    assert measured_pole == pytest.approx(pole, rel=0.01)


def test_doublet_sweep_moves_as_one_over_factor():
    p = typical()
    factors = (0.54, 0.8, 1.0, 1.3, 1.60)
    rows = loop.doublet_sweep(p, factors)
    nominal = loop.quoted(p)
    assert [row["model_rc_factor"] for row in rows] == list(factors)
    for factor, row in zip(factors, rows):
        assert row["model_zf_hz"] == pytest.approx(nominal["model_zf_hz"] / factor, rel=1e-9)
        assert row["model_pf_hz"] == pytest.approx(nominal["model_pf_hz"] / factor, rel=1e-9)
        assert row["model_pf_over_crossover"] == pytest.approx(
            row["model_pf_hz"] / row["model_crossover_hz"], rel=1e-9)


def test_quoted_poles():
    p = typical()
    found = loop.quoted(p)
    output = (1e-7 + 10e-6 + 1 / 30e3) / (2 * math.pi * 200.8e-12)
    ea = (30e-6 + 1e-6) / (2 * math.pi * (0.1e-12 + 0.2e-12 + 10e-15 + 0.2e-12))
    assert found["model_output_pole_hz"] == pytest.approx(output, rel=1e-9)
    assert found["model_ea_pole_hz"] == pytest.approx(ea, rel=1e-9)
    assert found["model_crossover_hz"] == loop.margins(p)["model_crossover_hz_outer"]


# WORST CASE
@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_worst_margin_in_both_orders(order):
    sets = {"wide": second_order(1000, 1e3, 3e6), "narrow": second_order(1000, 1e3, 3e5)}
    worst = loop.worst_margin([(name, sets[name]) for name in order])
    assert worst["model_pm_case"] == "narrow"
    assert worst["model_pm_deg"] == pytest.approx(two_pole_reference(1000, 1e3, 3e5)[1], abs=0.5)
    assert worst["model_pm_deg"] < two_pole_reference(1000, 1e3, 3e6)[1] - 10


def test_worst_margin_looks_at_every_loop():
    cases = {"tt_50u": typical(0), "tt_5m": typical(1)}
    worst = loop.worst_margin(cases)
    every = [(loop.margins(p)[f"model_pm_deg_{name}"], case, name)
             for case, p in cases.items() for name in loop.LOOPS]
    assert (worst["model_pm_deg"], worst["model_pm_case"], worst["model_pm_loop"]) == min(every)


def test_worst_margin_needs_a_case():
    with pytest.raises(ModelError, match="no case"):
        loop.worst_margin({})


# LABELS AND COMMAND
def test_every_figure_is_labelled_model():
    found = loop.figures(typical())
    assert found and all(name.startswith("model_") for name in found)
    assert all(math.isfinite(value) for value in found.values())


def test_command_prints_model_figures():
    result = subprocess.run([sys.executable, "-m", "model.loop", str(CASES / "model_typical.json")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(line.startswith("model_") for line in lines)
    assert "model_closed_loop_rhp_count_tt_50u = 0" in lines


def test_command_fails_without_output_on_a_bad_table():
    result = subprocess.run([sys.executable, "-m", "model.loop", str(CASES / "model_nan.json")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "model:" in result.stderr


# PARAMETER TABLE
def test_read_typical_tables():
    tables = read_parameters(CASES / "model_typical.json")
    assert [(table.corner, table.load_a) for table in tables] == [("tt", 50e-6), ("tt", 5e-3)]
    assert set(tables[0].parameters) == set(NAMES)
    assert tables[0].parameters["cc1"] == 16e-12
    assert tables[1].parameters["gmp"] == 45e-3
    assert "not a simulation" in tables[0].note


def test_read_single_table():
    table, = read_parameters(CASES / "model_single.json")
    assert table.parameters == typical()


@pytest.mark.parametrize("name, message", [
    ("model_absent.json", "missing"),
    ("model_truncated.json", "not JSON"),
    ("model_missing_name.json", "missing parameter c_out"),
    ("model_unknown_name.json", "unknown parameter c_load"),
    ("model_text_value.json", "cs: '24p' is not a number"),
    ("model_nan.json", "c_sh: nan is not finite"),
    ("model_infinite.json", "gm6: inf is not finite"),
    ("model_negative_capacitance.json", "c_gate = .* must not be negative"),
    ("model_negative_conductance.json", "gdsp = .* must not be negative"),
    ("model_zero_resistance.json", "rz = 0 must be positive"),
])
def test_bad_table_raises(name, message):
    with pytest.raises(ModelError, match=message):
        read_parameters(CASES / name)


def test_supply_coupling_may_be_negative():
    p = typical()
    p["g_gs_vin"] = -2e-7
    assert check_parameters(p)["g_gs_vin"] == -2e-7


def test_model_checks_a_table_it_is_given():
    p = typical()
    p["cc1"] = -16e-12
    with pytest.raises(ModelError, match="cc1"):
        loop.margins(p)
