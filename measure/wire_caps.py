import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.netlist import connections, subcircuits  # noqa: E402
# Nets between blocks that ldo_open no longer loads, shown beside the estimated ones
UNESTIMATED = {"gate", "vout"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def wiring(path):
    """Capacitance that each net of an extracted netlist sees to every other net, in F."""
    found = {}
    lines = Path(path).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{path}: no subcircuit")
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) != 4:
            raise ValueError(f"{path}: cannot read the capacitor line {line!r}")
        for net in words[1:3]:
            found[net.lower()] = found.get(net.lower(), 0.0) + value(words[3])
    return found


def estimates(top):
    """Estimated load of each net of ldo_open, in F, from its cparasitic lines."""
    found = {}
    for words in subcircuits(top)["ldo_open"][1]:
        if "cparasitic" in words:
            load = next(word for word in words if word.lower().startswith("c="))[2:]
            load = re.sub(r"\{([0-9.]+[fp]?)\+cextra\}", r"\1", load)
            found[words[1].lower()] = value(load)
    return found


def leaf_ports(top):
    """(leaf, port) pairs on each net of the macro ldo, which ties PASSOUT and SENSE to VOUT."""
    found = subcircuits(top)
    core_ports, core = found["ldo_core"]
    instance = next(connections(words) for words in found["ldo"][1] if connections(words)[-1] == "ldo_core")
    macro_net = {port.lower(): net.lower() for port, net in zip(core_ports, instance[:-1])}
    pairs = {}
    for words in map(connections, core):
        nets, leaf = words[:-1], words[-1]
        ports = subcircuits(Path(top).parent / f"{leaf}.spice")[leaf][0]
        for port, net in zip(ports, nets):
            net = macro_net.get(net.lower(), net.lower())
            pairs.setdefault(net, []).append((leaf, port.lower()))
    return pairs


def table(top, macro, leaves):
    """Rows of (net, estimate, macro, leaves, between blocks), in fF, for each estimated net."""
    on_macro = wiring(macro)
    rows = []
    loads = estimates(top)
    for net in list(loads) + sorted(UNESTIMATED - set(loads)):
        estimate = loads.get(net, 0.0)
        if net not in on_macro:
            raise ValueError(f"net {net} is not in the extracted macro")
        inside = 0.0
        for leaf, port in leaf_ports(top).get(net, []):
            inside += wiring(Path(leaves) / f"{leaf}.spice").get(port, 0.0)
        rows.append((net.upper(), estimate * 1e15, on_macro[net] * 1e15, inside * 1e15,
                     (on_macro[net] - inside) * 1e15))
    return rows


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: wire_caps.py MACRO.spice LEAF_FOLDER")
    try:
        rows = table(ROOT / "ip" / "ldo.spice", sys.argv[1], sys.argv[2])
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"wire_caps.py: {error}")
    print("| Net | Estimate (fF) | Extracted macro (fF) | Inside the leaves (fF) | Between blocks (fF) |")
    print("|---|---|---|---|---|")
    for net, estimate, macro, inside, between in rows:
        flag = " (estimate low)" if between > estimate else ""
        print(f"| {net} | {estimate:.0f} | {macro:.0f} | {inside:.0f} | {between:.0f}{flag} |")
