import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, Mos, boxes  # noqa: E402

# DEVICE SIZES
HALF = dict(w="400u", l="0.5u", ng="40")    # each half of MP, 40 fingers of 10 um
SENSE = dict(w="0.8u", l="0.5u", ng="1")    # MS
CC1 = dict(w="51.6u", l="51.6u")            # one of four Cc1 units
RZ = dict(w="2u", l="15.2u", b="0")

# PLACEMENT (um)
ACTIV_GAP = 0.6      # MS to the pass fingers on either side
VIN_GAP = 1.2        # pass Activ to the VIN bus
TAP_DROP = 2.3       # pass Activ to the top of the well tie, under the OUT bus
BUS = 5.0            # height of the VIN and OUT buses
PIN = 3.5            # pins reach this far into the block
PIN_GAP = 4.0        # pin to pin, edge to edge
CAP_GAP = 3.0        # MIM to MIM
ARRAY_SPACE = 0.29   # cut to cut in arrays beyond three by three (V1.b1, Vn.b1)

block = Block("ldo_pass")
rect = block.rect
via = block.via


def cuts(length):
    """Cuts of a wide array that fit in length with 0.2 um of metal to spare."""
    return int((length - 0.4 + ARRAY_SPACE) / (0.19 + ARRAY_SPACE))


def array(cut, x0, y0, x1, y1):
    via(cut, (x0 + x1) / 2, (y0 + y1) / 2, cuts(x1 - x0), cuts(y1 - y0), ARRAY_SPACE)


# PASS ROW
# MS sits in the middle of the row between the two halves of MP, centred on the height of the
# pass fingers, so that it sees the same gradient and neighbours as a pass finger.
left = Mos(block, "pmosHV", HALF, 0.0, 0.0)
sense_height = float(SENSE["w"][:-1]) / int(SENSE["ng"])
pass_height = left.y1
sense = Mos(block, "pmosHV", SENSE, left.x1 + ACTIV_GAP, (pass_height - sense_height) / 2)
right = Mos(block, "pmosHV", HALF, sense.x1 + ACTIV_GAP, 0.0)
row_left, row_right = left.x0 - 0.5, right.x1 + 0.5
pass_halves = (left, right)

# The gaps beside MS are filled with pSD, since the PCells leave 0.24 um there (pSD.b).
rect("pSD", left.x1, -0.4, right.x0, pass_height + 0.4)

# WELL AND WELL TIE
# The well is VB, apart from the sources at VIN, so its tie runs under the row, below the gate
# strap, where only the Metal2 drain straps cross it. It reaches past the row's right end, where
# VB climbs to its pin.
tap_y = -TAP_DROP - 1.0
tap_right = row_right + 3.5
vb_x = row_right + 2.0
rect("NWell", row_left - 1.0, tap_y - 1.0, tap_right + 1.0, pass_height + 1.0)
rect("ThickGateOx", row_left - 1.0, tap_y - 1.0, tap_right + 1.0, pass_height + 1.0)
block.tap("ntap1", row_left, tap_right, tap_y)

# GATE BUS
# One poly bar under every finger, MS's gates reaching it past the bottom of its Activ.
bar_y0, bar_y1 = -0.58, -0.18
strap_y0, strap_y1 = -1.3, -0.25
first = left.fingers[0][0][0]
last = right.fingers[-1][1][0]
rect("GatPoly", first, bar_y0, last, bar_y1)
for mos in (left, sense, right):
    for (fx0, fy0), (fx1, _) in mos.fingers:
        rect("GatPoly", fx0, bar_y1 - 0.01, fx1, fy0 + 0.01)
        if mos is not sense:
            x = (fx0 + fx1) / 2
            rect("Cont", x - 0.08, -0.46, x + 0.08, -0.30)

# VIN BUS
# Source strips rise on Metal1 into a Metal1, Metal2 and Metal3 bus. Metal2 leaves a slot where
# ISENSE climbs through the bus.
vin_y0 = pass_height + VIN_GAP
vin_y1 = vin_y0 + BUS
for mos in (left, sense, right):
    for index in range(0, len(mos.strips), 2):
        x = mos.strip_x(index)
        rect("Metal1", x - 0.3, mos.y1 - 0.1, x + 0.3, vin_y0 + 0.5)
isense_x = sense.strip_x(1)
rect("Metal1", row_left, vin_y0, row_right, vin_y1)
rect("Metal3", row_left, vin_y0, row_right, vin_y1)
slot = 1.5
for x0, x1 in ((row_left, isense_x - slot), (isense_x + slot, row_right)):
    array("Via1", x0, vin_y0, x1, vin_y1)
    array("Via2", x0, vin_y0, x1, vin_y1)

# DRAIN STRAPS
# Each drain strip carries two fingers, 0.5 mA in a 20 mA short: Via1 along its length, and a
# 0.6 um Metal2 strap down across the gate strap to the OUT bus.
out_y1 = strap_y0 - 0.7
out_y0 = out_y1 - BUS
for mos in pass_halves:
    for index in range(1, len(mos.strips), 2):
        x = mos.strip_x(index)
        via("Via1", x, pass_height / 2, 1, 22)
        rect("Metal2", x - 0.3, out_y1 - 0.1, x + 0.3, pass_height - 0.55)

# OUT BUS
# Metal2 and Metal3 under the row, and a Metal4 sheet from there over the row to the OUT pin.
rect("Metal2", row_left, out_y0, row_right, out_y1)
array("Via2", row_left, out_y0, row_right, out_y1)
array("Via3", row_left, out_y0, row_right, out_y1)

# ISENSE
for index in range(1, len(sense.strips), 2):
    x = sense.strip_x(index)
    via("Via1", x, sense.middle)
    rect("Metal2", x - 0.15, sense.middle - 0.2, isense_x + 0.15, sense.middle + 0.2)

# PINS
# Left to right along the top edge: GATE, MILLER, VSS, VIN, ISENSE, OUT and VB.
top = vin_y1 + 1.0 + PIN
isense_pin = (isense_x - 0.3, isense_x + 0.3)
vin_pin = (isense_pin[0] - PIN_GAP - 20.0, isense_pin[0] - PIN_GAP)
out_pin = (isense_pin[1] + PIN_GAP, isense_pin[1] + PIN_GAP + 20.0)
vss_pin = (vin_pin[0] - PIN_GAP - 20.0, vin_pin[0] - PIN_GAP)
miller_pin = (vss_pin[0] - PIN_GAP - 1.0, vss_pin[0] - PIN_GAP)
gate_pin = (miller_pin[0] - PIN_GAP - 1.0, miller_pin[0] - PIN_GAP)
gate_x = sum(gate_pin) / 2
miller_x = sum(miller_pin) / 2

rect("Metal2", isense_x - 0.3, sense.middle - 0.2, isense_x + 0.3, top - PIN)
block.port("ISENSE", "Metal2", isense_pin[0], top - PIN, isense_pin[1], top)

rect("Metal3", vin_pin[0], vin_y1 - 0.5, vin_pin[1], top - PIN)
block.port("VIN", "Metal3", vin_pin[0], top - PIN, vin_pin[1], top)

rect("Metal4", row_left, out_y0, row_right, top - 1.2)
block.port("OUT", "Metal3", out_pin[0], top - PIN, out_pin[1], top)
array("Via3", out_pin[0], top - 3.2, out_pin[1], top - 1.5)

tap_middle = tap_y + 0.5
via("Via1", vb_x, tap_middle, 3, 1)
via("Via2", vb_x, tap_middle, 3, 1)
rect("Metal3", vb_x - 1.0, tap_middle - 0.4, vb_x + 1.0, top - PIN)
block.port("VB", "Metal3", vb_x - 1.0, top - PIN, vb_x + 1.0, top)

# The substrate tie of VSS lies under its own pin, since the block's only substrate
# terminal is Rz's body.
block.port("VSS", "Metal3", vss_pin[0], top - PIN, vss_pin[1], top)
block.tap("ptap1", vss_pin[0] + 0.5, vss_pin[1] - 0.5, top - 2.7)
columns = int((vss_pin[1] - vss_pin[0] - 1.8) / 0.41)
via("Via1", sum(vss_pin) / 2, top - 2.2, columns, 2)
via("Via2", sum(vss_pin) / 2, top - 2.2, columns, 2)

# GATE STRAP
rect("Metal1", first, bar_y0 + 0.05, last, bar_y1 - 0.05)
rect("Metal1", gate_pin[0], strap_y0, last, strap_y1)
via("Via1", gate_x, (strap_y0 + strap_y1) / 2, 2, 2)
rect("Metal2", gate_pin[0], strap_y0, gate_pin[1], top - PIN)
block.port("GATE", "Metal2", gate_pin[0], top - PIN, gate_pin[1], top)

# CC1
# Four units in two by two under the row, top plates joined on TopMetal1 at GATE, bottom plates
# one Metal5 sheet at CZ.
cap = block.kit("cmim", **CC1)
(mim_x0, mim_y0), (mim_x1, mim_y1) = boxes(cap, "MIM")[0]
side = mim_x1 - mim_x0
caps_x0 = miller_x + 3.5
caps_y1 = out_y0 - 3.0
corners = [(caps_x0 + column * (side + CAP_GAP), caps_y1 - side - row * (side + CAP_GAP))
           for row in range(2) for column in range(2)]
for x, y in corners:
    block.place(cap, x - mim_x0, y - mim_y0)
caps_x1 = caps_x0 + 2 * side + CAP_GAP
caps_y0 = caps_y1 - 2 * side - CAP_GAP
rect("Metal5", caps_x0 - 0.6, caps_y0 - 0.6, caps_x1 + 0.6, caps_y1 + 0.6)
middle_x = caps_x0 + side + CAP_GAP / 2
middle_y = caps_y1 - side - CAP_GAP / 2
rect("TopMetal1", middle_x - 5.0, caps_y0 + 10.0, middle_x + 5.0, caps_y1 - 10.0)
rect("TopMetal1", caps_x0 + 10.0, middle_y - 5.0, caps_x1 - 10.0, middle_y + 5.0)

gate_drop = caps_x0 + 4.0
block.stack("Metal1", "TopMetal1", gate_drop, (strap_y0 + strap_y1) / 2)
rect("TopMetal1", gate_drop - 1.0, caps_y1 - 2.0, gate_drop + 1.0, (strap_y0 + strap_y1) / 2 + 0.8)

# RZ
# Upright beside Cc1, its upper head at MILLER and its lower head at CZ.
resistor = block.kit("rppd", **RZ)
heads = boxes(resistor, "Metal1", 1)
(hx0, _), (hx1, _) = heads[0]
rz_top = caps_y1 - 1.0
rz_dx = miller_x - (hx0 + hx1) / 2
rz_dy = rz_top - heads[-1][1][1]
block.place(resistor, rz_dx, rz_dy)
upper = (heads[-1][0][1] + heads[-1][1][1]) / 2 + rz_dy
lower = (heads[0][0][1] + heads[0][1][1]) / 2 + rz_dy
via("Via1", miller_x, upper, 3, 1)
rect("Metal2", miller_pin[0], upper - 0.2, miller_pin[1], top - PIN)
block.port("MILLER", "Metal2", miller_pin[0], top - PIN, miller_pin[1], top)
block.stack("Metal1", "Metal5", miller_x, lower)
rect("Metal5", miller_x - 0.5, lower - 0.5, caps_x0, lower + 0.5)

block.write()
