import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import Block, Mos  # noqa: E402

# DEVICE SIZES
UNIT = dict(w="5u", l="9u", b="0")   # rhigh unit of Rf2 and Rf1, and of the dummies
CF2 = dict(w="40.8u", l="40.8u")     # one of two cap_cmim units
SWITCH = dict(w="100u", l="0.45u", ng="10")   # MF, ten fingers of 10 um

# ARRAY ORDER
# A is Rf2 (7 units), B is Rf1 (5 units), D a dummy tied to VSS. Slot 7 is the centre.
# The A offsets from the centre (-6 -4 -2 +1 +2 +4 +5) and the B offsets (-5 -3 -1 +3 +6)
# both sum to zero, so both resistors share the centroid. Seven units can't do that around
# the half-slot centre of a plain row of twelve, hence the third dummy in the middle.
ORDER = "DABABABDAABAABD"
RF2 = [1, 3, 5, 8, 9, 11, 12]   # chain order from OUT to FB
RF1 = [13, 10, 6, 4, 2]         # chain order from FB to VSS

PITCH = 6.0          # unit to unit, 1 um between bodies
TRACK_PITCH = 1.0
CAP_GAP = 3.0
SWITCH_GAP = 3.5     # MF's Activ to the left end of the array's ties
SWITCH_Y = -1.6      # lower edge of MF's Activ, its gate bar and oxide clear of the lower tie

block = Block("ldo_divider")
rect, place, via1 = block.rect, block.place, block.via1


def boxes(cell, layer):
    return draw.boxes(cell, layer, 1)


# RESISTOR ARRAY
unit = block.kit("rhigh", **UNIT)
heads = boxes(unit, "Metal1")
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
        rect("Metal1", x - 0.2, top_head[0][1], x + 0.2, y + 0.2)
    else:
        rect("Metal1", x - 0.2, y - 0.2, x + 0.2, bottom_head[1][1])


# CHAIN
# Each unit is entered from the end where the last one left, so links alternate between
# the top and bottom channels. A link is a Metal2 track reached by Metal1 stubs.
chain = RF2 + RF1
nets = ["OUT"] + [f"N{index}" for index in range(1, 7)] + ["FB"] + [f"N{index}" for index in range(8, 12)] + ["FOOT"]
tracks = {"N1": 0, "N3": 0, "N5": 0, "FB": 0, "N9": 1, "N11": 1,
          "OUT": 0, "N2": 0, "N4": 0, "N6": 0, "N8": 1, "N10": 1, "FOOT": 1}
terminals = {}
for position, slot in enumerate(chain):
    entry, exit = ("bottom", "top") if position % 2 == 0 else ("top", "bottom")
    terminals.setdefault(nets[position], []).append((slot, entry))
    terminals.setdefault(nets[position + 1], []).append((slot, exit))

for net, ends in terminals.items():
    side = ends[0][1]
    y = track_y(side, tracks[net])
    xs = [head_x(slot) for slot, _ in ends]
    for slot, _ in ends:
        stub(slot, side, y)
        via1(head_x(slot), y)
    rect("Metal2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

# FOOT SWITCH
# MF stands left of the array between the tie strips, with its gate bar below, its sources
# rising to the upper strip and its drains on a Metal2 bus that joins the foot of Rf1 on its
# bottom track.
left = -1.5
right = (len(ORDER) - 1) * PITCH + width + 1.5
upper = track_y("top", 1) + 1.0
lower = track_y("bottom", 1) - 1.0
switch_cell = block.kit("nmosHV", **SWITCH)
(activ_x0, _), (activ_x1, _) = max(draw.boxes(switch_cell, "Activ"), key=lambda box: box[1][0] - box[0][0])
switch = Mos(block, "nmosHV", SWITCH, left - SWITCH_GAP - (activ_x1 - activ_x0), SWITCH_Y)
gate = switch.gate_bar("bottom")
rect("ThickGateOx", switch.x0 - 0.5, gate[1] - 0.5, switch.x1 + 0.5, switch.y1 + 0.6)
tie_left = switch.x0 - 1.5

sources = list(range(0, len(switch.strips), 2))
drains = list(range(1, len(switch.strips), 2))
switch.to_bus(sources, "top", upper + 0.08, upper + 0.92)
foot_y = track_y("bottom", tracks["FOOT"])
drain_y = switch.y0 + 0.5
jog_x = switch.x1 + 0.8
switch.drain_bus(drains, drain_y)
rect("Metal2", switch.strip_x(drains[-1]), drain_y - 0.25, jog_x + 0.2, drain_y + 0.25)
rect("Metal2", jog_x - 0.2, foot_y - 0.2, jog_x + 0.2, drain_y + 0.25)
rect("Metal2", jog_x - 0.2, foot_y - 0.2, head_x(terminals["FOOT"][0][0]), foot_y + 0.2)

# SUBSTRATE TIES
# A ptap strip above and below the array, joined on Metal1 at both sides, is VSS. The strips
# run on to the left past the foot switch, so that they tie its substrate too. The dummies run
# straight to them under the tracks.
tie = block.kit("ptap1", w=f"{draw.snap(right - tie_left):.3f}u", l="1u")
tie_box = boxes(tie, "Activ")[0]
place(tie, tie_left - tie_box[0][0], upper - tie_box[0][1])
place(tie, tie_left - tie_box[0][0], lower - 1.0 - tie_box[0][1])
rect("Metal1", tie_left, upper + 0.08, right, upper + 0.92)
rect("Metal1", tie_left, lower - 0.92, right, lower - 0.08)
rect("Metal1", tie_left, lower - 0.92, tie_left + 0.8, upper + 0.92)
rect("Metal1", left, lower - 0.92, left + 0.8, upper + 0.92)
rect("Metal1", right - 0.8, lower - 0.92, right, upper + 0.92)
for slot, kind in enumerate(ORDER):
    if kind == "D":
        stub(slot, "top", upper + 0.3)
        stub(slot, "bottom", lower - 0.3)

# CF2
# Both units hang below the array. Their Metal5 bottom plates are one OUT plate, and their
# TopMetal1 top plates are joined and reach FB over the array on TopMetal1.
cap = block.kit("cmim", **CF2)
mim = boxes(cap, "MIM")[0]
side = mim[1][0] - mim[0][0]
cap_top = lower - 1.0 - 2.5
cap_x = [left + 1.5, left + 1.5 + side + CAP_GAP]
for x in cap_x:
    place(cap, x - mim[0][0], cap_top - side - mim[0][1])
plate = boxes(cap, "TopMetal1")[0]
inset = plate[0][0] - mim[0][0]
rect("Metal5", cap_x[0] - 0.6, cap_top - side - 0.6, cap_x[1] + side + 0.6, cap_top + 0.6)
rect("TopMetal1", cap_x[0] + side - inset - 1.0, cap_top - side / 2 - 5.0,
     cap_x[1] + inset + 1.0, cap_top - side / 2 + 5.0)

out_x = head_x(terminals["OUT"][0][0])
out_y = track_y("bottom", tracks["OUT"])
place(block.kit("via_stack", b_layer="Metal2", t_layer="Metal5"), out_x, out_y)
rect("Metal5", out_x - 0.5, cap_top, out_x + 0.5, out_y + 0.3)

fb_slots = [slot for slot, _ in terminals["FB"]]
fb_x = (head_x(fb_slots[0]) + head_x(fb_slots[1])) / 2
fb_y = track_y("top", tracks["FB"])
place(block.kit("via_stack", b_layer="Metal2", t_layer="TopMetal1"), fb_x, fb_y)
rect("TopMetal1", fb_x - 1.0, cap_top - 5.0, fb_x + 1.0, fb_y + 0.82)

# PORTS
# FWD drops from the gate bar of MF to the bottom edge left of Cf2. The other three ports drop
# to the bottom edge right of Cf2. OUT leaves its track on Metal3 and FB on Metal4, so that the
# two runs never cross on one metal.
edge = block.cell.bounding_box()[0][1]


def pin(net, x, top, width=0.6):
    rect("Metal3", x - width / 2, edge, x + width / 2, top)
    block.port(net, "Metal3", x - width / 2, edge, x + width / 2, edge + 2.0)


vss_x, vss_y = right - 0.4, lower - 0.5
block.climb(vss_x, vss_y, "Metal1", "Metal3")
pin("VSS", vss_x, vss_y + 0.2, width=1.2)

fwd_x = gate[0] + 0.3
block.climb(fwd_x, (gate[1] + gate[3]) / 2, "Metal1", "Metal3")
pin("FWD", fwd_x, (gate[1] + gate[3]) / 2)

out_pin = right + 3.6
rect("Metal3", out_x - 0.3, out_y - 0.3, out_pin + 0.3, out_y + 0.3)
pin("OUT", out_pin, out_y)

fb_pin, fb_turn = out_pin + 4.0, cap_top
rect("Metal4", fb_x - 0.3, fb_y - 0.3, fb_pin + 0.3, fb_y + 0.3)
rect("Metal4", fb_pin - 0.3, fb_turn - 0.3, fb_pin + 0.3, fb_y + 0.3)
block.via("Via3", fb_pin, fb_turn)
pin("FB", fb_pin, fb_turn)

block.write()
