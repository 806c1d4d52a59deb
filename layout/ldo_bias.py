import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, Mos  # noqa: E402

# DEVICE SIZES
M1 = dict(w="16u", l="4u", ng="2")

# PLACEMENT (um)
EDGE = -4.0         # channel edge, below the gate bar
PIN_WIDTH = 1.0
VIN_X = -1.6        # left edge of the VIN pin

block = Block("ldo_bias")

# DIODE
# Sources on strips 0 and 2 face the VIN bus above, the gate bar faces the channel below.
m1 = Mos(block, "pmosHV", M1, 0, 0)
left, right = VIN_X - 0.5, m1.x1 + 1.0
block.rect("NWell", left, -1.2, right, m1.y1 + 3.0)
block.rect("ThickGateOx", left, -1.2, right, m1.y1 + 3.0)

# VIN BUS AND WELL TIE
vin_y0, vin_y1 = m1.y1 + 0.5, m1.y1 + 0.9
m1.to_bus([0, 2], "top", vin_y0, vin_y1)
block.tap("ntap1", left + 0.7, right - 0.7, m1.y1 + 1.2)
block.rect("Metal1", VIN_X, vin_y0, right - 0.7, m1.y1 + 2.1)

# IBIAS
# The drain strip drops straight onto the gate bar.
bar = m1.gate_bar("bottom")
(sx0, sy0), (sx1, _) = m1.strips[1]
block.rect("Metal1", sx0, bar[3] - 0.05, sx1, sy0 + 0.1)
ibias_x = m1.strip_x(1)
bar_y = (bar[1] + bar[3]) / 2
block.via1(ibias_x - 1.0, bar_y, along="x")
block.via1(ibias_x + 1.0, bar_y, along="x")
block.port("IBIAS", "Metal2", ibias_x - 1.0 - PIN_WIDTH / 2, EDGE, ibias_x + 1.0 + PIN_WIDTH / 2, bar_y + 0.25)

# VIN PIN
# Runs down the left side of the device on Metal2 from the bus to the channel edge.
for y in (vin_y0 + 0.3, m1.y1 + 1.65):
    block.via1(VIN_X + PIN_WIDTH / 2, y, along="x")
block.port("VIN", "Metal2", VIN_X, EDGE, VIN_X + PIN_WIDTH, m1.y1 + 2.1)

block.write()
