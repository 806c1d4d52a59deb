import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, Mos, boxes  # noqa: E402

# SIZES
# As in ip/ldo_enable.spice. MOS: w over all fingers and l in um, then fingers. MIM: w and l in um.
SIZES = {
    # EN pull-down
    "MPD1": (0.3, 40, 1),
    "MPD2": (0.3, 40, 1),
    "MPD3": (0.3, 40, 1),
    "MPD4": (0.3, 40, 1),
    "MPD5": (0.3, 40, 1),
    "MPD6": (0.3, 40, 1),
    # EN receiver
    "MI": (1, 1.4, 1),
    "MIS": (2, 0.5, 1),
    "MI2": (1.5, 1.2, 1),
    "MLA2": (0.5, 20, 1),
    "MLA1": (0.5, 20, 1),
    "MN1": (2, 0.5, 1),
    "MP1": (0.5, 2, 1),
    # EN filter
    "MFC": (2, 4, 1),
    "MFR": (1, 0.5, 1),
    "MFT": (2, 4, 1),
    "MFA": (1, 2, 1),
    "MFB": (1, 2, 1),
    "MFD": (2, 2, 1),
    "MFM": (2, 2, 1),
    "MFO": (1, 0.5, 1),
    # shutdown latch
    "MSET": (2, 0.5, 1),
    "MPB": (1, 0.5, 1),
    "MNB": (0.5, 2, 1),
    "MPA": (0.5, 2, 1),
    "MNA": (1, 0.5, 1),
    "MRS": (4, 0.5, 1),
    "MN6": (1, 0.5, 1),
    "MP6": (2, 0.5, 1),
    "MN7": (1, 0.5, 1),
    "MP7": (0.5, 20, 1),
    "MN2": (1, 0.5, 1),
    "MP2": (2, 0.5, 1),
    # bias line cut
    "MBC": (2, 0.5, 1),
    # wake-up delay
    "MDC": (2, 4, 1),
    "MDR": (2, 0.5, 1),
    "MNL": (1, 1, 1),
    "MPL": (0.5, 20, 1),
    "MN3": (1, 0.5, 1),
    "MP3": (2, 0.5, 1),
    "MN4": (2, 0.5, 1),
    "MP4": (4, 0.5, 1),
    # hold and discharge
    "MHN": (2, 0.5, 1),
    "MGH": (256, 0.5, 32),
    "MEA": (1, 0.5, 1),
    "MDL": (1, 2, 1),
    "MDE": (48, 0.5, 8),
    "MDIS": (48, 0.5, 8),
    "MDF": (96, 0.5, 16),
    # output low
    "MLP": (2, 8, 1),
    "MLN": (2, 0.5, 1),
    # soft-start
    "MSC": (2, 4, 1),
    "MSR": (1, 0.5, 1),
    # end of soft-start
    "MCT": (4, 4, 1),
    "MCA": (1, 2, 1),
    "MCB": (1, 2, 1),
    "MCD": (8, 2, 1),
    "MCM": (0.5, 4, 1),
    "MCBR": (1, 0.5, 1),
    "MNR": (1, 1, 1),
    "MPR1": (1, 1, 1),
    "MPR2": (0.5, 20, 1),
    "MNRR": (1, 0.5, 1),
    "MN5": (1, 0.5, 1),
    "MP5": (2, 0.5, 1),
    # READY driver
    "MN8": (1, 0.5, 1),
    "MP8": (2, 0.5, 1),
    "MRP3": (4, 0.5, 1),
    "MRP0": (4, 0.5, 1),
    "MRP1": (4, 0.5, 1),
    "MRP2": (4, 0.5, 1),
    "MRN1": (2, 0.5, 1),
    "MRN2": (2, 0.5, 1),
    "MRN3": (2, 0.5, 1),
    "MRN4": (2, 0.5, 1),
    # MIM
    "XCX": (6, 6),
    "XCON": (4, 4),
    "XCF": (11, 11),
    "XCSD": (5, 5),
    "XCSDB": (5, 5),
    "XCRD": (10, 10),
    "XCD": (25.8, 25.8),
    "XCDB": (12, 12),
    "XCHB": (25, 25),
    "XCH": (10, 10),
    "XCLV": (25, 25),
    "XCSS": (51.6, 51.6),
}

# CONNECTIONS
# name, drain, gate, source; the bulk is the row's substrate or well
DISCHARGE_N = [
    ("MLN", "LOWV", "VOUT", "VSS"),
    ("MDL", "DF", "HOLD", "VSS"),
    ("MDF", "VOUT", "FWD", "DF"),
    ("MDE", "DF", "LOWV", "DS"),
    ("MDIS", "DS", "HOLD", "VSS"),
]
PULL_DOWN_LOW = [
    ("MPD1", "EN", "VIN", "PD1"),
    ("MPD2", "PD1", "VIN", "PD2"),
    ("MPD3", "PD2", "VIN", "PD3"),
]
PULL_DOWN_HIGH = [
    ("MPD4", "PD3", "VIN", "PD4"),
    ("MPD5", "PD4", "VIN", "PD5"),
    ("MPD6", "PD5", "VIN", "VSS"),
]
RECEIVER_LATCH_N = [
    ("MI", "X", "EN", "VSS"),
    ("MI2", "XN", "EN", "VSS"),
    ("MIS", "X", "ON", "XN"),
    ("MN1", "ON", "X", "VSS"),
    ("MFR", "FC", "ON", "VSS"),
    ("MFD", "FD", "FD", "VSS"),
    ("MFM", "FO", "FD", "VSS"),
    ("MFO", "FO", "ON", "VSS"),
    ("MSET", "SDB", "FO", "VSS"),
    ("MNB", "SDB", "SD", "VSS"),
    ("MNA", "SD", "SDB", "VSS"),
    ("MRS", "SD", "RD", "VSS"),
    ("MN6", "ONB", "ON", "VSS"),
    ("MN7", "RD", "ONB", "VSS"),
    ("MN2", "RUN", "SD", "VSS"),
]
HOLD_READY_N = [
    ("MDR", "DLY", "SD", "VSS"),
    ("MNL", "DLYB", "DLY", "VSS"),
    ("MN3", "HOLDB", "DLYB", "VSS"),
    ("MN4", "HOLD", "HOLDB", "VSS"),
    ("MHN", "HOLD_N", "HOLD", "VSS"),
    ("MEA", "EAOUT", "HOLD", "VSS"),
    ("MSR", "SS", "HOLD", "VSS"),
    ("MCD", "CA", "CA", "VSS"),
    ("MCM", "CB", "CA", "VSS"),
    ("MCBR", "CB", "SD", "VSS"),
    ("MNR", "NR", "CB", "VSS"),
    ("MNRR", "NR", "HOLD", "VSS"),
    ("MN5", "NRB", "NR", "VSS"),
    ("MN8", "PGB", "PG", "VSS"),
    ("MRN1", "READY", "HOLD", "VSS"),
    ("MRN2", "READY", "NRB", "VSS"),
    ("MRN3", "READY", "SD", "VSS"),
    ("MRN4", "READY", "PGB", "VSS"),
]
FILTER_LATCH_P = [
    ("MP1", "ON", "X", "VIN"),
    ("MFC", "FC", "IBIAS", "VIN"),
    ("MFT", "FT", "IBIAS", "VIN"),
    ("MFA", "FO", "VREF", "FT"),
    ("MFB", "FD", "FC", "FT"),
    ("MPB", "SDB", "SD", "VIN"),
    ("MPA", "SD", "SDB", "VIN"),
    ("MP6", "ONB", "ON", "VIN"),
    ("MP2", "RUN", "SD", "VIN"),
    ("MBC", "IBIAS", "RUN", "VIN"),
    ("MDC", "DLY", "IBIAS", "VIN"),
    ("MP3", "HOLDB", "DLYB", "VIN"),
    ("MP4", "HOLD", "HOLDB", "VIN"),
    ("MSC", "SS", "IBIAS", "VIN"),
    ("MCT", "CT", "IBIAS", "VIN"),
    ("MCA", "CA", "VREF", "CT"),
    ("MCB", "CB", "SS", "CT"),
]
LOADS_DRIVERS_P = [
    ("MLP", "LOWV", "VOUT", "HOLD"),
    ("MLA2", "XA", "VSS", "VIN"),
    ("MLA1", "X", "VSS", "XA"),
    ("MP7", "RD", "ONB", "VIN"),
    ("MPL", "DLYB", "DLY", "VIN"),
    ("MPR1", "NRP", "HOLD", "VIN"),
    ("MPR2", "NR", "VSS", "NRP"),
    ("MP5", "NRB", "NR", "VIN"),
    ("MP8", "PGB", "PG", "VIN"),
    ("MRP3", "RG", "PGB", "VIN"),
    ("MRP0", "RQ", "SD", "RG"),
    ("MRP1", "RP", "HOLD", "RQ"),
    ("MRP2", "READY", "NRB", "RP"),
]
# In a reverse state VIN is at 0 while VB and GATE stay up, so the gate hold has a well of its own.
GATE_HOLD_P = [
    ("MGH", "GATE", "HOLDB", "RAIL"),
]

# MIM CAPACITORS
# name, top plate, bottom plate, from left to right. XCLV comes first, over the other LOWV
# terminals, and XCHB last, over the gate hold.
CAPACITORS = [
    ("XCLV", "LOWV", "HOLD"),
    ("XCON", "ON", "VSS"),
    ("XCSD", "SD", "VIN"),
    ("XCSDB", "SDB", "VSS"),
    ("XCX", "X", "VIN"),
    ("XCRD", "RD", "VSS"),
    ("XCH", "HOLD", "VIN"),
    ("XCF", "FC", "VSS"),
    ("XCDB", "DLYB", "VIN"),
    ("XCD", "DLY", "VSS"),
    ("XCSS", "SS", "VSS"),
    ("XCHB", "HOLDB", "VSS"),
]

# PORTS
# Pins on the bottom edge. The supplies and the nets that carry the discharge and hold
# currents get wide spines, and their diffusion tracks are wide too.
PORTS = ["VSS", "EN", "IBIAS", "VREF", "SS", "HOLD_N", "EAOUT", "GATE", "VOUT", "READY", "VIN",
         "RAIL", "VB", "FWD", "PG"]
SPINE_WIDTH = {"VSS": 1.0, "VIN": 1.0, "GATE": 1.0, "VOUT": 1.0, "RAIL": 2.0, "VB": 2.0}
WIDE_TRACKS = {"VOUT": 1.5, "DF": 1.5, "DS": 1.5, "GATE": 2.0, "RAIL": 2.0}

# PLACEMENT (um)
DEVICE_GAP = 1.0      # Activ to Activ inside a row
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
TRACK_SPACE = TRACK_PITCH - TRACK_WIDTH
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
tracks = []      # (group, net, y, x_left, x_right, width)


def cuts(length, space=0.22):
    """Cuts of Via1 or Via2 that fit in a metal run of this length."""
    return max(1, int((length - 0.1 + space) / (0.19 + space) + 1e-6))


def array(cut, x, y, width, height):
    """The largest via array that fits in a width by height crossing, with the wider space of
    the rule b1 once it has more than three rows and columns."""
    columns, rows = cuts(width), cuts(height)
    if columns > 3 and rows > 3:
        block.via(cut, x, y, cuts(width, 0.29), cuts(height, 0.29), space=0.29)
    else:
        block.via(cut, x, y, columns, rows)


# ROWS
# Devices stand on a common Activ bottom edge. Diffusion strips drop on Metal1 to Metal2 tracks
# below, gates rise from a poly bar to tracks above, and the row's supply strips run straight
# down past the tracks into the tap strip.
def mos_row(group, kind, supply, devices, x0, y_tap):
    diffusion_nets = []
    gate_nets = []
    for _, drain, gate, source in devices:
        for net in (source, drain):
            if net != supply and net not in diffusion_nets:
                diffusion_nets.append(net)
        if gate not in gate_nets:
            gate_nets.append(gate)
    diffusion_y = {}
    y = y_tap + TAP_HEIGHT + TAP_TO_TRACK - TRACK_WIDTH / 2
    for net in diffusion_nets:
        width = WIDE_TRACKS.get(net, TRACK_WIDTH)
        diffusion_y[net] = y + width / 2
        y += width + TRACK_SPACE
    y_device = y + TRACK_WIDTH / 2 + TRACK_TO_DEVICE
    height = max(SIZES[name][0] / SIZES[name][2] for name, _, _, _ in devices)
    gate_base = y_device + height + 0.18 + 0.4 + GATE_TO_TRACK
    gate_y = {net: gate_base + index * TRACK_PITCH for index, net in enumerate(gate_nets)}

    x = x0
    placed = {}
    gates = {}
    for name, drain, gate, source in devices:
        w, l, fingers = SIZES[name]
        mos = Mos(block, kind, dict(w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers)), x, y_device)
        placed[name] = mos
        nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        for index, net in enumerate(nets):
            centre = mos.strip_x(index)
            if net == supply:
                rect("Metal1", centre - 0.1, y_tap + 0.5, centre + 0.1, mos.y0 + 0.1)
                continue
            y_track = diffusion_y[net]
            width = WIDE_TRACKS.get(net, TRACK_WIDTH)
            rect("Metal1", centre - 0.1, y_track, centre + 0.1, mos.y0 + 0.1)
            if width > TRACK_WIDTH:
                array("Via1", centre, y_track, 0.29, width)
            else:
                block.via1(centre, y_track)
            tracks.append((group, net, y_track, centre, centre, width))
        bar = mos.gate_bar("top")
        centre = (bar[0] + bar[2]) / 2
        gates[name] = centre
        y_track = gate_y[gate]
        rect("Metal1", centre - 0.1, bar[1], centre + 0.1, y_track)
        block.via1(centre, y_track)
        tracks.append((group, gate, y_track, centre, centre, TRACK_WIDTH))
        x = mos.x1 + DEVICE_GAP
    top = max(gate_y.values()) + TRACK_WIDTH / 2
    return dict(kind=kind, y_tap=y_tap, supply=supply, left=x0, right=x - DEVICE_GAP, top=top, placed=placed,
                gates=gates)


# CAPACITOR COLUMNS
# Each capacitor's x is fixed first, so that the gate hold can stand under XCHB.
cap_cells = {}
cap_x = {}
x = 0.6
for name, _, _ in CAPACITORS:
    w, l = SIZES[name]
    cap_cells[name] = block.kit("cmim", w=f"{w:g}u", l=f"{l:g}u")
    (mx0, _), (mx1, _) = boxes(cap_cells[name], "MIM")[0]
    cap_x[name] = x
    x += mx1 - mx0 + CAP_GAP
caps_right = x - CAP_GAP

# LEFT COLUMN
# The NMOS rows from the EN pull-down up to the discharge switches, and the PMOS in one NWell on
# VIN above them. The discharge row, with MLN, stands right under the NWell, and MLP and XCLV
# at the left end of their rows, over MDE, which keeps LOWV short.
rows = []
y = 0.0
for group, devices in [("pull_down_low", PULL_DOWN_LOW), ("pull_down_high", PULL_DOWN_HIGH),
                       ("receiver_latch_n", RECEIVER_LATCH_N), ("hold_ready_n", HOLD_READY_N),
                       ("discharge_n", DISCHARGE_N)]:
    rows.append(mos_row(group, "nmosHV", "VSS", devices, 0.0, y))
    y = rows[-1]["top"] + ROW_GAP
nmos_top = rows[-1]["top"]
top_tie = nmos_top + 0.6
nwell_bottom = nmos_top + WELL_GAP
y = nwell_bottom + 1.0
for group, devices in [("filter_latch_p", FILTER_LATCH_P), ("loads_drivers_p", LOADS_DRIVERS_P)]:
    rows.append(mos_row(group, "pmosHV", "VIN", devices, 0.0, y))
    y = rows[-1]["top"] + ROW_GAP
nwell_top = rows[-1]["top"] + 1.0
left_right = max(row["right"] for row in rows)

# GATE HOLD
# MGH stands in its own NWell on VB under XCHB, level with the upper PMOS row. It is wider than
# XCHB, so its well ends where the capacitor row does and it reaches left under XCSS. The tracks
# of the left column stay out of that band, and only HOLDB runs over to the gate hold, below it.
w, l, fingers = SIZES["MGH"]
hold_cell = block.kit("pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers))
(active_left, _), (active_right, _) = max(boxes(hold_cell, "Activ"), key=lambda box: box[1][0] - box[0][0])
hold_x = min(cap_x["XCHB"] + 2.0, caps_right - 2.0 - (active_right - active_left))
hold_row = mos_row("gate_hold_p", "pmosHV", "VB", GATE_HOLD_P, hold_x, rows[-1]["y_tap"])
well_top = max(nwell_top, hold_row["top"] + 1.0)

# CAPACITORS
# One row with the plates' tabs at each capacitor's left end. The bottom plate's Metal5 tab and
# a TopMetal1 tab from the top plate each land on a stack down to Metal3, which drops to a
# Metal2 track of its net below the row.
cap_nets = []
for _, top_net, bottom_net in CAPACITORS:
    for net in (top_net, bottom_net):
        if net not in cap_nets:
            cap_nets.append(net)
cap_track_y = {net: well_top + 1.0 + index * TRACK_PITCH for index, net in enumerate(cap_nets)}
stack_y = max(cap_track_y.values()) + CAP_TRACK_GAP
mim_y = stack_y + CAP_TAB
for name, top_net, bottom_net in CAPACITORS:
    x = cap_x[name]
    cap = cap_cells[name]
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
        tracks.append(("capacitors", net, cap_track_y[net], drop_x, drop_x, TRACK_WIDTH))
block_right = max(caps_right, hold_row["right"])


# SPINES
# Nets with more than one track, and every port, get a Metal3 spine. A spine stands near the
# middle of its net's terminals, so that the tracks of the filter and the latch stay short,
# and a port's spine runs on down to its pin on the bottom edge. Nets of the left column keep
# their spines there, as the capacitor tracks run above every row. HOLDB's spine stands by the
# gate of MGH, which keeps the run from that gate up to XCHB short, and VSS's by MDIS, which
# sinks the discharge current into the tap.
def spine_width(net):
    return SPINE_WIDTH.get(net, 0.6 if net in PORTS else TRACK_WIDTH)


terminals = {}
for _, net, y_track, x0, _, _ in tracks:
    terminals.setdefault(net, []).append((y_track, x0))
inner = [net for net in terminals if len({y for y, _ in terminals[net]}) > 1 and net not in PORTS]
taken = [(x1, 0.15) for group, _, _, _, x1, _ in tracks if group == "capacitors"]
mdis = next(row["placed"]["MDIS"] for row in rows if "MDIS" in row["placed"])
wanted_x = {
    "HOLDB": hold_row["gates"]["MGH"],
    "VSS": mdis.strip_x(0),
    "VB": (hold_row["left"] + hold_row["right"]) / 2,
}
spine_x = {}


def span(net):
    if net == "VB" or any(x > left_right for group, other, _, x, _, _ in tracks
                          if other == net and group != "capacitors"):
        return left_right + 2.0, block_right
    return 0.0, left_right


def free(x, half, pins):
    if any(abs(x - other) < half + other_half + 0.5 for other, other_half in taken):
        return False
    return not any(abs(x - spine_x[port]) < half + spine_width(port) / 2 + PIN_SPACE for port in pins)


for net in PORTS + inner:
    own = sorted(x for _, x in terminals.get(net, []))
    wanted = wanted_x.get(net, own[len(own) // 2] if own else 0.0)
    half = spine_width(net) / 2
    low, high = span(net)
    pins = [port for port in PORTS if port in spine_x] if net in PORTS else []
    # A via2 pad a little beside a via1 pad of the same net leaves a Metal2 notch (M2.b), so a
    # spine stands exactly on or at least 0.65 um clear of each of its own terminals.
    candidates = own + [wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1) for step in range(4000)]
    candidates.sort(key=lambda x: abs(x - wanted))
    for x in candidates:
        clear = all(abs(x - terminal) < 1e-6 or abs(x - terminal) >= 0.65 for terminal in own)
        if low + half < x < high - half and clear and free(x, half, pins):
            break
    else:
        raise SystemExit(f"ldo_enable.py: no place for the spine of {net} ({low:.1f} to {high:.1f}, wanted {wanted:.1f})")
    spine_x[net] = x
    taken.append((x, half))


# TRACKS
# A wide track meets its spine with an array of Via2 as wide as both allow.
spans = {}
for group, net, y_track, x0, x1, width in tracks:
    low, high, _ = spans.get((net, y_track), (x0, x1, width))
    spans[(net, y_track)] = (min(low, x0), max(high, x1), width)
spine_ends = {net: [] for net in spine_x}
for (net, y_track), (x0, x1, width) in spans.items():
    if net in spine_x:
        x1 = max(x1, spine_x[net])
        x0 = min(x0, spine_x[net])
        if width > TRACK_WIDTH:
            array("Via2", spine_x[net], y_track, spine_width(net), width)
        else:
            block.via2(spine_x[net], y_track)
        spine_ends[net] += [y_track - width / 2 + 0.25, y_track + width / 2 - 0.25]
    rect("Metal2", x0 - 0.15, y_track - width / 2, x1 + 0.15, y_track + width / 2)

# TAPS
# A strip under every row, joined on Metal1 to the row's supply spine.
tap_right = max(left_right, spine_x["VSS"], spine_x["VIN"]) + 1.0
hold_row["tap"] = (min(hold_row["left"], spine_x["VB"] - 1.0) - 1.0,
                   max(hold_row["right"], spine_x["VB"] + 1.0) + 1.0)
for row in rows:
    row["tap"] = (-1.0, tap_right)


def tie(kind, supply, x0, x1, y_tap):
    x_spine = spine_x[supply]
    block.tap(kind, x0, x1, y_tap, TAP_HEIGHT)
    y_centre = y_tap + TAP_HEIGHT / 2
    array("Via1", x_spine, y_centre, spine_width(supply), 0.8)
    array("Via2", x_spine, y_centre, spine_width(supply), 0.8)
    spine_ends[supply].append(y_centre)


for row in rows + [hold_row]:
    tie("ptap1" if row["kind"] == "nmosHV" else "ntap1", row["supply"], *row["tap"], row["y_tap"])
tie("ptap1", "VSS", -1.0, tap_right, top_tie)

# WELLS
rect("NWell", -1.8, nwell_bottom, tap_right + 1.0, nwell_top)
rect("NWell", hold_row["tap"][0] - 0.8, hold_row["y_tap"] - 1.0, hold_row["tap"][1] + 1.0, hold_row["top"] + 1.0)
rect("ThickGateOx", -1.8, -0.6, max(tap_right, hold_row["tap"][1]) + 1.0, well_top)

# SPINE METAL AND PINS
block.spines(spine_x, spine_ends, spine_width, PORTS, PIN_HEIGHT, drop=1.5, overhang=0.25)

block.write()
