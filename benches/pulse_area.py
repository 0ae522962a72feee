#!/usr/bin/env python3
"""Force-pulse areas of both held bits and the switches' non-overlap, the feedback path driven by the logic."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_phases  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402

ROOT = loop.ROOT

# held bit of each period after the first, and when its decision reaches the logic in the period
# before: early is just after cmp rises, late just before the edge that loads the bit register.
# The first pulse follows a period without one and is left out.
DECISIONS = [(0, "early"), (1, "early"), (1, "late"), (0, "early"), (1, "late"), (0, "late"), (0, "early")]
EARLY_NS = 2.0
LATE_NS = 6.0
CMP_HALF = 28
# the logic's outputs as the loop's cosimulation gives them: 1 ns late, 0.3 ns edges, through 1.5 kohm
LOGIC_DELAY_NS = 1.0
LOGIC_EDGE_NS = 0.3
LOGIC_OHMS = "1.5k"

# outer device of each stack, the one whose gate is switched, its channel, and the gate drive at
# which it counts as on: about 1 ua at the corner where it leaks most (doc/pulse_area.rst)
SWITCHES = {"up": ("xup1", "p", 0.4), "dn": ("xdn1", "n", 0.4), "iso": ("xiso1", "n", 0.4), "pre": ("xpre", "n", 0.25)}
JUDGED = [("up", "dn"), ("up", "iso")]
PRINTED = [("dn", "iso"), ("dn", "pre"), ("iso", "pre")]


def analog_lines():
    """The feedback-path deck's circuit and the logic nets that its phase sources drive, less those sources."""
    text = (ROOT / "benches" / "fbpath.sp").read_text().split("\n", 1)[1]
    text = re.sub(r"(?is)^\.control.*?^\.endc\s*$", "", text, flags=re.M)
    text = re.sub(r"(?im)^\.(end|tran)\b.*$", "", text)
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    driven = {f"{net}_s": net for net in loop.pins.OUTPUTS}
    nets = set()

    def phase_source(words):
        found = [driven[word] for word in words[1:3] if word in driven] if words[0][0] in "vr" else []
        nets.update(found)
        return bool(found)

    lines = without_elements(lines, phase_source)
    return lines, sorted(nets)


def without_elements(lines, drop):
    """Lines less every element, with its continuation lines, whose lower-case words satisfy drop."""
    kept, dropping = [], False
    for line in lines:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        words = line.lower().split()
        dropping = bool(words) and not words[0].startswith(("*", ".")) and drop(words)
        if not dropping:
            kept.append(line)
    return kept


def timing(env):
    """Half tick, reset release, start of the first period and end of the record, in ns."""
    half, release, first = logic_phases.clock(env["fs_mhz"])
    stop = first + (len(DECISIONS) + 1) * 2 * loop.TICKS * half + 3 * half
    return half, release, first, stop


def decision_changes(env):
    """(time in ns, level) of each change of the decision, the first at time zero."""
    half, _, first, _ = timing(env)
    period = 2 * loop.TICKS * half
    changes = [(0.0, DECISIONS[0][0])]
    for index, ((bit, arrival), (previous, _)) in enumerate(zip(DECISIONS[1:], DECISIONS), 2):
        if bit == previous:
            continue
        load = first + index * period
        if arrival == "early":
            changes.append((load - period + CMP_HALF * half + EARLY_NS, bit))
        elif arrival == "late":
            changes.append((load - LATE_NS, bit))
        else:
            raise ValueError(f"arrival {arrival!r}")
    return changes


def switch_devices():
    """{side: {switch: (drain, gate, source, channel, threshold)}} of the outer devices of both fb_switch stacks."""
    devices = loop.fbpath_devices(("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos"))
    found = {}
    for side in "pn":
        found[side] = {}
        for switch, (name, channel, threshold) in SWITCHES.items():
            key = f"xfb{side}.{name}"
            if key not in devices:
                raise netlist.NetlistError(f"no device {key} in the feedback path")
            found[side][switch] = (*devices[key], channel, threshold)
    return found


def run(env, folder):
    half, release, first, stop = timing(env)
    lines, nets = analog_lines()

    # the logic alone, for its phases
    bench = logic_phases.bench(half, release, stop, decision_changes(env))
    events = logic_phases.events(logic_phases.run(folder, "pulse_area_tb", bench), half, release, nets)

    switches = switch_devices()
    terminals = {node for side in switches.values() for device in side.values() for node in device[:3]}
    watched = ["stator_p", "stator_n", "rotor", "iso"]
    nodes = watched + sorted(terminals - set(watched) - {"0"})
    deck = "\n".join([
        "* force-pulse areas and switch overlap",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *lines,
        "* the logic's phases, as its bench printed them",
        *logic_phases.sources(events, env["vdd"], LOGIC_DELAY_NS, LOGIC_EDGE_NS, LOGIC_OHMS),
        "* logic wires as in dilate_loop",
        "xw_sns sns vss cparasitic c=20f",
        "xw_pre pre vss cparasitic c=30f",
        ".control",
        f"tran 0.05n {stop:.6g}n 0 1n",
        "set wr_singlescale",
        "wrdata pulse_area.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ])
    cpu = loop.run_spice(deck, folder, "pulse_area")
    table = measure.read_singlescale(folder / "pulse_area.txt", nodes)
    keep = [index for index, time in enumerate(table["x"]) if time >= (first - half) * 1e-9]
    table = {name: [values[index] for index in keep] for name, values in table.items()}
    return measure_run(env, table, switches), cpu


def measure_run(env, table, switches):
    needed = {"x", "iso", "rotor", "stator_p", "stator_n"}
    needed |= {node for side in switches.values() for device in side.values() for node in device[:3]} - {"0"}
    missing = sorted(needed - set(table))
    if missing:
        raise measure.MeasureError(f"no record of {' '.join(missing)}")
    times = table["x"]
    vhv = env["vhv"]
    period = 1e-6 / env["fs_mhz"]

    # each window runs from iso's rise to the next, so it holds one whole pulse with its dump
    rises = measure.rising_edges(times, table["iso"], env["vdd"] / 2)
    if len(rises) < len(DECISIONS) + 2:
        raise measure.MeasureError(f"{len(rises)} periods in the record, {len(DECISIONS) + 2} needed")
    for left, right in zip(rises, rises[1:]):
        if abs(right - left - period) > 2e-9:
            raise measure.MeasureError(f"iso rises {right - left:.4g} s apart, not a period")
    driven = {side: [value - rotor for value, rotor in zip(table[f"stator_{side}"], table["rotor"])] for side in "pn"}
    peaks = []
    for left, right in zip(rises, rises[1:]):
        window = [index for index, time in enumerate(times) if left <= time <= right]
        peaks.append({side: max(table[f"stator_{side}"][index] for index in window) for side in "pn"})
    if max(peaks[0].values()) > vhv / 2:
        raise measure.MeasureError("a stator was pulled up before the first decision")

    areas, labels = {0: [], 1: []}, []
    for index, (bit, arrival) in enumerate(DECISIONS):
        pulsed, other = loop.electrodes(bit)
        peak = peaks[index + 1]
        if peak[pulsed] < 0.9 * vhv or peak[other] > vhv / 2:
            raise measure.MeasureError(f"period {index + 1} holds bit {bit} but the stators peak at "
                                       f"{peak['p']:.3g} V (p) and {peak['n']:.3g} V (n)")
        if index == 0:
            continue
        area = measure.square_difference_integral(times, driven[pulsed], driven[other], rises[index + 1], rises[index + 2])
        areas[bit].append(area)
        previous = DECISIONS[index - 1][0]
        labels.append(f"{bit} after {previous}{', ' + arrival if bit != previous else ''} {area * 1e6:.5f}")
    area_1, area_0, difference, spread = measure.pulse_area_figures(areas)
    scale = loop.SENSOR["c0"] / (2 * loop.SENSOR["d0"] * loop.SENSOR["mass"] * measure.G0 * period)
    figures = {
        "area_bit1_v2us": area_1 * 1e6,
        "area_bit0_v2us": area_0 * 1e6,
        "area_diff_pct": difference,
        "area_spread_pct": spread,
        "a_fb_g": scale * (area_1 + area_0) / 2,
        "offset_mg": scale * (area_1 - area_0) / 2 * 1e3,
    }

    # on-intervals of every switch, from its outer device's gate drive
    intervals = {}
    for side, devices in switches.items():
        for switch, (drain, gate, source, channel, threshold) in devices.items():
            waves = [[0.0] * len(times) if node == "0" else table[node] for node in (gate, drain, source)]
            drive = measure.gate_drive(*waves, channel)
            intervals[side, switch] = measure.on_intervals(times, drive, threshold)
    worst = None
    for pairs, judged in ((JUDGED, True), (PRINTED, False)):
        for first, second in pairs:
            gaps = [(*measure.interval_gap(intervals[side, first], intervals[side, second]), side) for side in "pn"]
            gap = min(gaps, key=lambda item: item[0])
            figures[f"gap_{first}_{second}_ns"] = gap[0] * 1e9
            if judged and (worst is None or gap[0] < worst[0]):
                worst = (gap[0], first, second, gap[1], gap[2], gap[3])
    figures["gap_min_ns"] = worst[0] * 1e9
    figures["overlap_max_ns"] = max(0.0, -worst[0]) * 1e9
    where = (f"{worst[1]} and {worst[2]} of stator_{worst[5]}, on {worst[3][0] * 1e9:.1f} to {worst[3][1] * 1e9:.1f} ns "
             f"and {worst[4][0] * 1e9:.1f} to {worst[4][1] * 1e9:.1f} ns")
    return figures, [f"# smallest gap: {where}", f"# pulse areas (V^2 us): {'; '.join(labels)}"]


def main():
    env = loop.environment()
    (figures, notes), cpu = run(env, env["dir"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(notes))
    print(f"cpu_min = {cpu / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError) as error:
        sys.exit(f"pulse_area: {error}")
