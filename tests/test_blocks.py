import re
from pathlib import Path

import numpy as np
import pytest

from model import loop
from model.blocks import (DECKS, G_LOAD, VREF, BlockError, Workspace, at, capacitance, crossing,
                          mirror_fit, noise_at, shunt_fit, small_signal, spiceinit,
                          static_output, top_level_wires)
from model.parameters import NAMES, read_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOP = ROOT / "ip" / "ldo.spice"
HEADER = CASES / "blocks_header.spice"
AC_FREQUENCY = np.logspace(1, 8, 71)       # ac dec 10 10 100meg
NOISE_FREQUENCY = np.logspace(3, 7, 41)    # noise dec 10 1k 10meg
SHUNT = ("c_ea", "cs", "gm9", "c_sh")
TYPICAL_SHUNT = {"g_ea": 1e-6, "c_ea": 0.1e-12, "cs": 24e-12, "gm9": 30e-6, "c_sh": 0.2e-12}


# HELPERS
def workspace(folder):
    return Workspace(folder, HEADER, TOP, TOP, 3.3)


def typical(index=0):
    return dict(read_parameters(CASES / "model_typical.json")[index].parameters)


def distinct():
    """Every parameter of the 50 uA table times its own factor, two VIN couplings negative."""
    p = typical()
    for index, name in enumerate(NAMES):
        p[name] *= 1 + 0.03 * index
    p["g_ea_vin"], p["c_gs_vin"] = -p["g_ea_vin"], -p["c_gs_vin"]
    p["g_load"] = G_LOAD
    return p


def shunt_admittance(f, g_ea, c_ea, cs, gm9, c_sh):
    s = 2j * np.pi * np.asarray(f)
    return g_ea + s * c_ea + s * cs * (gm9 + s * c_sh) / (gm9 + s * (cs + c_sh))


def shunt_invariants(c_ea, cs, gm9, c_sh):
    """What the EAOUT admittance alone determines: its high-frequency capacitance, the
    series capacitance of the pole and the pole's time constant."""
    total = cs + c_sh
    return np.array([c_ea + cs * c_sh / total, cs**2 / total, total / gm9])


def fraction(p):
    """How c_fb and c_out are shared between the decks that measure them."""
    return {"c_fb_divider": 0.4 * p["c_fb"], "c_out_divider": 0.01 * p["c_out"],
            "c_out_pass": 0.02 * p["c_out"]}


def block_tables(p):
    """The wrdata tables of every small-signal deck for a known parameter set.

    Each vector is -i(V) of the source that holds a port, so the current leaving that
    node into the block, written from the nodal equations of loop.matrices.
    """
    f = AC_FREQUENCY
    s = 2j * np.pi * f
    share = fraction(p)
    w_m = 2 * np.pi * p["f_mirror"]
    divider = 1 / p["rf2"] + s * p["cf2"]
    miller = 1 / (p["rz"] + 1 / (s * p["cc1"]))

    def ac(**vectors):
        return {"frequency": f, **vectors}

    def noise(name, density):
        return {"frequency": NOISE_FREQUENCY, name: np.full(len(NOISE_FREQUENCY), density)}

    return {
        "divider_out.dat": ac(y_fo=-divider, y_oo=divider + s * share["c_out_divider"]),
        "divider_fb.dat": ac(y_ff=1 / p["rf1"] + divider + s * share["c_fb_divider"]),
        "divider_noise.dat": noise("onoise_spectrum", p["en_div"]),
        "ea_fb.dat": ac(y_af=p["gm_ea"] * (1 + s / (2 * w_m)) / (1 + s / w_m),
                        y_ff=s * (p["c_fb"] - share["c_fb_divider"])),
        "ea_out.dat": ac(y_aa=shunt_admittance(f, *(p[name] for name in ("g_ea",) + SHUNT))),
        "ea_vin.dat": ac(y_av=-(p["g_ea_vin"] + s * p["c_ea_vin"])),
        "ea_noise.dat": noise("inoise_spectrum", p["en_ea"]),
        "gain_in.dat": ac(y_ga=p["gm6"] - s * p["c_gd6"],
                          y_aa=p["g_gs_in"] + s * (p["c_gs_in"] + p["c_gd6"])),
        "gain_out.dat": ac(y_gg=p["g_gs"] + s * (p["c_gate"] + p["c_gd6"]), y_ag=-s * p["c_gd6"]),
        "gain_vin.dat": ac(y_gv=-(p["g_gs_vin"] + s * p["c_gs_vin"])),
        "gain_noise.dat": noise("inoise_spectrum", p["en_gs"]),
        "pass_gate.dat": ac(y_gg=s * (p["c_gs_p"] + p["c_gd_p"]) + miller,
                            y_og=p["gmp"] - s * p["c_gd_p"], y_mg=-miller),
        "pass_out.dat": ac(y_oo=p["gdsp"] + s * (p["c_gd_p"] + share["c_out_pass"]),
                           y_go=-s * p["c_gd_p"]),
        "pass_vin.dat": ac(y_ov=-(p["gmp"] + p["gdsp"]), y_gv=-s * p["c_gs_p"]),
        "cout.dat": ac(y_c=s * (p["c_out"] - share["c_out_divider"] - share["c_out_pass"])),
        "pass_noise.dat": noise("inoise_spectrum", p["en_pass"]),
    }


class Finished:
    """A workspace whose decks have run already: run does nothing, table hands out the tables."""

    def __init__(self, tables):
        self.tables = tables
        self.runs = []

    def run(self, template, name, **params):
        self.runs.append(template)

    def table(self, name, rows=2):
        return self.tables[name]

    def value(self, name, vector):
        return float(self.tables[name][vector][0].real)


def reduced_matrix(p, f):
    """Y(s) of loop.matrices on FB, EAOUT, GATE, OUT and VIN, the other nodes eliminated."""
    g, c = loop.matrices(p)
    keep = [loop.INDEX[name] for name in ("fb", "eaout", "gate", "out")]
    gone = [loop.INDEX[name] for name in ("shunt", "cz", "mirror")]
    columns = keep + [loop.INDEX["vin"]]
    result = []
    for x in f:
        y = g + 2j * np.pi * x * c
        inner = np.linalg.solve(y[np.ix_(gone, gone)], y[np.ix_(gone, columns)])
        result.append(y[np.ix_(keep, columns)] - y[np.ix_(keep, gone)] @ inner)
    return np.array(result)


# WRDATA TABLES
def test_table_complex_ac(tmp_path):
    table = workspace(tmp_path).table(CASES / "blocks_ac.dat")
    w = 2 * np.pi * np.array([10, 100, 1e3, 1e4, 1e5, 1e6])
    assert sorted(table) == ["frequency", "y_af", "y_ff"]
    assert table["frequency"] == pytest.approx(w / (2 * np.pi), rel=1e-9, abs=0)
    assert table["y_af"].real == pytest.approx(np.full(6, 5.6e-5), rel=1e-9, abs=0)
    assert table["y_af"].imag == pytest.approx(-w * 1e-14, rel=1e-8, abs=0)
    assert table["y_ff"].real == pytest.approx(np.zeros(6), abs=1e-20)
    assert capacitance(at(table, "y_ff", 100e3)) == pytest.approx(1e-12, rel=1e-8, abs=0)


def test_table_dc_sweep(tmp_path):
    table = workspace(tmp_path).table(CASES / "blocks_dc.dat")
    assert sorted(table) == ["v(eaout)", "v-sweep"]
    assert not np.iscomplexobj(table["v(eaout)"])
    assert table["v-sweep"] == pytest.approx([0.48, 0.49, 0.50, 0.51, 0.52], abs=1e-12)
    assert crossing(table["v-sweep"], table["v(eaout)"], 0.6) == pytest.approx(0.505, abs=1e-9)


def test_table_operating_point(tmp_path):
    space = workspace(tmp_path)
    table = space.table(CASES / "blocks_op.dat", rows=1)
    assert table["beta"] == pytest.approx([0.4166666667], rel=1e-9, abs=0)
    assert space.value(CASES / "blocks_op.dat", "i_div") == pytest.approx(40e-6, rel=1e-9, abs=0)
    with pytest.raises(BlockError, match="garbled table"):
        space.table(CASES / "blocks_op.dat")


@pytest.mark.parametrize("name, message", [
    ("blocks_absent.dat", "file missing"),
    ("blocks_empty.dat", "empty file"),
    ("blocks_header_only.dat", "garbled table"),
    ("blocks_garbled.dat", "garbled number"),
    ("blocks_nan.dat", "NaN"),
    ("blocks_short_row.dat", "garbled table"),
])
def test_table_bad_file(tmp_path, name, message):
    with pytest.raises(BlockError, match=message):
        workspace(tmp_path).table(CASES / name)


# WORKSPACE SET-UP
def test_workspace_writes_spiceinit(tmp_path):
    workspace(tmp_path / "corner")
    lines = (tmp_path / "corner" / ".spiceinit").read_text().splitlines()
    assert "osdi /x/libs.tech/ngspice/osdi/psp103.osdi" in lines
    assert "osdi /x/libs.tech/ngspice/osdi/r3_cmc.osdi" in lines
    assert "set num_threads=1" in lines


def test_spiceinit_without_hv_models():
    with pytest.raises(BlockError, match="cornerMOShv"):
        spiceinit(CASES / "blocks_header_no_hv.spice")


@pytest.mark.parametrize("missing", ["header", "netlist", "top"])
def test_workspace_missing_file(tmp_path, missing):
    files = {"header": HEADER, "netlist": TOP, "top": TOP}
    files[missing] = tmp_path / "absent.spice"
    with pytest.raises(BlockError, match="file missing"):
        Workspace(tmp_path / "corner", files["header"], files["netlist"], files["top"], 3.3)


def test_top_level_wires():
    wires = top_level_wires(TOP)
    assert sorted(wires) == ["EAOUT", "EN", "FB", "FWD", "GATE", "HOLD_N", "IBIAS", "ISENSE", "PG", "RAIL",
                            "READY", "SS", "VB", "VOUT"]
    assert wires["FB"] == "XWFB FB 0 cparasitic c={20f+cextra}"
    for node, line in wires.items():
        assert re.fullmatch(rf"XW\w+ {node} 0 cparasitic c=\S+", line)


def test_every_deck_wire_is_in_the_top_level():
    wires = top_level_wires(TOP)
    for deck in sorted(DECKS.glob("*.sp")):
        for node in re.findall(r"@wire (\w+)@", deck.read_text()):
            assert node in wires, f"{deck.name}: no wire load {node}"


def test_top_level_without_wires(tmp_path):
    with pytest.raises(BlockError, match="no estimated wire loads"):
        top_level_wires(CASES / "blocks_top_no_wires.spice")
    with pytest.raises(BlockError, match="no estimated wire loads"):
        Workspace(tmp_path, HEADER, TOP, CASES / "blocks_top_no_wires.spice", 3.3)


def test_run_unknown_parameter(tmp_path):
    space = workspace(tmp_path)
    with pytest.raises(BlockError, match="no parameter"):
        space.run("divider.sp", "divider", v_out=1.2, v_gate=2.0)
    assert not (tmp_path / "divider.sp").exists()


# CROSSING
def test_crossing_rising():
    x = np.linspace(0, 1, 11)
    assert crossing(x, 2 * x + 0.1, 1.0) == pytest.approx(0.45, abs=1e-9)


def test_crossing_falling():
    x = np.linspace(0, 1, 11)
    assert crossing(x, 1.8 - 3 * x, 0.75) == pytest.approx(0.35, abs=1e-9)


def test_crossing_on_a_sample():
    assert crossing([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0) == pytest.approx(1.0, abs=1e-9)


def test_crossing_never_reached():
    with pytest.raises(BlockError, match="never reaches"):
        crossing(np.linspace(0, 1, 11), np.linspace(0.2, 0.7, 11), 0.8)


def test_crossing_twice_returns_the_first():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossing(x, y, 0.5) == pytest.approx(0.5, abs=1e-9)
    assert crossing(x[::-1], y[::-1], 0.5) == pytest.approx(3.5, abs=1e-9)


# READING AT A FREQUENCY
def test_capacitor_admittance():
    s = 2j * np.pi * AC_FREQUENCY
    table = {"frequency": AC_FREQUENCY, "y": 2e-6 + s * 3.3e-12}
    assert capacitance(at(table, "y", 100e3)) == pytest.approx(3.3e-12, rel=1e-9, abs=0)
    assert at(table, "y", 10).real == pytest.approx(2e-6, rel=1e-9, abs=0)


def test_at_nearest_point():
    table = {"frequency": np.array([10.0, 100.0, 1e3]), "y": np.array([1.0, 2.0, 3.0])}
    assert at(table, "y", 104) == 2.0
    with pytest.raises(BlockError, match="no sweep point near 300 Hz"):
        at(table, "y", 300)


def test_noise_at_interpolates_in_log_frequency():
    f = np.array([1e3, 4e4, 2.5e5, 1e7])
    table = {"frequency": f, "inoise_spectrum": 5e-9 + 2e-9 * np.log10(f)}
    assert noise_at(table) == pytest.approx(15e-9, rel=1e-9, abs=0)


# SHUNT AND MIRROR FITS
@pytest.mark.parametrize("scale", [1, 2])
def test_shunt_fit_admittance(scale):
    known = {name: scale * value for name, value in TYPICAL_SHUNT.items()}
    table = {"frequency": AC_FREQUENCY, "y_aa": shunt_admittance(AC_FREQUENCY, **known)}
    fitted = shunt_fit(table, known["g_ea"])
    expected = shunt_invariants(*(known[name] for name in SHUNT))
    assert shunt_invariants(*(fitted[name] for name in SHUNT)) == pytest.approx(expected, rel=0.01,
                                                                              abs=0)


@pytest.mark.xfail(strict=True, reason="y_aa determines three combinations of c_ea, cs, gm9 and "
                   "c_sh (shunt_invariants), so shunt_fit takes c_sh as zero and cannot return "
                   "the elements themselves")
@pytest.mark.parametrize("scale", [1, 2])
def test_shunt_fit_elements(scale):
    known = {name: scale * value for name, value in TYPICAL_SHUNT.items()}
    table = {"frequency": AC_FREQUENCY, "y_aa": shunt_admittance(AC_FREQUENCY, **known)}
    found = shunt_fit(table, known["g_ea"])
    for name in SHUNT:
        assert found[name] == pytest.approx(known[name], rel=0.01, abs=0), name


@pytest.mark.parametrize("scale", [1, 2])
def test_shunt_fit_lumps_the_shunt_node(scale):
    known = {name: scale * value for name, value in TYPICAL_SHUNT.items()}
    table = {"frequency": AC_FREQUENCY, "y_aa": shunt_admittance(AC_FREQUENCY, **known)}
    found = shunt_fit(table, known["g_ea"])
    c_high = known["c_ea"] + known["cs"] * known["c_sh"] / (known["cs"] + known["c_sh"])
    c_low = known["c_ea"] + known["cs"]
    pole = known["gm9"] / (known["cs"] + known["c_sh"])
    assert found["c_sh"] == 0
    assert found["c_ea"] == pytest.approx(c_high, rel=0.01, abs=0)
    assert found["cs"] == pytest.approx(c_low - c_high, rel=0.01, abs=0)
    assert found["gm9"] / found["cs"] == pytest.approx(pole, rel=0.01, abs=0)


def test_shunt_fit_rejects_a_resonance():
    s = 2j * np.pi * AC_FREQUENCY
    table = {"frequency": AC_FREQUENCY, "y_aa": 1e-4 + 1 / (1e3 + s * 1e-3 + 1 / (s * 1e-12))}
    with pytest.raises(BlockError, match="does not fit"):
        shunt_fit(table, 1e-4)


@pytest.mark.parametrize("f_mirror", [5e6, 30e6])
def test_mirror_fit(f_mirror):
    s = 2j * np.pi * AC_FREQUENCY
    w = 2 * np.pi * f_mirror
    table = {"frequency": AC_FREQUENCY, "y_af": 56e-6 * (1 + s / (2 * w)) / (1 + s / w)}
    assert mirror_fit(table, 56e-6)["f_mirror"] == pytest.approx(f_mirror, rel=0.01, abs=0)


def test_mirror_fit_rejects_a_zero():
    s = 2j * np.pi * AC_FREQUENCY
    table = {"frequency": AC_FREQUENCY, "y_af": 56e-6 * (1 + s / 1e3)}
    with pytest.raises(BlockError):
        mirror_fit(table, 56e-6)


# SMALL-SIGNAL PARAMETERS FROM KNOWN BLOCKS
@pytest.mark.parametrize("p", [typical(0), typical(1), distinct()], ids=["50u", "5m", "distinct"])
def test_block_tables_match_the_loop_matrix(p):
    tables = block_tables(p)

    def y(name, vector):
        return tables[name][vector]

    fb, ea, gate, out, vin = range(5)
    found = reduced_matrix(p, AC_FREQUENCY)
    expected = {
        (fb, fb): y("divider_fb.dat", "y_ff") + y("ea_fb.dat", "y_ff"),
        (fb, out): y("divider_out.dat", "y_fo"),
        (out, fb): y("divider_out.dat", "y_fo"),
        (ea, fb): y("ea_fb.dat", "y_af"),
        (ea, ea): y("ea_out.dat", "y_aa") + y("gain_in.dat", "y_aa"),
        (ea, gate): y("gain_out.dat", "y_ag"),
        (ea, vin): y("ea_vin.dat", "y_av"),
        (gate, ea): y("gain_in.dat", "y_ga"),
        (gate, gate): y("gain_out.dat", "y_gg") + y("pass_gate.dat", "y_gg"),
        (gate, out): y("pass_out.dat", "y_go") + y("pass_gate.dat", "y_mg"),
        (gate, vin): y("gain_vin.dat", "y_gv") + y("pass_vin.dat", "y_gv"),
        (out, gate): y("pass_gate.dat", "y_og") + y("pass_gate.dat", "y_mg"),
        (out, out): (y("divider_out.dat", "y_oo") + y("pass_out.dat", "y_oo")
                     + y("cout.dat", "y_c") - y("pass_gate.dat", "y_mg") + p["g_load"]),
        (out, vin): y("pass_vin.dat", "y_ov"),
    }
    for (row, column), value in expected.items():
        assert found[:, row, column] == pytest.approx(value, rel=1e-9, abs=1e-18), (row, column)


@pytest.mark.parametrize("p", [typical(0), typical(1), distinct()], ids=["50u", "5m", "distinct"])
def test_small_signal_returns_the_parameters(p):
    space = Finished(block_tables(p))
    found = small_signal(space, {"v_out": 1.2, "v_fb": 0.5, "v_ea": 0.8, "v_gate": 2.0}, 50e-6)
    assert sorted(found) == sorted(NAMES)
    assert space.runs == ["divider.sp", "ea_ac.sp", "gain_ac.sp", "pass_ac.sp"]

    # The tables are exact, so only the fitted parameters carry an error.
    for name in NAMES:
        if name not in SHUNT:
            tolerance = 0.01 if name == "f_mirror" else 1e-6
            assert found[name] == pytest.approx(p[name], rel=tolerance, abs=0), name
    assert (shunt_invariants(*(found[name] for name in SHUNT))
            == pytest.approx(shunt_invariants(*(p[name] for name in SHUNT)), rel=0.01, abs=0))



# STATIC OUTPUT FROM KNOWN CURVES
def test_static_output_through_linear_curves():
    gate = np.arange(0.5, 3.6 + 1e-9, 1e-3)
    ea = np.arange(0.2, 1.8 + 1e-9, 0.5e-3)
    fb = np.arange(0.48, 0.52 + 1e-9, 10e-6)
    space = Finished({
        "divider_op.dat": {"a": np.array([1.0]), "beta": np.array([12.5 / 30]),
                           "i_div": np.array([40e-6])},
        "pass_dc.dat": {"v-sweep": gate, "current": np.maximum(2e-3 * (2.5 - gate), 0.0)},
        "gain_dc.dat": {"v-sweep": ea, "v(gate)": 3.3 - 2 * (ea - 0.2)},
        "ea_dc.dat": {"v-sweep": fb, "v(eaout)": 0.8 + 100 * (fb - VREF)},
    })
    point = static_output(space, 50e-6)

    # 90 uA through the pass device, then back along the gain stage and the EA
    v_gate = 2.5 - 90e-6 / 2e-3
    v_ea = 0.2 + (3.3 - v_gate) / 2
    v_fb = VREF + (v_ea - 0.8) / 100
    assert point["v_gate"] == pytest.approx(v_gate, abs=1e-9)
    assert point["v_ea"] == pytest.approx(v_ea, abs=1e-9)
    assert point["v_fb"] == pytest.approx(v_fb, abs=1e-9)
    assert point["offset"] == pytest.approx(v_fb - VREF, abs=1e-9)
    assert point["v_out"] == pytest.approx(v_fb * 30 / 12.5, abs=1e-9)
    assert point["i_div"] == pytest.approx(40e-6, rel=1e-9, abs=0)
    assert space.runs[:2] == ["ea_dc.sp", "gain_dc.sp"]
