"""Reading of the project's own subcircuits, enough to copy them and to find device terminals."""

from pathlib import Path


class NetlistError(ValueError):
    pass


def statements(text, where):
    """Lines of SPICE text with their continuations joined, less comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def definitions(lines, where):
    """{name: (.subckt line's words, body lines)} and the lines outside any subcircuit.

    A subcircuit may be defined twice only with the same text.
    """
    found, outside, current = {}, [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: {current[0]} has no .ends")
            current = (words[1].lower(), words, [])
        elif keyword.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            name, header, body = current
            if name in found and found[name] != (header, body):
                raise NetlistError(f"{where}: two different definitions of {name}")
            found[name] = (header, body)
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            outside.append(line)
    if current is not None:
        raise NetlistError(f"{where}: {current[0]} has no .ends")
    return found, outside


def split_header(header):
    """Ports and parameters of a .subckt line's words."""
    ports = [word for word in header[2:] if "=" not in word and word.lower() != "params:"]
    parameters = [word for word in header[2:] if "=" in word]
    return ports, parameters


def split_element(line):
    """(name, nodes, model, parameters) of an element line that ends its nodes with a model."""
    words = line.split()
    parameters = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"no nodes and model in: {line}")
    return words[0], plain[:-1], plain[-1].lower(), parameters


def read_subcircuits(paths, top=None):
    """Map subckt name -> (ports, list of (instance, nodes, model)) from SPICE files.

    With `top`, the last path is a bench deck: its title line is skipped and
    the instances outside any subcircuit are kept under that name, with no ports.
    """
    subcircuits = {}
    outside = []

    def elements(lines):
        found = []
        for line in lines:
            if line[0].lower() in "xn":
                name, nodes, model, _ = split_element(line.lower())
                found.append((name, nodes, model))
        return found

    for order, path in enumerate(paths):
        text = Path(path).read_text()
        if top is not None and order == len(paths) - 1:
            text = text.split("\n", 1)[1] if "\n" in text else ""
        found, rest = definitions(statements(text, path), path)
        for name, (header, body) in found.items():
            subcircuits[name] = ([port.lower() for port in split_header(header)[0]], elements(body))
        outside += elements(rest)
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
