#!/usr/bin/env python3
"""Write the cosimulation wrapper of the logic and read back the port order that vlnggen found.

ngspice's Verilator shim reads each port through a 32-bit mask, so a wider output repeats its
low bits. The wrapper splits the logic's output vector into ports of 32 bits at most.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
import pins  # noqa: E402

WORD = 32


class PortError(ValueError):
    pass


def slices(count):
    return [(start, min(start + WORD, count)) for start in range(0, count, WORD)]


def wrapper():
    inputs = len(pins.INPUTS)
    outputs = len(pins.OUTPUTS)
    if inputs > WORD:
        raise PortError(f"{inputs} logic inputs, the shim reads {WORD} a port")
    lines = ["`timescale 1ns/1ps", "", "module sequencer_cosim (", f"    input  logic [{inputs - 1}:0] in_vec,"]
    parts = slices(outputs)
    for index, (start, stop) in enumerate(parts):
        end = "," if index < len(parts) - 1 else ""
        lines.append(f"    output logic [{stop - start - 1}:0] out_{index}{end}")
    lines += [");", "", f"  logic [{outputs - 1}:0] out_vec;", "",
              "  sequencer core (.in_vec(in_vec), .out_vec(out_vec));", ""]
    for index, (start, stop) in enumerate(parts):
        lines.append(f"  assign out_{index} = out_vec[{stop - 1}:{start}];")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def read_ports(text):
    """(name, msb, lsb) of each VL_DATA line, in the shim's order."""
    ports = []
    for line in text.splitlines():
        if "VL_DATA" not in line:
            continue
        found = re.fullmatch(r"\s*VL_DATA\((\d*),(\w+),(\d+),(\d+)\)\s*", line)
        if not found:
            raise PortError(f"unread port line: {line.strip()}")
        size, name, msb, lsb = found.groups()
        if int(msb) - int(lsb) + 1 > WORD:
            raise PortError(f"port {name} has {int(msb) - int(lsb) + 1} bits, the shim reads {WORD}")
        ports.append((name, int(msb), int(lsb)))
    if not ports:
        raise PortError("no ports in the shim's header")
    return ports


def digital_order(ports, names, prefix):
    """Pin names in the order that d_cosim lists them: port by port, each from its top bit.

    A port `in_vec` covers all the names, `out_N` covers the Nth slice of 32.
    """
    parts = slices(len(names))
    order = []
    covered = 0
    for name, msb, lsb in ports:
        if name == "in_vec":
            chosen = names
        else:
            found = re.fullmatch(rf"{prefix}_(\d+)", name)
            if not found or int(found.group(1)) >= len(parts):
                raise PortError(f"unknown port {name}")
            start, stop = parts[int(found.group(1))]
            chosen = names[start:stop]
        if len(chosen) != msb - lsb + 1:
            raise PortError(f"port {name} has {msb - lsb + 1} bits for {len(chosen)} pins")
        order += list(reversed(chosen))
        covered += len(chosen)
    if covered != len(names):
        raise PortError(f"the ports cover {covered} of {len(names)} pins")
    return order


if __name__ == "__main__":
    Path(sys.argv[1]).write_text(wrapper())
