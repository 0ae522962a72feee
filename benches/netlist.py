"""Flattening of the project's own subcircuits, enough to find device terminals."""

import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def read_subcircuits(paths, top=None):
    """Map subckt name -> (ports, list of (instance, nodes, model)) from SPICE files.

    With `top`, the last path is a bench deck: its title line is skipped and
    the instances outside any subcircuit are kept under that name, with no ports.
    """
    subcircuits = {}
    outside = []
    for order, path in enumerate(paths):
        lines = []
        text = Path(path).read_text().splitlines()
        if top is not None and order == len(paths) - 1:
            text = text[1:]
        for raw in text:
            line = raw.split(" $ ")[0].rstrip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: continuation before any line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = (words[1].lower(), ports, [])
            elif keyword.startswith(".ends"):
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif keyword[0] in "xn":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                (current[2] if current is not None else outside).append((keyword, nodes[:-1], nodes[-1]))
        if current is not None:
            raise NetlistError(f"{path}: {current[0]} has no .ends")
    if top is not None:
        subcircuits[top] = ([], outside)
    return subcircuits


def find_devices(subcircuits, top, instance, models, net_of=None):
    """Devices of the given models below one instance of `top`.

    Returns {path: (drain, gate, source)} with ngspice node names, where a
    port resolves to the net that the parent connects to it.
    """
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, elements = subcircuits[top]
    net_of = net_of or {}
    found = {}

    def below(name):
        return f"{instance}.{name}" if instance else name

    def resolve(node):
        if node in ("0", "gnd"):
            return "0"
        if node in net_of:
            return net_of[node]
        return below(node)

    for name, nodes, model in elements:
        if model in models:
            drain, gate, source = (resolve(node) for node in nodes[:3])
            found[below(name)] = (drain, gate, source)
        elif model in subcircuits:
            child_ports = subcircuits[model][0]
            if len(child_ports) != len(nodes):
                raise NetlistError(f"{below(name)}: {len(nodes)} nodes for {len(child_ports)} ports of {model}")
            mapping = {port: resolve(node) for port, node in zip(child_ports, nodes)}
            found |= find_devices(subcircuits, model, below(name), models, mapping)
    return found
