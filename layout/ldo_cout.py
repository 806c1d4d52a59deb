import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, boxes  # noqa: E402

# DEVICE SIZES
UNIT = dict(w="57.7u", l="57.7u")   # one of 40 cap_cmim units
COLUMNS, ROWS = 10, 4

# PLACEMENT (um)
GAP = 3.0            # MIM to MIM
STRAP = 20.0         # TopMetal1 straps between top plates
PIN_WIDTH = 22.0     # OUT and VSS carry the output current
PIN_GAP = 6.0
LANDING = 10.0       # height of the via landings under the pins
CUT_ROWS = 16
CUT_ROW_PITCH = 0.48  # Via3 and Via4 rows 0.29 apart, as an array over 3 by 3 needs (V3.b1, V4.b1)
EDGE_CLEAR = 2.0     # landing metal kept this far below the channel edge

block = Block("ldo_cout")

# ARRAY
unit = block.kit("cmim", **UNIT)
mim = boxes(unit, "MIM")[0]
side = mim[1][0] - mim[0][0]
pitch = side + GAP
for column in range(COLUMNS):
    for row in range(ROWS):
        block.place(unit, column * pitch - mim[0][0], row * pitch - mim[0][1])
width = COLUMNS * pitch - GAP
height = ROWS * pitch - GAP

# BOTTOM PLATES
# All Metal5 plates merge into one VSS sheet.
block.rect("Metal5", -0.6, -0.6, width + 0.6, height + 0.6)

# TOP PLATES
# TopMetal1 straps across every gap join the top plates into one OUT mesh.
for column in range(COLUMNS):
    for row in range(ROWS):
        x0, y0 = column * pitch, row * pitch
        if column + 1 < COLUMNS:
            block.rect("TopMetal1", x0 + side - 1.0, y0 + (side - STRAP) / 2, x0 + pitch + 1.0, y0 + (side + STRAP) / 2)
        if row + 1 < ROWS:
            block.rect("TopMetal1", x0 + (side - STRAP) / 2, y0 + side - 1.0, x0 + (side + STRAP) / 2, y0 + pitch + 1.0)

# LANDINGS
# Both pins come down to Metal3 above the top row. OUT leaves the top plates on TopMetal1 and
# drops through a Metal5 island that is kept clear of the VSS sheet. VSS rises from the sheet
# on a Metal5 tab.
landing_y0 = height + 0.6 + 2.0
landing_y1 = landing_y0 + LANDING
edge = landing_y1 + EDGE_CLEAR
out_x0 = 1.0
vss_x0 = out_x0 + PIN_WIDTH + PIN_GAP
middle_y = (landing_y0 + landing_y1) / 2

block.rect("TopMetal1", out_x0, height - 5.0, out_x0 + PIN_WIDTH, landing_y1)
block.rect("Metal5", out_x0, landing_y0, out_x0 + PIN_WIDTH, landing_y1)
block.via("TopVia1", out_x0 + PIN_WIDTH / 2, middle_y, columns=20, rows=6)
block.rect("Metal5", vss_x0, height, vss_x0 + PIN_WIDTH, landing_y1)

for x0, net in ((out_x0, "OUT"), (vss_x0, "VSS")):
    centre = x0 + PIN_WIDTH / 2
    for row in range(CUT_ROWS):
        y = middle_y + (row - (CUT_ROWS - 1) / 2) * CUT_ROW_PITCH
        block.via("Via4", centre, y, columns=48)
        block.via("Via3", centre, y, columns=48)
    block.rect("Metal4", x0, landing_y0, x0 + PIN_WIDTH, landing_y1)
    block.port(net, "Metal3", x0, landing_y0, x0 + PIN_WIDTH, edge)

block.write()
