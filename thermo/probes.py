"""Collector and emitter nets of every npn13G2, as ngspice names them from the top."""

import re


def subcircuits(text):
    """{name: (ports, element lines)} of a SPICE text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword[0] == "x":
            found[current][1].append([word.lower() for word in words])
    return found


def npn_terminals(text, top, path, connections):
    """[(collector, emitter)] node names of every npn13G2 under `top`, the cell
    instantiated as `path` (for example xdut) with its ports on the bench's nets
    `connections` ({port: net}). A net that is a port is named by the net it
    joins above."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise ValueError(f"no .subckt {top} in the netlist")
    found = []

    def walk(cell, prefix, outside):
        ports, elements = cells[cell]
        for words in elements:
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            named = [outside.get(node, f"{prefix}.{node}") for node in nodes]
            if model == "npn13g2":
                found.append((named[0], named[2]))
            elif model in cells:
                inner = cells[model][0]
                if len(inner) != len(named):
                    raise ValueError(f"{words[0]} gives {model} {len(named)} nodes for {len(inner)} ports")
                walk(model, f"{prefix}.{words[0]}", dict(zip(inner, named)))

    ports = cells[top.lower()][0]
    outside = {port.lower(): str(net).lower() for port, net in connections.items()}
    if missing := [port for port in ports if port not in outside]:
        raise ValueError(f"no bench net for the ports {missing} of {top}")
    walk(top.lower(), path, outside)
    return found
