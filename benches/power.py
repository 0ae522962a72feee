#!/usr/bin/env python3
"""Power bench: the whole loop with the sequencer as kit standard cells."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402

CYCLES = 8
FROM_CYCLE = 3


def rail_power(path, vdd, vhv):
    """Mean core and feedback-rail power over periods FROM_CYCLE to CYCLES - 1 of a record of rst and both supplies."""
    table = measure.read_singlescale(path, ["rst", "core", "feedback"])
    edges = measure.rising_edges(table["x"], table["rst"], vdd / 2)
    if len(edges) < CYCLES:
        raise measure.MeasureError(f"{len(edges)} periods in the record, {CYCLES} needed")
    start, stop = edges[FROM_CYCLE], edges[CYCLES - 1]
    core = measure.mean_power(table["x"], {"vdd": (vdd, table["core"])}, start, stop)
    feedback = measure.mean_power(table["x"], {"vhv": (vhv, table["feedback"])}, start, stop)
    return core, feedback


def main():
    env = loop.environment()
    folder = env["dir"]
    saved = ["v(rst)", "i(vsupply)", "i(vhigh)"]

    # the static start needs this corner's feedback force
    path_figures, _, cpu_fbpath = loop.feedback_path(env, folder)
    a_fb = path_figures["a_fb_g"]
    start_v1 = loop.static_start(env, a_fb)
    deck = loop.loop_deck(env, CYCLES, saved, sequencer="cells", start_v1=start_v1)
    deck = deck.replace("wrdata loop.txt", "wrdata power.txt")
    cpu = loop.run_spice(deck, folder, "power") - cpu_fbpath
    core, feedback = rail_power(folder / "power.txt", env["vdd"], env["vhv"])
    print(f"core_mw = {core * 1e3:.4g}")
    print(f"feedback_mw = {feedback * 1e3:.4g}")
    print(f"total_mw = {(core + feedback) * 1e3:.4g}")
    print(f"# {CYCLES} cycles in {cpu / 60:.3g} CPU minutes, mean over cycles {FROM_CYCLE} to {CYCLES - 1}, "
          f"integrator1 started at {start_v1:.4g} V for a_fb {a_fb:.4g} g")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"power: {error}")
