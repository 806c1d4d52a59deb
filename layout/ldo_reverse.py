import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, Mos, boxes  # noqa: E402

# DEVICES
# name: kind, w over all fingers (um), l (um), fingers, drain, gate, source
DEVICES = {
    "MCA": ("pmosHV", 10, 1, 2, "NA", "NA", "VIN"),
    "MCB": ("pmosHV", 80, 1, 16, "NB", "NA", "VOUT"),
    "MSA": ("nmosHV", 0.3, 40, 1, "NA", "VOUT", "VSS"),
    "MSB": ("nmosHV", 0.3, 40, 1, "NB", "VOUT", "VSS"),
    "MLB": ("nmosHV", 0.3, 40, 1, "NB", "FWDB", "VSS"),
    "MP1": ("pmosHV", 1, 2, 1, "FWDB", "NB", "VB"),
    "MN1": ("nmosHV", 1, 2, 1, "FWDB", "NB", "VSS"),
    "MP2": ("pmosHV", 1, 2, 1, "REV", "FWDB", "VB"),
    "MN2": ("nmosHV", 1, 2, 1, "REV", "FWDB", "VSS"),
    "MP3": ("pmosHV", 4, 0.5, 1, "FWD", "REV", "VIN"),
    "MN3": ("nmosHV", 2, 0.5, 1, "FWD", "REV", "VSS"),
    "MWI": ("pmosHV", 40, 0.5, 4, "VB", "REV", "VIN"),
    "MWO": ("pmosHV", 8, 1, 2, "VB", "FWDB", "VOUT"),
    "MRL": ("pmosHV", 64, 0.5, 8, "RAIL", "REV", "VIN"),
    "MGP": ("pmosHV", 32, 0.5, 4, "GATE", "FWDB", "VOUT"),
}
# name: side (um), top plate, bottom plate
CAPS = {
    "CREV": (25, "REV", "VSS"),
    "CNA": (7, "NA", "VIN"),
    "CNB": (7, "NB", "VSS"),
    "CFWD": (5, "FWDB", "VB"),
}

# CAPACITOR ROWS
# from the top down
CAP_ROWS = [["CREV", "CNB"], ["CNA", "CFWD"]]

# ROWS
# The sinks stand in a stack of their own at the bottom. The switch row holds the PMOS
# switches and inverters in the well, then the NMOS halves of the inverters outside it. MWO and
# MP3 flank the comparator, which keeps the two rows about as wide as the sinks.
SINKS = ["MSA", "MSB", "MLB"]
SWITCH_ROW = ["MWI", "MRL", "MGP", "MP2", "MP1", "MN1", "MN2", "MN3"]
COMPARATOR_LEFT = ["MWO"]
COMPARATOR_RIGHT = ["MP3"]
SUPPLY = {"pmosHV": "VB", "nmosHV": "VSS"}

# PORTS
PORTS = ["VIN", "VSS", "VOUT", "GATE", "VB", "RAIL", "FWD"]
WIDE = {"VIN", "VSS", "VOUT", "GATE", "VB", "RAIL"}   # 2 um pins, 1 um tracks

# PLACEMENT (um)
DEVICE_GAP = 1.0      # Activ to Activ inside a row
WELL_GAP = 3.0        # NWell edge to NMOS Activ
TAP_HEIGHT = 1.0
TAP_TO_TRACK = 0.7
TRACK_SPACE = 0.35    # between the metal of neighbouring tracks, pads included
TRACK_TO_DEVICE = 0.9
GATE_TO_TRACK = 0.9
ROW_GAP = 0.9
SINK_PITCH = 2.0
SPINE_SPACE = 0.5
PIN_SPACE = 1.5       # pin to pin, edge to edge
PIN_HEIGHT = 2.0
CAP_GAP = 1.2         # Metal5 to Metal5 between capacitors
CAP_TRACK_PITCH = 1.2
CAP_ROW_GAP = 3.0     # lowest track of a capacitor row to the MIM of the row below

block = Block("ldo_reverse")
rect = block.rect
tracks = []      # (net, y, x, wide)


def size(name):
    kind, w, l, fingers = DEVICES[name][:4]
    return kind, dict(w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers))


def plain_unit(name):
    kind, params = size(name)
    drain, gate, source = DEVICES[name][4:]
    fingers = int(params["ng"])
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return dict(name=name, kind=kind, params=params, strips=strips, gate=gate)


def comparator_units():
    """MCB in two halves on either side of MCA, every finger of MCA's size."""
    kind, a_w, length, a_fingers = DEVICES["MCA"][:4]
    _, b_w, b_length, b_fingers = DEVICES["MCB"][:4]
    finger = a_w / a_fingers
    if b_fingers % 2 or b_w / b_fingers != finger or b_length != length:
        raise SystemExit("ldo_reverse.py: MCB needs an even number of fingers of MCA's size")
    half = b_fingers // 2
    drain, gate, source = DEVICES["MCB"][4:]
    strips = [source if index % 2 == 0 else drain for index in range(half + 1)]
    side = dict(name="MCB", kind=kind, params=dict(w=f"{finger * half:g}u", l=f"{length:g}u", ng=str(half)),
                strips=strips, gate=gate)
    return [side, plain_unit("MCA"), dict(side)]


# ROW BUILDER
# Devices stand on a common Activ bottom edge over a tap strip. Diffusion strips drop on Metal1
# to Metal2 tracks below, gates rise from a poly bar to tracks above, and a strip on the tap's
# net runs straight down into the tap. A diode strip rises into its own gate bar instead.
def track_extent(net):
    return 1.0 if net in WIDE else 0.5


def track_heights(nets, start):
    heights, y, last = {}, start, None
    for net in nets:
        if last is not None:
            y += track_extent(last) / 2 + TRACK_SPACE + track_extent(net) / 2
        else:
            y += track_extent(net) / 2
        heights[net] = y
        last = net
    top = y + track_extent(last) / 2 if last else start
    return heights, top


def land(x, y, net):
    if net in WIDE:
        block.via("Via1", x, y, 1, 2)
    else:
        block.via1(x, y)


def mos_row(y_tap, units):
    diffusion, gates = [], []
    for unit in units:
        supply = SUPPLY[unit["kind"]]
        for net in unit["strips"]:
            if net not in (supply, unit["gate"]) and net not in diffusion:
                diffusion.append(net)
        if unit["gate"] not in gates:
            gates.append(unit["gate"])
    diffusion_y, tracks_top = track_heights(diffusion, y_tap + TAP_HEIGHT + TAP_TO_TRACK)
    y_device = tracks_top + TRACK_TO_DEVICE

    x, last_kind, placed = 0.0, None, []
    for unit in units:
        if last_kind is not None and unit["kind"] != last_kind:
            x += 2 * WELL_GAP - DEVICE_GAP
        mos = Mos(block, unit["kind"], unit["params"], x, y_device)
        placed.append((unit, mos))
        x = mos.x1 + DEVICE_GAP
        last_kind = unit["kind"]
    bar_top = max(mos.fingers[0][1][1] + 0.4 for _, mos in placed)
    gate_y, top = track_heights(gates, bar_top + GATE_TO_TRACK)

    for unit, mos in placed:
        supply = SUPPLY[unit["kind"]]
        bar = mos.gate_bar("top")
        for index, net in enumerate(unit["strips"]):
            centre = mos.strip_x(index)
            if net == supply:
                rect("Metal1", centre - 0.1, y_tap + 0.5, centre + 0.1, mos.y0 + 0.1)
            elif net == unit["gate"]:
                rect("Metal1", centre - 0.1, mos.y1 - 0.1, centre + 0.1, bar[3])
            else:
                y = diffusion_y[net]
                rect("Metal1", centre - 0.1, y, centre + 0.1, mos.y0 + 0.1)
                land(centre, y, net)
                tracks.append((net, y, centre, net in WIDE))
        centre = (bar[0] + bar[2]) / 2
        y = gate_y[unit["gate"]]
        rect("Metal1", centre - 0.1, bar[1], centre + 0.1, y)
        land(centre, y, unit["gate"])
        tracks.append((unit["gate"], y, centre, unit["gate"] in WIDE))

    # Taps under each run of one kind
    runs = []
    for unit, mos in placed:
        if runs and runs[-1][0] == unit["kind"]:
            runs[-1][2] = mos.x1
        else:
            runs.append([unit["kind"], mos.x0, mos.x1])
    taps = []
    for kind, x0, x1 in runs:
        tap_kind = "ntap1" if kind == "pmosHV" else "ptap1"
        block.tap(tap_kind, x0 - 0.5, x1 + 0.5, y_tap, TAP_HEIGHT)
        taps.append((SUPPLY[kind], x0 - 0.5, x1 + 0.5))
    pmos = [mos for unit, mos in placed if unit["kind"] == "pmosHV"]
    well = (min(mos.x0 for mos in pmos), max(mos.x1 for mos in pmos)) if pmos else None
    return dict(y_tap=y_tap, taps=taps, top=top, well=well, right=x - DEVICE_GAP)


# SINKS
# MSA, MSB and MLB lie one above the other, all the same way up: sources on the left, where
# one Metal1 bar takes them down to the substrate tie, drains on the right. Each gate has a
# poly tab below its channel at the source end, low enough that its pad clears the drain pad.
bottom_tap = 0.0
sinks = {}
y = bottom_tap + TAP_HEIGHT + 1.4
for name in SINKS:
    kind, params = size(name)
    sinks[name] = Mos(block, kind, params, 0.0, y)
    y += SINK_PITCH
sinks_right = max(mos.x1 for mos in sinks.values())
sinks_top = max(mos.y1 for mos in sinks.values())

source_x = sinks["MSA"].strip_x(0)
rect("Metal1", source_x - 0.1, bottom_tap + 0.5, source_x + 0.1, sinks[SINKS[-1]].y1 - 0.05)
for name, mos in sinks.items():
    drain, gate = DEVICES[name][4:6]
    finger = mos.fingers[0]
    tab_x0 = finger[0][0] + 0.3
    tab_y = mos.y0 - 0.8
    rect("GatPoly", tab_x0, tab_y - 0.2, tab_x0 + 0.8, finger[0][1])
    rect("Cont", tab_x0 + 0.32, tab_y - 0.08, tab_x0 + 0.48, tab_y + 0.08)
    block.via1(tab_x0 + 0.4, tab_y, along="x")
    tracks.append((gate, tab_y, tab_x0 + 0.4, False))
    drain_x = mos.strip_x(1)
    block.via1(drain_x, mos.middle)
    tracks.append((drain, mos.middle, drain_x, False))

# SWITCH ROW AND COMPARATOR ROW
switch_tap = sinks_top + 2.0     # the NWell then clears the sinks by 1.2 um
switch = mos_row(switch_tap, [plain_unit(name) for name in SWITCH_ROW])
comparator_row = [plain_unit(name) for name in COMPARATOR_LEFT] + comparator_units() \
    + [plain_unit(name) for name in COMPARATOR_RIGHT]
comparator = mos_row(switch["top"] + ROW_GAP, comparator_row)
rows = [switch, comparator]
right = max(sinks_right, switch["right"], comparator["right"])
left = 0.0

# WELLS
# The NWell encloses each ntap by at least 0.62 um (NW.e1).
well_x0, well_x1 = switch["well"]
rect("NWell", well_x0 - 1.2, switch_tap - 0.8, well_x1 + 1.2, comparator["y_tap"])
rect("NWell", left - 1.2, comparator["y_tap"] - 0.8, right + 1.2, comparator["top"] + 0.6)
rect("ThickGateOx", left - 1.0, bottom_tap - 0.6, right + 1.0, comparator["top"] + 0.6)

# SUBSTRATE TIE
# Under the sinks and on under the whole block
block.tap("ptap1", left - 0.5, right + 0.5, bottom_tap, TAP_HEIGHT)
taps = [("VSS", bottom_tap, left - 0.5, right + 0.5)]
for row in rows:
    for net, x0, x1 in row["taps"]:
        taps.append((net, row["y_tap"], x0, x1))

# CAPACITORS
# Two rows over the transistor rows, the upper one flush with the block's top. Each plate has a
# tab down to a Metal4 track of its net below its own row: the top plates on TopMetal1 to a via
# stack, the bottom plates on Metal5 to a Via4 pair.
cap_terminals = []     # (net, x, track y)
cap_tracks = []        # (net, track y)
mim_top = comparator["top"] + 0.6
for row in CAP_ROWS:
    nets = []
    for name in row:
        for net in CAPS[name][1:]:
            if net not in nets:
                nets.append(net)
    cap_y = mim_top - max(CAPS[name][0] for name in row)    # MIM bottom
    track_y = {net: cap_y - 0.6 - 1.6 - index * CAP_TRACK_PITCH for index, net in enumerate(nets)}
    cap_tracks += list(track_y.items())
    x = left
    for name in row:
        side, top_net, bottom_net = CAPS[name]
        mim_x = x + 0.6
        cap = block.kit("cmim", w=f"{side:g}u", l=f"{side:g}u")
        block.place(cap, mim_x, cap_y)
        (plate_x0, _), _ = boxes(cap, "TopMetal1")[0]
        top_x = mim_x + plate_x0 + 0.82     # flush with the plate's edge, so the tab leaves no narrow step
        bottom_x = mim_x + side - 0.6
        rect("TopMetal1", top_x - 0.82, track_y[top_net] - 0.82, top_x + 0.82, cap_y + 1.0)
        block.stack("Metal4", "TopMetal1", top_x, track_y[top_net])
        rect("Metal5", bottom_x - 0.5, track_y[bottom_net] - 0.3, bottom_x + 0.5, cap_y)
        block.via("Via4", bottom_x, track_y[bottom_net], 2, 1)
        cap_terminals += [(top_net, top_x, track_y[top_net]), (bottom_net, bottom_x, track_y[bottom_net])]
        x = mim_x + side + 0.6 + CAP_GAP
    mim_top = min(track_y.values()) - CAP_ROW_GAP


# SPINES
# Every net with more than one track, and every port, gets a Metal3 spine. Each stands near the
# middle of its net's terminals, and a port's spine runs on down to its pin on the bottom edge.
def spine_width(net):
    return 2.0 if net in WIDE else 0.6 if net in PORTS else 0.3


terminals = {}
for net, y_track, x, _ in tracks:
    terminals.setdefault(net, []).append((y_track, x))
for net, x_tap, y_track in cap_terminals:
    terminals.setdefault(net, []).append((y_track, x_tap))
inner = [net for net in terminals if net not in PORTS and len({y for y, _ in terminals[net]}) > 1]
taken = []
spine_x = {}


def reach(net):
    """The span where a spine meets every tap of its net."""
    low, high = left, right
    for other, _, x0, x1 in taps:
        if other == net:
            low, high = max(low, x0 + 1.0), min(high, x1 - 1.0)
    return low, high


def free(x, half, pins):
    if any(abs(x - other) < half + other_half + SPINE_SPACE for other, other_half in taken):
        return False
    return not any(abs(x - spine_x[port]) < half + spine_width(port) / 2 + PIN_SPACE for port in pins)


for net in PORTS + inner:
    own = sorted(x for _, x in terminals.get(net, []))
    low, high = reach(net)
    half = spine_width(net) / 2
    wanted = min(max(own[len(own) // 2] if own else (low + high) / 2, low + half), high - half)
    pins = [port for port in PORTS if port in spine_x] if net in PORTS else []
    # A via2 pad a little beside a via1 pad of the same net leaves a Metal2 notch (M2.b), so a
    # spine stands exactly on each of its own terminals or 0.5 um past its half width from it.
    candidates = own + [wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1) for step in range(4000)]
    candidates.sort(key=lambda x: abs(x - wanted))
    for x in candidates:
        clear = all(abs(x - terminal) < 1e-6 or abs(x - terminal) >= 0.65 + half - 0.15 for terminal in own)
        if low + half <= x <= high - half and clear and free(x, half, pins):
            break
    else:
        raise SystemExit(f"ldo_reverse.py: no room for the spine of {net}")
    spine_x[net] = x
    taken.append((x, half))


def join(x, y, net, wide_track):
    """Via2 from a track of the net onto its spine."""
    if net in WIDE:
        columns = int((spine_width(net) - 0.1 + 0.22) / 0.41)
        block.via("Via2", x, y, columns, 2 if wide_track else 1)
    else:
        block.via2(x, y)


# TRACKS
spans = {}
for net, y_track, x, wide in tracks:
    low, high, _ = spans.get((net, y_track), (x, x, wide))
    spans[(net, y_track)] = (min(low, x), max(high, x), wide)
spine_ends = {net: [] for net in spine_x}
for (net, y_track), (x0, x1, wide) in spans.items():
    width = 1.0 if wide else 0.3
    if net in spine_x:
        x0, x1 = min(x0, spine_x[net]), max(x1, spine_x[net])
        join(spine_x[net], y_track, net, wide)
        spine_ends[net].append(y_track)
    rect("Metal2", x0 - 0.15, y_track - width / 2, x1 + 0.15, y_track + width / 2)

for net, y_track in cap_tracks:
    xs = [x for other, x, y in cap_terminals if (other, y) == (net, y_track)] + [spine_x[net]]
    rect("Metal4", min(xs) - 0.35, y_track - 0.3, max(xs) + 0.35, y_track + 0.3)
    columns = max(1, int((spine_width(net) - 0.1 + 0.22) / 0.41)) if net in WIDE else 1
    block.via("Via3", spine_x[net], y_track, columns, 1)
    spine_ends[net].append(y_track)

# TAPS
# Each tap carries a Metal2 strap with a Via1 every 2 um, joined to its net's spine.
for net, y_tap, x0, x1 in taps:
    centre = y_tap + TAP_HEIGHT / 2
    rect("Metal2", x0 + 0.2, centre - 0.3, x1 - 0.2, centre + 0.3)
    count = int((x1 - x0 - 0.6) / 2.0) + 1
    for index in range(count):
        block.via("Via1", x0 + 0.4 + index * 2.0, centre, 1, 1)
    join(spine_x[net], centre, net, False)
    spine_ends[net].append(centre)

# SPINE METAL AND PINS
block.spines(spine_x, spine_ends, spine_width, PORTS, PIN_HEIGHT, drop=1.0, overhang=0.35)

block.write()
(corner, _), _ = block.cell.bounding_box()
for net in PORTS:
    half = spine_width(net) / 2
    print(f"{net:6s} {spine_x[net] - half - corner:6.2f} to {spine_x[net] + half - corner:6.2f} um from the left edge")
