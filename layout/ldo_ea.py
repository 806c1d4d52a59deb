import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, boxes  # noqa: E402

# SIZES (um)
PAIR = dict(w=24, l=2, fingers=4)          # M2, M3
LOAD = dict(w=6, l=4, fingers=4)           # M4, M5
TAIL = dict(w=96, l=4, fingers=12)         # M8
SHUNT_SOURCE = dict(w=16, l=4, fingers=2)  # M10
SHUNT_DIODE = dict(w=4, l=1, fingers=1)    # M9
CS_SIDE = 51.6
CS_COLUMNS, CS_ROWS = 3, 2

# PLACEMENT (um)
UNIT_GAP = 1.6       # Activ to Activ inside a row
TAP_GAP = 1.2        # tap Activ to device Activ
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
SPINE_PITCH = 1.6
SPINE_WIDTH = 0.6
ROW_GAP = 1.2        # last track of one row to first track of the next
CS_GAP = 4.0         # MIM to MIM

block = Block("ldo_ea")
rect, square, kit, via = block.rect, block.square, block.kit, block.via


def tie_strip(kind, y_strip, net):
    """A tap 1 um high from the left edge to the spine of net, joined to it."""
    x_spine = spine_x[net]
    block.place(kit(kind, w=f"{x_spine + 1.0:.2f}u", l="1u"), 0.0, y_strip)
    via("Via1", x_spine, y_strip + 0.5)
    via("Via2", x_spine, y_strip + 0.5)
    # A lone via pad is below the Metal2 minimum area (M2.d), so it is widened
    rect("Metal2", x_spine - 0.3, y_strip + 0.2, x_spine + 0.3, y_strip + 0.8)
    spine_ends[net].append(y_strip + 0.5)


# ROWS
# Every terminal drops a Metal1 stub to a Metal2 track of its net beside its row,
# and every track ends on a Metal3 spine of its net, right of the rows.
tracks = []  # (net, y, x_left)


def mos_row(y0, units, diffusion_nets, gate_nets, tap, supply):
    """Devices on a common Activ bottom edge y0, a tap at each end.

    A unit is (kind, size, fingers, gate net, diffusion nets from left to right).
    Returns the top of the gate tracks and the right edge of the row.
    """
    diffusion_y = {net: y0 - 1.0 - index * TRACK_PITCH for index, net in enumerate(diffusion_nets)}
    height = max(size["w"] / size["fingers"] for _, size, _, _, _ in units)
    gate_y = {net: y0 + height + 1.2 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    top_edge = max(gate_y.values()) + 0.5

    # TAP ON THE LEFT
    # Taps span the devices only, so the nBuLay under ntap1 keeps 1.5 um from the next row's (NBL.b).
    x = 0.0
    tap_centres = []
    tap_bottom = y0 - 0.5
    tap_cell = kit(tap, w="1u", l=f"{height + 1.0:.2f}u")
    block.place(tap_cell, x, tap_bottom)
    tap_centres.append(x + 0.5)
    x += 1.0 + TAP_GAP

    for kind, size, fingers, gate_net, nets in units:
        finger_width = size["w"] / size["fingers"]
        cell = kit(kind, w=f"{finger_width * fingers:g}u", l=f"{size['l']:g}u", ng=str(fingers))
        activ = max(boxes(cell, "Activ"), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        x_shift = x - activ[0][0]
        block.place(cell, x_shift, y0)
        w = activ[1][1] - activ[0][1]

        columns = sorted(box for box in boxes(cell, "Metal1") if box[1][1] - box[0][1] > w - 0.01)
        assert len(columns) == len(nets) == fingers + 1, (kind, size, len(columns))
        for box, net in zip(columns, nets):
            centre = x_shift + (box[0][0] + box[1][0]) / 2
            rect("Metal1", centre - 0.145, y0 + 0.1, centre + 0.145, diffusion_y[net] - 0.145)
            via("Via1", centre, diffusion_y[net])
            tracks.append((net, diffusion_y[net], centre - 0.3))

        gates = sorted(box for box in boxes(cell, "GatPoly"))
        rect("GatPoly", x_shift + gates[0][0][0], y0 + w + 0.10, x_shift + gates[-1][1][0], y0 + w + 0.66)
        for box in gates:
            centre = x_shift + (box[0][0] + box[1][0]) / 2
            square("Cont", centre, y0 + w + 0.41, 0.08)
            rect("Metal1", centre - 0.145, y0 + w + 0.28, centre + 0.145, gate_y[gate_net] + 0.145)
            via("Via1", centre, gate_y[gate_net])
            tracks.append((gate_net, gate_y[gate_net], centre - 0.3))
        x = x_shift + activ[1][0] + UNIT_GAP

    # TAP ON THE RIGHT
    x += TAP_GAP - UNIT_GAP
    block.place(tap_cell, x, tap_bottom)
    tap_centres.append(x + 0.5)
    for centre in tap_centres:
        rect("Metal1", centre - 0.145, tap_bottom + 0.2, centre + 0.145, diffusion_y[supply] - 0.145)
        via("Via1", centre, diffusion_y[supply])
        tracks.append((supply, diffusion_y[supply], 0.0))
    return top_edge, x + 1.0


# NMOS ROWS
# The mirror is ABBA over BAAB like the pair, a 1.5 um finger a unit, with a dummy at each end of a row.
assert LOAD["fingers"] == 4 and PAIR["fingers"] == 4, "the row orders below are drawn for these finger counts"
load = ("nmosHV", LOAD, 1)
dummy_n = (*load, "VSS", ["VSS", "VSS"])
m4 = (*load, "DIODE", ["VSS", "DIODE"])
m5 = (*load, "DIODE", ["VSS", "OUT"])
m9 = ("nmosHV", SHUNT_DIODE, 1, "SHUNT", ["SHUNT", "VSS"])
rights = []
y = 5.0
nmos_bottom = y - 4 * TRACK_PITCH - 0.5
top_edge, right = mos_row(y, [dummy_n, m4, m5, m5, m4, dummy_n, m9],
                          ["VSS", "DIODE", "OUT", "SHUNT"], ["DIODE", "SHUNT", "VSS"], "ptap1", "VSS")
rights.append(right)
y = top_edge + ROW_GAP + 4 * TRACK_PITCH
nmos_top, right = mos_row(y, [dummy_n, m5, m4, m4, m5, dummy_n],
                          ["VSS", "DIODE", "OUT"], ["DIODE", "VSS"], "ptap1", "VSS")
rights.append(right)

# PMOS ROWS
# The pair is ABBA over BAAB, a 6 um finger a unit, with a dummy at each end of the pattern.
# M2B takes two fingers beyond the right dummy of each row. It needs no dummies of its own,
# because it is off in regulation and only sets the hand-over from SS to VREF during a wake-up.
nwell_bottom = nmos_top + 3.0
y = nwell_bottom + 2.0 + 4 * TRACK_PITCH
pair = ("pmosHV", PAIR, 1)
dummy_p = (*pair, "VIN", ["VIN", "VIN"])
m2 = (*pair, "INP", ["TAIL", "DIODE"])
m3 = (*pair, "INN", ["TAIL", "OUT"])
m2b = ("pmosHV", PAIR, 2, "SS", ["TAIL", "DIODE", "TAIL"])
for order in ([m2, m3, m3, m2], [m3, m2, m2, m3]):
    top_edge, right = mos_row(y, [dummy_p, *order, dummy_p, m2b],
                              ["VIN", "TAIL", "DIODE", "OUT"], ["INP", "INN", "VIN", "SS"], "ntap1", "VIN")
    rights.append(right)
    y = top_edge + ROW_GAP + 4 * TRACK_PITCH

tail_nets = ["VIN" if index % 2 == 0 else "TAIL" for index in range(TAIL["fingers"] + 1)]
m8 = ("pmosHV", TAIL, TAIL["fingers"], "PBIAS", tail_nets)
m10 = ("pmosHV", SHUNT_SOURCE, SHUNT_SOURCE["fingers"], "PBIAS", ["VIN", "SHUNT", "VIN"])
pmos_top, right = mos_row(y, [m8, m10], ["VIN", "TAIL", "SHUNT"], ["PBIAS"], "ntap1", "VIN")
rights.append(right)

# SPINES
nets = ["VSS", "DIODE", "SHUNT", "OUT", "TAIL", "INP", "INN", "SS", "PBIAS", "VIN"]
spine_left = max(rights) + 2.0
spine_x = {net: spine_left + index * SPINE_PITCH for index, net in enumerate(nets)}
spine_ends = {net: [] for net in nets}
for net, y_track in sorted({(net, y_track) for net, y_track, _ in tracks}):
    left = min(x_left for name, y_value, x_left in tracks if name == net and y_value == y_track)
    rect("Metal2", left, y_track - TRACK_WIDTH / 2, spine_x[net] + 0.3, y_track + TRACK_WIDTH / 2)
    via("Via2", spine_x[net], y_track)
    spine_ends[net].append(y_track)

# TIE STRIPS
# M8 is wider than 40 um, so the end taps alone would leave its middle beyond 20 um of a well tie (LU.a).
# The NMOS rows get a substrate strip below and above for the same reason (LU.b).
tie_strip("ptap1", nmos_bottom - 1.8, "VSS")
tie_strip("ptap1", nmos_top + 0.5, "VSS")
strip_y = pmos_top + 0.8
tie_strip("ntap1", strip_y, "VIN")
nwell_top = strip_y + 2.0

# WELLS
spine_right = spine_x[nets[-1]] + 2.0
rect("NWell", -1.0, nwell_bottom, spine_right, nwell_top)
rect("ThickGateOx", -1.5, nmos_bottom - 2.8, spine_right + 0.5, nwell_top + 0.5)

# CS ARRAY
# Bottom plates (SHUNT) share one Metal5 sheet, top plates (OUT) are bridged on TopMetal1.
# Column 1 is centred on the OUT spine, so the TopMetal1 riser lands on a plate.
tab = 4.0
pitch = CS_SIDE + CS_GAP
cs_x = spine_x["OUT"] - pitch - CS_SIDE / 2
cs_y = nwell_top + 8.0 + tab
capacitor = kit("cmim", w=f"{CS_SIDE:g}u", l=f"{CS_SIDE:g}u")
for column in range(CS_COLUMNS):
    for row in range(CS_ROWS):
        x0, y0 = cs_x + column * pitch, cs_y + row * pitch
        block.place(capacitor, x0, y0)
        if column + 1 < CS_COLUMNS:
            rect("TopMetal1", x0 + CS_SIDE - 1.0, y0 + CS_SIDE / 2 - 5, x0 + pitch + 1.0, y0 + CS_SIDE / 2 + 5)
        if row + 1 < CS_ROWS:
            rect("TopMetal1", x0 + CS_SIDE / 2 - 5, y0 + CS_SIDE - 1.0, x0 + CS_SIDE / 2 + 5, y0 + pitch + 1.0)
plate_bottom = cs_y - 0.6 - tab
rect("Metal5", cs_x - 0.6, plate_bottom, cs_x + CS_COLUMNS * pitch - CS_GAP + 0.6,
     cs_y + CS_ROWS * pitch - CS_GAP + 0.6)

shunt_y = plate_bottom + tab / 2
via("Via3", spine_x["SHUNT"], shunt_y, 2, 2)
via("Via4", spine_x["SHUNT"], shunt_y, 2, 2)
spine_ends["SHUNT"].append(shunt_y)

out_y = plate_bottom - 3.0
via("Via3", spine_x["OUT"], out_y, 2, 2)
via("Via4", spine_x["OUT"], out_y, 2, 2)
via("TopVia1", spine_x["OUT"], out_y, 2, 2)
rect("TopMetal1", spine_x["OUT"] - 1.5, out_y - 1.05, spine_x["OUT"] + 1.5, cs_y + 2.0)
spine_ends["OUT"].append(out_y)

# SPINE METAL AND PORTS
for net in nets:
    low, high = min(spine_ends[net]), max(spine_ends[net])
    x = spine_x[net]
    rect("Metal3", x - SPINE_WIDTH / 2, low - 0.3, x + SPINE_WIDTH / 2, high + 0.3)

# Each port spine runs on down to the bottom edge, where it is the pin.
edge = block.cell.bounding_box()[0][1]
for net in ["VIN", "VSS", "PBIAS", "INP", "INN", "OUT", "SS"]:
    x = spine_x[net]
    rect("Metal3", x - SPINE_WIDTH / 2, edge, x + SPINE_WIDTH / 2, min(spine_ends[net]))
    block.port(net, "Metal3", x - SPINE_WIDTH / 2, edge, x + SPINE_WIDTH / 2, edge + 2.0)

block.write()
