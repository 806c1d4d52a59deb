import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, Mos, boxes  # noqa: E402

# DEVICES
# name, kind, w, l, fingers, drain, gate, source (w in um over all fingers)
# XMA, XMB, XMLA and XMLB are drawn as two single-finger halves each, in the order ABBA with a
# dummy at each end of their rows.
LOADS_N = [
    ("DN1", "nmosHV", 2, 8, 1, "VSS", "VSS", "VSS"),
    ("MLA1", "nmosHV", 2, 8, 1, "CA", "CA", "VSS"),
    ("MLB1", "nmosHV", 2, 8, 1, "CB", "CA", "VSS"),
    ("MLB2", "nmosHV", 2, 8, 1, "CB", "CA", "VSS"),
    ("MLA2", "nmosHV", 2, 8, 1, "CA", "CA", "VSS"),
    ("DN2", "nmosHV", 2, 8, 1, "VSS", "VSS", "VSS"),
]
LOGIC_N = [
    ("MF", "nmosHV", 4, 0.5, 1, "FOOT", "FWD", "VSS"),
    ("MN2", "nmosHV", 1, 2, 1, "GD", "CB", "VSS"),
    ("MN3A", "nmosHV", 1, 2, 1, "X", "CB", "XS"),
    ("MN3B", "nmosHV", 1, 2, 1, "XS", "FO", "VSS"),
    ("MDR", "nmosHV", 1, 0.5, 1, "FC", "GD", "VSS"),
    ("MFD", "nmosHV", 2, 2, 1, "FD", "FD", "VSS"),
    ("MFM", "nmosHV", 2, 2, 1, "FO", "FD", "VSS"),
    ("MFO", "nmosHV", 1, 0.5, 1, "FO", "GD", "VSS"),
    ("MN4", "nmosHV", 1, 0.5, 1, "XB", "X", "VSS"),
    ("MN5", "nmosHV", 1, 0.5, 1, "PG", "XB", "VSS"),
]
PAIR_P = [
    ("DP1", "pmosHV", 2, 4, 1, "VIN", "VIN", "VIN"),
    ("MA1", "pmosHV", 2, 4, 1, "CA", "VREF", "CT"),
    ("MB1", "pmosHV", 2, 4, 1, "CB", "TAP", "CT"),
    ("MB2", "pmosHV", 2, 4, 1, "CB", "TAP", "CT"),
    ("MA2", "pmosHV", 2, 4, 1, "CA", "VREF", "CT"),
    ("DP2", "pmosHV", 2, 4, 1, "VIN", "VIN", "VIN"),
    ("MT", "pmosHV", 4, 4, 1, "CT", "PBIAS", "VIN"),
]
COPIES_P = [
    ("MP2", "pmosHV", 2, 4, 1, "GD", "PBIAS", "VIN"),
    ("MDC", "pmosHV", 1, 4, 1, "FC", "PBIAS", "VIN"),
    ("MFT", "pmosHV", 1, 4, 1, "FT", "PBIAS", "VIN"),
    ("MFA", "pmosHV", 1, 2, 1, "FO", "VREF", "FT"),
    ("MFB", "pmosHV", 1, 2, 1, "FD", "FC", "FT"),
    ("MP3", "pmosHV", 2, 4, 1, "X", "PBIAS", "VIN"),
    ("MH4", "pmosHV", 2, 0.5, 1, "VL4", "PBIAS", "VIN"),
    ("MP4", "pmosHV", 1, 0.5, 1, "XB", "X", "VL4"),
    ("MH5", "pmosHV", 2, 0.5, 1, "VL5", "PBIAS", "VIN"),
    ("MP5", "pmosHV", 2, 0.5, 1, "PG", "XB", "VL5"),
]
CAPACITORS = [  # name, top plate, side (um); every bottom plate is VSS
    ("CF", "FC", 32),
    ("CV4", "VL4", 12),
    ("CV5", "VL5", 12),
]

# DIVIDER
# A is the upper part (7 units, OUT to TAP), B the lower part (6 units, TAP to FOOT), D a dummy.
# The A offsets from the centre slot (-6 -4 -2 0 2 4 6) and the B offsets (-5 -3 -1 1 3 5)
# both sum to zero, so both parts share a centroid.
UNIT = dict(w="1.5u", l="82u", b="0")
ORDER = "DABABABABABABAD"
UPPER = [13, 11, 9, 7, 5, 3, 1]    # chain order from OUT to TAP
LOWER = [2, 4, 6, 8, 10, 12]       # chain order from TAP to FOOT

# PORTS
# Pins on the bottom edge. The supplies get 1 um spines, the other ports 0.6 um.
PORTS = ["OUT", "VSS", "FWD", "PBIAS", "VREF", "PG", "VIN"]
WIDE = {"VSS", "VIN"}
CHANNEL = ["OUT", "TAP", "FOOT"]   # spines between the divider and the transistor rows

# PLACEMENT (um)
UNIT_PITCH = 2.5      # 1 um between resistor bodies
DEVICE_GAP = 1.0      # Activ to Activ inside a row
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
TAP_HEIGHT = 1.0
TAP_TO_TRACK = 0.7    # tap Activ to the first diffusion track
TRACK_TO_DEVICE = 0.9
GATE_TO_TRACK = 0.9   # gate bar to the first gate track
ROW_GAP = 0.9         # last gate track to the next row's tap
WELL_GAP = 3.0        # NMOS rows to the NWell
CHANNEL_PITCH = 2.0
PIN_SPACE = 3.2       # pin to pin, edge to edge
CAP_TAB = 2.6         # tab stacks below the MIM edge
CAP_GAP = 1.2         # MIM to MIM, so the TopMetal1 plates stand 1.7 apart (TM1.b)
TOP_SPACE = 1.7       # TopMetal1 lead to the plate it passes
PIN_HEIGHT = 3.0

block = Block("ldo_ready")
rect = block.rect
tracks = []      # (group, net, y, x_left, x_right)

# DIVIDER ARRAY
# Slot 0 starts at x = 0. Links alternate between the channels above and below the array, the
# upper part on the inner track and the lower part on the next. TAP runs along the whole array
# to the channel, so it has a third track of its own.
unit = block.kit("rhigh", **UNIT)
heads = boxes(unit, "Metal1", 1)
bottom_head, top_head = heads[0], heads[-1]
for slot in range(len(ORDER)):
    block.place(unit, slot * UNIT_PITCH, 0)
array_right = (len(ORDER) - 1) * UNIT_PITCH + unit.bounding_box()[1][0]


def head_x(slot):
    return slot * UNIT_PITCH + (bottom_head[0][0] + bottom_head[1][0]) / 2


def array_track(side, track):
    if side == "top":
        return top_head[1][1] + 1.0 + TRACK_PITCH * track
    return bottom_head[0][1] - 1.0 - TRACK_PITCH * track


def stub(slot, side, y):
    x = head_x(slot)
    if side == "top":
        rect("Metal1", x - 0.2, top_head[0][1], x + 0.2, y + 0.2)
    else:
        rect("Metal1", x - 0.2, y - 0.2, x + 0.2, bottom_head[1][1])


chain = UPPER + LOWER
nets = ["OUT"] + [f"N{index}" for index in range(1, 7)] + ["TAP"] + [f"N{index}" for index in range(8, 13)] + ["FOOT"]
links = {}
for position, slot in enumerate(chain):
    entry, exit = ("top", "bottom") if position % 2 == 0 else ("bottom", "top")
    links.setdefault(nets[position], []).append((slot, entry))
    links.setdefault(nets[position + 1], []).append((slot, exit))

for net, ends in links.items():
    side = ends[0][1]
    level = 2 if net == "TAP" else 0 if net in nets[:8] else 1
    y = array_track(side, level)
    xs = [head_x(slot) for slot, _ in ends]
    for slot, _ in ends:
        stub(slot, side, y)
        block.via1(head_x(slot), y)
    if net in CHANNEL:
        tracks.append(("divider", net, y, min(xs), max(xs)))
    else:
        rect("Metal2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)

# TRANSISTOR ROWS
# Devices stand on a common Activ bottom edge. Diffusion strips drop on Metal1 to Metal2 tracks
# below, gates rise from a poly bar to tracks above, and the row's supply strips run straight
# down past the tracks into the tap strip.
rows_x = array_right + len(CHANNEL) * CHANNEL_PITCH + 3.0


def mos_row(group, y_tap, devices, supply):
    tap_kind = "ptap1" if devices[0][1] == "nmosHV" else "ntap1"
    diffusion_nets = []
    gate_nets = []
    for _, _, _, _, _, drain, gate, source in devices:
        for net in (source, drain):
            if net != supply and net not in diffusion_nets:
                diffusion_nets.append(net)
        if gate not in gate_nets:
            gate_nets.append(gate)
    diffusion_y = {net: y_tap + TAP_HEIGHT + TAP_TO_TRACK + index * TRACK_PITCH
                   for index, net in enumerate(diffusion_nets)}
    y_device = y_tap + TAP_HEIGHT + TAP_TO_TRACK + len(diffusion_nets) * TRACK_PITCH + TRACK_TO_DEVICE
    height = max(w / fingers for _, _, w, _, fingers, _, _, _ in devices)
    gate_base = y_device + height + 0.18 + 0.4 + GATE_TO_TRACK
    gate_y = {net: gate_base + index * TRACK_PITCH for index, net in enumerate(gate_nets)}

    x = rows_x
    for name, kind, w, l, fingers, drain, gate, source in devices:
        mos = Mos(block, kind, dict(w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers)), x, y_device)
        strip_nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        for index, net in enumerate(strip_nets):
            centre = mos.strip_x(index)
            if net == supply:
                rect("Metal1", centre - 0.1, y_tap + 0.5, centre + 0.1, mos.y0 + 0.1)
                continue
            y_track = diffusion_y[net]
            rect("Metal1", centre - 0.1, y_track, centre + 0.1, mos.y0 + 0.1)
            block.via1(centre, y_track)
            tracks.append((group, net, y_track, centre, centre))
        bar = mos.gate_bar("top")
        centre = (bar[0] + bar[2]) / 2
        y_track = gate_y[gate]
        rect("Metal1", centre - 0.1, bar[1], centre + 0.1, y_track)
        block.via1(centre, y_track)
        tracks.append((group, gate, y_track, centre, centre))
        x = mos.x1 + DEVICE_GAP
    top = max(gate_y.values()) + TRACK_WIDTH / 2
    return dict(tap_kind=tap_kind, y_tap=y_tap, supply=supply, right=x - DEVICE_GAP, top=top)


# The lowest tap strip lies level with the bottom tie of the divider, under its tracks.
array_bottom = array_track("bottom", 2) - 1.0
rows = []
y = array_bottom - TAP_HEIGHT
for group, devices in [("loads_n", LOADS_N), ("logic_n", LOGIC_N)]:
    rows.append(mos_row(group, y, devices, "VSS"))
    y = rows[-1]["top"] + ROW_GAP
nwell_bottom = rows[-1]["top"] + WELL_GAP
y = nwell_bottom + 1.0
for group, devices in [("pair_p", PAIR_P), ("copies_p", COPIES_P)]:
    rows.append(mos_row(group, y, devices, "VIN"))
    y = rows[-1]["top"] + ROW_GAP
nwell_top = rows[-1]["top"] + 1.0
rows_right = max(row["right"] for row in rows)

# CAPACITORS
# CF sits above the PMOS rows, with CV4 and CV5 one above the other on its right. The bottom
# plates overlap in one Metal5 sheet, which CF's Metal5 tab takes down to VSS. Each top plate
# has a TopMetal1 tab onto a stack down to Metal3, which drops to a Metal2 track of its net below
# the capacitors. VL4 and VL5 share the rows of the VSS and FC tracks, right of them.
cap_track_y = {"VSS": nwell_top + 1.0, "FC": nwell_top + 1.0 + TRACK_PITCH}
cap_track_y.update(VL4=cap_track_y["VSS"], VL5=cap_track_y["FC"])
stack_y = cap_track_y["FC"] + 1.6
mim_y = stack_y + CAP_TAB
cap_side = {name: size for name, _, size in CAPACITORS}
cells = {name: block.kit("cmim", w=f"{size:g}u", l=f"{size:g}u") for name, _, size in CAPACITORS}
cap_x = rows_x + 0.6
corner = {
    "CF": (cap_x, mim_y),
    "CV4": (cap_x + cap_side["CF"] + CAP_GAP, mim_y),
    "CV5": (cap_x + cap_side["CF"] + CAP_GAP, mim_y + cap_side["CV4"] + CAP_GAP),
}
plate = {}
for name, cell in cells.items():
    (mx0, my0), _ = boxes(cell, "MIM")[0]
    (px0, py0), (px1, py1) = boxes(cell, "TopMetal1")[0]
    x0, y0 = corner[name]
    block.place(cell, x0 - mx0, y0 - my0)
    plate[name] = (x0 + px0 - mx0, y0 + py0 - my0, x0 + px1 - mx0, y0 + py1 - my0)
sheet_x1 = corner["CV5"][0] + cap_side["CV5"] + 0.6
rect("Metal5", cap_x + cap_side["CF"], mim_y - 0.6, sheet_x1, corner["CV5"][1] + cap_side["CV5"] + 0.6)

drops = [("VSS", cap_x + 0.6), ("FC", cap_x + 3.2), ("VL4", corner["CV4"][0] + cap_side["CV4"] / 2),
         ("VL5", plate["CV4"][2] + TOP_SPACE + 0.82)]
for net, drop_x in drops:
    if net == "VSS":
        rect("Metal5", drop_x - 0.5, stack_y - 0.4, drop_x + 0.5, mim_y)
        block.stack("Metal3", "Metal5", drop_x, stack_y)
    else:
        rect("TopMetal1", drop_x - 0.82, stack_y - 0.82, drop_x + 0.82, mim_y + 1.0)
        block.stack("Metal3", "TopMetal1", drop_x, stack_y)
    rect("Metal3", drop_x - 0.15, cap_track_y[net] - 0.25, drop_x + 0.15, stack_y)
    block.via2(drop_x, cap_track_y[net])
    tracks.append(("capacitor", net, cap_track_y[net], drop_x, drop_x))

# CV5's lead runs up past CV4's plate and joins its own from the right.
lead_x = drops[-1][1]
rect("TopMetal1", lead_x - 0.82, mim_y, lead_x + 0.82, plate["CV5"][3])
rect("TopMetal1", plate["CV5"][2] - 1.0, plate["CV5"][1], lead_x, plate["CV5"][3])


# SPINES
# Nets with more than one track, and every port, get a Metal3 spine. The divider's nets stand in
# the channel beside the array. Every other spine stands near the middle of its net's terminals,
# and a port's spine runs on down to its pin on the bottom edge.
def spine_width(net):
    return 1.0 if net in WIDE else 0.6 if net in PORTS else TRACK_WIDTH


terminals = {}
for _, net, y_track, x0, x1 in tracks:
    terminals.setdefault(net, []).append((y_track, x0))
inner = [net for net in terminals
         if len({y for y, _ in terminals[net]}) > 1 and net not in PORTS and net not in CHANNEL]
taken = [(x1, 0.15) for group, _, _, _, x1 in tracks if group == "capacitor"]
spine_x = {}
for index, net in enumerate(CHANNEL):
    spine_x[net] = array_right + 2.5 + index * CHANNEL_PITCH
    taken.append((spine_x[net], spine_width(net) / 2))


def free(x, half, pins):
    if any(abs(x - other) < half + other_half + 0.5 for other, other_half in taken):
        return False
    return not any(abs(x - spine_x[port]) < half + spine_width(port) / 2 + PIN_SPACE for port in pins)


for net in PORTS + inner:
    if net in spine_x:
        continue
    own = sorted(x for _, x in terminals[net])
    wanted = own[len(own) // 2]
    half = spine_width(net) / 2
    pins = [port for port in PORTS if port in spine_x] if net in PORTS else []
    # A via2 pad a little beside a via1 pad of the same net leaves a Metal2 notch (M2.b), so a
    # spine stands exactly on or at least 0.65 um clear of each of its own terminals.
    candidates = own + [wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1) for step in range(4000)]
    candidates.sort(key=lambda x: abs(x - wanted))
    for x in candidates:
        clear = all(abs(x - terminal) < 1e-6 or abs(x - terminal) >= 0.65 for terminal in own)
        if rows_x < x < rows_right and clear and free(x, half, pins):
            break
    spine_x[net] = x
    taken.append((x, half))

# TRACKS
spans = {}
for group, net, y_track, x0, x1 in tracks:
    low, high = spans.get((net, y_track), (x0, x1))
    spans[(net, y_track)] = (min(low, x0), max(high, x1))
spine_ends = {net: [] for net in spine_x}
for (net, y_track), (x0, x1) in spans.items():
    if net in spine_x:
        x1 = max(x1, spine_x[net])
        x0 = min(x0, spine_x[net])
        block.via2(spine_x[net], y_track)
        spine_ends[net].append(y_track)
    rect("Metal2", x0 - 0.15, y_track - TRACK_WIDTH / 2, x1 + 0.15, y_track + TRACK_WIDTH / 2)

# TAPS
# A strip under every row, joined on Metal1 to the row's supply spine. The lowest runs on under
# the divider as its bottom tie, and a second strip above the array is its top tie.
tap_right = max(rows_right, spine_x["VSS"], spine_x["VIN"]) + 1.0
for index, row in enumerate(rows):
    x_spine = spine_x[row["supply"]]
    left = -1.5 if index == 0 else rows_x - 1.0
    block.tap(row["tap_kind"], left, tap_right, row["y_tap"], TAP_HEIGHT)
    y_centre = row["y_tap"] + TAP_HEIGHT / 2
    block.via1(x_spine, y_centre, along="x")
    block.via2(x_spine, y_centre)
    spine_ends[row["supply"]].append(y_centre)

array_top = array_track("top", 1) + 1.0
block.tap("ptap1", -1.5, array_right + 1.3, array_top, TAP_HEIGHT)
for x0 in (-1.5, array_right + 0.5):
    rect("Metal1", x0, rows[0]["y_tap"] + 0.1, x0 + 0.8, array_top + TAP_HEIGHT - 0.1)
for slot, kind in enumerate(ORDER):
    if kind == "D":
        stub(slot, "top", array_top + 0.5)
        stub(slot, "bottom", array_bottom - 0.5)

# WELLS
rect("NWell", rows_x - 1.8, nwell_bottom, tap_right + 1.0, nwell_top)
rect("ThickGateOx", rows_x - 1.8, rows[0]["y_tap"] - 0.6, tap_right + 1.0, nwell_top)

# SPINE METAL AND PINS
block.spines(spine_x, spine_ends, spine_width, PORTS, PIN_HEIGHT, drop=1.5, overhang=0.25)

block.write()
