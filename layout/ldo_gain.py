import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import Block  # noqa: E402

# DEVICE SIZES
M6 = dict(w="20u", l="4u", ng="10")
M7 = dict(w="160u", l="4u", ng="20")
M11 = dict(w="64u", l="4u", ng="8")
M12 = dict(w="0.3u", l="40u", ng="1")  # M12A and M12B alike
M13 = dict(w="2u", l="0.5u", ng="1")
M15 = dict(w="8u", l="4u", ng="1")
M16 = dict(w="4u", l="4u", ng="2")
M17 = dict(w="7.6u", l="4u", ng="4")
M18 = dict(w="16u", l="4u", ng="2")
CD = dict(w="31u", l="31u")

GAP = 2.5       # between devices of a row
ROW_GAP = 6.0   # bottom of the NMOS row to bottom of the PMOS row, past M6

block = Block("ldo_gain")
rect, via, via1, via2, stack, tap = block.rect, block.via, block.via1, block.via2, block.stack, block.tap


def Mos(kind, params, x, y):
    return draw.Mos(block, kind, params, x, y)


# NMOS ROW
# Sources face the VSS bus below and gate bars the channel above.
m6 = Mos("nmosHV", M6, 0, 0)
m12b = Mos("nmosHV", M12, m6.x1 + GAP, 0)
m12a = Mos("nmosHV", M12, m12b.x1 + GAP, 0)

# PMOS ROW
# Tops aligned, so sources face the buses above and gate bars the channel below. The devices
# on RAIL (M13, M7 and M18) come first, then those on VIN (M11 and M15), so each bus is one run.
m7_height = float(M7["w"][:-1]) / int(M7["ng"])
m13_height = float(M13["w"][:-1]) / int(M13["ng"])
pmos_y = ROW_GAP
pmos_top = pmos_y + m7_height
m13 = Mos("pmosHV", M13, 0.5, pmos_top - m13_height)
m7 = Mos("pmosHV", M7, m13.x1 + 4.0, pmos_y)
m18 = Mos("pmosHV", M18, m7.x1 + GAP, pmos_y)
m11 = Mos("pmosHV", M11, m18.x1 + GAP, pmos_y)

# SLOPE DETECTOR
# M17 follows the NMOS row, and M15 sits over M16 past the end of both rows, so that NREF
# drops straight down on Metal2.
m17 = Mos("nmosHV", M17, m12a.x1 + GAP, 0)
column = max(m11.x1, m17.x1) + GAP
m15 = Mos("pmosHV", M15, column, pmos_y)
m16 = Mos("nmosHV", M16, column, 0)
right = max(m15.x1, m16.x1)

# WELLS
# Above the PMOS row come the source bus, the RAIL strap and the well tie.
bus_y0, bus_y1 = pmos_top + 0.5, pmos_top + 1.5
strap_y1 = bus_y0 + 3.0
tap_y = strap_y1 + 0.5
well_top = tap_y + 1.8
rect("NWell", -1.5, pmos_y - 1.0, right + 1.5, well_top)
rect("ThickGateOx", -1.5, pmos_y - 1.0, right + 1.5, well_top)

# VSS BUS AND SUBSTRATE TIE
vss_y0, vss_y1 = -0.9, -0.5
m6.to_bus(range(0, len(m6.strips), 2), "bottom", vss_y0, vss_y1)
m12b.to_bus([0], "bottom", vss_y0, vss_y1)
for mos in (m16, m17):
    mos.to_bus(range(0, len(mos.strips), 2), "bottom", vss_y0, vss_y1)
tap("ptap1", -0.5, right + 0.5, -2.4)
rect("Metal1", -0.5, -2.3, right + 0.5, vss_y1)

# RAIL AND VIN BUSES
# Both share one Metal1 track, parted between M18 and M11. RAIL also has a 3 um Metal2 strap
# with vias at every source, because M7 mirrors M18 across it: a few hundred uA in M7 on a
# supply edge then puts about half a millivolt between their sources.
for mos in (m13, m7, m18, m11, m15):
    mos.to_bus(range(0, len(mos.strips), 2), "top", bus_y0, bus_y1)
rail_x1 = m18.x1 + 0.3
vin_x0 = m11.x0 - 0.3
rect("Metal1", -0.5, bus_y0, rail_x1, bus_y1)
rect("Metal1", vin_x0, bus_y0, right + 0.5, bus_y1)
bus_y = (bus_y0 + bus_y1) / 2
rect("Metal2", -0.5, bus_y0, rail_x1, strap_y1)
for mos in (m13, m7, m18):
    for index in range(0, len(mos.strips), 2):
        via("Via1", mos.strip_x(index), bus_y, 3, 2)

# WELL TIE
# The whole NWell is on VB.
vb_y = tap_y + 0.5
tap("ntap1", -0.5, right + 0.5, tap_y)

# OUT
m6.drain_bus(range(1, len(m6.strips), 2), m6.middle)
m7.drain_bus(range(1, len(m7.strips), 2), m7.middle)
via1(m13.strip_x(1), m13.middle)
jog = m7.x0 - 2.0
rect("Metal2", m13.strip_x(1) - 0.15, m13.middle - 0.15, jog + 0.15, m13.middle + 0.15)
rect("Metal2", jog - 0.15, m7.middle - 0.25, jog + 0.15, m13.middle + 0.15)
rect("Metal2", jog - 0.15, m7.middle - 0.25, m7.strip_x(1), m7.middle + 0.25)
for index in (3, 5, 7):
    x = (m6.strip_x(index) + m6.strip_x(index + 1)) / 2
    via2(x, m6.middle)
    via2(x, m7.middle)
    rect("Metal3", x - 0.25, m6.middle - 0.15, x + 0.25, m7.middle + 0.15)

# GATES
in_bar = m6.gate_bar("top")
load_bar = m7.gate_bar("bottom")
pbias_bar = m11.gate_bar("bottom")
hold_bar = m13.gate_bar("bottom")

# M12 PULL-DOWN
# The stack's middle node HOLD_M joins M12B's drain to M12A's source on Metal1 beside the
# actives. The gates reach VIN where the VIN port crosses M12A.
rect("Metal1", m12b.strips[1][0][0], m12b.y0, m12a.strips[0][1][0], m12b.y1)
vin_gate = m12b.gate_bar("top")
m12a.gate_bar("top")
rect("Metal1", vin_gate[2] - 0.1, vin_gate[1], m12a.fingers[0][0][0] + 0.1, vin_gate[3])
gate_y = (vin_gate[1] + vin_gate[3]) / 2

# HOLD_N
# Kept on Metal2 along the channel out to the left edge, where the port is labelled.
hold_y = pmos_y - 2.0
hold_x = (hold_bar[0] + hold_bar[2]) / 2
via1(hold_x, (hold_bar[1] + hold_bar[3]) / 2, along="x")
rect("Metal2", hold_x - 0.15, hold_y - 0.2, hold_x + 0.15, hold_bar[3])
m11.drain_bus(range(1, len(m11.strips), 2), m11.middle)
stub = (m11.strip_x(1) + m11.strip_x(2)) / 2
rect("Metal2", stub - 0.15, hold_y - 0.2, stub + 0.15, m11.middle)
drain = m12a.strip_x(1)
via1(drain, m12a.middle)
rect("Metal2", drain - 0.15, m12a.middle, drain + 0.15, hold_y + 0.2)
rect("Metal2", -1.5, hold_y - 0.2, max(drain, stub) + 0.15, hold_y + 0.2)

# NREF
# M16's drain rises on Metal1 into the bar that joins the gates of M17 and M16, and one
# Metal2 run takes it straight up to M15's drain.
m15_bar = m15.gate_bar("bottom")
rect("Metal1", pbias_bar[2] - 0.1, pbias_bar[1], m15_bar[0] + 0.1, pbias_bar[3])
m16_bar = m16.gate_bar("top")
m17_bar = m17.gate_bar("top")
nref_y0, nref_y1 = max(m16_bar[1], m17_bar[1]), max(m16_bar[3], m17_bar[3])  # clear of the source strips below
rect("Metal1", m17_bar[2] - 0.1, nref_y0, m16_bar[0] + 0.1, nref_y1)
(sx0, _), (sx1, sy1) = m16.strips[1]
rect("Metal1", sx0, sy1 - 0.1, sx1, nref_y0 + 0.05)
nref_x = m16.strip_x(1)
nref_y = (nref_y0 + nref_y1) / 2
via1(nref_x, nref_y, along="x")
via1(m15.strip_x(1), m15.middle)
rect("Metal2", nref_x - 0.15, nref_y, nref_x + 0.15, m15.middle)

# PLOAD
# Metal4 carries PLOAD along the channel between the rows from M17's drains to M18, M7's gate
# and, below the ties, Cd's top plate. M18's drain and gate bar meet on Metal2 and climb to
# Metal4 inside the device, clear of HOLD_N in the channel.
channel_y = 3.4
m17.drain_bus(range(1, len(m17.strips), 2), m17.middle)
pload_x = m17.strip_x(1)
rect("Metal2", pload_x - 0.15, m17.middle, pload_x + 0.15, channel_y)
stack("Metal2", "Metal4", pload_x, channel_y)

m18_bar = m18.gate_bar("bottom")
diode_x = m18.strip_x(1)
diode_y = m18.middle - 2.0
via1(diode_x, m18.middle)
via1(diode_x, (m18_bar[1] + m18_bar[3]) / 2, along="x")
rect("Metal2", diode_x - 0.15, m18_bar[1], diode_x + 0.15, m18.middle)
stack("Metal2", "Metal4", diode_x, diode_y)
rect("Metal4", diode_x - 0.3, channel_y, diode_x + 0.3, diode_y)

band_y = -3.3
cap_top = -6.2
load_x = 75.0
cd_side = float(CD["w"][:-1])
cd_x = load_x - 2.0 - cd_side
block.place(block.kit("cmim", **CD), cd_x, cap_top - cd_side)

bar_y = (load_bar[1] + load_bar[3]) / 2
rect("Metal1", load_x - 0.35, bar_y - 1.1, load_x + 0.35, bar_y)
stack("Metal1", "Metal4", load_x, bar_y - 0.8)
rect("Metal4", load_x - 0.25, band_y - 0.3, load_x + 0.25, bar_y - 0.8)
rect("Metal4", load_x - 0.25, channel_y - 0.3, pload_x + 0.25, channel_y + 0.3)
stack("Metal4", "TopMetal1", load_x, band_y)
rect("TopMetal1", cd_x + cd_side - 2.0, cap_top - 1.0, load_x - 0.5, band_y + 0.8)

# Cd's bottom plate reaches the VSS tie on Metal5.
vss_x = cd_x + 10.0
stack("Metal1", "Metal5", vss_x, -1.4)
rect("Metal5", vss_x - 0.3, cap_top + 0.3, vss_x + 0.3, -1.1)

# PORTS
# Every port drops on Metal3 to the bottom edge, left of Cd or, for RAIL, PBIAS and VIN,
# right of it. VB crosses the rows on Metal4, which is free left of Cd.
edge = block.cell.bounding_box()[0][1]


def pin(net, x, top, width=0.6):
    rect("Metal3", x - width / 2, edge, x + width / 2, top)
    block.port(net, "Metal3", x - width / 2, edge, x + width / 2, edge + 2.0)


def drop(x, y):
    block.climb(x, y, "Metal1", "Metal3")


hold_pin = -1.2
block.via("Via2", hold_pin, hold_y)
pin("HOLD_N", hold_pin, hold_y + 0.2)

in_pin = 6.5
drop(in_pin, (in_bar[1] + in_bar[3]) / 2)
pin("IN", in_pin, (in_bar[1] + in_bar[3]) / 2 + 0.2)

vss_pin = 10.6
drop(vss_pin, -1.4)
pin("VSS", vss_pin, -1.0, width=1.2)

out_pin = (m6.strip_x(3) + m6.strip_x(4)) / 2  # the first OUT strap, extended down
pin("OUT", out_pin, m6.middle)

vb_pin, vb_turn = 20.0, -4.0
block.climb(vb_pin, vb_y, "Metal1", "Metal4")
rect("Metal4", vb_pin - 0.3, vb_turn - 0.3, vb_pin + 0.3, vb_y + 0.3)
via("Via3", vb_pin, vb_turn, 2, 2)
pin("VB", vb_pin, vb_turn + 0.5, width=1.2)

# RAIL leaves the strap between M7 and M18.
rail_pin = (m7.x1 + m18.x0) / 2
strap_y = (bus_y0 + strap_y1) / 2
via("Via2", rail_pin, strap_y, 3, 3)
pin("RAIL", rail_pin, strap_y + 0.5, width=2.0)

pbias_pin = 110.0
drop(pbias_pin, (pbias_bar[1] + pbias_bar[3]) / 2)
pin("PBIAS", pbias_pin, (pbias_bar[1] + pbias_bar[3]) / 2 + 0.2)

vin_pin = 120.0
via1(vin_pin, gate_y, along="x")
via2(vin_pin, gate_y)
via("Via1", vin_pin, bus_y, 3, 2)
via("Via2", vin_pin, bus_y, 3, 2)
pin("VIN", vin_pin, bus_y + 0.35, width=2.0)

block.write()
