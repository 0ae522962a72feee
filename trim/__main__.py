"""Production trim of C_INT and C_FB, on bitstream records or on the loop model."""

import argparse
import sys
from pathlib import Path

from . import bench, procedure
from .procedure import TrimError

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["part", "dcdx", "resonance", "cint_code", "cfb_code", "first_pass", "measured_mv_per_g",
           "predicted_mv_per_g_per_v"]


def figure(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def record_argument(text):
    accel, separator, path = text.partition("=")
    try:
        if not separator or not path:
            raise ValueError
        return float(accel), path
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not G=PATH") from None


def setting_argument(text):
    name, separator, value = text.partition("=")
    try:
        if not separator or not name:
            raise ValueError
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE") from None


def cint_command(arguments):
    records = {}
    for accel, path in arguments.record:
        if accel in records:
            raise TrimError(f"two records at {accel:g} g")
        records[accel] = procedure.read_record(path, f"{accel:g} g ({path})")
    gain = procedure.readout_gain(records, arguments.vdd)
    code, predicted = procedure.nearest_cint(gain, arguments.code, arguments.vdd)
    figure("readout_gain_mv_per_g", gain * 1e3)
    figure("cint_code", code)
    figure("predicted_mv_per_g_per_v", predicted * 1e3)


def trim_parts(parts, folder):
    tester = bench.Tester(parts, folder)
    rows, history = tester.trim()
    for part, row in zip(parts, rows):
        row["dcdx"] = part.get("dcdx", 1.0)
        row["resonance"] = part.get("resonance", 1.0)
    return rows, history


def part_command(arguments):
    part = dict(bench.sensor(arguments.dcdx, arguments.resonance), dcdx=arguments.dcdx, resonance=arguments.resonance)
    extra = dict(arguments.set or [])
    taken = sorted(set(extra) & bench.CONTROLLED)
    if taken:
        raise TrimError(f"the trim sets {', '.join(taken)} itself")
    part.update(extra)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    rows, history = trim_parts([part], out)
    row = rows[0]
    for code, verdict in history[0]:
        print(f"# C_FB {code}: {'passes' if verdict.passed else verdict.reason}")
    for name in ("cint_code", "cfb_code", "measured_mv_per_g", "predicted_mv_per_g_per_v"):
        figure(name, row[name])
    procedure.write_codes(arguments.codes or out / "codes.txt", rows, COLUMNS)


def spread_command(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    parts = bench.spread()
    if arguments.codes_in:
        rows = procedure.read_codes(arguments.codes_in)
        if len(rows) != len(parts):
            raise TrimError(f"{arguments.codes_in}: {len(rows)} parts, the spread has {len(parts)}")
        for row in rows:
            for name in ("measured_mv_per_g", "predicted_mv_per_g_per_v"):
                row[name] = float(row.get(name, "nan"))
    else:
        rows, _ = trim_parts(parts, out / "trim")
        procedure.write_codes(out / "codes.txt", rows, COLUMNS)
    figures, findings, errors = bench.check(parts, rows, out / "check")
    for line in findings:
        print(f"# {line}")
    for index, (part, row, error) in enumerate(zip(parts, rows, errors)):
        print(f"# part {index}: dC/dx {part['dcdx']:.3f} resonance {part['resonance']:.3f} "
              f"C_INT {row['cint_code']} C_FB {row['cfb_code']} gain error {error:+.3f}%")
    codes = [row["cfb_code"] for row in rows]
    figure("cint_code_min", min(row["cint_code"] for row in rows))
    figure("cint_code_max", max(row["cint_code"] for row in rows))
    figure("cfb_code_min", min(codes))
    figure("cfb_code_max", max(codes))
    for name, value in figures.items():
        figure(name, value)


def steps_command(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    from . import steps
    steps.main(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    cint = commands.add_parser("cint", help="C_INT code from open-loop bitstream records")
    cint.add_argument("--record", type=record_argument, action="append", required=True, metavar="G=PATH",
                      help="bits read at G g with fb_en low, once for each of 0, 0.5 and 1 g")
    cint.add_argument("--code", type=int, default=bench.MEASURE_CINT, help="C_INT code of the records")
    cint.add_argument("--vdd", type=float, default=1.2, help="core supply of the records (V)")

    part = commands.add_parser("part", help="trim one part of the loop model")
    part.add_argument("--dcdx", type=float, default=1.0, help="dC/dx over nominal")
    part.add_argument("--resonance", type=float, default=1.0, help="resonance over nominal")
    part.add_argument("--set", type=setting_argument, action="append", metavar="NAME=VALUE",
                      help="any other model setting (doc/model.rst)")
    part.add_argument("--out", required=True, help="run folder")
    part.add_argument("--codes", help="held codes file, written only when the trim succeeds (OUT/codes.txt)")

    spread = commands.add_parser("spread", help="trim the 5 by 5 spread at 3.3 V and check it at the rails")
    spread.add_argument("--out", required=True, help="run folder")
    spread.add_argument("--codes-in", help="check these held codes instead of trimming")

    steps = commands.add_parser("steps", help="least C_FB for stability over resonance and rail")
    steps.add_argument("--out", required=True, help="run folder")

    arguments = parser.parse_args(argv)
    handler = {"cint": cint_command, "part": part_command, "spread": spread_command, "steps": steps_command}
    try:
        if arguments.command == "cint":
            procedure.check_code("C_INT", arguments.code, procedure.CINT_CODES)
        handler[arguments.command](arguments)
    except TrimError as error:
        sys.exit(f"trim: {error}")


if __name__ == "__main__":
    main()
