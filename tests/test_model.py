import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bitstream  # noqa: E402
import run  # noqa: E402

QUIET = {"brownian_ug": 0.0, "electronic_ug": 0.0}


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path_factory.mktemp("icarus") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, run.SOURCES)], check=True)
    return binary


def simulate(binary, folder, parts, cycles):
    folder.mkdir(parents=True, exist_ok=True)
    run.write_parameters(folder / "parameters.txt", parts)
    done = subprocess.run(["vvp", "-n", str(binary), f"+parts={len(parts)}", f"+cycles={cycles}",
                           f"+parameters={folder / 'parameters.txt'}", f"+out={folder}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout.upper():
        raise run.ModelError(done.stdout + done.stderr)
    summaries = run.read_summary(folder / "summary.txt", len(parts))
    return [bitstream.read_bits(folder / f"part{index:03d}.bits", cycles) for index in range(len(parts))], summaries


def test_static_density_follows_the_feedback_force(icarus, tmp_path):
    inputs = [1.0, -1.5, 0.0]
    bits, summaries = simulate(icarus, tmp_path, [dict(QUIET, accel_g=accel) for accel in inputs], 3000)
    a_fb = summaries[0]["a_fb_g"]
    assert a_fb == pytest.approx(3.6805, abs=1e-3)
    for accel, stream, summary in zip(inputs, bits, summaries):
        assert bitstream.ones_density(stream, 1000) == pytest.approx((1 + accel / a_fb) / 2, abs=0.003)
        assert summary["peak_x_nm"] < 5
        assert summary["clips1"] == summary["clips2"] == summary["stop_hits"] == 0


def test_feedback_force_and_rail(icarus, tmp_path):
    # a_fb given directly, and from a lower rail: (3.0 / 3.3)^2 of the nominal
    bits, summaries = simulate(icarus, tmp_path, [dict(QUIET, accel_g=1.0, a_fb_g=2.0), dict(QUIET, vhv=3.0)], 3000)
    assert bitstream.ones_density(bits[0], 1000) == pytest.approx(0.75, abs=0.003)
    assert summaries[1]["a_fb_g"] == pytest.approx(3.6805 * (3.0 / 3.3) ** 2, rel=1e-4)


def test_weakest_electronic_feedback_overloads(icarus, tmp_path):
    bits, summaries = simulate(icarus, tmp_path, [dict(QUIET, cfb_code=0), dict(QUIET, cfb_code=3)], 6000)
    assert bitstream.overloaded(bits[0][1000:])
    assert summaries[0]["clips2"] > 0
    assert not bitstream.overloaded(bits[1][1000:])


def test_open_loop_density_measures_the_front_end(icarus, tmp_path):
    # with fb_en low and c_in2 held off, integrator1 balances a x fe against d x (2d - 1)
    parts = [dict(QUIET, fb_en=0, c_path_open=0, accel_g=accel) for accel in (0.5, -0.5)]
    bits, summaries = simulate(icarus, tmp_path, parts, 4000)
    front_end = 0.1008 * 0.5 * 53.9 / (53.9 - 2 * 7e-12 * (0.35 ** 2 * 6 + 0.85 ** 2 * 8) / 32 / 4e-12)
    expected = (2 / 6.7) * front_end / (0.3 * 1.2 / 6.7)
    assert 2 * bitstream.ones_density(bits[0], 1000) - 1 == pytest.approx(expected, abs=0.01)
    assert 2 * bitstream.ones_density(bits[1], 1000) - 1 == pytest.approx(-expected, abs=0.01)


def test_seeds_repeat_and_differ(icarus, tmp_path):
    bits, _ = simulate(icarus, tmp_path, [{"seed": 7}, {"seed": 7}, {"seed": 8}], 2000)
    assert numpy.array_equal(bits[0], bits[1])
    assert not numpy.array_equal(bits[0], bits[2])


def test_unknown_setting_fails(icarus, tmp_path):
    with pytest.raises(run.ModelError):
        simulate(icarus, tmp_path, [{"no_such_setting": 1.0}], 100)


def test_cut_summary_fails(tmp_path):
    (tmp_path / "summary.txt").write_text("part 0 cycles 100\npart 1 cycles\n")
    with pytest.raises(run.ModelError):
        run.read_summary(tmp_path / "summary.txt", 2)
    with pytest.raises(run.ModelError):
        run.read_summary(tmp_path / "missing.txt", 1)


def test_verilator_build_matches_icarus(icarus, tmp_path):
    parts = [{"accel_g": 1.0, "seed": 3}, {"accel_g": -0.5, "cfb_code": 5, "cint_code": 30}]
    expected, _ = simulate(icarus, tmp_path / "icarus", parts, 1500)
    results = run.run(parts, 1500, tmp_path / "verilator")
    for stream, result in zip(expected, results):
        assert numpy.array_equal(stream, result["bits"])
