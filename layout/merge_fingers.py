"""Merge the fingers of each drawn transistor in an extracted netlist into one device.

Magic gives every gate finger of a drawn transistor as a device of its own, so the 80 fingers of
the pass device are 80 PSP instances in the netlist that the benches simulate. This script writes
the same netlist with each set of parallel fingers as one device: the same model, gate, bulk, pair
of source and drain nets, length and finger width, with ng the number of fingers, w their sum,
and the junction areas and perimeters that Magic gave each finger summed on the net they sit on.
Every net, capacitance and other element is copied unchanged. The PSP model scales a device of ng
fingers from its width per finger, so the currents are the fingers' sum. The kit's mismatch model
draws the threshold and mobility of the merged device with the sigma of its whole gate area, the
spread of the fingers' average; its width and length offsets are drawn once for the device
instead of once a finger.

    python layout/merge_fingers.py OUT_DIR NETLIST...

reads each NETLIST (Magic's, as `signoff extract` writes it) and writes OUT_DIR/NAME.spice. A
transistor line that can't be read (a continuation line, an m= multiplier, a missing size or
junction figure, an unknown unit) stops the script with an error, and so do a netlist with no
subcircuit and a missing netlist.
"""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: can't read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def device(tokens, where):
    """Nets, model, sizes and other parameters of one transistor line."""
    if len(tokens) < 6:
        raise NetlistError(f"{where}: a transistor needs four nets and a model")
    name, drain, gate, source, bulk, model = tokens[:6]
    sizes, others, fingers = {}, [], 1
    for item in tokens[6:]:
        if "=" not in item:
            raise NetlistError(f"{where}: can't read the parameter {item!r}")
        key, value = item.split("=", 1)
        key = key.lower()
        if key in SIZES:
            sizes[key] = number(value, where)
        elif key == "ng":
            fingers = int(number(value, where))
        elif key == "m":
            raise NetlistError(f"{where}: a multiplier m= is not merged")
        else:
            others.append(item)
    missing = [key for key in SIZES if key not in sizes]
    if missing:
        raise NetlistError(f"{where}: no {', '.join(missing)}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "sizes": sizes, "fingers": fingers, "others": tuple(others)}


def merged_line(group):
    """One device line for a list of parallel fingers."""
    first = group[0]
    ends = sorted({first["drain"], first["source"]})
    drain, source = ends[0], ends[-1]
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for finger in group:
        area[finger["drain"]] += finger["sizes"]["ad"]
        perimeter[finger["drain"]] += finger["sizes"]["pd"]
        area[finger["source"]] += finger["sizes"]["as"]
        perimeter[finger["source"]] += finger["sizes"]["ps"]
    if drain == source:
        # a shorted device: both sides sit on the one net, counted once each
        area[drain] /= 2
        perimeter[drain] /= 2
    width = sum(finger["sizes"]["w"] for finger in group)
    fingers = sum(finger["fingers"] for finger in group)
    words = [first["name"], drain, first["gate"], source, first["bulk"], first["model"],
             f"ad={area[drain]:.6g}", f"pd={perimeter[drain]:.6g}",
             f"as={area[source]:.6g}", f"ps={perimeter[source]:.6g}",
             f"w={width:.6g}", f"l={first['sizes']['l']:.6g}", f"ng={fingers}"]
    return " ".join(words + list(first["others"]))


def merge(text, label="netlist"):
    """The netlist with parallel fingers merged, and the counts of transistors before and after."""
    out, groups, order = [], None, []
    before = after = 0
    for number_, line in enumerate(text.splitlines(), 1):
        where = f"{label}:{number_}"
        tokens = line.split()
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            if groups is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt")
            groups, order = {}, []
            out.append(line)
            continue
        if head == ".ends":
            if groups is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            for key in order:
                out.append(merged_line(groups[key]))
            after += len(order)
            groups = None
            out.append(line)
            continue
        if head.startswith("x") and len(tokens) >= 6 and MOS_MODEL.match(tokens[5]):
            if groups is None:
                raise NetlistError(f"{where}: a transistor outside a subcircuit")
            finger = device(tokens, where)
            per_finger = finger["sizes"]["w"] / finger["fingers"]
            key = (finger["model"], finger["gate"], finger["bulk"],
                   tuple(sorted((finger["drain"], finger["source"]))),
                   round(finger["sizes"]["l"] * 1e9, 3), round(per_finger * 1e9, 3), finger["others"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(finger)
            before += 1
            continue
        out.append(line)
    if groups is not None:
        raise NetlistError(f"{label}: a .subckt without .ends")
    if not any(line.split()[:1] == [".subckt"] for line in out):
        raise NetlistError(f"{label}: no subcircuit found")
    return "\n".join(out) + "\n", before, after


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: merge_fingers.py OUT_DIR NETLIST...")
    target, netlists = Path(argv[1]), [Path(name) for name in argv[2:]]
    target.mkdir(parents=True, exist_ok=True)
    for path in netlists:
        try:
            text, before, after = merge(path.read_text(), str(path))
        except (OSError, NetlistError) as error:
            sys.exit(f"merge_fingers: {error}")
        header = f"* fingers merged by layout/merge_fingers.py: {before} transistors as {after}\n"
        (target / path.name).write_text(header + text)
        print(f"{path.name}: {before} transistors as {after}")


if __name__ == "__main__":
    main(sys.argv)
