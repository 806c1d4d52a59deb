"""Layer numbers and the drawing helpers that every layout script of the regulator shares.

A block script keeps only its own placement and matching: it makes a Block, places kit
PCells and Mos rows on it, joins them with rect and via, labels its ports with port, and
calls write. The layer numbers are those of the kit's layer map (SG13G2 Layout Rules,
section 3, the GDS layer table).
"""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pcell import ROOT, device, snap  # noqa: E402

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "nSDblock": (7, 21),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0),
    "PWellblock": (46, 21), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN = 2      # datatype of a pin shape on a metal
TEXT = 25    # texttype of a port's name on a metal

# CUTS
# name: (size, space, metal below, metal above, enclosure below, enclosure above)
CUT = {
    "Via1": (0.19, 0.22, "Metal1", "Metal2", 0.05, 0.05),
    "Via2": (0.19, 0.22, "Metal2", "Metal3", 0.05, 0.05),
    "Via3": (0.19, 0.22, "Metal3", "Metal4", 0.05, 0.05),
    "Via4": (0.19, 0.22, "Metal4", "Metal5", 0.05, 0.05),
    "TopVia1": (0.42, 0.42, "Metal5", "TopMetal1", 0.1, 0.42),
    "TopVia2": (0.9, 1.06, "TopMetal1", "TopMetal2", 0.5, 0.5),
}


def layer_of(layer):
    return LAYER[layer] if isinstance(layer, str) else layer


class Block:
    """The top cell of one block and the helpers that draw on it."""

    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.cache = {}

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = layer_of(layer)
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def kit(self, kind, **params):
        """A kit PCell, drawn once for each set of parameters, its texts removed."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = device(kind, **params)
            # PCell texts (sub!, well, model names) would name nets in the extraction
            cell.remove(*cell.labels)
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, dx, dy, rotation=0.0):
        """Copy a cell's shapes, less its pin shapes, which would become unnamed ports."""
        for polygon in cell.polygons:
            if polygon.datatype != PIN:
                self.cell.add(polygon.copy().rotate(rotation).translate(dx, dy))

    def via(self, cut, x, y, columns=1, rows=1, space=None):
        """A via array centred on (x, y) with its two metals enclosing it.

        Arrays of more than three rows and columns need the wider space of the rule b1 (0.29 um
        for Via1 to Via3), which space can give.
        """
        size, minimum, below, above, lower, upper = CUT[cut]
        space = minimum if space is None else space
        pitch = size + space
        width = columns * pitch - space
        height = rows * pitch - space
        for column in range(columns):
            for row in range(rows):
                cx = x - width / 2 + size / 2 + column * pitch
                cy = y - height / 2 + size / 2 + row * pitch
                self.square(cut, cx, cy, size / 2)
        self.rect(below, x - width / 2 - lower, y - height / 2 - lower, x + width / 2 + lower, y + height / 2 + lower)
        self.rect(above, x - width / 2 - upper, y - height / 2 - upper, x + width / 2 + upper, y + height / 2 + upper)

    def climb(self, x, y, low, high):
        """Single vias from metal low up to metal high at (x, y), each metal between on a pad of
        0.45 um square, above the minimum area of Metal2 to Metal5 (Mn.d)."""
        order = METALS.index(low), METALS.index(high)
        for index in range(order[0], order[1]):
            cut = next(name for name, value in CUT.items() if value[2] == METALS[index])
            self.via(cut, x, y)
            if 0 < index - order[0] + 1 < order[1] - order[0]:
                self.square(METALS[index + 1], x, y, 0.225)

    def via1(self, x, y, along="y"):
        """One Via1 with pads long enough for the minimum metal areas (M1.d, M2.d)."""
        self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if along == "y":
            self.rect("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        else:
            self.rect("Metal1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
        self.rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def via2(self, x, y):
        self.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.rect("Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def stack(self, bottom, upper, x, y):
        """The kit's via_stack PCell from metal bottom to metal upper, centred on (x, y)."""
        self.place(self.kit("via_stack", b_layer=bottom, t_layer=upper), snap(x), snap(y))

    def tap(self, kind, x0, x1, y0, height=1.0):
        """An ntap1 or ptap1 from x0 to x1 with its Activ's lower edge at y0."""
        cell = device(kind, w=f"{snap(x1 - x0):.3f}u", l=f"{height:g}u")
        (bx0, by0), _ = boxes(cell, LAYER["Activ"], 0)[0]
        self.place(cell, x0 - bx0, y0 - by0)

    def port(self, net, layer, x0, y0, x1, y1):
        """A port drawn as a metal rectangle, a pin shape over all of it and its name in the middle."""
        number, _ = layer_of(layer)
        self.rect(layer, x0, y0, x1, y1)
        self.rect((number, PIN), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=TEXT))

    def spines(self, spine_x, spine_ends, width, ports, pin_height, drop, overhang):
        """Metal3 spines over their terminals. A port's spine runs on past the bottom edge, where
        its pin is."""
        (_, bottom), _ = self.cell.bounding_box()
        edge = bottom - drop
        for net, x in spine_x.items():
            half = width(net) / 2
            high = max(spine_ends[net]) + overhang
            if net in ports:
                self.rect("Metal3", x - half, edge, x + half, high)
                self.port(net, "Metal3", x - half, edge, x + half, edge + pin_height)
            else:
                self.rect("Metal3", x - half, min(spine_ends[net]) - overhang, x + half, high)

    def write(self):
        """Write build/layout/NAME.gds with the block as its one top cell, flattened."""
        self.cell.flatten()
        library = gdstk.Library(f"written by layout/{self.name}.py", unit=1e-6, precision=1e-9)
        library.add(self.cell)
        output = ROOT / "build" / "layout" / f"{self.name}.gds"
        output.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(output))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"{output.relative_to(ROOT)}: {self.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
        return output


def boxes(cell, layer, axis=0):
    """Bounding boxes of a cell's shapes on one layer, sorted by their lower edge along axis (0 x, 1 y)."""
    layer = layer_of(layer)
    found = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted(found, key=lambda box: box[0][axis])


class Mos:
    """A kit transistor placed on a block with its widest Activ's lower left corner at (x, y).

    strips are its Metal1 source and drain strips from left to right, fingers its gates.
    """

    def __init__(self, block, kind, params, x, y):
        self.block = block
        cell = block.kit(kind, **params)
        active = max(boxes(cell, "Activ"), key=lambda box: box[1][0] - box[0][0])
        dx, dy = x - active[0][0], y - active[0][1]
        block.place(cell, dx, dy)
        self.x0, self.y0 = x, y
        self.x1 = active[1][0] + dx
        self.y1 = active[1][1] + dy
        self.strips = [((a[0] + dx, a[1] + dy), (b[0] + dx, b[1] + dy)) for a, b in boxes(cell, "Metal1")]
        self.fingers = [((a[0] + dx, a[1] + dy), (b[0] + dx, b[1] + dy)) for a, b in boxes(cell, "GatPoly")]
        self.middle = (self.y0 + self.y1) / 2

    def strip_x(self, index):
        (x0, _), (x1, _) = self.strips[index]
        return (x0 + x1) / 2

    def gate_bar(self, side):
        """Poly bar across every finger with a contact a finger, under a Metal1 bar; returns the bar."""
        rect = self.block.rect
        left, right = self.fingers[0][0][0], self.fingers[-1][1][0]
        if side == "top":
            y0 = self.fingers[0][1][1]
            y1 = y0 + 0.4
        else:
            y1 = self.fingers[0][0][1]
            y0 = y1 - 0.4
        rect("GatPoly", left, y0, right, y1)
        centre = (y0 + y1) / 2
        for (fx0, _), (fx1, _) in self.fingers:
            x = (fx0 + fx1) / 2
            rect("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        rect("Metal1", left + 0.05, centre - 0.13, right - 0.05, centre + 0.13)
        return left + 0.05, centre - 0.13, right - 0.05, centre + 0.13

    def to_bus(self, indices, side, bus_y0, bus_y1):
        """Run the chosen strips on Metal1 to a bus beyond the active, below or above."""
        for index in indices:
            (x0, y0), (x1, y1) = self.strips[index]
            if side == "bottom":
                self.block.rect("Metal1", x0, bus_y1, x1, y0 + 0.1)
            else:
                self.block.rect("Metal1", x0, y1 - 0.1, x1, bus_y0)

    def drain_bus(self, indices, y):
        """A Via1 on each chosen strip and a Metal2 bus through them at height y."""
        for index in indices:
            self.block.via1(self.strip_x(index), y)
        self.block.rect("Metal2", self.strip_x(indices[0]) - 0.15, y - 0.25, self.strip_x(indices[-1]) + 0.15, y + 0.25)


def pins(cell):
    """(port, metal, pin shapes) for each name of a port on a metal, from the pin shapes under it."""
    metal_of = {LAYER[metal][0]: metal for metal in METALS}
    found = []
    for label in cell.labels:
        if label.texttype != TEXT or label.layer not in metal_of:
            continue
        shapes = [polygon for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == (label.layer, PIN)
                  and gdstk.inside([label.origin], polygon)[0]]
        if not shapes:
            raise ValueError(f"port {label.text} of {cell.name} has no pin shape under its name")
        found.append((label.text, metal_of[label.layer], shapes))
    return found
