#!/usr/bin/env python3
"""Convert the Yosys gate netlist of the sequencer to a SPICE subcircuit of kit cells.

Usage: python3 rtl/gates2spice.py build/sequencer_gates.v build/sequencer_cells.sp

The output holds the subcircuit sequencer_cells followed by the transistor subcircuits of
every kit cell it uses, copied from the kit's SPICE library. Anything the script does not
recognise stops it with an error.
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pins  # noqa: E402

SUBCKT_NAME = "sequencer_cells"

# vector bits of the cosimulated module and their pins, in pin order
PORTS = pins.ports()
SUPPLIES = ("vdd", "vss")
PIN_NAMES = {pin for _, pin in PORTS} | set(SUPPLIES)
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}

KIT_STDCELL = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class NetlistError(Exception):
    pass


def fail(message):
    raise NetlistError(message)


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def clean_ident(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name


def read_kit_spice(path):
    cells = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                if current:
                    current["text"].append(line)
                continue
            head = words[0].lower()
            if head == ".subckt":
                if current:
                    fail(f"{path}: .subckt {words[1]} inside {current['name']}")
                current = {"name": words[1], "pins": words[2:], "text": [line]}
            elif current is None:
                continue
            else:
                if line.startswith("+"):
                    fail(f"{path}: continuation lines in {current['name']} are not handled")
                current["text"].append(line)
                if head == ".ends":
                    cells[current["name"]] = current
                    current = None
    if current:
        fail(f"{path}: {current['name']} has no .ends")
    if not cells:
        fail(f"{path}: no subcircuits found")
    return cells


def read_kit_directions(path):
    directions = {}
    text = strip_comments(open(path).read())
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S):
        name, body = match.group(1), match.group(3)
        pins = {}
        for decl in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
            for pin in decl.group(2).split(","):
                pin = pin.strip()
                if pin:
                    pins[pin] = decl.group(1)
        directions[name] = pins
    if not directions:
        fail(f"{path}: no cell modules found")
    return directions


class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.widths = {}
        self.kinds = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        if name not in self.widths:
            fail(f"net '{name}' is used but not declared")
        msb, lsb = self.widths[name]
        if msb is None:
            return [name]
        step = -1 if msb >= lsb else 1
        return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]

    def expression(self, text):
        """Bits of an expression, most significant first; constants come back as '0' or '1'."""
        text = text.strip()
        if not text:
            fail("empty connection")
        if text.startswith("{"):
            if not text.endswith("}"):
                fail(f"cannot parse concatenation '{text}'")
            result = []
            for part in split_top(text[1:-1], ","):
                result.extend(self.expression(part))
            return result
        constant = re.fullmatch(r"(\d+)'([bB])([01xXzZ_]+)", text)
        if constant:
            width = int(constant.group(1))
            value = constant.group(3).replace("_", "")
            if re.search(r"[xXzZ]", value):
                fail(f"undefined constant '{text}'")
            if len(value) > width:
                fail(f"constant '{text}' wider than declared")
            return list(value.rjust(width, "0"))
        if re.fullmatch(r"\d+'[hHdDoO].*", text):
            fail(f"constant '{text}' is not binary (write_verilog -nohex -nodec)")
        ranged = re.fullmatch(rf"({IDENT})\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]", text)
        if ranged:
            name = clean_ident(ranged.group(1))
            msb, lsb = int(ranged.group(2)), int(ranged.group(3))
            step = -1 if msb >= lsb else 1
            self.check_bit(name, msb)
            self.check_bit(name, lsb)
            return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]
        indexed = re.fullmatch(rf"({IDENT})\s*\[\s*(\d+)\s*\]", text)
        if indexed:
            name = clean_ident(indexed.group(1))
            self.check_bit(name, int(indexed.group(2)))
            return [f"{name}[{int(indexed.group(2))}]"]
        plain = re.fullmatch(IDENT, text)
        if plain:
            return self.bits(clean_ident(text))
        fail(f"cannot parse expression '{text}'")

    def check_bit(self, name, index):
        if name not in self.widths:
            fail(f"net '{name}' is used but not declared")
        msb, lsb = self.widths[name]
        if msb is None or not min(msb, lsb) <= index <= max(msb, lsb):
            fail(f"bit {index} of '{name}' is out of its range")


def split_top(text, separator):
    parts, depth, start = [], 0, 0
    for position, char in enumerate(text):
        if char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
            if depth < 0:
                fail(f"unbalanced brackets in '{text}'")
        elif char == separator and depth == 0:
            parts.append(text[start:position])
            start = position + 1
    if depth != 0:
        fail(f"unbalanced brackets in '{text}'")
    parts.append(text[start:])
    return parts


def parse_verilog(path):
    text = strip_comments(open(path).read())
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        fail(f"{path}: expected exactly one module, found {len(modules)} (flatten first)")
    trailing = re.sub(r"\bmodule\b.*?\bendmodule\b", "", text, flags=re.S).strip()
    if trailing:
        fail(f"{path}: text outside the module: '{trailing[:60]}'")

    module = Module()
    statements = [s.strip() for s in modules[0].split(";")]
    if statements[-1]:
        fail(f"{path}: statement without ';' before endmodule: '{statements[-1][:60]}'")
    header = re.fullmatch(rf"({IDENT})\s*\((.*)\)", statements[0], flags=re.S)
    if not header:
        fail(f"{path}: cannot parse module header '{statements[0][:60]}'")
    module.name = clean_ident(header.group(1))
    module.ports = [clean_ident(p) for p in header.group(2).split(",") if p.strip()]

    for statement in statements[1:-1]:
        statement = " ".join(statement.split())
        declaration = re.fullmatch(
            rf"(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*((?:{IDENT}\s*,?\s*)+)", statement)
        if declaration:
            kind = declaration.group(1)
            msb = int(declaration.group(2)) if declaration.group(2) is not None else None
            lsb = int(declaration.group(3)) if declaration.group(3) is not None else None
            for name in re.findall(IDENT, declaration.group(4)):
                name = clean_ident(name)
                if name in module.widths and module.widths[name] != (msb, lsb):
                    fail(f"{path}: '{name}' declared with two widths")
                module.widths[name] = (msb, lsb)
                if kind != "wire":
                    module.kinds[name] = kind
            continue
        assign = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
        if assign:
            module.assigns.append((assign.group(1), assign.group(2)))
            continue
        instance = re.fullmatch(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", statement)
        if instance:
            cell, name = clean_ident(instance.group(1)), clean_ident(instance.group(2))
            pins = {}
            body = instance.group(3).strip()
            for connection in split_top(body, ",") if body else []:
                pin = re.fullmatch(r"\s*\.\s*(\w+)\s*\((.*)\)\s*", connection, flags=re.S)
                if not pin:
                    fail(f"{path}: instance {name}: cannot parse connection '{connection.strip()}' "
                         "(only named connections are handled)")
                if pin.group(1) in pins:
                    fail(f"{path}: instance {name}: pin {pin.group(1)} connected twice")
                pins[pin.group(1)] = pin.group(2)
            module.instances.append((cell, name, pins))
            continue
        fail(f"{path}: cannot parse statement '{statement[:80]}'")

    for port in module.ports:
        if port not in module.kinds:
            fail(f"{path}: port '{port}' has no direction")
    return module


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(bit):
    name = re.sub(r"[^A-Za-z0-9_]", "_", bit.replace("[", "_").replace("]", ""))
    if not re.match(r"[A-Za-z]", name):
        name = "n" + name
    # inner nets must not take a pin's name
    if name in PIN_NAMES or name.startswith("i_"):
        name = "i_" + name
    return name


def convert(module, kit_cells, kit_directions, wire_base, wire_fanout, source):
    port_bits = {bit: pin for bit, pin in PORTS}
    declared_ports = set()
    for port in module.ports:
        declared_ports.update(module.bits(port))
    if declared_ports != set(port_bits):
        fail(f"module ports {sorted(declared_ports)} differ from the expected {sorted(port_bits)}")

    nets = Nets()
    for lhs, rhs in module.assigns:
        left, right = module.expression(lhs), module.expression(rhs)
        if len(left) != len(right):
            fail(f"assign {lhs} = {rhs}: widths {len(left)} and {len(right)} differ")
        for target, value in zip(left, right):
            if target in "01":
                fail(f"assign {lhs}: constant on the left side")
            nets.union(target, value)

    groups = {}
    for bit in list(nets.parent):
        groups.setdefault(nets.find(bit), []).append(bit)
    names = {}
    for members in groups.values():
        pins = sorted({port_bits[b] for b in members if b in port_bits})
        constants = sorted({b for b in members if b in "01"})
        if len(pins) > 1:
            fail(f"ports {pins} are shorted by assigns (a buffer is needed)")
        if pins and constants:
            fail(f"port {pins[0]} is tied to a constant by an assign")
        if len(constants) > 1:
            fail("constants 0 and 1 are shorted by assigns")
        if pins:
            label = pins[0]
        elif constants:
            label = "tie_" + ("hi" if constants[0] == "1" else "lo")
        else:
            label = spice_name(sorted(members)[0])
        for bit in members:
            names[bit] = label

    def node(bit):
        if bit in names:
            return names[bit]
        if bit in port_bits:
            return port_bits[bit]
        if bit in "01":
            return "tie_" + ("hi" if bit == "1" else "lo")
        return spice_name(bit)

    lines = []
    used_cells = []
    drivers, sinks = {}, {}
    constants_used = set()
    for bit, pin in PORTS:
        if module.kinds[bit.split("[")[0]] == "input":
            drivers.setdefault(pin, []).append("port")
    for cell, name, pins in module.instances:
        if cell not in kit_cells:
            fail(f"instance {name}: cell {cell} is not in the kit SPICE library")
        if cell not in kit_directions:
            fail(f"instance {name}: cell {cell} is not in the kit Verilog models")
        directions = kit_directions[cell]
        spice_pins = kit_cells[cell]["pins"]
        by_upper = {p.upper(): p for p in spice_pins}
        for pin in pins:
            if pin.upper() not in by_upper:
                fail(f"instance {name}: cell {cell} has no pin {pin}")
        connected = {pin.upper(): expr for pin, expr in pins.items()}
        nodes = []
        for spice_pin in spice_pins:
            upper = spice_pin.upper()
            if upper in ("VDD", "VPWR"):
                nodes.append("vdd")
                continue
            if upper in ("VSS", "VGND"):
                nodes.append("vss")
                continue
            direction = next((d for p, d in directions.items() if p.upper() == upper), None)
            if direction is None:
                fail(f"instance {name}: pin {spice_pin} of {cell} has no direction in the kit models")
            if upper not in connected:
                if direction != "output":
                    fail(f"instance {name}: input {spice_pin} of {cell} is not connected")
                nodes.append(spice_name(f"open_{name}_{spice_pin}"))
                continue
            bits = module.expression(connected[upper])
            if len(bits) != 1:
                fail(f"instance {name}: pin {spice_pin} is connected to {len(bits)} bits")
            bit = bits[0]
            net = node(bit)
            if bit in "01":
                if direction == "output":
                    fail(f"instance {name}: output {spice_pin} drives a constant")
                constants_used.add(bit)
            if direction == "output":
                drivers.setdefault(net, []).append(name)
            elif direction == "input":
                sinks.setdefault(net, []).append(name)
            else:
                fail(f"instance {name}: pin {spice_pin} of {cell} is {direction}")
            nodes.append(net)
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', name)} {' '.join(nodes)} {cell}")
        if cell not in used_cells:
            used_cells.append(cell)

    for bit in sorted(constants_used):
        cell, pin = TIE_CELLS[bit]
        if cell not in kit_cells:
            fail(f"tie cell {cell} is not in the kit SPICE library")
        net = node(bit)
        tie_nodes = [net if p.upper() == pin else p.lower() for p in kit_cells[cell]["pins"]]
        lines.append(f"x{net} {' '.join(tie_nodes)} {cell}")
        drivers.setdefault(net, []).append(cell)
        if cell not in used_cells:
            used_cells.append(cell)

    for net in sorted(set(drivers) | set(sinks)):
        count = len(drivers.get(net, []))
        if count == 0:
            fail(f"net {net} has no driver (loads: {', '.join(sinks[net])})")
        if count > 1:
            fail(f"net {net} has {count} drivers: {', '.join(drivers[net])}")
    for bit, pin in PORTS:
        if module.kinds[bit.split("[")[0]] == "output" and pin not in drivers:
            fail(f"output {pin} is not driven")

    pins = [pin for _, pin in PORTS] + list(SUPPLIES)
    out = [f"* generated by rtl/gates2spice.py from {source}, do not edit",
           f".subckt {SUBCKT_NAME} {' '.join(pins)}"]
    out += lines
    if wire_base > 0 or wire_fanout > 0:
        out.append("* estimated wire loads")
        for net in sorted(set(drivers) | set(sinks)):
            load = wire_base + wire_fanout * len(sinks.get(net, []))
            out.append(f"xwire_{net} {net} vss cparasitic c={load:g}f")
    out.append(f".ends {SUBCKT_NAME}")
    out.append("")
    out.append("* kit cells")
    for cell in used_cells:
        out.append("".join(kit_cells[cell]["text"]).rstrip("\n"))
        out.append("")
    return "\n".join(out), len(module.instances) + len(constants_used), used_cells


def main():
    pdk_root = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description="Yosys gate netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("netlist", help="gate netlist from rtl/synth.ys")
    parser.add_argument("output", nargs="?", help="SPICE file to write")
    parser.add_argument("-o", dest="output_option", help="SPICE file to write (same as the second argument)")
    parser.add_argument("--kit-spice", default=os.path.join(pdk_root, KIT_STDCELL, "spice", "sg13g2_stdcell.spice"))
    parser.add_argument("--kit-verilog", default=os.path.join(pdk_root, KIT_STDCELL, "verilog", "sg13g2_stdcell.v"))
    parser.add_argument("--wire-base", type=float, default=1.5, help="wire load per net in fF")
    parser.add_argument("--wire-fanout", type=float, default=0.5, help="extra wire load per load pin in fF")
    args = parser.parse_args()
    if bool(args.output) == bool(args.output_option):
        parser.error("give the output file once, as the second argument or with -o")
    args.output = args.output or args.output_option

    try:
        for path in (args.netlist, args.kit_spice, args.kit_verilog):
            if not os.path.isfile(path):
                fail(f"{path}: no such file (is PDK_ROOT set?)")
        kit_cells = read_kit_spice(args.kit_spice)
        kit_directions = read_kit_directions(args.kit_verilog)
        module = parse_verilog(args.netlist)
        text, count, used = convert(module, kit_cells, kit_directions,
                                    args.wire_base, args.wire_fanout, args.netlist)
    except (NetlistError, OSError) as error:
        print(f"gates2spice: error: {error}", file=sys.stderr)
        return 1

    output_dir = os.path.dirname(args.output)
    if output_dir:
        os.makedirs(output_dir, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"gates2spice: {count} cells of {len(used)} kinds written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
