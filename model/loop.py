import math
import sys

import control
import numpy as np

from measure.margins import MeasureError, gain_db, margin_and_crossover
from model.parameters import ModelError, check_parameters, read_parameters

NODES = ("fb", "eaout", "shunt", "gate", "cz", "out", "mirror")
SOURCES = ("vin", "vref")
COLUMNS = NODES + SOURCES
INDEX = {name: index for index, name in enumerate(COLUMNS)}
SIZE = len(NODES)

LOOPS = {"outer": "gm_ea", "all": "gmp"}  # loop: the controlled source whose return ratio it is
FREQUENCY = np.logspace(-1, 10, 551)     # 0.1 Hz to 10 GHz, 50 points a decade
GAIN_FREQUENCY = 10e3
PSRR_FREQUENCY = 10e3
NOISE_FREQUENCY = 100e3
RC_FACTORS = (0.54, 1.0, 1.60)          # spread of rf2 cf2 from ff_hot to ss_cold
NOISE_SOURCES = ("ea", "gs", "pass", "div")


# ADMITTANCE MATRIX
def matrices(p):
    """G and C of Y(s) = G + s C, one row a node (currents leaving it).

    Columns are NODES then SOURCES, so Y[:, :SIZE] v + Y[:, SIZE:] (v_in, v_ref) = 0.
    The extra node "mirror" carries v_mirror = (v_fb - v_ref)/(1 + s/w_m), and the two
    halves of the EA current then add up to gm_ea m(s) (v_fb - v_ref).
    """
    g = np.zeros((SIZE, len(COLUMNS)))
    c = np.zeros((SIZE, len(COLUMNS)))

    def term(row, column, conductance, capacitance=0.0):
        g[INDEX[row], INDEX[column]] += conductance
        c[INDEX[row], INDEX[column]] += capacitance

    def branch(row, other, conductance, capacitance=0.0):
        term(row, row, conductance, capacitance)
        term(row, other, -conductance, -capacitance)

    def source(row, plus, minus, transconductance):
        term(row, plus, transconductance)
        term(row, minus, -transconductance)

    # FB
    branch("fb", "out", 1 / p["rf2"], p["cf2"])
    term("fb", "fb", 1 / p["rf1"], p["c_fb"])

    # EAOUT
    source("eaout", "fb", "vref", p["gm_ea"] / 2)
    term("eaout", "mirror", p["gm_ea"] / 2)
    term("eaout", "eaout", p["g_ea"], p["c_ea"])
    branch("eaout", "shunt", 0.0, p["cs"])
    branch("eaout", "gate", 0.0, p["c_gd6"])
    term("eaout", "eaout", p["g_gs_in"], p["c_gs_in"])
    term("eaout", "vin", -p["g_ea_vin"], -p["c_ea_vin"])

    # SHUNT
    branch("shunt", "eaout", 0.0, p["cs"])
    term("shunt", "shunt", p["gm9"], p["c_sh"])

    # GATE
    term("gate", "eaout", p["gm6"])
    term("gate", "gate", p["g_gs"], p["c_gate"])
    branch("gate", "eaout", 0.0, p["c_gd6"])
    branch("gate", "out", 0.0, p["c_gd_p"])
    branch("gate", "cz", 0.0, p["cc1"])
    branch("gate", "vin", 0.0, p["c_gs_p"])
    term("gate", "vin", -p["g_gs_vin"], -p["c_gs_vin"])

    # CZ
    branch("cz", "gate", 0.0, p["cc1"])
    branch("cz", "out", 1 / p["rz"])

    # OUT
    source("out", "gate", "vin", p["gmp"])
    branch("out", "vin", p["gdsp"])
    branch("out", "gate", 0.0, p["c_gd_p"])
    branch("out", "cz", 1 / p["rz"])
    term("out", "out", p["g_load"], p["c_out"])
    branch("out", "fb", 1 / p["rf2"], p["cf2"])

    # MIRROR
    # The row is scaled by gm6 only to keep it of the order of the others. It must not
    # use gm_ea, which is set to 0 to hold the EA input.
    w_m = 2 * math.pi * p["f_mirror"]
    term("mirror", "mirror", p["gm6"], p["gm6"] / w_m)
    source("mirror", "vref", "fb", p["gm6"])
    return g, c


def _stack(g, c, f):
    s = 2j * np.pi * np.asarray(f)[:, None, None]
    return g + s * c


def _solve(y, rhs):
    try:
        return np.linalg.solve(y, rhs)
    except np.linalg.LinAlgError:
        raise ModelError("singular admittance matrix (a node without a DC path?)") from None


def _node_response(p, f, sources=None, currents=None):
    """Node voltages (frequency, node) for source voltages and currents injected into nodes."""
    g, c = matrices(p)
    y = _stack(g, c, f)
    rhs = np.zeros((len(f), SIZE), dtype=complex)
    for name, value in (sources or {}).items():
        rhs -= y[:, :, INDEX[name]] * value
    for name, value in (currents or {}).items():
        rhs[:, INDEX[name]] += value
    return _solve(y[:, :, :SIZE], rhs[:, :, None])[:, :, 0]


# LOOP GAIN
def _broken(p, loop):
    """Y0 with the loop's controlled source removed, its row and the source's row vector."""
    if loop not in LOOPS:
        raise ModelError(f"no loop {loop!r} (loops: {', '.join(LOOPS)})")
    g, c = matrices(p)
    g0, c0 = matrices({**p, LOOPS[loop]: 0.0})
    rows = np.flatnonzero(np.any(g[:, :SIZE] != g0[:, :SIZE], axis=1))
    if len(rows) != 1 or np.any(c != c0):
        raise ModelError(f"{LOOPS[loop]} is not one controlled source in the matrix")
    row = rows[0]
    return g0[:, :SIZE], c0[:, :SIZE], row, (g - g0)[row, :SIZE]


def loop_gain(p, loop, f=FREQUENCY):
    """Return ratio T(f) of the loop's controlled source, T(0) > 0 for negative feedback.

    "outer" breaks gm_ea (the outer loop alone) and "all" breaks gmp (every loop). The
    source is replaced by a unit current out of its node, and T = -(current it would
    give), so det Y = det Y0 (1 + T). f may be complex, s = j 2 pi f, to evaluate T off
    the imaginary axis.
    """
    p = check_parameters(p)
    g0, c0, row, control = _broken(p, loop)
    y0 = _stack(g0, c0, f)
    unit = np.zeros((len(f), SIZE, 1))
    unit[:, row] = 1.0
    return _solve(y0, unit)[:, :, 0] @ control


def margins(p, f=FREQUENCY):
    """Phase margin (worst crossing) and crossover (highest crossing) of each loop."""
    figures = {}
    for loop in LOOPS:
        try:
            margin, crossover = margin_and_crossover(f, loop_gain(p, loop, f))
        except MeasureError as error:
            raise ModelError(f"{loop} loop: {error}") from None
        figures[f"model_pm_deg_{loop}"] = margin
        figures[f"model_crossover_hz_{loop}"] = crossover
    figures["model_pm_deg"] = min(figures[f"model_pm_deg_{loop}"] for loop in LOOPS)
    return figures


def worst_margin(cases, f=FREQUENCY):
    """The lowest phase margin over every loop of every case, with where it was found.

    cases maps a name (for example "tt_50u") to a parameter table, or is a list of
    (name, parameters) pairs.
    """
    pairs = list(cases.items()) if isinstance(cases, dict) else list(cases)
    if not pairs:
        raise ModelError("no case to pick the worst margin from")
    worst = None
    for name, p in pairs:
        found = margins(p, f)
        for loop in LOOPS:
            margin = found[f"model_pm_deg_{loop}"]
            if worst is None or margin < worst["model_pm_deg"]:
                worst = {"model_pm_deg": margin, "model_pm_case": name, "model_pm_loop": loop}
    return worst


# POLES AND ZEROS
def _state_space(g, c, b=None, d=None):
    """(A, B, Cv, D) with d (G + sC)^-1 b = Cv (sI - A)^-1 B + D, and A alone if b is None.

    Nodes without capacitance have infinite poles, so they are eliminated first (a Schur
    complement of G). A capacitor loop with no capacitance to ground leaves C singular
    too: C is then rotated onto its eigenvectors and its null space eliminated the same way.
    """
    size = len(g)
    b = np.zeros(size) if b is None else np.asarray(b, dtype=float)
    d = np.zeros(size) if d is None else np.asarray(d, dtype=float)
    scale = np.abs(c).max()
    if scale == 0:
        raise ModelError("no capacitance anywhere, the network has no poles")
    if np.any(np.abs(c - c.T) > 1e-12 * scale):
        raise ModelError("capacitance matrix is not symmetric")

    # Capacitance-free nodes
    free = np.all(np.abs(c) <= 1e-15 * scale, axis=1)
    basis = np.eye(size)[:, np.concatenate([np.flatnonzero(~free), np.flatnonzero(free)])]
    dynamic = int(np.count_nonzero(~free))

    # Capacitance-free combinations
    block = basis[:, :dynamic].T @ c @ basis[:, :dynamic]
    values, vectors = np.linalg.eigh(block)
    if values.min() <= 1e-12 * values.max():
        order = np.argsort(-values)
        basis[:, :dynamic] = basis[:, :dynamic] @ vectors[:, order]
        dynamic = int(np.count_nonzero(values > 1e-12 * values.max()))

    gq = basis.T @ g @ basis
    cq = basis.T @ c @ basis
    bq = basis.T @ b
    dq = basis.T @ d
    k = dynamic
    g11, g12, g21, g22 = gq[:k, :k], gq[:k, k:], gq[k:, :k], gq[k:, k:]
    if size > k and np.linalg.cond(g22) > 1e14:
        raise ModelError("nodes without capacitance have no DC path, the matrix is singular")
    if size > k:
        into = np.linalg.solve(g22, np.column_stack([g21, bq[k:]]))
        back = np.linalg.solve(g22.T, dq[k:])
    else:
        into, back = np.zeros((0, k + 1)), np.zeros(0)
    g_reduced = g11 - g12 @ into[:, :k]
    b_reduced = bq[:k] - g12 @ into[:, k]
    d_reduced = dq[:k] - g21.T @ back
    feedthrough = float(back @ bq[k:])

    c11 = cq[:k, :k]
    a = -np.linalg.solve(c11, g_reduced)
    return a, np.linalg.solve(c11, b_reduced), d_reduced, feedthrough


def _zeros(a, b, c, d, low_gain):
    """Finite zeros (rad/s) of c (sI - a)^-1 b + d, from the zero dynamics.

    d counts as zero below 1e-12 of the gain at low frequency, which is rounding.
    """
    if abs(d) > 1e-12 * low_gain:
        return np.linalg.eigvals(a - np.outer(b, c) / d)

    # Relative degree k: the first Markov parameter c a^(k-1) b that is not zero
    rows = [c]
    while True:
        markov = rows[-1] @ b
        if abs(markov) > 1e-10 * np.linalg.norm(rows[-1]) * np.linalg.norm(b):
            break
        if len(rows) == len(a):
            raise ModelError("transfer is zero at every frequency")
        rows.append(rows[-1] @ a)
    degree = len(rows)
    if degree == len(a):
        return np.zeros(0, dtype=complex)

    # The zeros are the eigenvalues of a - b (c a^k)/(c a^(k-1) b) on the subspace where
    # c, c a, ..., c a^(k-1) vanish.
    stacked = np.array([row / np.linalg.norm(row) for row in rows])
    null = np.linalg.svd(stacked)[2][degree:].T
    dynamics = a - np.outer(b, rows[-1] @ a) / markov
    return np.linalg.eigvals(null.T @ dynamics @ null)


def _hz(roots):
    return np.array(sorted(np.asarray(roots) / (2 * np.pi), key=lambda x: (abs(x), x.imag)))


def open_loop_poles_zeros(p, loop):
    """Poles and zeros of T for one loop, in Hz as complex s/(2 pi), nearest the origin first."""
    p = check_parameters(p)
    g0, c0, row, control = _broken(p, loop)
    unit = np.zeros(SIZE)
    unit[row] = 1.0
    a, b, c, d = _state_space(g0, c0, unit, control)
    low = abs(loop_gain(p, loop, FREQUENCY[:1])[0])
    return {f"model_poles_hz_{loop}": _hz(np.linalg.eigvals(a)),
            f"model_zeros_hz_{loop}": _hz(_zeros(a, b, c, d, low))}


def closed_loop_poles(p, hold_ea_input=False):
    """Closed-loop poles in Hz, nearest the origin first, with the largest real part.

    With hold_ea_input the EA input is held (gm_ea = 0), which leaves the inner (Miller)
    loop alone.
    """
    p = check_parameters(p)
    name = "model_inner_loop" if hold_ea_input else "model_closed_loop"
    g, c = matrices({**p, "gm_ea": 0.0} if hold_ea_input else p)
    a = _state_space(g[:, :SIZE], c[:, :SIZE])[0]
    system = control.ss(a, np.zeros((len(a), 1)), np.zeros((1, len(a))), 0)
    _, damping, roots = control.damp(system, doprint=False)
    poles = _hz(roots)
    return {f"{name}_poles_hz": poles,
            f"{name}_max_real_hz": float(poles.real.max()),
            f"{name}_rhp_count": int(np.count_nonzero(poles.real > 0)),
            f"{name}_min_damping": float(damping.min())}


def quoted(p, f=FREQUENCY):
    """The poles and zeros that a designer quotes, in Hz.

    The EA pole takes Cs as a short, so c_sh joins EAOUT and gm9 sets its conductance,
    and counts c_gd6 once because Cc1 holds the gate near the crossover.
    """
    p = check_parameters(p)
    two_pi = 2 * math.pi
    z_f = 1 / (two_pi * p["rf2"] * p["cf2"]) if p["cf2"] > 0 else math.inf
    c_fb_total = p["cf2"] + p["c_fb"]
    p_f = (1 / p["rf1"] + 1 / p["rf2"]) / (two_pi * c_fb_total) if c_fb_total > 0 else math.inf
    crossover = margins(p, f)["model_crossover_hz_outer"]
    output = (p["g_load"] + p["gdsp"] + 1 / (p["rf1"] + p["rf2"])) / (two_pi * p["c_out"])
    ea = ((p["gm9"] + p["g_ea"] + p["g_gs_in"])
          / (two_pi * (p["c_ea"] + p["c_gs_in"] + p["c_gd6"] + p["c_sh"])))
    return {"model_zf_hz": z_f, "model_pf_hz": p_f,
            "model_output_pole_hz": output, "model_ea_pole_hz": ea,
            "model_crossover_hz": crossover, "model_pf_over_crossover": p_f / crossover}


def doublet_sweep(p, factors=RC_FACTORS, f=FREQUENCY):
    """The divider doublet and the loop with rf1 and rf2 scaled together by each factor.

    Every other parameter is held, so z_f and p_f move as 1/factor.
    """
    p = check_parameters(p)
    rows = []
    for factor in factors:
        scaled = {**p, "rf1": p["rf1"] * factor, "rf2": p["rf2"] * factor}
        row = {"model_rc_factor": factor, **quoted(scaled, f)}
        row["model_pm_deg"] = margins(scaled, f)["model_pm_deg"]
        rows.append(row)
    return rows


def divider_response(p, f=FREQUENCY):
    """v_fb/v_out of the FB row alone, OUT driven."""
    p = check_parameters(p)
    g, c = matrices(p)
    y = _stack(g, c, f)
    fb, out = INDEX["fb"], INDEX["out"]
    return -y[:, fb, out] / y[:, fb, fb]


# SUPPLY, LOAD AND NOISE
def supply_gain(p, f=FREQUENCY):
    """v_out/v_in, VREF held."""
    p = check_parameters(p)
    return _node_response(p, f, sources={"vin": 1.0})[:, INDEX["out"]]


def psrr_db(p, f=FREQUENCY):
    return -20 * np.log10(np.abs(supply_gain(p, f)))


def output_impedance(p, f=FREQUENCY):
    """v_out for a unit current into OUT, in ohm."""
    p = check_parameters(p)
    return _node_response(p, f, currents={"out": 1.0})[:, INDEX["out"]]


def regulation(p):
    """Line regulation dVout/dVin and load regulation dVout/dIload at DC."""
    dc = np.array([0.0])
    return {"model_line_regulation_mv_per_v": 1e3 * float(supply_gain(p, dc)[0].real),
            "model_load_regulation_mv_per_ma": -float(output_impedance(p, dc)[0].real)}


def output_noise(p, frequency=NOISE_FREQUENCY):
    """Output noise density, in V/rtHz, and each source's share of its power.

    en_ea enters as a voltage on VREF, which is gm_ea m(s) en_ea at EAOUT. en_gs, en_pass
    and en_div become the currents gm6 en_gs at GATE, gmp en_pass at OUT and
    en_div |1/rf1 + 1/rf2 + s (cf2 + c_fb)| at FB.
    """
    p = check_parameters(p)
    f = np.array([float(frequency)])
    s = 2j * math.pi * frequency
    out = INDEX["out"]
    divider = abs(1 / p["rf1"] + 1 / p["rf2"] + s * (p["cf2"] + p["c_fb"]))
    parts = {
        "ea": abs(_node_response(p, f, sources={"vref": p["en_ea"]})[0, out]),
        "gs": abs(_node_response(p, f, currents={"gate": p["gm6"] * p["en_gs"]})[0, out]),
        "pass": abs(_node_response(p, f, currents={"out": p["gmp"] * p["en_pass"]})[0, out]),
        "div": abs(_node_response(p, f, currents={"fb": divider * p["en_div"]})[0, out]),
    }
    power = sum(value**2 for value in parts.values())
    figures = {"model_noise_v_rthz": math.sqrt(power)}
    for name in NOISE_SOURCES:
        figures[f"model_noise_v_rthz_{name}"] = parts[name]
        figures[f"model_noise_share_{name}"] = parts[name]**2 / power if power > 0 else 0.0
    return figures


# SUMMARY
def figures(p, f=FREQUENCY):
    """Every scalar figure of the model for one parameter table."""
    p = check_parameters(p)
    result = margins(p, f)
    result.update(quoted(p, f))
    result["model_gain_10k_db"] = gain_db(f, loop_gain(p, "outer", f), GAIN_FREQUENCY)
    for hold in (False, True):
        stability = closed_loop_poles(p, hold)
        result.update({name: value for name, value in stability.items()
                       if not name.endswith("_poles_hz")})
    result["model_psrr_10k_db"] = float(psrr_db(p, np.array([PSRR_FREQUENCY]))[0])
    result.update(regulation(p))
    result.update(output_noise(p))
    return result


def load_tag(load):
    """50u, 1m5, 5m: the load names of the testbenches."""
    for unit, scale in (("m", 1e-3), ("u", 1e-6), ("n", 1e-9)):
        if load >= scale:
            text = f"{load / scale:.3g}"
            return text.replace(".", unit) if "." in text else text + unit
    return "0"


def main(argv):
    if len(argv) != 2:
        print("usage: python -m model.loop PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        tables = read_parameters(argv[1])
        cases = {}
        lines = []
        for table in tables:
            name = f"{table.corner}_{load_tag(table.load_a)}"
            cases[name] = table.parameters
            lines += [(f"{key}_{name}", value) for key, value in figures(table.parameters).items()]
        worst = worst_margin(cases)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key, value in lines:
        print(f"{key} = {value:.6g}")
    print(f"model_pm_deg = {worst['model_pm_deg']:.6g}")
    print(f"model_pm_worst = {worst['model_pm_case']}_{worst['model_pm_loop']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
