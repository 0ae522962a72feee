"""The logic's output changes from an Icarus run of rtl/sequencer.sv, and phase sources that follow them."""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402

# reset asserts 1 ns in and, as in the loop, releases a quarter tick after a clock edge
RESET_NS = 1.0
RELEASE_TICKS = 1.25
EDGE_TOLERANCE_NS = 1e-3


def clock(fs_mhz):
    """Half tick, reset release and start of the first period, in ns."""
    half = 1e3 / fs_mhz / (2 * loop.TICKS)
    release = RELEASE_TICKS * 2 * half
    first = (math.floor(release / (2 * half) - 0.5) + 1.5) * 2 * half
    return half, release, first


def bench(half, release, stop, decisions, fb_en=1):
    """An Icarus bench of the logic that prints its output vector at every change and a last line at stop.

    decisions holds (time in ns, level) of each change of the comparator's decision, the first at time zero.
    """
    steps, now = [], 0.0
    for time, level in decisions[1:]:
        steps.append(f"    #{time - now:.4f} decision = 1'b{level};")
        now = time
    codes = f"{len(loop.pins.INPUTS) - 11}'d{loop.CFB_CODE}, 7'd{loop.CINT_CODE}"
    return "\n".join([
        "`timescale 1ns/1ps",
        "module logic_tb;",
        f"  logic [{len(loop.pins.INPUTS) - 1}:0] in_vec;",
        f"  logic [{len(loop.pins.OUTPUTS) - 1}:0] out_vec;",
        "  logic clk = 1'b0;",
        "  logic rst_n = 1'b1;",
        f"  logic decision = 1'b{decisions[0][1]};",
        "  sequencer dut (.in_vec(in_vec), .out_vec(out_vec));",
        f"  assign in_vec = {{{codes}, 1'b{fb_en}, decision, rst_n, clk}};",
        f"  always #{half:.4f} clk = ~clk;",
        '  always @(out_vec) $display("%.4f %b", $realtime, out_vec);',
        f"  initial begin #{RESET_NS:.4f} rst_n = 1'b0; #{release - RESET_NS:.4f} rst_n = 1'b1; end",
        "  initial begin",
        *steps,
        f"    #{stop - now:.4f} $display(\"%.4f done\", $realtime);",
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ])


def run(folder, name, text):
    """The printout of a logic bench, compiled with rtl/sequencer.sv in folder and kept there as name.log."""
    (folder / f"{name}.sv").write_text(text)
    commands = [["iverilog", "-g2012", "-o", f"{name}.vvp", str(loop.ROOT / "rtl" / "sequencer.sv"), f"{name}.sv"],
                ["vvp", "-n", f"{name}.vvp"]]
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise measure.MeasureError(f"cannot run {command[0]}: {error}") from None
        if done.returncode != 0:
            raise measure.MeasureError(f"{command[0]} {name}: exit {done.returncode}: {done.stderr.strip()}")
    (folder / f"{name}.log").write_text(done.stdout)
    return done.stdout


def events(text, half, release, nets):
    """{net: (level in reset, [change times in ns])} from a bench's printout, every change on a half tick.

    The outputs must be known from the reset's assertion, before it releases, to the bench's last line.
    """
    width = len(loop.pins.OUTPUTS)
    lines = [line.split() for line in text.splitlines()]
    lines = [words for words in lines if len(words) == 2 and re.fullmatch(r"[0-9]+\.[0-9]+", words[0])]
    if not any(words[1] == "done" for words in lines):
        raise measure.MeasureError("the logic's printout stops before the bench's end")
    # the last print at each instant stands, so that a change and its settling in one step count once
    settled = {}
    for time, bits in lines:
        if bits != "done":
            settled[float(time)] = bits
    rows = sorted(settled.items())
    known = [re.fullmatch(f"[01]{{{width}}}", bits) is not None for _, bits in rows]
    if True not in known:
        raise measure.MeasureError("the logic printed no known outputs")
    rows = rows[known.index(True):]
    if rows[0][0] >= release:
        raise measure.MeasureError(f"the logic's outputs are unknown until {rows[0][0]} ns, after reset releases")
    for time, bits in rows:
        if not re.fullmatch(f"[01]{{{width}}}", bits):
            raise measure.MeasureError(f"logic output {bits!r} at {time} ns is not {width} known bits")
    found = {}
    for net in nets:
        if net not in loop.pins.OUTPUTS:
            raise measure.MeasureError(f"{net} is no output of the logic")
        column = width - 1 - loop.pins.OUTPUTS.index(net)
        initial = level = int(rows[0][1][column])
        changes = []
        for time, bits in rows[1:]:
            value = int(bits[column])
            if value != level:
                offset = time / half - round(time / half)
                if abs(offset) * half > EDGE_TOLERANCE_NS:
                    raise measure.MeasureError(f"{net} changes at {time} ns, off the half ticks")
                changes.append(time)
                level = value
        found[net] = (initial, changes)
    return found


def final_level(event):
    """Level of a net after all of its changes."""
    initial, changes = event
    return (initial + len(changes)) % 2


def sources(found, vdd, delay_ns, edge_ns, ohms, dc=False):
    """A pwl source and series resistor for each net, each edge delayed and ramped.

    With dc the source's dc value is its last level, which an operating point then holds.
    """
    lines = []
    for net, (initial, changes) in sorted(found.items()):
        points, level = [(0.0, initial)], initial
        for time in changes:
            start = time + delay_ns
            points += [(start, level), (start + edge_ns, 1 - level)]
            level = 1 - level
        pwl = " ".join(f"{time:.4f}n {value * vdd:.4g}" for time, value in points)
        held = f" dc {level * vdd:.4g}" if dc else ""
        lines += [f"v{net}_logic {net}_s 0{held} pwl({pwl})", f"r{net}_logic {net}_s {net} {ohms}"]
    return lines
