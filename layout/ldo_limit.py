import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, Mos  # noqa: E402

# DEVICE SIZES
MB = dict(w="8u", l="4u", ng="1")
MRD = dict(w="2u", l="4u", ng="1")
MR = dict(w="24u", l="4u", ng="12")
MD = dict(w="2u", l="4u", ng="1")
MPD = dict(w="8u", l="4u", ng="4")

# PLACEMENT (um)
GAP = 2.5           # between NMOS devices of the row
WELL_GAP = 2.5      # NWell edge to the first NMOS active
EDGE = -5.0         # channel edge, below the substrate tie
PIN_WIDTH = 0.8
VIN_X = -2.4        # left edge of the VIN pin

block = Block("ldo_limit")

# REFERENCE PMOS
mb = Mos(block, "pmosHV", MB, 0, 0)
well_left, well_right = VIN_X - 0.5, mb.x1 + 1.0
well_top = mb.y1 + 3.0
block.rect("NWell", well_left, -1.2, well_right, well_top)
block.rect("ThickGateOx", well_left, -1.2, well_right, well_top)

# MIRROR ROW
# Every NMOS finger is 2u/4u, drawn the same way up, with sources facing the VSS bus below
# and gate bars above, so that MRD, MR, MD and MPD match.
x = well_right + WELL_GAP
row = {}
for name, size in (("mrd", MRD), ("mr", MR), ("md", MD), ("mpd", MPD)):
    row[name] = Mos(block, "nmosHV", size, x, 0)
    x = row[name].x1 + GAP
mrd, mr, md, mpd = row["mrd"], row["mr"], row["md"], row["mpd"]
row_left, row_right = mrd.x0, mpd.x1
block.rect("ThickGateOx", row_left - 0.27, -0.52, row_right + 0.27, mr.y1 + 0.52)

# VSS BUS AND SUBSTRATE TIE
vss_y0, vss_y1 = -0.9, -0.5
for mos in row.values():
    mos.to_bus(range(0, len(mos.strips), 2), "bottom", vss_y0, vss_y1)
block.tap("ptap1", row_left - 0.5, row_right + 0.5, -2.4)
block.rect("Metal1", row_left - 0.5, -2.3, row_right + 0.5, vss_y1)

# VIN BUS AND WELL TIE
vin_y0, vin_y1 = mb.y1 + 0.5, mb.y1 + 0.9
mb.to_bus([0], "top", vin_y0, vin_y1)
block.tap("ntap1", well_left + 0.7, well_right - 0.7, mb.y1 + 1.2)
block.rect("Metal1", VIN_X, vin_y0, well_right - 0.7, mb.y1 + 2.1)

# GATE BARS
# MRD and MR share the NREF bar, MD and MPD the ISENSE bar, each pair bridged on Metal1.
bars = {name: mos.gate_bar("top") for name, mos in row.items()}
block.rect("Metal1", bars["mrd"][2] - 0.1, bars["mrd"][1], bars["mr"][0] + 0.1, bars["mrd"][3])
block.rect("Metal1", bars["md"][2] - 0.1, bars["md"][1], bars["mpd"][0] + 0.1, bars["md"][3])
bar_y = (bars["mr"][1] + bars["mr"][3]) / 2

# DIODES
# The drain strips of MRD and MD rise straight into their own bars.
for mos in (mrd, md):
    (sx0, _), (sx1, sy1) = mos.strips[1]
    block.rect("Metal1", sx0, sy1 - 0.1, sx1, bar_y)

# NREF
# MB's drain reaches the NREF bar on Metal2 just above the NMOS row.
pbias_bar = mb.gate_bar("bottom")
block.via1(mb.strip_x(1), bar_y)
block.via1(mrd.x0 + 1.0, bar_y, along="x")
block.rect("Metal2", mb.strip_x(1) - 0.15, bar_y - 0.2, mrd.x0 + 1.15, bar_y + 0.2)

# ISENSE
# MR's drains and MD's drain share one Metal2 bus through the middle of the row.
drains = list(range(1, len(mr.strips), 2))
mr.drain_bus(drains, mr.middle)
block.via1(md.strip_x(1), mr.middle)
block.rect("Metal2", mr.strip_x(drains[-1]), mr.middle - 0.25, md.strip_x(1) + 0.15, mr.middle + 0.25)
isense_x = (mr.strip_x(2) + mr.strip_x(3)) / 2
block.port("ISENSE", "Metal2", isense_x - PIN_WIDTH / 2, EDGE, isense_x + PIN_WIDTH / 2, mr.middle + 0.25)

# EAOUT
mpd.drain_bus([1, 3], mpd.middle)
eaout_x = mpd.strip_x(2)
block.port("EAOUT", "Metal2", eaout_x - PIN_WIDTH / 2, EDGE, eaout_x + PIN_WIDTH / 2, mpd.middle + 0.25)

# PBIAS
pbias_x = (pbias_bar[0] + pbias_bar[2]) / 2
pbias_y = (pbias_bar[1] + pbias_bar[3]) / 2
block.via1(pbias_x, pbias_y, along="x")
block.port("PBIAS", "Metal2", pbias_x - PIN_WIDTH / 2, EDGE, pbias_x + PIN_WIDTH / 2, pbias_y + 0.25)

# VSS
vss_x0 = mrd.x0
for column in range(4):
    block.via1(vss_x0 + 0.3 + 0.5 * column, -1.9)
    block.via1(vss_x0 + 0.3 + 0.5 * column, -1.1)
block.port("VSS", "Metal2", vss_x0, EDGE, vss_x0 + 2.1, -0.85)

# VIN
for y in (vin_y0 + 0.3, mb.y1 + 1.65):
    block.via1(VIN_X + 0.5, y, along="x")
block.port("VIN", "Metal2", VIN_X, EDGE, VIN_X + 1.0, mb.y1 + 2.1)

block.write()
