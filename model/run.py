#!/usr/bin/env python3
"""Build the loop model under Verilator, run parts side by side, and read their bitstreams back."""

import argparse
import math
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bitstream  # noqa: E402
from measure import MeasureError, reference_density  # noqa: E402

SOURCES = [ROOT / "model" / "loop_model.sv", ROOT / "model" / "model_top.sv"]
BUILD = ROOT / "build" / "model"
BINARY = BUILD / "Vmodel_top"
MAX_PARTS = 256

# the whole run sits in one initial block, which verilator compiles as slow code, so every
# part of the build is optimised alike
MAKE_FLAGS = "OPT_SLOW=-O2 OPT_FAST=-O2 OPT_GLOBAL=-O2"


class ModelError(RuntimeError):
    pass


def build(force=False):
    """The model's binary, rebuilt when a source is newer."""
    if not force and BINARY.exists() and all(BINARY.stat().st_mtime > path.stat().st_mtime for path in SOURCES):
        return BINARY
    BUILD.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "-O3", "--top-module", "model_top",
               "-Mdir", str(BUILD), "-MAKEFLAGS", MAKE_FLAGS, *map(str, SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not BINARY.exists():
        raise ModelError(f"verilator failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return BINARY


def write_parameters(path, parts):
    """One line a setting, `part name value`; a part's dict lists only what differs from the defaults."""
    lines = [f"{index} {name} {value!r}" for index, part in enumerate(parts) for name, value in sorted(part.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_summary(path, count):
    """Per part, the summary's figures by name."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    summaries = []
    for row in rows:
        fields = row.split()
        if len(fields) % 2 or fields[:1] != ["part"]:
            raise ModelError(f"{path}: bad row {row!r}")
        summaries.append({key: float(value) for key, value in zip(fields[::2], fields[1::2])})
    if [int(summary["part"]) for summary in summaries] != list(range(count)):
        raise ModelError(f"{path}: {len(summaries)} parts, {count} expected")
    return summaries


def read_trace(path):
    """Columns of a part's trace by name."""
    import numpy
    try:
        with open(path) as handle:
            names = handle.readline().split()
            table = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if table.shape[1] != len(names):
        raise ModelError(f"{path}: {table.shape[1]} columns, {len(names)} named")
    return {name: table[:, index] for index, name in enumerate(names)}


def run(parts, cycles, folder=None, trace_every=0, watch_from=0):
    """Run every part for `cycles` periods in one process.

    Each part is a dict of settings (model/loop_model.sv, `describe`). The result is a list
    with, per part, its `bits`, its `summary` and, with trace_every, its `trace`.
    """
    if not 1 <= len(parts) <= MAX_PARTS:
        raise ModelError(f"{len(parts)} parts, 1 to {MAX_PARTS} allowed")
    if cycles < 1:
        raise ModelError(f"{cycles} cycles")
    binary = build()
    if folder is None:
        folder = Path(tempfile.mkdtemp(prefix="model_"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(folder / "parameters.txt", parts)
    command = [str(binary), f"+parts={len(parts)}", f"+cycles={cycles}",
               f"+parameters={folder / 'parameters.txt'}", f"+out={folder}", f"+trace_every={trace_every}",
               f"+watch_from={watch_from}"]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"model failed ({done.returncode}): {(done.stdout + done.stderr)[-2000:]}")
    summaries = read_summary(folder / "summary.txt", len(parts))
    results = []
    for index, summary in enumerate(summaries):
        result = {"bits": bitstream.read_bits(folder / f"part{index:03d}.bits", cycles), "summary": summary}
        if trace_every:
            result["trace"] = read_trace(folder / f"part{index:03d}.trace")
        results.append(result)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "model_runs"), help="run folder")
    parser.add_argument("--noise-cycles", type=int, default=800_000)
    parser.add_argument("--static-cycles", type=int, default=20_000)
    parser.add_argument("--parts", type=int, default=25, help="parts of the timing run")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    # static densities without noise; the first 1000 periods are left out
    inputs = [-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0]
    quiet = {"brownian_ug": 0.0, "electronic_ug": 0.0}
    results = run([dict(quiet, accel_g=accel) for accel in inputs], arguments.static_cycles, out / "static")
    for accel, result in zip(inputs, results):
        a_fb = result["summary"]["a_fb_g"]
        density = bitstream.ones_density(result["bits"], 1000)
        label = f"{accel:+.1f}".replace("+", "p").replace("-", "m").replace(".", "g")
        print(f"density_{label} = {density:.5f}")
        print(f"density_error_{label} = {density - reference_density(accel, a_fb):.5f}")
        print(f"excursion_{label}_nm = {result['summary']['peak_x_nm']:.4g}")
        print(f"longest_run_{label} = {bitstream.longest_run(result['bits'][1000:])[0]}")
    print(f"a_fb_g = {a_fb:.5g}")
    low = bitstream.ones_density(results[inputs.index(-1.0)]["bits"], 1000)
    high = bitstream.ones_density(results[inputs.index(1.0)]["bits"], 1000)
    print(f"scale_factor_per_g = {bitstream.scale_factor(low, -1.0, high, 1.0):.5f}")

    # noise records with the brownian term, one part, then many parts at once for the time
    started = time.monotonic()
    noise = run([{}], arguments.noise_cycles, out / "noise_0g")
    single = time.monotonic() - started
    for label, accel in (("0g", 0.0), ("1g5", 1.5)):
        result = noise[0] if accel == 0.0 else run([{"accel_g": accel}], arguments.noise_cycles, out / f"noise_{label}")[0]
        bits = result["bits"][1000:]
        print(f"noise_{label}_ug_rthz = {bitstream.noise_density(bits, result['summary']['a_fb_g']):.4g}")
        margin, worst = bitstream.swing_margin({"o1": result["summary"]["peak_o1_v"],
                                                "o2": result["summary"]["peak_o2_v"]}, 1.2)
        print(f"swing_margin_{label}_v = {margin:.4g}")
        print(f"longest_run_{label} = {bitstream.longest_run(bits)[0]}")
        print(f"limit_cycle_{label} = {bitstream.limit_cycle_length(bits)[0]}")
    print(f"run_1_part_s = {single:.3g}")

    # healthy codes over the rail and the range, and the weakest code, for the detectors' limits
    healthy = [{"vhv": vhv, "accel_g": accel, "cfb_code": code}
               for vhv in (3.0, 3.3, 3.6) for accel in (-2.0, -1.0, 0.0, 0.5, 1.5, 2.0) for code in (1, 3, 8)]
    weakest = [{"vhv": vhv, "accel_g": accel, "cfb_code": 0} for vhv in (3.0, 3.3, 3.6) for accel in (0.0, 2.0)]
    parts = healthy + weakest
    results = run([dict(part, seed=index + 1) for index, part in enumerate(parts)], 200_000, out / "codes", watch_from=1000)
    runs = [bitstream.longest_run(result["bits"][1000:])[0] for result in results]
    cycles = [bitstream.limit_cycle_length(result["bits"][1000:])[0] for result in results]
    clipped = [result["summary"]["clips1"] + result["summary"]["clips2"] > 0 for result in results]
    count = len(healthy)
    print(f"healthy_longest_run = {max(runs[:count])}")
    print(f"healthy_longest_1100 = {max(cycles[:count])}")
    print(f"healthy_clipped_parts = {sum(clipped[:count])}")
    print(f"code0_shortest_longest_run = {min(runs[count:])}")
    print(f"code0_clipped_parts = {sum(clipped[count:])} of {len(weakest)}")

    # the open loop of the trim at 0.5 g, with c_in2 sampling as the cells stand and held off
    results = run([dict(quiet, fb_en=0, accel_g=0.5, c_path_open=open_path) for open_path in (1, 0)], 20_000,
                  out / "open_loop")
    for label, result in zip(("c_path", "no_c_path"), results):
        print(f"open_loop_{label}_density = {bitstream.ones_density(result['bits'], 1000):.4f}")
        print(f"open_loop_{label}_peak_o1_v = {result['summary']['peak_o1_v']:.4g}")

    started = time.monotonic()
    many = run([{"seed": index + 1} for index in range(arguments.parts)], arguments.noise_cycles, out / "timing")
    print(f"run_{arguments.parts}_parts_s = {time.monotonic() - started:.3g}")
    values = [bitstream.noise_density(result["bits"][1000:], result["summary"]["a_fb_g"]) for result in many]
    print(f"noise_0g_seeds_min_ug_rthz = {min(values):.4g}")
    print(f"noise_0g_seeds_max_ug_rthz = {max(values):.4g}")
    print(f"noise_0g_seeds_rms_ug_rthz = {rms(values):.4g}")

    # each source alone at 0 g over ten seeds; quantization alone gets small inputs instead of seeds
    sources = {"brownian": {"electronic_ug": 0.0}, "electronic": {"brownian_ug": 0.0}}
    parts = [dict(settings, seed=index + 1) for settings in sources.values() for index in range(10)]
    parts += [dict(quiet, accel_g=0.01 * index) for index in range(10)]
    results = run(parts, arguments.noise_cycles, out / "sources")
    for offset, name in enumerate([*sources, "quantization"]):
        values = [bitstream.noise_density(result["bits"][1000:], result["summary"]["a_fb_g"])
                  for result in results[10 * offset:10 * offset + 10]]
        print(f"noise_{name}_rms_ug_rthz = {rms(values):.4g}")


def rms(values):
    return math.sqrt(sum(value ** 2 for value in values) / len(values))

if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasureError) as error:
        sys.exit(f"model: {error}")
