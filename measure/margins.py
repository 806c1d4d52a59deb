import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class NoLead(MeasureError):
    """The divider's response does not rise with frequency, so it has no zero and pole to read."""


# FILE READING
def read_columns(path, count):
    """Read an ngspice wrdata file with a header line and count numbers a line, as an array."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if _numbers(lines[0].split()) is not None:
        raise MeasureError(f"{path}: first line is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = _numbers(line.split())
        if values is None or len(values) != count:
            raise MeasureError(f"{path}:{number}: expected {count} numbers, got {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than 2 data lines")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return data


def read_response(path):
    """Read an ngspice wrdata file (frequency, real, imaginary) as (f, complex)."""
    data = read_columns(path, 3)
    f = data[:, 0]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and strictly increasing")
    return f, data[:, 1] + 1j * data[:, 2]


def _numbers(fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


# LOOP GAIN
def unwrapped_phase_deg(t):
    """Phase of T in degrees, unwrapped from the lowest frequency."""
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 45:
        raise MeasureError(
            f"phase at the lowest frequency is {phase[0]:.1f} deg, not negative feedback")
    return phase


def crossings(f, t):
    """Unity-gain crossings as a list of (frequency, phase margin in degrees)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if np.any(t == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")
    phase = unwrapped_phase_deg(t)
    log_f = np.log10(f)
    log_gain = np.log10(np.abs(t))

    # Turns of the phase up through +180 (mod 360) while |T| > 1 are counterclockwise
    # encirclements of -1. A break that opens the pass device leaves Cc1 as a positive
    # feedforward loop, so T has a right-half-plane pole and the phase rises: the margin
    # is then read from the -1 point after that encirclement.
    turns = np.floor((phase + 180) / 360)
    encircled = np.concatenate(([0], np.cumsum(np.where(log_gain[1:] > 0, np.diff(turns), 0))))
    encircled = np.maximum(encircled, 0)

    found = []
    above = log_gain > 0
    for i in np.flatnonzero(above[:-1] != above[1:]):
        # log interpolation
        share = log_gain[i] / (log_gain[i] - log_gain[i + 1])
        frequency = 10 ** (log_f[i] + share * (log_f[i + 1] - log_f[i]))
        margin = 180 + phase[i] + share * (phase[i + 1] - phase[i]) - 360 * encircled[i]
        if margin > 180:
            raise MeasureError(f"margin {margin:.1f} deg is above 180, T does not circle -1 "
                               "as its open-loop poles need")
        found.append((frequency, margin))
    if not found:
        raise MeasureError("|T| never crosses 1 inside the data, margin undecided")
    return found


def worst_margin(f, t):
    return margin_and_crossover(f, t)[0]


def margin_and_crossover(f, t):
    """Worst margin over the crossings, and the highest crossing, which sets the bandwidth."""
    found = crossings(f, t)
    return min(margin for _, margin in found), found[-1][0]


def gain_db(f, t, frequency):
    """Loop gain in dB at one frequency, interpolated in log f."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"{frequency:g} Hz is outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    gain = 20 * np.log10(np.abs(np.asarray(t)))
    return float(np.interp(math.log10(frequency), np.log10(f), gain))


# FEEDBACK DIVIDER
def divider_zero_pole(f, h):
    """Zero and pole (Hz) of H = H0 (1 + s/z) / (1 + s/p).

    The end values give p/z = |H(inf)|/|H(0)|, so a parasitic cap at FB only
    moves |H(inf)| below 1. The centre sqrt(z p) is where |H| equals the
    geometric mean of the end values, the same point as the phase-lead peak.
    """
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(h))
    phase = np.degrees(np.angle(h))
    low, high = magnitude[0], magnitude[-1]
    if not high > low > 0:
        raise NoLead("divider shows no phase lead (|H| does not rise with frequency)")

    # The end values stand in for H(0) and H(inf) only if the phase has settled there.
    peak = phase.max()
    if max(abs(phase[0]), abs(phase[-1])) > 0.1 * peak:
        raise MeasureError("divider phase has not settled at the ends of the sweep")

    middle = math.log10(math.sqrt(low * high))
    log_f = np.log10(f)
    log_magnitude = np.log10(magnitude) - middle
    above = log_magnitude > 0
    steps = np.flatnonzero(above[:-1] != above[1:])
    if len(steps) != 1:
        raise MeasureError(f"divider |H| passes its mid value {len(steps)} times, expected once")
    i = steps[0]
    share = log_magnitude[i] / (log_magnitude[i] - log_magnitude[i + 1])
    centre = 10 ** (log_f[i] + share * (log_f[i + 1] - log_f[i]))
    ratio = high / low
    return centre / math.sqrt(ratio), centre * math.sqrt(ratio)
