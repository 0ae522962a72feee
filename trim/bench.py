"""The trim run on the loop model: a part stands in for the sensor and the chip, the bits for the tester."""

import sys
from pathlib import Path

import numpy

from . import procedure
from .procedure import TrimError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402

SPREAD = (0.85, 0.925, 1.0, 1.075, 1.15)
NOMINAL_C0 = 7e-12
NOMINAL_SPRING = 53.9

# the tester's conditions; the model carries no temperature, so 27 C is the hand values themselves
TRIM_SUPPLIES = {"vdd": 1.2, "vhv": 3.3, "a_fb_g": 3.68}

# feedback rails of the check, each with the plan's mean feedback there
RAILS = ((3.0, 3.04), (3.3, 3.68), (3.6, 4.38))

# the c_int measurement is taken at the nominal part's code, where the most sensitive part of the
# spread still keeps 0.16 V at 1 g inside the open-loop range of 0.18 V
MEASURE_CINT = 44

# C_IN2 is held off with fb_en low, which the cells do not do yet (doc/trim.rst, Conditions)
OPEN_LOOP = {"fb_en": 0, "c_path_open": 0, "static_start": 0, "cfb_code": 0}

QUIET = {"brownian_ug": 0.0, "electronic_ug": 0.0}

# stimuli of a c_fb trial: a 1 g step, and -2 to +2 g over 20 ms, each after 1 ms at its start
STEP_PERIODS = 12000
RAMP_PERIODS = 46000
STIMULI = {
    "step": ({"accel_g": 0.0, "ramp_to_g": 1.0, "ramp_start": 2000, "ramp_stop": 2000}, STEP_PERIODS),
    "ramp": ({"accel_g": -2.0, "ramp_to_g": 2.0, "ramp_start": 2000, "ramp_stop": 42000}, RAMP_PERIODS),
}


# settings that the trim itself sets on every run
CONTROLLED = {"vdd", "vhv", "a_fb_g", "fb_en", "c_path_open", "static_start", "cint_code", "cfb_code", "accel_g",
              "ramp_to_g", "ramp_start", "ramp_stop", "seed"}


def sensor(dcdx=1.0, resonance=1.0):
    """Model settings of a sensor spread in dC/dx (by its area, C0 with it) and resonance (by its spring)."""
    for name, factor in (("dC/dx", dcdx), ("resonance", resonance)):
        if not 0.5 <= factor <= 2.0:
            raise TrimError(f"{name} factor {factor} lies outside 0.5 to 2")
    return {"c0_f": NOMINAL_C0 * dcdx, "spring_n_m": NOMINAL_SPRING * resonance ** 2}


def spread():
    """The 5 by 5 spread, dC/dx outer, resonance inner."""
    return [dict(sensor(dcdx, resonance), dcdx=dcdx, resonance=resonance) for dcdx in SPREAD for resonance in SPREAD]


def settings(part):
    """A part's model settings without its labels."""
    return {name: value for name, value in part.items() if name not in ("dcdx", "resonance", "label")}


def seed(index, offset):
    return 10000 * (index + 1) + offset


def simulate(parts, cycles, folder, **options):
    try:
        return run.run(parts, cycles, folder, **options)
    except (run.ModelError, procedure.MeasureError) as error:
        raise TrimError(f"model run in {folder}: {error}") from None


class Tester:
    """Trims parts of the model through the bit pin alone, all parts of a step in one model process."""

    def __init__(self, parts, folder):
        if not parts:
            raise TrimError("no parts to trim")
        self.parts = [dict(settings(part), **TRIM_SUPPLIES) for part in parts]
        self.folder = Path(folder)
        self.codes = {}
        self.rounds = 0

    def measure_cint(self):
        """(code, measured gain, predicted gain per volt) of every part."""
        runs = [dict(part, **OPEN_LOOP, cint_code=MEASURE_CINT, accel_g=accel, seed=seed(index, offset))
                for index, part in enumerate(self.parts) for offset, accel in enumerate(procedure.TRIM_INPUTS_G)]
        results = simulate(runs, procedure.SETTLE_PERIODS + procedure.MEASURE_PERIODS, self.folder / "cint")
        count = len(procedure.TRIM_INPUTS_G)
        found = []
        for index, part in enumerate(self.parts):
            records = {accel: results[count * index + offset]["bits"]
                       for offset, accel in enumerate(procedure.TRIM_INPUTS_G)}
            try:
                gain = procedure.readout_gain(records, part["vdd"])
                code, predicted = procedure.nearest_cint(gain, MEASURE_CINT, part["vdd"])
            except TrimError as error:
                raise TrimError(f"part {index}: {error}") from None
            found.append((code, gain, predicted))
        return found

    def trials(self, codes):
        """Verdicts at {part: code}: the step first, then the ramp for the parts that passed it."""
        self.rounds += 1
        verdicts = {}
        pending = list(codes)
        for offset, (name, (stimulus, cycles)) in enumerate(STIMULI.items()):
            if not pending:
                break
            runs = [dict(self.parts[part], **stimulus, cint_code=self.codes[part], cfb_code=codes[part],
                         seed=seed(part, 100 + 2 * codes[part] + offset)) for part in pending]
            results = simulate(runs, cycles, self.folder / f"cfb{self.rounds:02d}_{name}")
            for part, result in zip(pending, results):
                verdict = procedure.judge(result["bits"])
                if not verdict.passed:
                    verdict.reason = f"{name}: {verdict.reason}"
                verdicts[part] = verdict
            pending = [part for part in pending if verdicts[part].passed]
        return verdicts

    def trim(self):
        """Rows of held codes, one a part."""
        found = self.measure_cint()
        self.codes = {index: code for index, (code, _, _) in enumerate(found)}
        held, history = procedure.search_cfb(self.trials, list(range(len(self.parts))))
        rows = []
        for index, (code, gain, predicted) in enumerate(found):
            rows.append({"part": index, "cint_code": code, "cfb_code": held[index],
                         "measured_mv_per_g": round(gain * 1e3, 4),
                         "predicted_mv_per_g_per_v": round(predicted * 1e3, 4),
                         "first_pass": held[index] - 1})
        return rows, history


def readout_gains(results, vdd):
    """Readout gain per volt from pairs of quiet open-loop runs at 0 and 1 g, from the model's own fe."""
    gains = []
    for zero, one in zip(results[::2], results[1::2]):
        traces = [result.get("trace", {}).get("fe_v", []) for result in (zero, one)]
        if any(len(trace) == 0 for trace in traces):
            raise TrimError("an open-loop run of the check has no trace of fe")
        gains.append((traces[0][-1] - traces[1][-1]) / vdd)
    return gains


def check(parts, rows, folder):
    """Held codes of every part at every rail, in one model process.

    Returns the figures: parts that overload or limit-cycle at any rail, the worst readout-gain
    error against the target after trim and before it, and the worst error of the tester's
    own gain measurement.
    """
    if len(parts) != len(rows):
        raise TrimError(f"{len(rows)} rows of codes for {len(parts)} parts")
    vdd = TRIM_SUPPLIES["vdd"]
    runs, labels = [], []
    for index, (part, row) in enumerate(zip(parts, rows)):
        for rail, (vhv, a_fb) in enumerate(RAILS):
            for offset, (name, (stimulus, _)) in enumerate(STIMULI.items()):
                runs.append(dict(settings(part), **stimulus, vdd=vdd, vhv=vhv, a_fb_g=a_fb, cint_code=row["cint_code"],
                                 cfb_code=row["cfb_code"], seed=seed(index, 500 + 2 * rail + offset)))
                labels.append((index, vhv, name))
    loops = len(runs)
    for code_of in (lambda row: row["cint_code"], lambda row: MEASURE_CINT):
        for part, row in zip(parts, rows):
            for accel in (0.0, 1.0):
                runs.append(dict(settings(part), **QUIET, **OPEN_LOOP, vdd=vdd, cint_code=code_of(row), accel_g=accel))
    results = simulate(runs, RAMP_PERIODS, folder, trace_every=5000)

    unstable, clipped, findings = set(), set(), []
    by_rail = {vhv: set() for vhv, _ in RAILS}
    for (index, vhv, name), result in zip(labels, results[:loops]):
        verdict = procedure.judge(result["bits"])
        if not verdict.passed:
            unstable.add(index)
            by_rail[vhv].add(index)
            findings.append(f"part {index} at {vhv} V, {name}: {verdict.reason}")
        if result["summary"]["clips1"] + result["summary"]["clips2"] > 0:
            clipped.add(index)

    count = len(parts)
    trimmed = readout_gains(results[loops:loops + 2 * count], vdd)
    untrimmed = readout_gains(results[loops + 2 * count:], vdd)
    errors = [100 * (gain / procedure.TARGET_GAIN - 1) for gain in trimmed]
    before = [100 * (gain / procedure.TARGET_GAIN - 1) for gain in untrimmed]
    measurement = [100 * (row["predicted_mv_per_g_per_v"] * 1e-3 / gain - 1) for row, gain in zip(rows, trimmed)
                   if numpy.isfinite(row["predicted_mv_per_g_per_v"])]
    figures = {
        "unstable_parts": len(unstable),
        **{f"unstable_parts_{vhv:.1f}".replace(".", "v"): len(found) for vhv, found in by_rail.items()},
        "clipped_parts": len(clipped),
        "gain_error_pct": worst(errors),
        "gain_error_untrimmed_pct": worst(before),
    }
    if measurement:
        figures["measurement_error_pct"] = worst(measurement)
    return figures, findings, errors


def worst(values):
    """Largest magnitude among the values."""
    if len(values) == 0 or not numpy.all(numpy.isfinite(values)):
        raise TrimError(f"no finite values among {list(values)}")
    return float(numpy.max(numpy.abs(values)))
