"""The production trim: C_INT from the open-loop bitstream, then the C_FB search."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bitstream  # noqa: E402
from measure import MeasureError  # noqa: E402

# readout gain to trim to, front-end output per g and per volt of vdd
TARGET_GAIN = 83.3e-3

# c_int bank of cells/frontend.sp
CINT_CODES = 128
CINT_FIXED = 2.3e-12
CINT_LSB = 38.6e-15

# c_fb (e) bank of cells/integrator2.sp
CFB_CODES = 16

BANKS = {"cint_code": ("C_INT", CINT_CODES), "cfb_code": ("C_FB", CFB_CODES)}

# integrator1's capacitors that set the open-loop modulator's full scale
C_FB1 = 0.3e-12
C_IN1 = 2e-12

# inputs of the c_int measurement, and the periods left out while the mass settles
TRIM_INPUTS_G = (0.0, 0.5, 1.0)
SETTLE_PERIODS = 2000
MEASURE_PERIODS = 20000

# the open-loop modulator is still inside its range here; a line through the three inputs
# that misses the middle one by more than this share of the span means it was not
LINEARITY_LIMIT = 0.01


class TrimError(RuntimeError):
    pass


def c_int(code):
    check_code("C_INT", code, CINT_CODES)
    return CINT_FIXED + code * CINT_LSB


def check_code(name, code, count):
    if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)):
        raise TrimError(f"{name} code {code!r} is not an integer")
    if not 0 <= code < count:
        raise TrimError(f"{name} code {code} is out of range 0 to {count - 1}")
    return int(code)


def front_end_output(density, vdd):
    """Front-end output (fe_p - fe_n, V) that an open-loop ones density stands for.

    With fb_en low, C_FB1 follows the held bit b, and integrator1 balances A u = D (2d - 1) over
    the record, with u = -fe, A = C_IN1/C_INT1 and D = C_FB1 VDD/C_INT1. C_INT1 drops out, so
    fe = -(2d - 1) C_FB1 VDD / C_IN1, 0.18 V of full scale at 1.2 V. The chopper cancels
    integrator1's offset over pairs of periods. Integrator1's leakage adds alpha1 E / (A0 B D)
    to the scale, 0.04% at 66 dB with C_FB at code 0, which is left uncorrected.
    """
    if not vdd > 0:
        raise TrimError(f"vdd {vdd} V must be positive")
    if not 0.0 < density < 1.0:
        raise TrimError(f"open-loop density {density} is pinned at a rail, the modulator is overloaded")
    return -(2.0 * density - 1.0) * C_FB1 * vdd / C_IN1


def density_of(bits, label):
    """Ones density of a record after the settling periods, refused if it is short or overloaded."""
    try:
        array = bitstream.checked(bits)
        if array.size < SETTLE_PERIODS + MEASURE_PERIODS:
            raise TrimError(f"{label}: {array.size} periods, {SETTLE_PERIODS + MEASURE_PERIODS} needed")
        window = array[SETTLE_PERIODS:SETTLE_PERIODS + MEASURE_PERIODS]
        if bitstream.overloaded(window):
            raise TrimError(f"{label}: the open-loop modulator overloaded ({bitstream.longest_run(window)[0]} equal bits)")
        return bitstream.ones_density(window)
    except MeasureError as error:
        raise TrimError(f"{label}: {error}") from None


def read_record(path, label):
    try:
        return bitstream.read_bits(path)
    except MeasureError as error:
        raise TrimError(f"{label}: {error}") from None


def readout_gain(records, vdd):
    """Readout gain in V/g from {input g: open-loop bits}, the slope of -fe over the inputs.

    The slope is a least-squares line through every input, so the 0 g record takes out the
    bridge and front-end offsets.
    """
    if len(records) < 2:
        raise TrimError(f"{len(records)} inputs measured, at least two are needed")
    inputs = numpy.array(sorted(records), dtype=float)
    outputs = numpy.array([-front_end_output(density_of(records[a], f"{a:g} g"), vdd) for a in inputs])
    slope, intercept = numpy.polyfit(inputs, outputs, 1)
    if not slope > 0:
        raise TrimError(f"front-end output rises by {-slope * 1e3:.3g} mV/g, it must fall with +a")
    miss = numpy.abs(outputs - (slope * inputs + intercept)).max() / (slope * numpy.ptp(inputs))
    if miss > LINEARITY_LIMIT:
        raise TrimError(f"the inputs miss a straight line by {100 * miss:.2g}% of the span")
    return float(slope)


def nearest_cint(gain, measured_code, vdd, target=TARGET_GAIN):
    """(code, predicted gain per volt) of the C_INT code nearest the target.

    The readout gain goes as 1/C_INT, so the gain measured at one code predicts every other.
    A part that needs more than half a step beyond either end of the bank is refused.
    """
    measured = c_int(measured_code)
    if not gain > 0 or not vdd > 0:
        raise TrimError(f"gain {gain} V/g at vdd {vdd} V")
    wanted = measured * gain / (target * vdd)
    if not CINT_FIXED - CINT_LSB / 2 <= wanted <= c_int(CINT_CODES - 1) + CINT_LSB / 2:
        raise TrimError(f"the part needs C_INT {wanted * 1e12:.3f} pF, outside the bank's "
                        f"{CINT_FIXED * 1e12:.2f} to {c_int(CINT_CODES - 1) * 1e12:.2f} pF")
    predicted = [measured * gain / (c_int(code) * vdd) for code in range(CINT_CODES)]
    code = min(range(CINT_CODES), key=lambda index: abs(predicted[index] - target))
    return code, predicted[code]


@dataclass
class Verdict:
    passed: bool
    reason: str = ""
    stopped_at: int = -1


def judge(bits):
    """Verdict of one stimulus, read as a tester reads it: the record stops at its first overload."""
    array = bitstream.checked(bits)
    edges = numpy.flatnonzero(numpy.diff(array)) + 1
    starts = numpy.concatenate(([0], edges))
    lengths = numpy.diff(numpy.concatenate((starts, [array.size])))
    long_runs = numpy.flatnonzero(lengths > bitstream.RUN_LIMIT)
    stop = array.size
    if long_runs.size:
        stop = int(starts[long_runs[0]]) + bitstream.RUN_LIMIT + 1
    if stop >= 3:
        length, start = bitstream.limit_cycle_length(array[:stop])
        if length >= bitstream.LIMIT_CYCLE_PERIODS:
            return Verdict(False, f"f_s/4 limit cycle of {length} periods from period {start}", stop)
    if long_runs.size:
        return Verdict(False, f"overload at period {stop - 1}", stop)
    return Verdict(True, "", stop)


def search_cfb(run_trials, parts, lowest=0):
    """Held C_FB code of each part: the first code whose trial passes, plus one.

    run_trials({part: code}) returns {part: Verdict} and is called once a code, for the
    parts still searching. Every part stops at its first passing code. A part that passes
    at no code, or only at the top one, has no held code and is refused.
    """
    check_code("C_FB", lowest, CFB_CODES)
    held, history = {}, {part: [] for part in parts}
    for code in range(lowest, CFB_CODES):
        pending = [part for part in parts if part not in held]
        if not pending:
            break
        verdicts = run_trials({part: code for part in pending})
        for part in pending:
            verdict = verdicts[part]
            history[part].append((code, verdict))
            if verdict.passed:
                held[part] = code + 1
    failed = [part for part in parts if part not in held or held[part] >= CFB_CODES]
    if failed:
        reasons = []
        for part in failed:
            if part in held:
                reasons.append(f"part {part} passes first at the top code {CFB_CODES - 1}, no code is left for margin")
            else:
                last = history[part][-1][1].reason if history[part] else "no trial"
                reasons.append(f"part {part} never stabilises at C_FB {lowest} to {CFB_CODES - 1} ({last})")
        raise TrimError("; ".join(reasons))
    return held, history


def write_codes(path, rows, columns):
    """Write a table of held codes at once, so a failed trim leaves an older file as it was."""
    path = Path(path)
    text = " ".join(columns) + "\n" + "".join(" ".join(str(row[name]) for name in columns) + "\n" for row in rows)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(text)
    os.replace(temporary, path)


def read_codes(path):
    """Rows of a held-codes table, each code checked against its bank."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    if not lines:
        raise TrimError(f"{path}: empty")
    columns = lines[0].split()
    for name in ("cint_code", "cfb_code"):
        if name not in columns:
            raise TrimError(f"{path}: no column {name}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise TrimError(f"{path}:{number}: {len(fields)} fields, {len(columns)} named")
        row = dict(zip(columns, fields))
        for name, (bank, count) in BANKS.items():
            try:
                row[name] = check_code(bank, int(row[name]), count)
            except (ValueError, TrimError) as error:
                raise TrimError(f"{path}:{number}: {name} {row[name]!r}: {error}") from None
        rows.append(row)
    if not rows:
        raise TrimError(f"{path}: no parts")
    return rows
