#!/usr/bin/env python3
"""Crossed corners: each block's shortest bench once at the crossings that the specification's ranges allow.

The locked corners stay as they are. This writes a configuration under build/crossed with the crossed
corners added to a copy of the limits, runs the benches there with `signoff sim`, and writes the table
into doc/crossed_corners.rst.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossed"
JOBS = int(os.environ.get("CROSSED_JOBS", "4"))

CORNERS = [
    ("ss_cold_lowrail", "ss", 1.08, -40, "wcs", 3.0, "slow and cold at the lowest feedback rail"),
    ("ff_hot_lowsupply", "ff", 1.08, 85, "bcs", 3.0, "fast and hot at low supply"),
    ("tt_wcs", "tt", 1.2, 27, "wcs", 3.3, "typical devices, slow passives"),
    ("tt_bcs", "tt", 1.2, 27, "bcs", 3.3, "typical devices, fast passives"),
    ("ss_bcs", "ss", 1.08, 85, "bcs", 3.0, "slow devices, fast passives"),
    ("sf", "sf", 1.2, 27, "typ", 3.3, "slow nMOS, fast pMOS"),
    ("fs", "fs", 1.2, 27, "typ", 3.3, "fast nMOS, slow pMOS"),
]

# bench, its settings, and the figures the table shows
BENCHES = [
    ("settle", {"at": "fs_mhz=2"}, ["error_pct"]),
    ("ota_ac", {}, ["pm_cds_deg", "pm_int_deg", "pm_integrator_deg"]),
    ("noise", {}, ["accel_ug_rthz"]),
    ("loop", {"at": "accel_g=1", "LOOP_CYCLES": "0"},
     ["a_fb_g", "fbpath_hv_vgs_max_v", "fbpath_hv_vgd_max_v", "fbpath_hv_vds_max_v"]),
    ("powerup", {}, ["stator_peak_vhv_first_v", "stator_peak_vdd_first_v"]),
]


def corner_block(name, process, vdd, temp, passives, vhv):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if passives != "typ":
        lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
    lines.append(f"params = {{vhv = {vhv}}}")
    return "\n".join(lines)


def write_configuration():
    FOLDER.mkdir(parents=True, exist_ok=True)
    limits = (ROOT / "signoff" / "dilate_loop.limits.toml").read_text()
    limits += "\n# crossed corners, outside the locked set\n"
    limits += "\n\n".join(corner_block(*corner[:6]) for corner in CORNERS) + "\n"
    (FOLDER / "crossed.limits.toml").write_text(limits)
    configuration = (ROOT / "signoff" / "dilate_loop.toml").read_text()
    configuration, count = re.subn(r'(?m)^include = "signoff/dilate_loop.limits.toml"$',
                                   'include = "build/crossed/crossed.limits.toml"', configuration)
    if count != 1:
        sys.exit("crossed: the configuration's include line was not found")
    path = FOLDER / "crossed.toml"
    path.write_text(configuration)
    return path


def run(configuration, bench, settings, corner):
    out = FOLDER / "runs" / f"{bench}_{corner}"
    command = ["signoff", "sim", str(configuration.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0",
               "--out", str(out)]
    if "at" in settings:
        command += ["--at", settings["at"]]
    environment = {name: value for name, value in settings.items() if name != "at"}
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={**os.environ, **environment})
    return bench, corner, done.returncode, done.stdout + done.stderr, out


def figures(out):
    """name = value lines of every run log under a run folder."""
    found = {}
    logs = [log for name in ("command.log", "run.log", "post.log") for log in sorted(out.glob(f"spec/*/*/{name}"))]
    for log in logs:
        for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text(errors="replace")):
            found.setdefault(name, value)
    return found


def main():
    configuration = write_configuration()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    jobs = [(bench, environment, corner[0]) for corner in CORNERS for bench, environment, _ in BENCHES]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda job: run(configuration, *job), jobs))
    shown = {bench: names for bench, _, names in BENCHES}
    rows = []
    for bench, corner, code, text, out in results:
        values = figures(out)
        missed = re.findall(r"(?m)^row (\S+), missed", text)
        cells = [values.get(name, "none") for name in shown[bench]]
        state = "stopped" if code != 0 and not values else ("missed " + " ".join(missed) if missed else "ran")
        rows.append((corner, bench, ", ".join(f"{name} {value}" for name, value in zip(shown[bench], cells)), state))
        print(f"{corner:18s} {bench:8s} {state}: {rows[-1][2]}", flush=True)
    table = ["Crossed corners", "===============", "",
             f"Written by benches/crossed.py (``make crossed``) from `signoff sim` runs of commit {commit} on the",
             "schematic, with the corners below added to a copy of the limits under build/crossed. The",
             "locked corners are unchanged, and these runs are not part of CI. A row that the run judged",
             "missed is named in the last column; the feedback-path run (the loop bench with",
             "LOOP_CYCLES=0) judges no row of its own.", "",
             ".. list-table:: Corners", "   :header-rows: 1", "",
             "   * - Name", "     - Devices", "     - vdd (V)", "     - Temperature (C)", "     - Passives",
             "     - vhv (V)", "     - Crossing"]
    for name, process, vdd, temp, passives, vhv, why in CORNERS:
        table += [f"   * - {name}", f"     - {process}", f"     - {vdd}", f"     - {temp}", f"     - {passives}",
                  f"     - {vhv}", f"     - {why}"]
    table += ["", ".. list-table:: Figures", "   :header-rows: 1", "",
              "   * - Corner", "     - Bench", "     - Figures", "     - Rows"]
    for corner, bench, text, state in rows:
        table += [f"   * - {corner}", f"     - {bench}", f"     - {text}", f"     - {state}"]
    (ROOT / "doc" / "crossed_corners.rst").write_text("\n".join(table) + "\n")
    print("crossed: doc/crossed_corners.rst written")


if __name__ == "__main__":
    main()
