import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMERIC = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "cgs_per_um", "cgg_per_um")
REQUIRED = ("device", *NUMERIC)
MIN_POINTS = 3  # per length
LENGTH_TOLERANCE = 1e-6  # relative


class TableError(ValueError):
    """The table file cannot be used as it stands."""


class RangeError(ValueError):
    """The request lies outside what the table covers."""


@dataclass(frozen=True)
class Point:
    vgs: float          # magnitude, V
    id_per_um: float    # A/um
    gm_id: float        # 1/V
    gm_gds: float
    cgs_per_um: float   # F/um
    cgg_per_um: float   # F/um


class GmIdTable:
    def __init__(self, path, device):
        self.path = Path(path)
        self.device = device
        self.curves = {}

        with open(self.path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [c for c in REQUIRED if c not in (reader.fieldnames or [])]
            if missing:
                raise TableError(f"{self.path}: missing columns {missing}")
            rows, devices = [], set()
            for number, row in enumerate(reader, start=2):
                devices.add(row["device"])
                if row["device"] == device:
                    rows.append(self._parse(row, number))

        if not rows:
            raise TableError(f"{self.path}: device {device!r} not in table (has {sorted(devices)})")

        for length in sorted({r["l_um"] for r in rows}):
            points = sorted((r for r in rows if r["l_um"] == length), key=lambda r: r["vgs"])
            if len(points) < MIN_POINTS:
                raise TableError(f"{self.path}: {device} L={length}u has {len(points)} points, "
                                 f"at least {MIN_POINTS} are needed")
            curve = {key: np.array([p[key] for p in points]) for key in NUMERIC[1:]}
            if np.any(np.diff(curve["vgs"]) <= 0):
                raise TableError(f"{self.path}: {device} L={length}u repeats a Vgs value")
            if np.any(np.diff(curve["id_per_um"]) <= 0):
                raise TableError(f"{self.path}: {device} L={length}u density does not rise with Vgs")
            self.curves[length] = curve

    def _parse(self, row, number):
        parsed = {"device": row["device"]}
        for key in NUMERIC:
            try:
                value = float(row[key])
            except (TypeError, ValueError):
                raise TableError(f"{self.path}:{number}: {key} = {row[key]!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{self.path}:{number}: {key} = {row[key]!r} is not finite")
            parsed[key] = value
        if parsed["id_per_um"] <= 0 or parsed["gm_id"] <= 0 or parsed["l_um"] <= 0:
            raise TableError(f"{self.path}:{number}: L, density and gm/ID must be positive")
        return parsed

    @property
    def lengths(self):
        return list(self.curves)

    def _curve(self, l_um):
        for length, curve in self.curves.items():
            if abs(length - l_um) <= LENGTH_TOLERANCE * length:
                return curve
        raise RangeError(f"{self.device}: L={l_um}u not in table (has {self.lengths})")

    @staticmethod
    def _interpolate(curve, index, x, value, name):
        # The abscissa must rise strictly over the slice and the value must lie inside it.
        if not x[0] <= value <= x[-1]:
            raise RangeError(f"{name} = {value:.6g} outside table range {x[0]:.6g} to {x[-1]:.6g}")
        point = {}
        for key, column in curve.items():
            column = column[index]
            if key == "id_per_um":
                point[key] = float(np.exp(np.interp(value, x, np.log(column))))
            else:
                point[key] = float(np.interp(value, x, column))
        return Point(**point)

    def at_gmid(self, l_um, gm_id):
        """Operating point at a target gm/ID, above the weak-inversion peak of gm/ID."""
        curve = self._curve(l_um)
        gmid = curve["gm_id"]
        start = int(np.argmax(gmid))
        stop = start + 1
        while stop < len(gmid) and gmid[stop] < gmid[stop - 1]:
            stop += 1
        if stop - start < 2:
            raise RangeError(f"{self.device} L={l_um}u: no falling gm/ID branch in table")
        index = np.arange(start, stop)[::-1]
        return self._interpolate(curve, index, gmid[index], gm_id, "gm/ID")

    def at_density(self, l_um, id_per_um):
        curve = self._curve(l_um)
        density = curve["id_per_um"]
        if not density[0] <= id_per_um <= density[-1]:
            raise RangeError(f"density {id_per_um:.6g} A/um outside table range "
                             f"{density[0]:.6g} to {density[-1]:.6g}")
        index = np.arange(len(density))
        return self._interpolate(curve, index, np.log(density), math.log(id_per_um), "log density")

    def gmid_at_density(self, l_um, id_per_um):
        return self.at_density(l_um, id_per_um).gm_id

    def at_vgs(self, l_um, vgs):
        curve = self._curve(l_um)
        index = np.arange(len(curve["vgs"]))
        return self._interpolate(curve, index, curve["vgs"], vgs, "|Vgs|")
