import json
import math
from dataclasses import dataclass
from pathlib import Path


class ModelError(Exception):
    pass


# PARAMETER NAMES
POSITIVE = ("rf1", "rf2", "rz", "gm_ea", "gm9", "gm6", "gmp", "f_mirror")
NON_NEGATIVE = (
    "g_ea", "g_gs_in", "g_gs", "gdsp", "g_load",                        # conductances, S
    "c_fb", "c_ea", "cs", "c_sh", "c_gate", "c_gd6", "c_gs_in",         # capacitances, F
    "c_gs_p", "c_gd_p", "cc1", "c_out",
    "en_ea", "en_gs", "en_pass", "en_div",                              # V/rtHz at 100 kHz
)
# cf2 is the measured coupling from OUT to FB. Without a capacitor across Rf2, the rhigh
# chain's own distributed capacitance delays it and reads as a few fF below zero.
EITHER_SIGN = ("g_ea_vin", "c_ea_vin", "g_gs_vin", "c_gs_vin", "cf2")
NAMES = POSITIVE + NON_NEGATIVE + EITHER_SIGN
TABLE_KEYS = {"corner", "load_a", "parameters", "note"}


@dataclass
class Table:
    corner: str
    load_a: float
    parameters: dict
    note: str = ""


def _number(name, value):
    # bool is an int to Python, and a JSON true is no parameter value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name}: {value} is not finite")
    return value


def check_parameters(parameters):
    """Return the parameters as floats, or raise ModelError.

    Every name of NAMES must be present and no other. Resistances, transconductances
    and f_mirror must be positive, the other conductances, capacitances and noise
    densities must not be negative, and the couplings from VIN (*_vin) and cf2 may
    have either sign.
    """
    if not isinstance(parameters, dict):
        raise ModelError("parameters are not a table of names and values")
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(NAMES))
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(unknown)}")

    checked = {name: _number(name, parameters[name]) for name in NAMES}
    for name in POSITIVE:
        if checked[name] <= 0:
            raise ModelError(f"{name} = {checked[name]:g} must be positive")
    for name in NON_NEGATIVE:
        if checked[name] < 0:
            raise ModelError(f"{name} = {checked[name]:g} must not be negative")
    return checked


def _table(entry, where):
    if not isinstance(entry, dict):
        raise ModelError(f"{where}: not a table object")
    missing = sorted({"corner", "load_a", "parameters"} - set(entry))
    if missing:
        raise ModelError(f"{where}: missing key {', '.join(missing)}")
    unknown = sorted(set(entry) - TABLE_KEYS)
    if unknown:
        raise ModelError(f"{where}: unknown key {', '.join(unknown)}")
    corner = entry["corner"]
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"{where}: corner is not a name")
    load = _number(f"{where}: load_a", entry["load_a"])
    if load < 0:
        raise ModelError(f"{where}: load_a = {load:g} must not be negative")
    note = entry.get("note", "")
    if not isinstance(note, str):
        raise ModelError(f"{where}: note is not text")
    try:
        parameters = check_parameters(entry["parameters"])
    except ModelError as error:
        raise ModelError(f"{where}: {error}") from None
    return Table(corner, load, parameters, note)


def read_parameters(path):
    """Read a parameter file and return its tables as a list of Table.

    The file is JSON, either one table object or a list of them (one per load):

        {"corner": "tt", "load_a": 5e-05, "parameters": {"rf1": 12500.0, ...},
         "note": "optional text"}

    Values are in SI units (ohm, S, F, Hz, V/rtHz). ModelError is raised on a missing
    or unreadable file, an empty list, a missing or unknown key or parameter name, a
    value that is not a finite number (text, NaN, Infinity) and a value outside the
    range that check_parameters allows.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None

    entries = data if isinstance(data, list) else [data]
    if not entries:
        raise ModelError(f"{path}: no table")
    return [_table(entry, f"{path} table {index}") for index, entry in enumerate(entries)]
