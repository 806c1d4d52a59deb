import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, Mos, boxes  # noqa: E402

# DEVICES
# name, kind, w, l, fingers, drain, gate, source (w in um over all fingers)
PULL_DOWN_LOW = [
    ("MPD1", "nmosHV", 0.3, 40, 1, "EN", "VIN", "PD1"),
    ("MPD2", "nmosHV", 0.3, 40, 1, "PD1", "VIN", "PD2"),
    ("MPD3", "nmosHV", 0.3, 40, 1, "PD2", "VIN", "PD3"),
]
PULL_DOWN_HIGH = [
    ("MPD4", "nmosHV", 0.3, 40, 1, "PD3", "VIN", "PD4"),
    ("MPD5", "nmosHV", 0.3, 40, 1, "PD4", "VIN", "PD5"),
    ("MPD6", "nmosHV", 0.3, 40, 1, "PD5", "VIN", "VSS"),
]
RECEIVER_LATCH_N = [
    ("MI", "nmosHV", 1, 1.4, 1, "X", "EN", "VSS"),
    ("MI2", "nmosHV", 1.5, 1.2, 1, "XN", "EN", "VSS"),
    ("MIS", "nmosHV", 2, 0.5, 1, "X", "ON", "XN"),
    ("MN1", "nmosHV", 2, 0.5, 1, "ON", "X", "VSS"),
    ("MFR", "nmosHV", 1, 0.5, 1, "FC", "ON", "VSS"),
    ("MFD", "nmosHV", 2, 2, 1, "FD", "FD", "VSS"),
    ("MFM", "nmosHV", 2, 2, 1, "FO", "FD", "VSS"),
    ("MFO", "nmosHV", 1, 0.5, 1, "FO", "ON", "VSS"),
    ("MSET", "nmosHV", 2, 0.5, 1, "SDB", "FO", "VSS"),
    ("MNB", "nmosHV", 0.5, 2, 1, "SDB", "SD", "VSS"),
    ("MNA", "nmosHV", 1, 0.5, 1, "SD", "SDB", "VSS"),
    ("MRS", "nmosHV", 4, 0.5, 1, "SD", "RD", "VSS"),
    ("MN6", "nmosHV", 1, 0.5, 1, "ONB", "ON", "VSS"),
    ("MN7", "nmosHV", 1, 0.5, 1, "RD", "ONB", "VSS"),
    ("MN2", "nmosHV", 1, 0.5, 1, "RUN", "SD", "VSS"),
]
HOLD_READY_N = [
    ("MDR", "nmosHV", 2, 0.5, 1, "DLY", "SD", "VSS"),
    ("MNL", "nmosHV", 1, 1, 1, "DLYB", "DLY", "VSS"),
    ("MN3", "nmosHV", 1, 0.5, 1, "HOLDB", "DLYB", "VSS"),
    ("MN4", "nmosHV", 2, 0.5, 1, "HOLD", "HOLDB", "VSS"),
    ("MHN", "nmosHV", 2, 0.5, 1, "HOLD_N", "HOLD", "VSS"),
    ("MEA", "nmosHV", 1, 0.5, 1, "EAOUT", "HOLD", "VSS"),
    ("MDIS", "nmosHV", 32, 0.5, 8, "VOUT", "HOLD", "VSS"),
    ("MSR", "nmosHV", 1, 0.5, 1, "SS", "HOLD", "VSS"),
    ("MCD", "nmosHV", 8, 2, 1, "CA", "CA", "VSS"),
    ("MCM", "nmosHV", 0.5, 4, 1, "CB", "CA", "VSS"),
    ("MCBR", "nmosHV", 1, 0.5, 1, "CB", "SD", "VSS"),
    ("MNR", "nmosHV", 1, 1, 1, "NR", "CB", "VSS"),
    ("MNRR", "nmosHV", 1, 0.5, 1, "NR", "HOLD", "VSS"),
    ("MN5", "nmosHV", 1, 0.5, 1, "NRB", "NR", "VSS"),
    ("MRN1", "nmosHV", 2, 0.5, 1, "READY", "HOLD", "VSS"),
    ("MRN2", "nmosHV", 2, 0.5, 1, "READY", "NRB", "VSS"),
    ("MRN3", "nmosHV", 2, 0.5, 1, "READY", "SD", "VSS"),
]
FILTER_LATCH_P = [
    ("MP1", "pmosHV", 0.5, 2, 1, "ON", "X", "VIN"),
    ("MFC", "pmosHV", 2, 4, 1, "FC", "IBIAS", "VIN"),
    ("MFT", "pmosHV", 2, 4, 1, "FT", "IBIAS", "VIN"),
    ("MFA", "pmosHV", 1, 2, 1, "FO", "VREF", "FT"),
    ("MFB", "pmosHV", 1, 2, 1, "FD", "FC", "FT"),
    ("MPB", "pmosHV", 1, 0.5, 1, "SDB", "SD", "VIN"),
    ("MPA", "pmosHV", 0.5, 2, 1, "SD", "SDB", "VIN"),
    ("MP6", "pmosHV", 2, 0.5, 1, "ONB", "ON", "VIN"),
    ("MP2", "pmosHV", 2, 0.5, 1, "RUN", "SD", "VIN"),
    ("MBC", "pmosHV", 2, 0.5, 1, "IBIAS", "RUN", "VIN"),
    ("MDC", "pmosHV", 2, 4, 1, "DLY", "IBIAS", "VIN"),
    ("MP3", "pmosHV", 2, 0.5, 1, "HOLDB", "DLYB", "VIN"),
    ("MP4", "pmosHV", 4, 0.5, 1, "HOLD", "HOLDB", "VIN"),
    ("MSC", "pmosHV", 2, 4, 1, "SS", "IBIAS", "VIN"),
    ("MCT", "pmosHV", 4, 4, 1, "CT", "IBIAS", "VIN"),
    ("MCA", "pmosHV", 1, 2, 1, "CA", "VREF", "CT"),
    ("MCB", "pmosHV", 1, 2, 1, "CB", "SS", "CT"),
]
LOADS_DRIVERS_P = [
    ("MLA2", "pmosHV", 0.5, 20, 1, "XA", "VSS", "VIN"),
    ("MLA1", "pmosHV", 0.5, 20, 1, "X", "VSS", "XA"),
    ("MP7", "pmosHV", 0.5, 20, 1, "RD", "ONB", "VIN"),
    ("MPL", "pmosHV", 0.5, 20, 1, "DLYB", "DLY", "VIN"),
    ("MPR1", "pmosHV", 1, 1, 1, "NRP", "HOLD", "VIN"),
    ("MPR2", "pmosHV", 0.5, 20, 1, "NR", "VSS", "NRP"),
    ("MP5", "pmosHV", 2, 0.5, 1, "NRB", "NR", "VIN"),
    ("MRP0", "pmosHV", 4, 0.5, 1, "RQ", "SD", "VIN"),
    ("MRP1", "pmosHV", 4, 0.5, 1, "RP", "HOLD", "RQ"),
    ("MRP2", "pmosHV", 4, 0.5, 1, "READY", "NRB", "RP"),
    ("MGH", "pmosHV", 32, 0.5, 4, "GATE", "HOLDB", "VIN"),
]

# MIM CAPACITORS
# name, top plate, bottom plate, side (um), from left to right
CAPACITORS = [
    ("XCON", "ON", "VSS", 4),
    ("XCSD", "SD", "VIN", 5),
    ("XCSDB", "SDB", "VSS", 5),
    ("XCX", "X", "VIN", 6),
    ("XCHB", "HOLDB", "VSS", 9),
    ("XCRD", "RD", "VSS", 10),
    ("XCH", "HOLD", "VIN", 10),
    ("XCF", "FC", "VSS", 11),
    ("XCDB", "DLYB", "VIN", 12),
    ("XCD", "DLY", "VSS", 25.8),
    ("XCSS", "SS", "VSS", 51.6),
]

# PORTS
# Pins on the bottom edge from left to right. The supplies and the nets that carry
# the discharge and hold currents get 1 um spines.
PORTS = ["VSS", "EN", "IBIAS", "VREF", "SS", "HOLD_N", "EAOUT", "GATE", "VOUT", "READY", "VIN"]
WIDE = {"VSS", "VIN", "GATE", "VOUT"}

# PLACEMENT (um)
DEVICE_GAP = 1.0      # Activ to Activ inside a row
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
TAP_HEIGHT = 1.0
TAP_TO_TRACK = 0.7    # tap Activ to the first diffusion track
TRACK_TO_DEVICE = 0.9
GATE_TO_TRACK = 0.9   # gate bar to the first gate track
ROW_GAP = 0.9         # last gate track to the next row's tap
WELL_GAP = 3.0        # NMOS rows to the NWell and back
PIN_SPACE = 3.2       # pin to pin, edge to edge
CAP_GAP = 3.2
CAP_TAB = 2.6         # tab stacks below the MIM edge
CAP_TRACK_GAP = 1.6   # last cap track to the tab stacks
PIN_HEIGHT = 3.0

block = Block("ldo_enable")
rect = block.rect
tracks = []      # (group, net, y, x_left, x_right)
vias = []        # (net, x, y) where a track meets its spine


# ROWS
# Devices stand on a common Activ bottom edge. Diffusion strips drop on Metal1 to Metal2 tracks
# below, gates rise from a poly bar to tracks above, and the row's supply strips run straight
# down past the tracks into the tap strip.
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

    x = 0.0
    placed = {}
    for name, kind, w, l, fingers, drain, gate, source in devices:
        mos = Mos(block, kind, dict(w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers)), x, y_device)
        placed[name] = mos
        nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        for index, net in enumerate(nets):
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
    return dict(tap_kind=tap_kind, y_tap=y_tap, supply=supply, right=x - DEVICE_GAP, top=top, placed=placed)


rows = []
y = 0.0
for group, devices in [("pull_down_low", PULL_DOWN_LOW), ("pull_down_high", PULL_DOWN_HIGH),
                       ("receiver_latch_n", RECEIVER_LATCH_N), ("hold_ready_n", HOLD_READY_N)]:
    rows.append(mos_row(group, y, devices, "VSS"))
    y = rows[-1]["top"] + ROW_GAP
nmos_top = rows[-1]["top"]
top_tie = nmos_top + 0.6       # MCD is 8 um tall, so the row's own strip alone is 20 um from its top corners
nwell_bottom = nmos_top + WELL_GAP
y = nwell_bottom + 1.0
for group, devices in [("filter_latch_p", FILTER_LATCH_P), ("loads_drivers_p", LOADS_DRIVERS_P)]:
    rows.append(mos_row(group, y, devices, "VIN"))
    y = rows[-1]["top"] + ROW_GAP
nwell_top = rows[-1]["top"] + 1.0
rows_right = max(row["right"] for row in rows)

# CAPACITORS
# One row with the plates' tabs at each capacitor's left end. The bottom plate's Metal5 tab and
# a TopMetal1 tab from the top plate each land on a stack down to Metal3, which drops to a
# Metal2 track of its net below the row.
cap_nets = []
for _, top_net, bottom_net, _ in CAPACITORS:
    for net in (top_net, bottom_net):
        if net not in cap_nets:
            cap_nets.append(net)
cap_track_y = {net: nwell_top + 1.0 + index * TRACK_PITCH for index, net in enumerate(cap_nets)}
stack_y = max(cap_track_y.values()) + CAP_TRACK_GAP
mim_y = stack_y + CAP_TAB
x = 0.6
for name, top_net, bottom_net, side in CAPACITORS:
    cap = block.kit("cmim", w=f"{side:g}u", l=f"{side:g}u")
    (mx0, my0), _ = boxes(cap, "MIM")[0]
    block.place(cap, x - mx0, mim_y - my0)
    bottom_x, top_x = x + 0.6, x + 3.2
    rect("Metal5", bottom_x - 0.5, stack_y - 0.4, bottom_x + 0.5, mim_y)
    block.stack("Metal3", "Metal5", bottom_x, stack_y)
    rect("TopMetal1", top_x - 0.82, stack_y - 0.82, top_x + 0.82, mim_y + 1.0)
    block.stack("Metal3", "TopMetal1", top_x, stack_y)
    for net, drop_x in ((bottom_net, bottom_x), (top_net, top_x)):
        rect("Metal3", drop_x - 0.15, cap_track_y[net] - 0.25, drop_x + 0.15, stack_y)
        block.via2(drop_x, cap_track_y[net])
        tracks.append(("capacitors", net, cap_track_y[net], drop_x, drop_x))
    x += side + CAP_GAP
caps_right = x - CAP_GAP

# SPINES
# Nets with more than one track, and every port, get a Metal3 spine. A spine stands near the
# middle of its net's terminals, so that the tracks of the filter and the latch stay short,
# and a port's spine runs on down to its pin on the bottom edge.
def spine_width(net):
    return 1.0 if net in WIDE else 0.6 if net in PORTS else TRACK_WIDTH


terminals = {}
for _, net, y_track, x0, _ in tracks:
    terminals.setdefault(net, []).append((y_track, x0))
inner = [net for net in terminals if len({y for y, _ in terminals[net]}) > 1 and net not in PORTS]
taken = [(x1, 0.15) for group, _, _, _, x1 in tracks if group == "capacitors"]
spine_x = {}


def free(x, half, pins):
    if any(abs(x - other) < half + other_half + 0.5 for other, other_half in taken):
        return False
    return not any(abs(x - spine_x[port]) < half + spine_width(port) / 2 + PIN_SPACE for port in pins)


for net in PORTS + inner:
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
        if 0.0 < x < rows_right and clear and free(x, half, pins):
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
# A strip under every row, joined on Metal1 to the row's supply spine.
tap_right = max(rows_right, spine_x["VSS"], spine_x["VIN"]) + 1.0
for row in rows:
    x_spine = spine_x[row["supply"]]
    block.tap(row["tap_kind"], -1.0, tap_right, row["y_tap"], TAP_HEIGHT)
    y_centre = row["y_tap"] + TAP_HEIGHT / 2
    block.via1(x_spine, y_centre, along="x")
    block.via2(x_spine, y_centre)
    spine_ends[row["supply"]].append(y_centre)
block.tap("ptap1", -1.0, tap_right, top_tie, TAP_HEIGHT)
block.via1(spine_x["VSS"], top_tie + TAP_HEIGHT / 2, along="x")
block.via2(spine_x["VSS"], top_tie + TAP_HEIGHT / 2)
spine_ends["VSS"].append(top_tie + TAP_HEIGHT / 2)

# WELLS
rect("NWell", -1.8, nwell_bottom, tap_right + 1.0, nwell_top)
rect("ThickGateOx", -1.8, -0.6, tap_right + 1.0, nwell_top)

# SPINE METAL AND PINS
(_, bottom), _ = block.cell.bounding_box()
edge = bottom - 1.5
for net, x_spine in spine_x.items():
    half = spine_width(net) / 2
    high = max(spine_ends[net]) + 0.25
    if net in PORTS:
        rect("Metal3", x_spine - half, edge, x_spine + half, high)
        block.port(net, "Metal3", x_spine - half, edge, x_spine + half, edge + PIN_HEIGHT)
    else:
        rect("Metal3", x_spine - half, min(spine_ends[net]) - 0.25, x_spine + half, high)

block.write()
