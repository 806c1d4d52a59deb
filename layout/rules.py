import math
import sys
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import LAYER  # noqa: E402

# LAYERS
ACTIV = LAYER["Activ"]
NSD_BLOCK = LAYER["nSDblock"]
PSD = LAYER["pSD"]
NWELL = LAYER["NWell"]
PWELL_BLOCK = LAYER["PWellblock"]

# LATCH-UP
# SG13G2 Layout Rules, section 7.2 Latch-up Guidelines, rule LU.b. We take N+ Activ,
# P+ Activ and PWell as the kit's KLayout DRC derives them: N+ is Activ without pSD or
# nSD:block, a substrate tie is Activ under pSD in PWell, and PWell is wherever neither
# NWell nor PWell:block is drawn.
TIE_REACH = 20.0
GRID = 0.25

# WIDE-METAL SPACING
# SG13G2 Layout Rules, sections 5.16 Metal1 (M1.e, M1.f), 5.17 Metal(n=2-5) (Mn.e, Mn.f)
# and 5.25 TopMetal2 (TM2.bR). TopMetal1 has no wide-line rule.
WIDE_RULES = [  # rule, layer name, GDS layer, width above, run above, space
    ("M1.e", "Metal1", LAYER["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", LAYER["Metal1"], 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", LAYER["Metal2"], 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", LAYER["Metal2"], 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", LAYER["Metal3"], 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", LAYER["Metal3"], 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", LAYER["Metal4"], 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", LAYER["Metal4"], 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", LAYER["Metal5"], 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", LAYER["Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", LAYER["TopMetal2"], 5.0, 50.0, 5.0),
]
TOLERANCE = 1e-4


class LayoutError(Exception):
    pass


def load(path):
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise LayoutError(f"cannot read GDS ({error})")
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{len(tops)} top cells, expected one")
    layers = {}
    for polygon in tops[0].get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    measured = [ACTIV] + [rule[2] for rule in WIDE_RULES]
    if not any(layer in layers for layer in measured):
        raise LayoutError(f"no Activ or metal shapes in top cell {tops[0].name}")
    return layers


# LATCH-UP MEASUREMENT
def distance_to(points, polygons):
    best = np.full(len(points), np.inf)
    for polygon in polygons:
        start = polygon.points
        step = np.roll(start, -1, axis=0) - start
        length = np.maximum((step ** 2).sum(axis=1), 1e-18)
        offset = points[:, None, :] - start[None, :, :]
        along = np.clip((offset * step).sum(axis=2) / length, 0.0, 1.0)
        gap = offset - along[:, :, None] * step
        best = np.minimum(best, np.sqrt((gap ** 2).sum(axis=2)).min(axis=1))
    best[np.array(gdstk.inside(points, polygons), dtype=bool)] = 0.0
    return best


def cell_centers(polygon):
    # Every cell that touches the polygon has its center within half a diagonal of it,
    # so growing the polygon by that much keeps them all.
    (x0, y0), (x1, y1) = polygon.bounding_box()
    xs = x0 + GRID * (np.arange(max(1, math.ceil((x1 - x0) / GRID))) + 0.5)
    ys = y0 + GRID * (np.arange(max(1, math.ceil((y1 - y0) / GRID))) + 0.5)
    points = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
    grown = gdstk.offset(polygon, GRID * math.sqrt(0.5) + 1e-3, join="miter")
    return points[np.array(gdstk.inside(points, grown), dtype=bool)]


def tie_distance(layers):
    """Largest distance of N+ Activ outside a well from a substrate tie, None without N+."""
    activ = layers.get(ACTIV, [])
    wells = layers.get(NWELL, []) + layers.get(PWELL_BLOCK, [])
    psd = layers.get(PSD, [])
    n_plus = gdstk.boolean(activ, psd + layers.get(NSD_BLOCK, []) + wells, "not")
    if not n_plus:
        return None
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), wells, "not")
    if not ties:
        return math.inf

    # The distance moves no faster than the point, so a cell's worst point is at most
    # half a diagonal farther than its center. Adding that keeps the figure an upper bound.
    points = np.concatenate([cell_centers(polygon) for polygon in n_plus])
    worst = 0.0
    for chunk in range(0, len(points), 4000):
        worst = max(worst, distance_to(points[chunk:chunk + 4000], ties).max())
    return worst + GRID * math.sqrt(0.5)


# WIDE-METAL MEASUREMENT
def manhattan(polygons, name):
    for polygon in polygons:
        step = np.roll(polygon.points, -1, axis=0) - polygon.points
        slanted = (np.abs(step[:, 0]) > 1e-9) & (np.abs(step[:, 1]) > 1e-9)
        if slanted.any():
            x, y = polygon.points[np.argmax(slanted)]
            raise LayoutError(f"slanted edge on {name} at ({x:.3f}, {y:.3f}), spacing not measured")
    return polygons


def vertical_edges(polygons):
    """Rows of x, low y, high y and facing (+1 when the shape lies to the left)."""
    rows = []
    for polygon in polygons:
        start = polygon.points
        end = np.roll(start, -1, axis=0)
        area = (start[:, 0] * end[:, 1] - end[:, 0] * start[:, 1]).sum()
        rise = end[:, 1] - start[:, 1]
        keep = (np.abs(end[:, 0] - start[:, 0]) < 1e-9) & (np.abs(rise) > 1e-9)
        facing = np.sign(rise[keep]) * np.sign(area)
        rows.append(np.column_stack([start[keep, 0], np.minimum(start[keep, 1], end[keep, 1]),
                                     np.maximum(start[keep, 1], end[keep, 1]), facing]))
    return np.concatenate(rows) if rows else np.zeros((0, 4))


def transpose(polygons):
    return [gdstk.Polygon(polygon.points[:, ::-1]) for polygon in polygons]


def drop_cut_lines(edges):
    """Edges less the parts where an edge facing the other way lies on the same line."""
    lines = {}
    for x, low, high, facing in edges:
        lines.setdefault((round(x * 1000), facing), []).append((low, high))
    rows = []
    for x, low, high, facing in edges:
        position = low
        for start, stop in sorted(lines.get((round(x * 1000), -facing), [])):
            if min(stop, high) > max(start, position):
                if start > position:
                    rows.append((x, position, start, facing))
                position = stop
        if high > position:
            rows.append((x, position, high, facing))
    return np.array(rows).reshape(-1, 4)


def facing_spaces(wide, metal, run, window):
    """Spaces under window from a wide edge to a metal edge facing it along x over a run above run.

    The cut line that joins a hole to its outline comes as two opposite edges on one line,
    and both are dropped. Nothing in a gap shields a pair, so a stub or island there, or
    a narrow arm leaving the wide part, leaves the run whole. This is the stricter reading
    of the rule.
    """
    edges = drop_cut_lines(vertical_edges(metal))
    edges = edges[np.argsort(edges[:, 0])]
    positions = edges[:, 0]
    spaces = []
    for x, low, high, facing in drop_cut_lines(vertical_edges(wide)):
        if facing > 0:
            first, last = np.searchsorted(positions, [x + 1e-6, x + window])
        else:
            first, last = np.searchsorted(positions, [x - window, x - 1e-6])
        candidates = edges[first:last]
        overlap = np.minimum(high, candidates[:, 2]) - np.maximum(low, candidates[:, 1])
        found = candidates[(candidates[:, 3] == -facing) & (overlap > run + TOLERANCE), 0]
        spaces += list(np.abs(found - x))
    return spaces


def smallest_space(shapes, width, run, window, name="metal"):
    """Smallest space beside a line wider than width over a run above run.

    None without such a line, infinity when no space under window faces it.
    """
    metal = gdstk.boolean(manhattan(shapes, name), [], "or")
    wide = gdstk.offset(gdstk.offset(metal, -width / 2, join="miter"), width / 2, join="miter")
    if not wide:
        return None
    spaces = (facing_spaces(wide, metal, run, window)
              + facing_spaces(transpose(wide), transpose(metal), run, window))
    return min(spaces, default=math.inf)


# REPORT
def check(path):
    layers = load(path)
    failed = False

    reach = tie_distance(layers)
    if reach is None:
        print(f"{path}  LU.b  no N+ Activ outside a well  pass")
    elif math.isinf(reach):
        failed = True
        print(f"{path}  LU.b  N+ Activ outside a well and no substrate tie  FAIL")
    else:
        failed |= reach > TIE_REACH
        verdict = "FAIL" if reach > TIE_REACH else "pass"
        print(f"{path}  LU.b  N+ Activ up to {reach:.2f} um from a substrate tie, "
              f"limit {TIE_REACH:g} um  {verdict}")

    for rule, name, layer, width, run, space in WIDE_RULES:
        if layer not in layers:
            print(f"{path}  {rule}  no {name}  pass")
            continue
        found = smallest_space(layers[layer], width, run, 2 * space, name)
        if found is None:
            print(f"{path}  {rule}  no {name} line wider than {width:g} um  pass")
        elif math.isinf(found):
            print(f"{path}  {rule}  {name} no space under {2 * space:g} um beside a line wider than "
                  f"{width:g} um  pass")
        else:
            failed |= found < space - TOLERANCE
            verdict = "FAIL" if found < space - TOLERANCE else "pass"
            print(f"{path}  {rule}  {name} space {found:.3f} um beside a line wider than {width:g} um, "
                  f"needs {space:g} um  {verdict}")
    return failed


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            if check(path):
                status = max(status, 1)
        except LayoutError as error:
            print(f"{path}  {error}  FAIL", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
