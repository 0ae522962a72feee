#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow, with figures from the routed result."""

import itertools
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE = ("ihp-sg13g2", "sequencer", "base")
CORNERS = ("slow", "fast")
TAIL_LINES = 20


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or can't be read."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path} ({error.strerror})") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def route_violations(log, metrics, drc):
    """Detailed-route violations after the last iteration.

    The route log's last count must agree with the flow's metrics, and the DRC report must be
    empty exactly when the count is zero.
    """
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("the route log holds no violation count")
    count = number(counts[-1], "route log")
    try:
        metric = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors") from None
    if metric != count:
        raise FlowError(f"the route log counts {count:g} violations and its metrics {metric}")
    if (count == 0) != (drc.strip() == ""):
        raise FlowError(f"the DRC report does not match {count:g} violations")
    return int(count)


def derate_pct(sdc):
    """Smallest early or late derate on cell and net delays, in percent, from the timer's written SDC.

    Every early and late delay of cells and nets, on data and clock paths, rising and falling, must be
    derated; one that is not counts as 0%. A later line overrides an earlier one, as in the timer.
    """
    scopes = {
        "side": ("-early", "-late"),
        "kind": ("-cell_delay", "-net_delay"),
        "path": ("-data", "-clock"),
        "edge": ("-rise", "-fall"),
    }
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags, value = words[1:-1], words[-1] if len(words) > 1 else ""
        unknown = [flag for flag in flags if flag != "-cell_check" and not any(flag in names for names in scopes.values())]
        if unknown:
            raise FlowError(f"can't read '{line.strip()}'")
        factor = number(value, "set_timing_derate")
        if "-cell_check" in flags:
            continue
        chosen = [[name for name in names if name in flags] or list(names) for names in scopes.values()]
        for key in itertools.product(*chosen):
            factors[key] = factor
    smallest = None
    for key in itertools.product(*scopes.values()):
        factor = factors.get(key, 1.0)
        margin = 1.0 - factor if key[0] == "-early" else factor - 1.0
        smallest = margin if smallest is None else min(smallest, margin)
    return 100.0 * smallest


def worst_slack(report, corner):
    """The smaller of the worst setup and hold slack in one corner's report, in ns.

    The report must be that corner's, and every driver must carry parasitics except the clock
    tree's dummy loads, which drive no net.
    """
    heading = re.search(r"^corner (\S+)\s*$", report, re.M)
    if not heading or heading.group(1) != corner:
        raise FlowError(f"the {corner} report names no corner {corner}")
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", report, re.M)
        if len(found) != 1:
            raise FlowError(f"the {corner} report holds {len(found)} worst {kind} slack lines")
        slack[kind] = number(found[0], f"{corner} worst {kind} slack")
    annotation = re.search(r"^Found (\d+) unannotated drivers\.\s*\n((?:[ \t]+\S+\s*\n)*)", report, re.M)
    if not annotation:
        raise FlowError(f"the {corner} report holds no parasitic annotation")
    pins = annotation.group(2).split()
    if len(pins) != int(annotation.group(1)):
        raise FlowError(f"the {corner} report lists {len(pins)} unannotated drivers of {annotation.group(1)}")
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", report, re.M)
    if not partial or int(partial.group(1)) != 0:
        raise FlowError(f"the {corner} report shows partly annotated drivers or no count of them")
    missing = [pin for pin in pins if not pin.startswith("clkload")]
    if missing:
        raise FlowError(f"no parasitics at {corner} on {', '.join(missing)}")
    return min(slack["max"], slack["min"])


def run(command, log, what):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = read(log).splitlines()[-TAIL_LINES:]
        raise FlowError(f"{what} failed with exit status {status}, see {log}:\n" + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    start = time.time()

    run(make, WORK / "flow.log", "the OpenROAD flow")

    # the corners one at a time, each in its own session
    for corner in CORNERS:
        run(make + ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'corner.tcl'}", f"CORNER={corner}",
                    f"RUN_LOG_NAME_STEM=7_corner_{corner}"], WORK / f"corner_{corner}.log", f"timing at {corner}")

    logs = WORK.joinpath("logs", *STAGE)
    reports = WORK.joinpath("reports", *STAGE)
    violations = route_violations(read(logs / "5_2_route.log"), read(logs / "5_2_route.json"),
                                  read(reports / "5_route_drc.rpt"))
    derates = [derate_pct(read(reports / f"7_corner_{corner}.sdc")) for corner in CORNERS]
    slacks = [worst_slack(read(reports / f"7_corner_{corner}.rpt"), corner) for corner in CORNERS]
    wall = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    if os.environ.get("SIGNOFF_DIR"):
        for corner in CORNERS:
            shutil.copy(reports / f"7_corner_{corner}.rpt", os.environ["SIGNOFF_DIR"])
    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(derates):.4g}")
    print(f"slack_slow_ns = {slacks[0]:.4f}")
    print(f"slack_fast_ns = {slacks[1]:.4f}")
    print(f"# {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, work folder {WORK}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
