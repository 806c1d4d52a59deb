import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import LAYER, METALS  # noqa: E402
from draw import pins as pin_shapes  # noqa: E402

# PORT KINDS
# Direction and use of each port of the macro, as the port table of the regulator gives them.
KIND = {
    "VIN": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VOUT": ("OUTPUT", "POWER"),
    "VREF": ("INPUT", "ANALOG"),
    "IBIAS": ("INOUT", "ANALOG"),
    "EN": ("INPUT", "SIGNAL"),
    "READY": ("OUTPUT", "SIGNAL"),
}


def abstract(gds):
    """Outline, pins and obstructions of the one top cell of a GDS, in um.

    Pins are the pin shapes under each port's name. Every other shape of a metal is covered by
    one obstruction rectangle on that metal, which leaves out the pins of that metal.
    """
    tops = gdstk.read_gds(str(gds), unit=1e-6).top_level()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
    cell = tops[0]
    if not cell.polygons:
        raise ValueError(f"{gds}: the top cell {cell.name} has no shapes")
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise ValueError(f"{gds}: the lower left corner is at ({x0:g}, {y0:g}), not at the origin")
    pins = {}
    try:
        found = pin_shapes(cell)
    except ValueError as error:
        raise ValueError(f"{gds}: {error}")
    for port, metal, shapes in found:
        if port not in KIND:
            raise ValueError(f"{gds}: port {port} has no direction and use")
        pins.setdefault(port, []).extend((metal, shape) for shape in shapes)

    obstructions = []
    for metal in METALS:
        drawn = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER[metal]]
        pinned = [shape for shapes in pins.values() for layer, shape in shapes if layer == metal]
        rest = gdstk.boolean(drawn, pinned, "not") if pinned else drawn
        if rest:
            box = gdstk.Cell("rest")
            box.add(*rest)
            obstructions.append((metal, box.bounding_box()))
    return cell.name, (x1, y1), pins, obstructions


def lef(name, size, pins, obstructions):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;", "  SYMMETRY X Y ;"]
    for port in sorted(pins):
        direction, use = KIND[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, shape in pins[port]:
            (a, b), (c, d) = shape.bounding_box()
            lines += [f"      LAYER {metal} ;", f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;"]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, ((a, b), (c, d)) in obstructions:
        lines += [f"    LAYER {metal} ;", f"      RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;"]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: lef.py LAYOUT.gds OUTPUT.lef")
    try:
        name, size, pins, obstructions = abstract(sys.argv[1])
    except (OSError, ValueError) as error:
        raise SystemExit(f"lef.py: {error}")
    Path(sys.argv[2]).write_text(lef(name, size, pins, obstructions))
    print(f"{sys.argv[2]}: {name}, {size[0]:.1f} x {size[1]:.1f} um, {len(pins)} pins")
