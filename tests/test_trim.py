import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import __main__ as command  # noqa: E402
from trim import bench, procedure  # noqa: E402
from trim.procedure import TrimError, Verdict  # noqa: E402

PERIODS = procedure.SETTLE_PERIODS + procedure.MEASURE_PERIODS
FULL_SCALE = 0.18  # C_FB1 VDD / C_IN1 at 1.2 V


def modulate(level, count=PERIODS):
    """First-order sigma-delta of a constant in -1 to 1, so the bits' mean follows it exactly."""
    steps = numpy.cumsum(numpy.full(count, (1.0 + level) / 2.0)) + 0.5
    return numpy.diff(numpy.floor(numpy.concatenate(([0.5], steps)))).astype(numpy.uint8)


def records(gain, offset=0.0, inputs=procedure.TRIM_INPUTS_G):
    """Open-loop bits of a part whose front end gives -(gain a + offset)."""
    return {accel: modulate((gain * accel + offset) / FULL_SCALE) for accel in inputs}


def write_record(path, bits, cut=False):
    lines = ["".join(map(str, bits[start:start + 64])) for start in range(0, len(bits), 64)]
    if not cut:
        lines.append(f"end {len(bits)}")
    path.write_text("\n".join(lines) + "\n")
    return path


# c_int from the open-loop bits

def test_front_end_output_scale_and_sign():
    assert procedure.front_end_output(0.5, 1.2) == 0.0
    assert procedure.front_end_output(0.75, 1.2) == pytest.approx(-0.09)
    assert procedure.front_end_output(0.25, 1.2) == pytest.approx(0.09)
    assert procedure.front_end_output(0.75, 0.6) == pytest.approx(-0.045)
    for density in (0.0, 1.0):
        with pytest.raises(TrimError):
            procedure.front_end_output(density, 1.2)


def test_readout_gain_of_a_known_part():
    assert procedure.readout_gain(records(0.12), 1.2) == pytest.approx(0.12, rel=1e-3)
    assert procedure.readout_gain(records(0.06, offset=0.02), 1.2) == pytest.approx(0.06, rel=1e-3)


def test_known_gain_picks_the_expected_code():
    # 120 mV/g at code 44 (3.9984 pF) wants 3.9984 x 0.12 / 0.09996 = 4.800 pF for 99.96 mV/g at 1.2 V:
    # code 65 gives 99.77 mV/g and code 64 gives 100.58, so 65
    code, predicted = procedure.nearest_cint(procedure.readout_gain(records(0.12), 1.2), 44, 1.2)
    assert code == 65
    assert predicted == pytest.approx(0.09977 / 1.2, rel=2e-3)

    # half the gain wants 2.400 pF: code 3 gives 99.31 mV/g and code 2 gives 100.92, so 3
    assert procedure.nearest_cint(procedure.readout_gain(records(0.06, offset=0.03), 1.2), 44, 1.2)[0] == 3

    # the same part measured at another code gets the same answer
    assert procedure.nearest_cint(0.12 * procedure.c_int(44) / procedure.c_int(100), 100, 1.2)[0] == 65


def test_reversed_readout_is_refused():
    with pytest.raises(TrimError, match="must fall"):
        procedure.readout_gain(records(-0.12), 1.2)


def test_bent_readout_is_refused():
    bits = records(0.12)
    bits[0.5] = modulate(0.12 * 0.6 / FULL_SCALE)
    with pytest.raises(TrimError, match="straight line"):
        procedure.readout_gain(bits, 1.2)


@pytest.mark.parametrize("gain", [0.20, 0.05])
def test_part_beyond_the_bank_is_refused(gain):
    # 0.20 V/g wants 8.0 pF and 0.05 V/g wants 2.0 pF, outside 2.3 to 7.2 pF
    with pytest.raises(TrimError, match="outside the bank"):
        procedure.nearest_cint(gain, 44, 1.2)


@pytest.mark.parametrize("code", [-1, 128, 3.5, True, "44"])
def test_code_out_of_range_is_refused(code):
    with pytest.raises(TrimError):
        procedure.nearest_cint(0.12, code, 1.2)


def test_overloaded_or_short_record_is_refused():
    bits = records(0.12)
    bits[1.0] = numpy.ones(PERIODS, dtype=numpy.uint8)
    with pytest.raises(TrimError, match="overloaded"):
        procedure.readout_gain(bits, 1.2)
    bits = records(0.12)
    bits[0.5] = bits[0.5][:PERIODS - 1]
    with pytest.raises(TrimError, match="periods"):
        procedure.readout_gain(bits, 1.2)
    with pytest.raises(TrimError):
        procedure.readout_gain({1.0: records(0.12)[1.0]}, 1.2)


def run_cint(*arguments):
    return subprocess.run([sys.executable, "-m", "trim", "cint", *arguments], capture_output=True, text=True, cwd=ROOT)


def test_cint_command_on_records(tmp_path):
    paths = [f"{accel}={write_record(tmp_path / f'{accel}.txt', bits)}" for accel, bits in records(0.12).items()]
    done = run_cint(*[item for path in paths for item in ("--record", path)])
    assert done.returncode == 0, done.stderr
    assert "cint_code = 65" in done.stdout.splitlines()


@pytest.mark.parametrize("fault", ["missing", "cut", "garbled"])
def test_cint_command_refuses_a_bad_record(tmp_path, fault):
    arguments = []
    for accel, bits in records(0.12).items():
        path = write_record(tmp_path / f"{accel}.txt", bits, cut=fault == "cut" and accel == 0.5)
        if accel == 0.5 and fault == "missing":
            path.unlink()
        if accel == 0.5 and fault == "garbled":
            path.write_text(path.read_text().replace("1", "x", 3))
        arguments += ["--record", f"{accel}={path}"]
    done = run_cint(*arguments)
    assert done.returncode != 0
    assert done.stderr.startswith("trim: 0.5 g")
    assert "cint_code" not in done.stdout


def test_cint_command_refuses_a_code_out_of_range(tmp_path):
    path = write_record(tmp_path / "0.txt", records(0.12)[0.0])
    done = run_cint("--record", f"0={path}", "--record", f"1={path}", "--code", "128")
    assert done.returncode != 0
    assert "out of range" in done.stderr


# c_fb search

def scripted(first_passes, fails_after=None):
    """Trials that pass from each part's code on; the log keeps every code tried."""
    log = []

    def run_trials(codes):
        log.append(dict(codes))
        return {part: Verdict(code >= first_passes[part] and (fails_after is None or code <= fails_after), "overload")
                for part, code in codes.items()}
    return run_trials, log


def test_search_stops_at_the_first_pass_plus_one():
    run_trials, log = scripted({"a": 5})
    held, history = procedure.search_cfb(run_trials, ["a"])
    assert held == {"a": 6}
    assert [codes["a"] for codes in log] == [0, 1, 2, 3, 4, 5]
    assert [code for code, _ in history["a"]] == [0, 1, 2, 3, 4, 5]


def test_search_drops_each_part_at_its_own_pass():
    run_trials, log = scripted({"a": 2, "b": 0})
    held, _ = procedure.search_cfb(run_trials, ["a", "b"])
    assert held == {"a": 3, "b": 1}
    assert log == [{"a": 0, "b": 0}, {"a": 1}, {"a": 2}]


def test_search_does_not_look_past_the_first_pass():
    run_trials, log = scripted({"a": 3}, fails_after=3)
    assert procedure.search_cfb(run_trials, ["a"])[0] == {"a": 4}
    assert len(log) == 4


def test_part_that_never_stabilises_is_refused():
    run_trials, log = scripted({"a": 1, "b": 99})
    with pytest.raises(TrimError, match="part b never stabilises"):
        procedure.search_cfb(run_trials, ["a", "b"])
    assert len(log) == 16


def test_pass_at_the_top_code_leaves_no_margin():
    run_trials, _ = scripted({"a": 15})
    with pytest.raises(TrimError, match="no code is left for margin"):
        procedure.search_cfb(run_trials, ["a"])


def test_search_refuses_a_start_out_of_range():
    with pytest.raises(TrimError):
        procedure.search_cfb(scripted({"a": 0})[0], ["a"], lowest=16)


# verdict of a trial

def test_healthy_bits_pass():
    verdict = procedure.judge(modulate(0.3, 5000))
    assert verdict.passed and verdict.stopped_at == 5000


def test_trial_stops_at_its_first_overload():
    # an overload at 1000, then an f_s/4 limit cycle that the stopped trial never reads
    bits = numpy.concatenate((modulate(0.3, 999), [0], numpy.ones(100), numpy.tile([1, 1, 0, 0], 50), modulate(0.3, 500)))
    verdict = procedure.judge(bits.astype(numpy.uint8))
    assert not verdict.passed
    assert verdict.stopped_at == 1000 + 65
    assert verdict.reason == "overload at period 1064"


def test_limit_cycle_fails_and_short_ones_pass():
    long = numpy.concatenate((modulate(0.1, 500), numpy.tile([1, 1, 0, 0], 20), modulate(0.1, 500)))
    short = numpy.concatenate((modulate(0.1, 500), numpy.tile([1, 1, 0, 0], 10), modulate(0.1, 500)))
    verdict = procedure.judge(long.astype(numpy.uint8))
    assert not verdict.passed and "limit cycle of" in verdict.reason
    assert procedure.judge(short.astype(numpy.uint8)).passed


def test_ramp_runs_only_after_a_passing_step(monkeypatch, tmp_path):
    calls = []

    def simulate(parts, cycles, folder, **options):
        calls.append((Path(folder).name, [part["c0_f"] for part in parts]))
        return [{"bits": numpy.ones(cycles, dtype=numpy.uint8) if part["c0_f"] > 7e-12 else modulate(0.2, cycles)}
                for part in parts]

    monkeypatch.setattr(bench, "simulate", simulate)
    tester = bench.Tester([bench.sensor(1.15), bench.sensor(1.0)], tmp_path)
    tester.codes = {0: 50, 1: 46}
    verdicts = tester.trials({0: 0, 1: 0})
    assert not verdicts[0].passed and verdicts[0].reason.startswith("step: overload")
    assert verdicts[1].passed
    assert calls == [("cfb01_step", [pytest.approx(8.05e-12), 7e-12]), ("cfb01_ramp", [7e-12])]


# the check over the spread

def fake_check_runs(gains, unstable):
    """A model stand-in: open-loop runs give fe = -gain a vdd, loop runs overload where listed."""

    def simulate(runs, cycles, folder, **options):
        results = []
        for run in runs:
            part = [settings["c0_f"] for settings in parts].index(run["c0_f"])
            if run.get("fb_en") == 0:
                gain = gains[part] if run["cint_code"] != bench.MEASURE_CINT else 0.1
                fe = -gain * run["accel_g"] * 1.2
                results.append({"bits": modulate(0.0, cycles), "summary": {"clips1": 0, "clips2": 0},
                                "trace": {"fe_v": numpy.array([0.0, fe])}})
            else:
                bad = (part, run["vhv"], run["accel_g"]) in unstable
                bits = numpy.ones(cycles, dtype=numpy.uint8) if bad else modulate(0.2, cycles)
                results.append({"bits": bits, "summary": {"clips1": 0, "clips2": 0}})
        return results
    parts = [bench.sensor(0.9), bench.sensor(1.1)]
    return parts, simulate


@pytest.mark.parametrize("gains", [(1.01, 0.985), (0.985, 1.01)])
def test_check_picks_the_worst_gain_and_counts_unstable_parts(monkeypatch, tmp_path, gains):
    target = procedure.TARGET_GAIN
    parts, simulate = fake_check_runs([target * gain for gain in gains], {(1, 3.6, -2.0), (1, 3.0, 0.0)})
    monkeypatch.setattr(bench, "simulate", simulate)
    rows = [{"cint_code": 40, "cfb_code": 2, "predicted_mv_per_g_per_v": 83.3} for _ in parts]
    figures, findings, errors = bench.check(parts, rows, tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(1.5)
    assert errors == pytest.approx([100 * (gain - 1) for gain in gains])
    assert figures["unstable_parts"] == 1
    assert (figures["unstable_parts_3v0"], figures["unstable_parts_3v3"], figures["unstable_parts_3v6"]) == (1, 0, 1)
    assert len(findings) == 2
    assert figures["measurement_error_pct"] == pytest.approx(100 * (1 / 0.985 - 1), rel=1e-3)


@pytest.mark.parametrize("values", [[1.5, -1.9], [-1.9, 1.5]])
def test_worst_takes_the_largest_magnitude(values):
    assert bench.worst(values) == pytest.approx(1.9)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses_no_figure(values):
    with pytest.raises(TrimError):
        bench.worst(values)


# held codes

def test_codes_round_trip(tmp_path):
    rows = [{"part": 0, "cint_code": 7, "cfb_code": 2}, {"part": 1, "cint_code": 127, "cfb_code": 15}]
    procedure.write_codes(tmp_path / "codes.txt", rows, ["part", "cint_code", "cfb_code"])
    read = procedure.read_codes(tmp_path / "codes.txt")
    assert [(row["cint_code"], row["cfb_code"]) for row in read] == [(7, 2), (127, 15)]


@pytest.mark.parametrize("line", ["0 128 2", "0 7 16", "0 -1 2", "0 7 x", "0 7"])
def test_codes_out_of_range_are_refused(tmp_path, line):
    path = tmp_path / "codes.txt"
    path.write_text(f"part cint_code cfb_code\n{line}\n")
    with pytest.raises(TrimError):
        procedure.read_codes(path)
    out = tmp_path / "out"
    with pytest.raises(SystemExit, match="trim: "):
        command.main(["spread", "--out", str(out), "--codes-in", str(path)])
    assert not (out / "check").exists()


def test_failed_trim_leaves_the_codes_file(monkeypatch, tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("part cint_code cfb_code\n0 46 2\n")

    def trim(self):
        raise TrimError("part 0 never stabilises at C_FB 0 to 15 (step: overload at period 300)")

    monkeypatch.setattr(bench.Tester, "trim", trim)
    with pytest.raises(SystemExit, match="never stabilises"):
        command.main(["part", "--out", str(tmp_path / "run"), "--codes", str(codes)])
    assert codes.read_text() == "part cint_code cfb_code\n0 46 2\n"


def test_part_refuses_a_setting_that_the_trim_owns(tmp_path):
    with pytest.raises(SystemExit, match="sets cint_code"):
        command.main(["part", "--out", str(tmp_path / "run"), "--set", "cint_code=3"])
    assert not (tmp_path / "run" / "codes.txt").exists()


def test_sensor_spread_settings():
    assert bench.sensor(1.15, 0.85) == {"c0_f": pytest.approx(8.05e-12), "spring_n_m": pytest.approx(53.9 * 0.7225)}
    assert len(bench.spread()) == 25
    with pytest.raises(TrimError):
        bench.sensor(0.0, 1.0)
