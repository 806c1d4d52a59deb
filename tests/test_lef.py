from pathlib import Path

import gdstk
import pytest

from layout.lef import abstract, lef

METAL4, METAL4_PIN, METAL1 = (50, 0), (50, 2), (8, 0)


def write(path, shapes, labels, name="ldo"):
    cell = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for text, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=50, texttype=25))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def macro(tmp_path):
    # A 100 by 40 um block: a track of VIN whose last 4 um is its pin, and Metal1 inside
    shapes = [(METAL1, 0, 0, 100, 40), (METAL4, 10, 10, 100, 30), (METAL4_PIN, 96, 10, 100, 30)]
    return write(tmp_path / "ldo.gds", shapes, [("VIN", 98, 20)])


# KNOWN ANSWERS
def test_outline_pin_and_obstructions(tmp_path):
    name, size, pins, obstructions = abstract(macro(tmp_path))
    assert name == "ldo"
    assert size == pytest.approx((100, 40))
    assert list(pins) == ["VIN"]
    (metal, shape), = pins["VIN"]
    assert metal == "Metal4"
    assert [list(corner) for corner in shape.bounding_box()] == [[96, 10], [100, 30]]
    covered = dict(obstructions)
    assert [list(corner) for corner in covered["Metal1"]] == [[0, 0], [100, 40]]
    # The obstruction on Metal4 stops where the pin begins
    assert [list(corner) for corner in covered["Metal4"]] == [[10, 10], [96, 30]]


def test_text(tmp_path):
    text = lef(*abstract(macro(tmp_path)))
    assert "SIZE 100.000 BY 40.000 ;" in text
    assert "  PIN VIN\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "RECT 96.000 10.000 100.000 30.000 ;" in text
    assert text.rstrip().endswith("END LIBRARY")


# BROKEN INPUTS
def test_label_without_pin_shape_fails(tmp_path):
    path = write(tmp_path / "ldo.gds", [(METAL4, 0, 0, 100, 40)], [("VIN", 98, 20)])
    with pytest.raises(ValueError, match="no pin shape"):
        abstract(path)


def test_unknown_port_fails(tmp_path):
    path = write(tmp_path / "ldo.gds", [(METAL4, 0, 0, 100, 40), (METAL4_PIN, 96, 10, 100, 30)],
                 [("VDDX", 98, 20)])
    with pytest.raises(ValueError, match="no direction"):
        abstract(path)


def test_origin_off_the_corner_fails(tmp_path):
    path = write(tmp_path / "ldo.gds", [(METAL4, 5, 5, 100, 40), (METAL4_PIN, 96, 10, 100, 30)],
                 [("VIN", 98, 20)])
    with pytest.raises(ValueError, match="origin"):
        abstract(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        abstract(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ldo.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises((OSError, ValueError, RuntimeError)):
        abstract(path)
