#!/usr/bin/env python3
"""The logic's self-checking testbench and reset test in Icarus, and their figures."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))
import pins  # noqa: E402

SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "tb" / "decision_source.sv"]

# each testbench's top module and the counts that it prints
BENCHES = {
    "sequencer_tb": ["periods", "open_periods", "pulses", "failures"],
    "sequencer_reset_tb": ["cases", "unknown_starts", "unknown_outputs"],
}


class BenchError(Exception):
    pass


def run(folder, top, sources=None):
    """The printout of a testbench in tb/, compiled with the logic in folder and kept there as top.log."""
    sources = SOURCES + [ROOT / "tb" / f"{top}.sv"] if sources is None else sources
    binary = Path(folder) / f"{top}.vvp"
    (Path(folder) / "sequencer_pins.svh").write_text(pins.svh())
    commands = [["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "tb"), "-s", top, "-o", str(binary),
                 *map(str, sources)],
                ["vvp", "-n", str(binary)]]
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"cannot run {command[0]}: {error}") from None
        if done.returncode != 0:
            raise BenchError(f"{command[0]} {top}: exit {done.returncode}: {(done.stderr or done.stdout).strip()}")
    (Path(folder) / f"{top}.log").write_text(done.stdout)
    return done.stdout


def counts(text, top, names):
    """{name: count} from a testbench's printout, which must end with its own last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    # vvp adds its own note of $finish after the bench's last line
    lines = [line for line in lines if not re.search(r": \$finish called at ", line)]
    if not lines or lines[-1] != f"{top} done":
        raise BenchError(f"{top} stopped before its last line")
    found = {}
    for line in lines:
        match = re.fullmatch(r"([a-z_]+) = (.*)", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{top} printed {name} twice")
        if not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"{top} printed {name} = {value!r}, not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{top} printed no {', '.join(missing)}")
    return found


def figures(folder):
    """The figures of both testbenches, run in folder, and the failures that they printed."""
    printouts = {top: run(folder, top) for top in BENCHES}
    bench = counts(printouts["sequencer_tb"], "sequencer_tb", BENCHES["sequencer_tb"])
    reset = counts(printouts["sequencer_reset_tb"], "sequencer_reset_tb", BENCHES["sequencer_reset_tb"])
    notes = [f"# {top}: {line}" for top, text in printouts.items() for line in text.splitlines()
             if line.startswith("FAIL")]
    if bench["periods"] == 0:
        raise BenchError("sequencer_tb checked no period")
    if reset["cases"] == 0 or reset["unknown_starts"] != reset["cases"]:
        raise BenchError(f"the reset test started {reset['unknown_starts']} of its {reset['cases']} cases "
                         "with unknown outputs")
    found = {
        "failures": bench["failures"],
        "periods": bench["periods"],
        "open_periods": bench["open_periods"],
        "pulses": bench["pulses"],
        "unknown_outputs": reset["unknown_outputs"],
        "reset_cases": reset["cases"],
    }
    return found, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        found, notes = figures(folder)
    else:
        with tempfile.TemporaryDirectory() as scratch:
            found, notes = figures(scratch)
    if notes:
        print("\n".join(notes))
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"sequencer: {error}")
