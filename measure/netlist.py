from pathlib import Path


def subcircuits(path):
    """Ports and instance lines (as lists of words) of each subcircuit in a SPICE file."""
    found, name = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX":
            found[name][1].append(words)
    return found


def connections(words):
    """Nets and subcircuit of an instance line, without its name and parameters."""
    return [word for word in words[1:] if "=" not in word]
