import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pcell  # noqa: E402
from pcell import ROOT, device, snap  # noqa: E402

# DEVICE SIZES
UNIT = dict(w="5u", l="9u", b="0")   # rhigh unit of Rf2 and Rf1, and of the dummies
CF2 = dict(w="40.8u", l="40.8u")     # one of two cap_cmim units

# ARRAY ORDER
# A is Rf2 (7 units), B is Rf1 (5 units), D a dummy tied to VSS. Slot 7 is the centre.
# The A offsets from the centre (-6 -4 -2 +1 +2 +4 +5) and the B offsets (-5 -3 -1 +3 +6)
# both sum to zero, so both resistors share the centroid. Seven units can't do that around
# the half-slot centre of a plain row of twelve, hence the third dummy in the middle.
ORDER = "DABABABDAABAABD"
RF2 = [1, 3, 5, 8, 9, 11, 12]   # chain order from OUT to FB
RF1 = [13, 10, 6, 4, 2]         # chain order from FB to VSS

# LAYERS
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)

PITCH = 6.0          # unit to unit, 1 um between bodies
TRACK_PITCH = 1.0
CAP_GAP = 3.0

top = gdstk.Cell("ldo_divider")


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                            layer=layer[0], datatype=layer[1]))


def boxes(cell, layer):
    return pcell.boxes(cell, layer, 1)


def place(cell, dx, dy):
    for polygon in cell.polygons:
        if polygon.datatype != 2:  # PCell pin shapes would become unnamed ports
            top.add(polygon.copy().translate(dx, dy))


def label(text, layer, x, y):
    rect((layer[0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=2))


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# RESISTOR ARRAY
unit = device("rhigh", **UNIT)
heads = boxes(unit, METAL1)
bottom_head, top_head = heads[0], heads[-1]
width = unit.bounding_box()[1][0] - unit.bounding_box()[0][0]
for slot in range(len(ORDER)):
    place(unit, slot * PITCH, 0)


def head_x(slot):
    return slot * PITCH + (bottom_head[0][0] + bottom_head[1][0]) / 2


top_edge = top_head[1][1]
bottom_edge = bottom_head[0][1]


def track_y(side, track):
    if side == "top":
        return top_edge + TRACK_PITCH * (track + 1)
    return bottom_edge - TRACK_PITCH * (track + 1)


def stub(slot, side, y):
    """Metal1 from a unit's head to height y."""
    x = head_x(slot)
    if side == "top":
        rect(METAL1, x - 0.2, top_head[0][1], x + 0.2, y + 0.2)
    else:
        rect(METAL1, x - 0.2, y - 0.2, x + 0.2, bottom_head[1][1])


# CHAIN
# Each unit is entered from the end where the last one left, so links alternate between
# the top and bottom channels. A link is a Metal2 track reached by Metal1 stubs.
chain = RF2 + RF1
nets = ["OUT"] + [f"N{index}" for index in range(1, 7)] + ["FB"] + [f"N{index}" for index in range(8, 12)] + ["VSS"]
tracks = {"N1": 0, "N3": 0, "N5": 0, "FB": 0, "N9": 1, "N11": 1,
          "OUT": 0, "N2": 0, "N4": 0, "N6": 0, "N8": 1, "N10": 1}
terminals = {}
for position, slot in enumerate(chain):
    entry, exit = ("bottom", "top") if position % 2 == 0 else ("top", "bottom")
    terminals.setdefault(nets[position], []).append((slot, entry))
    terminals.setdefault(nets[position + 1], []).append((slot, exit))

for net, ends in terminals.items():
    if net == "VSS":
        continue
    side = ends[0][1]
    y = track_y(side, tracks[net])
    xs = [head_x(slot) for slot, _ in ends]
    for slot, _ in ends:
        stub(slot, side, y)
        via1(head_x(slot), y)
    rect(METAL2, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

# SUBSTRATE TIES
# A ptap strip above and below the array, joined on Metal1 at both sides, is VSS.
# The dummies and the foot of Rf1 run straight to it under the tracks.
left = -1.5
right = (len(ORDER) - 1) * PITCH + width + 1.5
upper = track_y("top", 1) + 1.0
lower = track_y("bottom", 1) - 1.0
tie = device("ptap1", w=f"{snap(right - left):.3f}u", l="1u")
tie_box = boxes(tie, (1, 0))[0]
place(tie, left - tie_box[0][0], upper - tie_box[0][1])
place(tie, left - tie_box[0][0], lower - 1.0 - tie_box[0][1])
rect(METAL1, left, upper + 0.08, right, upper + 0.92)
rect(METAL1, left, lower - 0.92, right, lower - 0.08)
rect(METAL1, left, lower - 0.92, left + 0.8, upper + 0.92)
rect(METAL1, right - 0.8, lower - 0.92, right, upper + 0.92)
for slot, kind in enumerate(ORDER):
    if kind == "D":
        stub(slot, "top", upper + 0.3)
        stub(slot, "bottom", lower - 0.3)
for slot, side in terminals["VSS"]:
    if side == "bottom":
        stub(slot, side, lower - 0.3)
label("VSS", METAL1, left + 0.4, 0.0)

# CF2
# Both units hang below the array. Their Metal5 bottom plates are one OUT plate, and their
# TopMetal1 top plates are joined and reach FB over the array on TopMetal1.
cap = device("cmim", **CF2)
mim = boxes(cap, (36, 0))[0]
side = mim[1][0] - mim[0][0]
cap_top = lower - 1.0 - 2.5
cap_x = [left + 1.5, left + 1.5 + side + CAP_GAP]
for x in cap_x:
    place(cap, x - mim[0][0], cap_top - side - mim[0][1])
plate = boxes(cap, TOP_METAL1)[0]
inset = plate[0][0] - mim[0][0]
rect(METAL5, cap_x[0] - 0.6, cap_top - side - 0.6, cap_x[1] + side + 0.6, cap_top + 0.6)
rect(TOP_METAL1, cap_x[0] + side - inset - 1.0, cap_top - side / 2 - 5.0,
     cap_x[1] + inset + 1.0, cap_top - side / 2 + 5.0)

out_x = head_x(terminals["OUT"][0][0])
out_y = track_y("bottom", tracks["OUT"])
place(device("via_stack", b_layer="Metal2", t_layer="Metal5"), out_x, out_y)
rect(METAL5, out_x - 0.5, cap_top, out_x + 0.5, out_y + 0.3)

fb_slots = [slot for slot, _ in terminals["FB"]]
fb_x = (head_x(fb_slots[0]) + head_x(fb_slots[1])) / 2
fb_y = track_y("top", tracks["FB"])
place(device("via_stack", b_layer="Metal2", t_layer="TopMetal1"), fb_x, fb_y)
rect(TOP_METAL1, fb_x - 1.0, cap_top - 5.0, fb_x + 1.0, fb_y + 0.82)

# PORTS
label("OUT", METAL2, out_x, out_y)
label("FB", METAL2, head_x(fb_slots[0]) + 1.0, fb_y)

library = gdstk.Library("ldo_divider")
library.add(top)
output = ROOT / "build" / "layout" / "ldo_divider.gds"
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(output))
