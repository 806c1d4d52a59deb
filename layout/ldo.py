import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import ROOT, Block, snap  # noqa: E402

sys.path.insert(0, str(ROOT))
from measure.netlist import connections, subcircuits  # noqa: E402

# FLOORPLAN
# Row A sits below the channel with its pins on its top edge, row B above it with its pins on
# its bottom edge. Each net has one horizontal Metal4 track in the channel, and every pin joins
# its track with one straight vertical wire: Metal2 from row A, Metal3 from row B.
ROW_A = ["ldo_cout", "ldo_pass"]
ROW_B = ["ldo_divider", "ldo_ea", "ldo_gain", "ldo_reverse", "ldo_limit", "ldo_bias", "ldo_ready", "ldo_enable"]
BLOCK_GAP = 6.0     # between neighbours in a row
EDGE_GAP = 3.0      # block edge to the nearest track
TRACK_GAP = 1.2     # between tracks, above the 0.6 um that wide Metal4 needs (M4.f)
PORT_LENGTH = 4.0   # of each macro pin at the right edge

# TRACKS, FROM ROW A UP
# The nets that both rows reach come first, so that row A's wires stay short and low. The
# supply and output tracks carry a 20 mA short at 1 mA per um of width.
ORDER = ["VOUT", "VSS", "VIN", "VB", "GATE", "ISENSE", "RAIL", "EAOUT", "FWD", "HOLD_N", "SS", "FB", "PG", "IBIAS", "VREF", "EN", "READY"]
WIDE = {"VOUT": 20.0, "VSS": 20.0, "VIN": 20.0}
WIDTH = 1.0


def block_nets():
    """The macro net of every block port, read from the top level and the block netlists."""
    top = subcircuits(ROOT / "ip" / "ldo.spice")
    core_ports, core_instances = top["ldo_core"]
    macro_ports, macro_instances = top["ldo"]
    macro_instances = [connections(words) for words in macro_instances]
    if len(macro_instances) != 1 or macro_instances[0][-1] != "ldo_core":
        raise SystemExit("ldo.py: ldo must be one instance of ldo_core")
    core_net = dict(zip(core_ports, macro_instances[0][:-1]))
    nets = {}
    for words in map(connections, core_instances):
        block, wires = words[-1], words[:-1]
        ports = subcircuits(ROOT / "ip" / f"{block}.spice")[block][0]
        if len(ports) != len(wires):
            raise SystemExit(f"ldo.py: {block} has {len(ports)} ports and its instance {len(wires)} nets")
        nets[block] = {port: core_net.get(wire, wire) for port, wire in zip(ports, wires)}
    return macro_ports, nets


def read_block(name):
    path = ROOT / "build" / "layout" / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"ldo.py: {path.relative_to(ROOT)} is missing; run its layout script first")
    tops = gdstk.read_gds(str(path)).top_level()
    if len(tops) != 1 or tops[0].name != name:
        raise SystemExit(f"ldo.py: {path.relative_to(ROOT)} must hold the one top cell {name}")
    return tops[0]


def pins(cell):
    """(port, metal, box) for every port of a block, the box of the first pin shape under its name."""
    try:
        return [(port, metal, shapes[0].bounding_box()) for port, metal, shapes in draw.pins(cell)]
    except ValueError as error:
        raise SystemExit(f"ldo.py: {error}")


macro_ports, nets = block_nets()
block = Block("ldo")
rect, via = block.rect, block.via
cells = {name: read_block(name) for name in ROW_A + ROW_B}
ports = {name: pins(cell) for name, cell in cells.items()}
missing = set(nets) - set(cells)
if missing:
    raise SystemExit(f"ldo.py: no place for {', '.join(sorted(missing))}")

# CHANNEL
used = {nets[name][port] for name in cells for port, _, _ in ports[name]}
unknown = used - set(ORDER)
if unknown:
    raise SystemExit(f"ldo.py: no track for {', '.join(sorted(unknown))}")
track_y, y = {}, EDGE_GAP
for net in ORDER:
    if net in used:
        width = WIDE.get(net, WIDTH)
        track_y[net] = y + width / 2
        y += width + TRACK_GAP
channel_top = y - TRACK_GAP + EDGE_GAP

# BLOCKS
placed = []  # (name, row, dx, dy)
for row, names in (("A", ROW_A), ("B", ROW_B)):
    x = 0.0
    for name in names:
        (x0, y0), (x1, y1) = cells[name].bounding_box()
        dx = x - x0
        dy = -y1 if row == "A" else channel_top - y0
        block.place(cells[name], snap(dx), snap(dy))
        placed.append((name, row, snap(dx), snap(dy)))
        x += x1 - x0 + BLOCK_GAP

# WIRES
# A row A pin on Metal3 steps down to Metal2 just past the edge, and a row B pin on Metal2
# steps up to Metal3, so that the two rows' wires never share a metal in the channel.
spans = {}
risers = []  # (net, metal, x0, x1, y0, y1) in the channel
landings = {}  # net: x ranges of the Via3 arrays on its track


def land(net, x0, x1, columns):
    """Via3 from a wire's Metal3 to its track, unless another wire of the net lands there already.

    Two arrays of one net that overlap would put cuts of different grids closer than V3.b allows,
    and the Metal3 of the two wires is one shape there anyway.
    """
    for u0, u1 in landings.get(net, []):
        if x0 < u1 and u0 < x1:
            return
        if x0 < u1 + 0.5 and u0 < x1 + 0.5:
            raise SystemExit(f"ldo.py: two wires of {net} land 0.5 um apart or less near x = {x0:.1f}; move a block")
    via("Via3", (x0 + x1) / 2, track_y[net], columns, 2)
    landings.setdefault(net, []).append((x0, x1))

for name, row, dx, dy in placed:
    for port, metal, ((px0, py0), (px1, py1)) in ports[name]:
        net = nets[name][port]
        x0, x1 = px0 + dx, px1 + dx
        width = x1 - x0
        centre = (x0 + x1) / 2
        columns = max(1, int((width - 0.1) / 0.41))
        if row == "A":
            edge, wire, step = py1 + dy, "Metal2", "Via2"
            start = edge
            if metal != wire:
                rect(metal, x0, edge, x1, edge + 1.0)
                via(step, centre, edge + 0.5, columns, 1)
                risers.append((net, "Metal3", x0, x1, edge, edge + 1.0))
                start = edge + 0.2
            rect(wire, x0, start, x1, track_y[net])
            via("Via2", centre, track_y[net], columns, 2)
            land(net, x0, x1, columns)
            risers.append((net, "Metal3", x0 - 0.1, x1 + 0.1, track_y[net] - 0.5, track_y[net] + 0.5))
        else:
            edge, wire, step = py0 + dy, "Metal3", "Via2"
            start = edge
            if metal != wire:
                rect(metal, x0, edge - 1.0, x1, edge)
                via(step, centre, edge - 0.5, columns, 1)
                start = edge - 0.2
            rect(wire, x0, track_y[net], x1, start)
            land(net, x0, x1, columns)
            risers.append((net, "Metal3", x0, x1, track_y[net] - 0.5, edge))
        low, high = spans.get(net, (x0, x1))
        spans[net] = (min(low, x0), max(high, x1))

# Two Metal3 pieces of different nets in the channel must not meet.
for index, (net, _, x0, x1, y0, y1) in enumerate(risers):
    for other, _, u0, u1, v0, v1 in risers[index + 1:]:
        if net != other and x0 < u1 + 0.3 and u0 < x1 + 0.3 and y0 < v1 + 0.3 and v0 < y1 + 0.3:
            raise SystemExit(f"ldo.py: wires of {net} and {other} meet on Metal3 near x = {x0:.1f}; move a block")

# TRACKS AND MACRO PINS
right = max(x1 + dx for name, _, dx, _ in placed for (_, _), (x1, _) in [cells[name].bounding_box()])
right = snap(right + 2.0)
for net, (x0, x1) in spans.items():
    half = WIDE.get(net, WIDTH) / 2
    if net in macro_ports:
        x1 = right
    rect("Metal4", x0, track_y[net] - half, x1, track_y[net] + half)
for net in macro_ports:
    if net not in spans:
        raise SystemExit(f"ldo.py: port {net} of ldo reaches no block")
    half = WIDE.get(net, WIDTH) / 2
    block.port(net, "Metal4", right - PORT_LENGTH, track_y[net] - half, right, track_y[net] + half)

# OUTPUT
# The macro's lower left corner is the origin, as its LEF has it.
library = gdstk.Library("written by layout/ldo.py", unit=1e-6, precision=1e-9)
(x0, y0), _ = block.cell.bounding_box()
top = gdstk.Cell("ldo")
top.add(gdstk.Reference(block.cell, (-x0, -y0)))
top.flatten()
library.add(top)
output = ROOT / "build" / "layout" / "ldo.gds"
library.write_gds(str(output))
(x0, y0), (x1, y1) = top.bounding_box()
print(f"{output.relative_to(ROOT)}: ldo, {x1 - x0:.1f} x {y1 - y0:.1f} um")
