import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

from layout.rules import (LayoutError, drop_cut_lines, load, main, smallest_space, tie_distance,
                          vertical_edges)

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


# HELPERS
def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def write(path, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    cell.add(*shapes)
    library.write_gds(str(path))
    return path


def reach(tmp_path, shapes):
    return tie_distance(load(write(tmp_path / "case.gds", shapes)))


def space(tmp_path, layer, shapes, width, run, window=2.0):
    return smallest_space(load(write(tmp_path / "case.gds", shapes))[layer], width, run, window)


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


# LATCH-UP
@pytest.mark.parametrize("far, fails", [(25.0, True), (15.0, False)])
def test_tie_distance_known(tmp_path, far, fails):
    # N+ from far-2 to far um, tie from -1 to 0 um, so the far edge is far um from the tie
    shapes = tie(-1, 0, 0, 1) + [box(ACTIV, far - 2, 0, far, 1)]
    found = reach(tmp_path, shapes)
    assert far <= found <= far + 0.5
    result = run_script(write(tmp_path / "case.gds", shapes))
    assert result.returncode == (1 if fails else 0)
    line = next(line for line in result.stdout.splitlines() if "LU.b" in line)
    assert far <= float(re.search(r"up to ([0-9.]+) um", line).group(1)) <= far + 0.5
    assert ("FAIL" in line) == fails


def test_tie_distance_diagonal(tmp_path):
    shapes = tie(0, 0, 1, 1) + [box(ACTIV, 10, 10, 13, 14)]
    assert math.hypot(12, 13) <= reach(tmp_path, shapes) <= math.hypot(12, 13) + 0.5


@pytest.mark.parametrize("order", [(12.0, 25.0), (25.0, 12.0)])
def test_tie_distance_worst_of_two(tmp_path, order):
    shapes = tie(-1, 0, 0, 1)
    for far in order:
        shapes.append(box(ACTIV, far - 1, 0, far, 1))
    assert 25.0 <= reach(tmp_path, shapes) <= 25.5


@pytest.mark.parametrize("order", [(-16.0, 8.0), (8.0, -16.0)])
def test_tie_distance_nearest_tie(tmp_path, order):
    # ties on both sides of one N+ bar, the nearer one sets the figure
    shapes = [box(ACTIV, 0, 0, 2, 1)]
    for x in order:
        shapes += tie(x, 0, x + 1, 1) if x > 0 else tie(x - 1, 0, x, 1)
    assert 8.0 <= reach(tmp_path, shapes) <= 8.5


def test_nwell_exempt(tmp_path):
    shapes = tie(-1, 0, 0, 1) + [box(ACTIV, 4, 0, 5, 1), box(ACTIV, 40, 0, 42, 1),
                                 box(NWELL, 39, -1, 43, 2)]
    assert 5.0 <= reach(tmp_path, shapes) <= 5.5


def test_nwell_only(tmp_path):
    shapes = [box(ACTIV, 40, 0, 42, 1), box(NWELL, 39, -1, 43, 2)]
    assert reach(tmp_path, shapes) is None


def test_psd_in_nwell_is_no_tie(tmp_path):
    shapes = tie(-1, 0, 0, 1) + [box(NWELL, -2, -1, 1, 2), box(ACTIV, 4, 0, 5, 1)]
    assert reach(tmp_path, shapes) == math.inf
    assert run_script(tmp_path / "case.gds").returncode == 1


def test_p_plus_is_tie(tmp_path):
    # P+ Activ in the substrate is a tie of its own, even without a contact
    shapes = tie(-1, 0, 0, 1) + [box(ACTIV, 4, 0, 5, 1), box(ACTIV, 50, 0, 51, 1)] + tie(51, 0, 52, 1)
    assert 5.0 <= reach(tmp_path, shapes) <= 5.5


def test_nsd_block_is_no_n_plus(tmp_path):
    shapes = tie(-1, 0, 0, 1) + [box(ACTIV, 4, 0, 5, 1), box(ACTIV, 50, 0, 51, 1),
                                 box((7, 21), 49.7, -0.3, 51.3, 1.3)]
    assert 5.0 <= reach(tmp_path, shapes) <= 5.5


def test_slanted_n_plus(tmp_path):
    # the tip of a thin wedge falls between the sample points
    wedge = gdstk.Polygon([(20, 0.4), (25, 0.5), (20, 0.6)], layer=1, datatype=0)
    shapes = tie(-1, 0, 0, 1) + [wedge]
    assert 25.0 <= reach(tmp_path, shapes) <= 25.5


def test_ring_tie(tmp_path):
    # a guard ring is one polygon, its bounding box must not count as tie
    ring = gdstk.boolean(box(ACTIV, -30, -30, 30, 30), box(ACTIV, -29, -29, 29, 29), "not",
                         layer=1, datatype=0)
    implant = gdstk.boolean(box(PSD, -31, -31, 31, 31), box(PSD, -28, -28, 28, 28), "not",
                            layer=14, datatype=0)
    shapes = ring + implant + [box(ACTIV, -1, -1, 1, 1)]
    assert 29.0 <= reach(tmp_path, shapes) <= 29.5


# WIDE-METAL SPACING
@pytest.mark.parametrize("gap, fails", [(0.20, True), (0.30, False)])
def test_metal2_wide(tmp_path, gap, fails):
    shapes = [box(METAL2, 0, 0, 1, 5), box(METAL2, 1 + gap, 1, 1.2 + gap, 3)]
    assert space(tmp_path, METAL2, shapes, 0.39, 1.0) == pytest.approx(gap, abs=1e-3)
    result = run_script(tmp_path / "case.gds")
    assert result.returncode == (1 if fails else 0)
    line = next(line for line in result.stdout.splitlines() if "M2.e" in line)
    assert float(re.search(r"space ([0-9.]+) um", line).group(1)) == pytest.approx(gap, abs=1e-3)
    assert ("FAIL" in line) == fails


@pytest.mark.parametrize("rule, layer", [("M1.e", (8, 0)), ("M2.e", (10, 0)), ("M3.e", (30, 0)),
                                         ("M4.e", (50, 0)), ("M5.e", (67, 0))])
def test_layer_numbers(tmp_path, rule, layer):
    shapes = [box(layer, 0, 0, 1, 5), box(layer, 1.2, 1, 1.4, 3)]
    result = run_script(write(tmp_path / "case.gds", shapes))
    assert result.returncode == 1
    assert [line.split()[1] for line in result.stdout.splitlines() if "FAIL" in line] == [rule]


def test_metal2_wide_horizontal(tmp_path):
    shapes = [box(METAL2, 0, 0, 5, 1), box(METAL2, 1, -0.4, 3, -0.2)]
    assert space(tmp_path, METAL2, shapes, 0.39, 1.0) == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("order", [(0.30, 0.26), (0.26, 0.30)])
def test_metal2_worst_of_two(tmp_path, order):
    left, right = order
    shapes = [box(METAL2, 0, 0, 1, 5), box(METAL2, 1 + right, 1, 1.2 + right, 3),
              box(METAL2, -left - 0.2, 1, -left, 3)]
    assert space(tmp_path, METAL2, shapes, 0.39, 1.0) == pytest.approx(0.26, abs=1e-3)


def test_metal2_short_run(tmp_path):
    shapes = [box(METAL2, 0, 0, 1, 5), box(METAL2, 1.2, 1, 1.4, 1.8)]
    assert space(tmp_path, METAL2, shapes, 0.39, 1.0) == math.inf


def test_metal2_narrow_lines(tmp_path):
    shapes = [box(METAL2, 0, 0, 0.3, 5), box(METAL2, 0.52, 0, 0.82, 5)]
    assert space(tmp_path, METAL2, shapes, 0.39, 1.0) is None
    assert run_script(tmp_path / "case.gds").returncode == 0


def test_metal2_notch(tmp_path):
    # a slot 0.2 um wide and 3 um deep in one wide plate
    plate = gdstk.boolean(box(METAL2, 0, 0, 4, 5), box(METAL2, 1.9, 2, 2.1, 5), "not",
                          layer=10, datatype=0)
    assert space(tmp_path, METAL2, plate, 0.39, 1.0) == pytest.approx(0.2, abs=1e-3)


def test_metal2_ring(tmp_path):
    # the cut line that joins a hole to its outline is no space
    ring = gdstk.boolean(box(METAL2, 0, 0, 20, 20), box(METAL2, 5, 5, 15, 15), "not",
                         layer=10, datatype=0)
    assert space(tmp_path, METAL2, ring, 0.39, 1.0) == math.inf


def test_cut_lines_dropped():
    edges = np.array([(5, 0, 10, 1), (5, 2, 4, -1), (5, 20, 30, -1), (6, 0, 10, -1), (5, 8, 12, -1)])
    expected = [(5, 0, 2, 1), (5, 4, 8, 1), (5, 20, 30, -1), (6, 0, 10, -1), (5, 10, 12, -1)]
    assert sorted(map(tuple, drop_cut_lines(edges).tolist())) == sorted(expected)


def test_edge_facing():
    # clockwise and counter-clockwise outlines give the same facing
    for points in ([(0, 0), (2, 0), (2, 3), (0, 3)], [(0, 0), (0, 3), (2, 3), (2, 0)]):
        rows = sorted(map(tuple, vertical_edges([gdstk.Polygon(points)]).tolist()))
        assert rows == [(0, 0, 3, -1), (2, 0, 3, 1)]


def test_metal2_bridge_splits_run(tmp_path):
    # a bridge across the gap leaves two runs of 9.5 um, under the 10 um of M2.f
    shapes = [box(METAL2, 0, 0, 12, 19.5), box(METAL2, 12.5, 0, 13.5, 19.5),
              box(METAL2, 12, 9.5, 12.5, 10)]
    assert space(tmp_path, METAL2, shapes, 10.0, 10.0) == math.inf


def test_metal2_stub_keeps_run(tmp_path):
    # a stub that ends inside the gap does not split the 19.5 um run
    shapes = [box(METAL2, 0, 0, 12, 19.5), box(METAL2, 12.5, 0, 13.5, 19.5),
              box(METAL2, 12, 9.5, 12.3, 10)]
    assert space(tmp_path, METAL2, shapes, 10.0, 10.0) == pytest.approx(0.5, abs=1e-3)


def test_metal2_split_line(tmp_path):
    # one wide line drawn as two abutting rectangles
    shapes = [box(METAL2, 0, 0, 1, 1.5), box(METAL2, 0, 1.5, 1, 3), box(METAL2, 1.2, 0.5, 1.4, 2.5)]
    assert space(tmp_path, METAL2, shapes, 0.39, 1.0) == pytest.approx(0.2, abs=1e-3)


def test_metal2_no_wide_line(tmp_path):
    shapes = [box(METAL2, 0, 0, 1, 5), box(METAL2, 2, 0, 3, 5)]
    assert space(tmp_path, METAL2, shapes, 0.39, 1.0, 0.48) == math.inf
    assert space(tmp_path, METAL2, shapes, 10.0, 10.0) is None


def test_slanted_metal(tmp_path):
    # spacing to a slanted edge is not measured, so the file fails
    slanted = gdstk.Polygon([(1.2, 0), (1.6, 0), (1.6, 5), (1.4, 5)], layer=10, datatype=0)
    path = write(tmp_path / "case.gds", [box(METAL2, 0, 0, 1, 5), slanted])
    with pytest.raises(LayoutError):
        smallest_space(load(path)[METAL2], 0.39, 1.0, 0.48)
    assert run_script(path).returncode == 2


@pytest.mark.parametrize("gap, fails", [(0.20, True), (0.25, False)])
def test_metal1_wide(tmp_path, gap, fails):
    shapes = [box(METAL1, 0, 0, 0.35, 5), box(METAL1, 0.35 + gap, 0, 0.55 + gap, 5)]
    assert space(tmp_path, METAL1, shapes, 0.3, 1.0) == pytest.approx(gap, abs=1e-3)
    assert run_script(tmp_path / "case.gds").returncode == (1 if fails else 0)


@pytest.mark.parametrize("gap, fails", [(0.5, True), (0.7, False)])
def test_metal2_ten_micron(tmp_path, gap, fails):
    shapes = [box(METAL2, 0, 0, 12, 20), box(METAL2, 12 + gap, 2, 13 + gap, 14)]
    assert space(tmp_path, METAL2, shapes, 10.0, 10.0) == pytest.approx(gap, abs=1e-3)
    result = run_script(tmp_path / "case.gds")
    assert result.returncode == (1 if fails else 0)
    assert any("M2.f" in line and ("FAIL" in line) == fails for line in result.stdout.splitlines())


@pytest.mark.parametrize("gap, fails", [(4.0, True), (6.0, False)])
def test_topmetal2(tmp_path, gap, fails):
    shapes = [box(TOPMETAL2, 0, 0, 6, 60), box(TOPMETAL2, 6 + gap, 2, 8 + gap, 57)]
    assert space(tmp_path, TOPMETAL2, shapes, 5.0, 50.0, 10.0) == pytest.approx(gap, abs=1e-3)
    result = run_script(tmp_path / "case.gds")
    assert result.returncode == (1 if fails else 0)
    assert any("TM2.bR" in line and ("FAIL" in line) == fails for line in result.stdout.splitlines())


def test_topmetal2_short_run(tmp_path):
    shapes = [box(TOPMETAL2, 0, 0, 6, 60), box(TOPMETAL2, 10, 2, 12, 40)]
    assert run_script(write(tmp_path / "case.gds", shapes)).returncode == 0


# BAD INPUT
def test_missing_file(tmp_path):
    with pytest.raises(LayoutError):
        load(tmp_path / "absent.gds")
    assert run_script(tmp_path / "absent.gds").returncode == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(np.random.default_rng(7).integers(0, 256, 4096, dtype=np.uint8).tobytes())
    assert run_script(path).returncode == 2


def test_truncated_file(tmp_path):
    shapes = tie(-1, 0, 0, 1) + [box(ACTIV, 4, 0, 5, 1)]
    data = write(tmp_path / "whole.gds", shapes).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    assert run_script(path).returncode == 2


def test_zero_bytes(tmp_path):
    path = tmp_path / "zero.gds"
    path.write_bytes(b"")
    assert run_script(path).returncode == 2


def test_empty_library(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    assert run_script(path).returncode == 2


def test_empty_cell(tmp_path):
    assert run_script(write(tmp_path / "case.gds", [])).returncode == 2


def test_no_measured_layer(tmp_path):
    assert run_script(write(tmp_path / "case.gds", [box((5, 0), 0, 0, 1, 1)])).returncode == 2


def test_two_top_cells(tmp_path):
    library = gdstk.Library()
    library.new_cell("one").add(box(METAL2, 0, 0, 1, 1))
    library.new_cell("two").add(box(METAL2, 0, 0, 1, 1))
    library.write_gds(str(tmp_path / "two.gds"))
    assert run_script(tmp_path / "two.gds").returncode == 2


def test_bad_file_among_good(tmp_path):
    good = write(tmp_path / "good.gds", tie(-1, 0, 0, 1) + [box(ACTIV, 4, 0, 5, 1)])
    assert main([str(good), str(tmp_path / "absent.gds")]) == 2
    assert main([str(tmp_path / "absent.gds"), str(good)]) == 2


def test_no_arguments():
    assert run_script().returncode == 2


def test_flattened_reference(tmp_path):
    # an array of three devices, the last from 24 to 25 um
    library = gdstk.Library()
    device = library.new_cell("device")
    device.add(box(ACTIV, 0, 0, 1, 1))
    top = library.new_cell("top")
    top.add(*tie(-1, 0, 0, 1), gdstk.Reference(device, (4, 0), columns=3, rows=1, spacing=(10, 0)))
    library.write_gds(str(tmp_path / "ref.gds"))
    assert 25.0 <= tie_distance(load(tmp_path / "ref.gds")) <= 25.5


def test_nanometre_units(tmp_path):
    # the same layout stored in nanometres reads in micrometres
    library = gdstk.Library(unit=1e-9, precision=1e-9)
    top = library.new_cell("top")
    top.add(*[gdstk.Polygon(shape.points * 1000, layer=shape.layer, datatype=shape.datatype)
              for shape in tie(-1, 0, 0, 1) + [box(ACTIV, 23, 0, 25, 1)]])
    library.write_gds(str(tmp_path / "nm.gds"))
    assert 25.0 <= tie_distance(load(tmp_path / "nm.gds")) <= 25.5
