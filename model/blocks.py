import math
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

DECKS = Path(__file__).resolve().parent / "decks"
VREF = 0.5
G_LOAD = 1 / 10e6            # the benches' 10 Mohm beside the load sink
F_CONDUCTANCE = 10.0         # conductances are read here, far below every capacitor's corner
F_CAPACITANCE = 100e3        # capacitances are read here, far below the devices' own poles


class BlockError(Exception):
    pass


# RUNNING NGSPICE
class Workspace:
    """One folder, one corner: writes the decks and runs ngspice on them."""

    def __init__(self, folder, header, netlist, top, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.top = Path(top)
        self.vdd = float(vdd)
        for path in (self.header, self.netlist, self.top):
            if not path.is_file():
                raise BlockError(f"{path}: file missing")
        self.wires = top_level_wires(self.top)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit(self.header))

    def run(self, template, name, **params):
        """Run one deck, which leaves its results in wrdata files."""
        text = (DECKS / template).read_text()
        text = text.replace("@header@", str(self.header))
        text = text.replace("@netlist@", str(self.netlist))
        text = text.replace("@top@", str(self.top))
        for node, line in self.wires.items():
            text = text.replace(f"@wire {node}@", line)
        unfilled = re.search(r"@(header|netlist|top|wire \w+)@", text)
        if unfilled:
            raise BlockError(f"{template}: unfilled field {unfilled.group(0)}")
        defaults = re.search(r"^\.param cextra=0.*$", text, re.M)
        if not defaults:
            raise BlockError(f"{template}: no .param line to set")
        values = dict(re.findall(r"(\w+)=(\S+)", defaults.group(0)))
        unknown = set(params) - set(values)
        if unknown:
            raise BlockError(f"{template}: no parameter {sorted(unknown)}")
        values.update({key: f"{value:.9g}" for key, value in params.items()})
        values["vdd"] = f"{self.vdd:.9g}"
        line = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
        text = text.replace(defaults.group(0), line, 1)

        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        # A singular matrix in one step of a homotopy is a warning that ngspice recovers from (KLU
        # reports it on PSP's noise node); a run that does not recover ends in an error line.
        failed = [line for line in log.splitlines()
                  if re.search(r"\berror\b|timestep too small", line, re.I)]
        if result.returncode != 0 or failed:
            raise BlockError(f"{deck}: ngspice failed ({failed[:1] or result.returncode})")

    def value(self, name, vector):
        """One number from a wrdata file of an operating point."""
        return float(self.table(name, rows=1)[vector][0].real)

    def table(self, name, rows=2):
        """Read a wrdata file: the sweep and each named vector (complex where written so)."""
        path = self.folder / name
        if not path.is_file():
            raise BlockError(f"{path}: file missing")
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if not lines:
            raise BlockError(f"{path}: empty file")
        names = [name.lower() for name in lines[0]]
        try:
            data = [[float(x) for x in line] for line in lines[1:]]
        except ValueError:
            raise BlockError(f"{path}: garbled number") from None
        if len(data) < rows or any(len(row) != len(names) for row in data):
            raise BlockError(f"{path}: garbled table")
        data = np.array(data)
        if not np.all(np.isfinite(data)):
            raise BlockError(f"{path}: NaN or infinite value")

        columns = {names[0]: data[:, 0]}
        index = 1
        while index < len(names):
            if index + 1 < len(names) and names[index + 1] == names[index]:
                columns[names[index]] = data[:, index] + 1j * data[:, index + 1]
                index += 2
            else:
                columns[names[index]] = data[:, index]
                index += 1
        return columns


def spiceinit(header):
    """OSDI device models from the kit folder that the corner header points at."""
    match = re.search(r"^\.lib\s+(\S+)/models/cornerMOShv\.lib", header.read_text(), re.M)
    if not match:
        raise BlockError(f"{header}: no cornerMOShv.lib line to find the kit's OSDI models")
    osdi = Path(match.group(1)) / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def top_level_wires(top):
    """The estimated wire loads between blocks, as written in the top level, by node."""
    wires = {}
    for line in top.read_text().splitlines():
        match = re.match(r"^(XW\w+)\s+(\w+)\s+VSS\s+(cparasitic\s+c=\S+)", line)
        if match:
            wires[match.group(2)] = f"{match.group(1)} {match.group(2)} 0 {match.group(3)}"
    if not wires:
        raise BlockError(f"{top}: no estimated wire loads found")
    return wires


# DC CHAIN
def crossing(x, y, target):
    """x where the sampled curve y(x) first passes target, linearly interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - target
    sign = np.sign(y)
    hits = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    hits = [i for i in hits if y[i] != y[i + 1]]
    if not hits:
        raise BlockError(f"curve never reaches {target:.6g} (range {y.min() + target:.6g} "
                         f"to {y.max() + target:.6g})")
    i = hits[0]
    return x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def transfer_curves(space):
    """DC transfer of the EA (FB to EAOUT) and of the gain stage (EAOUT to GATE)."""
    space.run("ea_dc.sp", "ea_dc")
    space.run("gain_dc.sp", "gain_dc")
    return space.table("ea_dc.dat"), space.table("gain_dc.dat")


def static_output(space, load, curves=None):
    """Solve the blocks' DC curves around the loop for the output at one load current.

    The output is (VREF + offset)/beta, where the offset is the FB voltage, less VREF, at
    which the EA drives the gain stage to the gate voltage that the pass device needs for
    the load and the divider current.
    """
    ea, gain = curves or transfer_curves(space)

    v_out = 1.2
    for _ in range(3):
        space.run("divider.sp", "divider_dc", v_out=v_out, v_fb=VREF)
        beta, i_div = space.value("divider_op.dat", "beta"), space.value("divider_op.dat", "i_div")
        space.run("pass_dc.sp", "pass_dc", v_out=v_out)
        passing = space.table("pass_dc.dat")
        v_gate = crossing(passing["v-sweep"][::-1], passing["current"][::-1], load + i_div)
        v_ea = crossing(gain["v-sweep"], gain["v(gate)"], v_gate)
        v_fb = crossing(ea["v-sweep"], ea["v(eaout)"], v_ea)
        v_out = v_fb / beta

    point = {"v_out": v_out, "v_fb": v_fb, "v_ea": v_ea, "v_gate": v_gate,
             "beta": beta, "i_div": i_div, "offset": v_fb - VREF}
    return {name: float(value) for name, value in point.items()}


# SMALL-SIGNAL PARAMETERS
def at(table, vector, frequency):
    """Complex value of a vector at the sweep point nearest to a frequency."""
    f = table["frequency"]
    i = int(np.argmin(abs(np.log(f / frequency))))
    if abs(math.log(f[i] / frequency)) > 0.05:
        raise BlockError(f"no sweep point near {frequency:g} Hz")
    return table[vector][i]


def capacitance(y, frequency=F_CAPACITANCE):
    return y.imag / (2 * math.pi * frequency)


def shunt_fit(table, g_ea):
    """Fit the EA output admittance to g_ea + s c_ea + s cs gm9/(gm9 + s cs).

    The admittance fixes only three elements, so the SHUNT node's own capacitance c_sh is
    taken as zero and its share goes into c_ea and cs, which leaves the one-port unchanged.
    """
    f = table["frequency"]
    keep = (f >= 100) & (f <= 30e6)
    s = 2j * math.pi * f[keep]
    y = table["y_aa"][keep]

    def model(x):
        c_ea, cs, gm9 = np.exp(x)
        return g_ea + s * c_ea + s * cs * gm9 / (gm9 + s * cs)

    def residual(x):
        error = (model(x) - y) / abs(y)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([0.3e-12, 20e-12, 30e-6]))
    worst = float(np.max(abs(model(fit.x) - y) / abs(y)))
    if not fit.success or worst > 0.05:
        raise BlockError(f"EA output admittance does not fit the shunt branch (worst {worst:.1%})")
    c_ea, cs, gm9 = np.exp(fit.x)
    return {"c_ea": c_ea, "cs": cs, "gm9": gm9, "c_sh": 0.0}


def mirror_fit(table, gm_ea):
    """Pole of the mirror doublet from the EA transconductance gm_ea (1 + s/2wm)/(1 + s/wm).

    The fit stops at 10 MHz, above which the pair's gate-drain feedthrough takes over, and
    the extracted EA stays within 5 to 7 % of a single doublet up to there.
    """
    f = table["frequency"]
    keep = (f >= 1e3) & (f <= 10e6)
    s = 2j * math.pi * f[keep]
    y = table["y_af"][keep] / gm_ea

    def model(x):
        w = math.exp(x[0])
        return (1 + s / (2 * w)) / (1 + s / w)

    def residual(x):
        error = model(x) - y
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, [math.log(2 * math.pi * 30e6)])
    worst = float(np.max(abs(model(fit.x) - y)))
    if not fit.success or worst > 0.1:
        raise BlockError(f"EA transconductance does not fit the mirror doublet (worst {worst:.1%})")
    return {"f_mirror": math.exp(fit.x[0]) / (2 * math.pi)}


def noise_at(table, frequency=100e3):
    f = table["frequency"]
    vector = [name for name in table if name != "frequency"][0]
    return float(np.interp(math.log(frequency), np.log(f), table[vector].real))


def small_signal(space, op, load):
    """Every parameter of the loop model at one operating point."""
    p = {}

    # DIVIDER
    space.run("divider.sp", "divider", v_out=op["v_out"], v_fb=op["v_fb"])
    out = space.table("divider_out.dat")
    fb = space.table("divider_fb.dat")
    y_fo = at(out, "y_fo", F_CONDUCTANCE)
    p["rf2"] = -1 / y_fo.real
    p["rf1"] = 1 / (at(fb, "y_ff", F_CONDUCTANCE).real - 1 / p["rf2"])
    p["cf2"] = -capacitance(at(out, "y_fo", F_CAPACITANCE))
    c_fb = capacitance(at(fb, "y_ff", F_CAPACITANCE)) - p["cf2"]
    c_out = capacitance(at(out, "y_oo", F_CAPACITANCE)) - p["cf2"]
    p["en_div"] = noise_at(space.table("divider_noise.dat"))

    # ERROR AMPLIFIER
    space.run("ea_ac.sp", "ea_ac", v_fb=op["v_fb"], v_ea=op["v_ea"])
    ea_fb = space.table("ea_fb.dat")
    ea_out = space.table("ea_out.dat")
    ea_vin = space.table("ea_vin.dat")
    p["gm_ea"] = at(ea_fb, "y_af", F_CONDUCTANCE).real
    p.update(mirror_fit(ea_fb, p["gm_ea"]))
    c_fb += capacitance(at(ea_fb, "y_ff", F_CAPACITANCE))
    p["g_ea"] = at(ea_out, "y_aa", F_CONDUCTANCE).real
    p.update(shunt_fit(ea_out, p["g_ea"]))
    y_av = -at(ea_vin, "y_av", F_CAPACITANCE)
    p["g_ea_vin"] = -at(ea_vin, "y_av", F_CONDUCTANCE).real
    p["c_ea_vin"] = capacitance(y_av)
    p["en_ea"] = noise_at(space.table("ea_noise.dat"))

    # GAIN STAGE
    space.run("gain_ac.sp", "gain_ac", v_ea=op["v_ea"], v_gate=op["v_gate"])
    gain_in = space.table("gain_in.dat")
    gain_out = space.table("gain_out.dat")
    gain_vin = space.table("gain_vin.dat")
    p["gm6"] = at(gain_in, "y_ga", F_CONDUCTANCE).real
    p["c_gd6"] = -capacitance(at(gain_out, "y_ag", F_CAPACITANCE))
    p["g_gs_in"] = at(gain_in, "y_aa", F_CONDUCTANCE).real
    p["c_gs_in"] = capacitance(at(gain_in, "y_aa", F_CAPACITANCE)) - p["c_gd6"]
    p["g_gs"] = at(gain_out, "y_gg", F_CONDUCTANCE).real
    p["c_gate"] = capacitance(at(gain_out, "y_gg", F_CAPACITANCE)) - p["c_gd6"]
    p["g_gs_vin"] = -at(gain_vin, "y_gv", F_CONDUCTANCE).real
    p["c_gs_vin"] = -capacitance(at(gain_vin, "y_gv", F_CAPACITANCE))
    p["en_gs"] = noise_at(space.table("gain_noise.dat"))

    # PASS DEVICE, CC1 WITH RZ, OUTPUT CAPACITOR
    space.run("pass_ac.sp", "pass_ac", v_gate=op["v_gate"], v_out=op["v_out"])
    gate = space.table("pass_gate.dat")
    drain = space.table("pass_out.dat")
    p["gmp"] = at(gate, "y_og", F_CONDUCTANCE).real
    p["gdsp"] = at(drain, "y_oo", F_CONDUCTANCE).real
    p["c_gd_p"] = -capacitance(at(drain, "y_go", F_CAPACITANCE))
    miller = 1 / -at(gate, "y_mg", F_CAPACITANCE)
    p["rz"] = miller.real
    p["cc1"] = -1 / (2 * math.pi * F_CAPACITANCE * miller.imag)
    y_cc = -at(gate, "y_mg", F_CAPACITANCE)
    p["c_gs_p"] = capacitance(at(gate, "y_gg", F_CAPACITANCE) - y_cc) - p["c_gd_p"]
    c_out += capacitance(at(drain, "y_oo", F_CAPACITANCE)) - p["c_gd_p"]
    c_out += capacitance(at(space.table("cout.dat"), "y_c", F_CAPACITANCE))
    p["en_pass"] = noise_at(space.table("pass_noise.dat"))

    p["c_fb"] = c_fb
    p["c_out"] = c_out
    p["g_load"] = G_LOAD
    return p


# TRANSISTOR REFERENCE
LOAD_TAGS = {"50u": 50e-6, "5m": 5e-3}


def transistors(space):
    """The whole regulator on transistors: output, PSRR at 10 kHz and margins at 50 uA and 5 mA."""
    from measure.margins import MeasureError, margin_and_crossover

    space.run("reference_output.sp", "reference_output")
    space.run("reference_loop.sp", "reference_loop")
    figures = {}
    for tag, load in LOAD_TAGS.items():
        figures[("vout", load)] = space.value(f"reference_vout_{tag}.dat", "vout")
        psrr = space.table(f"reference_psrr_{tag}.dat")
        figures[("psrr_10k_db", load)] = -20 * math.log10(abs(at(psrr, "rejection", 10e3)))
        for loop in ("outer", "all"):
            response = space.table(f"reference_{loop}_{tag}.dat")
            name = "touter" if loop == "outer" else "tall"
            try:
                margin, crossover = margin_and_crossover(response["frequency"], response[name])
            except MeasureError as error:
                raise BlockError(f"reference_{loop}_{tag}.dat: {error}") from None
            figures[(f"pm_deg_{loop}", load)] = margin
            figures[(f"crossover_khz_{loop}", load)] = crossover / 1e3
    return figures
