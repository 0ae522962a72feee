import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_fold  # noqa: E402
from measure import MeasureError  # noqa: E402

RATE = 2e6


def decades(low, high, per_decade=10):
    count = math.ceil(per_decade * math.log10(high / low))
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def white(level, stop=200e6):
    frequencies = decades(1.0, stop)
    return frequencies, [level] * len(frequencies)


def flicker(level_at_1hz, stop=1e9):
    frequencies = decades(1.0, stop)
    return frequencies, [level_at_1hz / math.sqrt(frequency) for frequency in frequencies]


# white noise: the band keeps its own density and 100 aliases fold onto it

def test_white_noise_folds_from_every_alias():
    density = noise_fold.sampled_density(*white(1e-9), RATE)
    assert density == pytest.approx(math.sqrt(201) * 1e-9, rel=2e-3)


def test_white_noise_keeps_its_power_when_chopped():
    density = noise_fold.sampled_density(*white(1e-9), RATE, chopped=True)
    assert density == pytest.approx(math.sqrt(200) * 1e-9, rel=2e-3)


def test_correlated_double_sampling_doubles_white_power():
    single = noise_fold.sampled_density(*white(1e-9), RATE)
    double = noise_fold.sampled_density(*white(1e-9), RATE, cds_delay=125e-9)
    assert double == pytest.approx(math.sqrt(400) * 1e-9, rel=2e-3)
    assert double / single == pytest.approx(math.sqrt(2), rel=5e-3)


def test_density_scales_linearly():
    one = noise_fold.sampled_density(*white(1e-9), RATE)
    three = noise_fold.sampled_density(*white(3e-9), RATE)
    assert three / one == pytest.approx(3, rel=1e-9)


# flicker noise: 1/f power, 1 nV/rtHz at 1 Hz

def test_flicker_noise_stays_in_band_unchopped():
    density = noise_fold.sampled_density(*flicker(1e-9), RATE)
    expected = 1e-9 * math.sqrt(math.log(250) / 249)
    assert density == pytest.approx(expected, rel=5e-3)


def test_chopping_moves_flicker_noise_out_of_band():
    plain = noise_fold.sampled_density(*flicker(1e-9), RATE)
    chopped = noise_fold.sampled_density(*flicker(1e-9), RATE, chopped=True)
    assert chopped < 0.03 * plain


def test_correlated_double_sampling_cancels_flicker_noise():
    plain = noise_fold.sampled_density(*flicker(1e-9), RATE)
    cancelled = noise_fold.sampled_density(*flicker(1e-9), RATE, cds_delay=125e-9)
    assert cancelled < 0.03 * plain


def test_flicker_on_white_counts_both_in_band():
    frequencies = decades(1.0, 200e6)
    corner = 10e3
    density = [1e-9 * math.sqrt(1 + corner / frequency) for frequency in frequencies]
    plain = noise_fold.sampled_density(frequencies, density, RATE)
    chopped = noise_fold.sampled_density(frequencies, density, RATE, chopped=True)
    assert plain == pytest.approx(1e-9 * math.sqrt(1 + corner * math.log(250) / 249 + 200), rel=5e-3)
    assert chopped == pytest.approx(1e-9 * math.sqrt(200), rel=5e-3)


# integrator2 referred through the loop

def test_referral_known_answer_at_dc():
    factor = noise_fold.integrator2_referral(0.0, RATE, 0.01)
    a, b, c = noise_fold.COEFFICIENT_A, noise_fold.COEFFICIENT_B, noise_fold.COEFFICIENT_C
    assert factor == pytest.approx((c + b) / (c + a * b * 100), rel=1e-9)
    assert factor == pytest.approx(0.58697, rel=1e-4)


def test_referral_falls_with_integrator1_gain():
    lossy = noise_fold.integrator2_referral(10.0, RATE, noise_fold.integrator1_leak(100))
    tight = noise_fold.integrator2_referral(10.0, RATE, noise_fold.integrator1_leak(3000))
    assert tight < lossy < 1


def test_referred_density_scales_the_sampled_one():
    sampled = noise_fold.sampled_density(*white(1e-9), RATE)
    referred = noise_fold.referred_density(*white(1e-9), RATE, noise_fold.integrator1_leak(3000))
    assert 0 < referred < sampled


# bad records

@pytest.mark.parametrize("frequencies, density", [
    ([1.0, 10.0], [1e-9]),
    ([1.0], [1e-9]),
    ([10.0, 1.0], [1e-9, 1e-9]),
    ([0.0, 1.0], [1e-9, 1e-9]),
    ([1.0, 10.0], [1e-9, -1e-9]),
    ([1.0, 10.0], [1e-9, math.nan]),
])
def test_power_density_rejects_bad_records(frequencies, density):
    with pytest.raises(MeasureError):
        noise_fold.power_density(frequencies, density)


def test_zero_density_interpolates_linearly():
    power = noise_fold.power_density([1.0, 100.0], [0.0, 2e-9])
    assert power(10.0) == pytest.approx(2e-18, rel=1e-9)


# a stage's excess over the reset sample

def test_excess_takes_the_difference_above_the_splice_and_its_own_below():
    frequencies = [1.0, 1e3, 1e6, 1e8]
    spliced = noise_fold.excess(frequencies, [9e-9, 9e-9, 5e-9, 2e-9], [8e-9, 8e-9, 3e-9, 3e-9],
                                [1e-9, 2e-9, 7e-9, 7e-9])
    assert spliced == pytest.approx([1e-9, 2e-9, 4e-9, 0.0])


def test_excess_rejects_records_that_differ():
    with pytest.raises(MeasureError):
        noise_fold.excess([1.0, 1e6], [1e-9, 1e-9], [1e-9], [1e-9, 1e-9])
    with pytest.raises(MeasureError):
        noise_fold.excess([1.0, 10.0], [1e-9, 1e-9], [1e-9, 1e-9], [1e-9, 1e-9])


def test_record_must_cover_the_band_and_the_aliases():
    frequencies, density = white(1e-9)
    with pytest.raises(MeasureError):
        noise_fold.sampled_density(frequencies[5:], density[5:], RATE)
    with pytest.raises(MeasureError):
        noise_fold.sampled_density(*white(1e-9, stop=50e6), RATE)
    with pytest.raises(MeasureError):
        noise_fold.sampled_density(*white(1e-9), 0.0)


def test_leak_needs_a_gain_above_one():
    with pytest.raises(MeasureError):
        noise_fold.integrator1_leak(0.5)
    with pytest.raises(MeasureError):
        noise_fold.integrator2_referral(1.0, RATE, 1.5)


@pytest.mark.parametrize("text", ["", "fe_gain_mv_per_g = 1\nfe_gain_mv_per_g = 2\n", "fe_gain_mv_per_g = -3\n",
                                  "fe_gain_mv_per_g = nan\n"])
def test_printed_rejects_missing_repeated_or_bad_figures(text):
    with pytest.raises(MeasureError):
        noise_fold.printed(text, "fe_gain_mv_per_g")


def test_script_fails_without_its_records(tmp_path):
    (tmp_path / "run.log").write_text("fe_gain_mv_per_g = 90\nint1_ota_gain = 3000\n")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "noise_fold.py")
    result = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "accel_ug_rthz" not in result.stdout
