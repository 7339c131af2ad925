"""Gate loads of a cell's ports, read from its SPICE netlist."""

import re


def subcircuits(text):
    """{name: (ports, lines)} of every .subckt in a netlist text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, open_cells = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            open_cells.append(found.setdefault(words[1].lower(), (ports, [])))
        elif head == ".ends":
            open_cells.pop()
        elif open_cells:
            open_cells[-1][1].append(words)
    return found


def gate_fins(text, cell, port):
    """Fins of n and p devices whose gates sit on a port of a cell, through its subcircuits."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise ValueError(f"no .subckt {cell} in the netlist")
    totals = {"n": 0, "p": 0}

    def walk(name, net):
        ports, lines = cells[name]
        for words in lines:
            kind = words[0][0].lower()
            if kind == "n" and len(words) > 5 and words[2].lower() == net:
                fins = next((word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")), None)
                if fins is None or not re.fullmatch(r"[0-9.]+", fins):
                    raise ValueError(f"{cell}: device {words[0]} on {net} has no plain nfin")
                totals["p" if words[5].lower().startswith("p") else "n"] += float(fins)
            elif kind == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                child = nodes[-1].lower()
                if child in cells:
                    for inner, outer in zip(cells[child][0], nodes[:-1]):
                        if outer.lower() == net:
                            walk(child, inner.lower())

    ports = [name.lower() for name in cells[cell.lower()][0]]
    if port.lower() not in ports:
        raise ValueError(f"{cell} has no port {port}")
    walk(cell.lower(), port.lower())
    return totals
