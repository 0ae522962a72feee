import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bitstream  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
RATE = 2e6


def modulate(signal):
    """First-order sigma-delta of a signal in -1 to 1, so the bits' mean follows it exactly."""
    level = numpy.cumsum((1.0 + numpy.clip(signal, -1.0, 1.0)) / 2.0) + 0.5
    return numpy.diff(numpy.floor(numpy.concatenate(([0.5], level)))).astype(numpy.uint8)


def white(density, count, seed):
    """White noise of a one-sided density (per rtHz) sampled at RATE."""
    return numpy.random.default_rng(seed).standard_normal(count) * density * math.sqrt(RATE / 2)


# reading a record

def test_read_bits_known_file():
    bits = bitstream.read_bits(CASES / "bits_good.txt", 130)
    assert bits.size == 130
    assert list(bits[:8]) == [0, 0, 1, 1, 0, 0, 1, 1]
    assert bits.sum() == 76


@pytest.mark.parametrize("name", ["bits_cut.txt", "bits_garbled.txt", "bits_miscount.txt", "missing.txt"])
def test_read_bits_rejects_bad_records(name):
    with pytest.raises(MeasureError):
        bitstream.read_bits(CASES / name)


def test_read_bits_rejects_a_short_record():
    with pytest.raises(MeasureError):
        bitstream.read_bits(CASES / "bits_good.txt", 200)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0, 1, None], [[0, 1], [1, 0]], "0101"])
def test_bad_bits_are_refused(bits):
    with pytest.raises(MeasureError):
        bitstream.ones_density(bits)


# density and scale factor

def test_ones_density_over_a_window():
    bits = [0] * 100 + [1, 1, 1, 0] * 50
    assert bitstream.ones_density(bits) == pytest.approx(150 / 300)
    assert bitstream.ones_density(bits, 100) == pytest.approx(0.75)
    assert bitstream.ones_density(bits, 0, 100) == 0.0
    with pytest.raises(MeasureError):
        bitstream.ones_density(bits, 300)


def test_scale_factor_known_slope_and_sign():
    # (1 + a / a_fb) / 2 with a_fb = 3.68 g has a slope of 1 / 7.36 per g
    high, low = (1 + 1 / 3.68) / 2, (1 - 1 / 3.68) / 2
    assert bitstream.scale_factor(low, -1.0, high, 1.0) == pytest.approx(1 / 7.36)
    assert bitstream.scale_factor(high, 1.0, low, -1.0) == pytest.approx(1 / 7.36)
    assert bitstream.scale_factor(high, -1.0, low, 1.0) == pytest.approx(-1 / 7.36)
    assert bitstream.scale_factor(low, -0.5, high, 0.5) == pytest.approx(2 / 7.36)


@pytest.mark.parametrize("arguments", [(0.5, 1.0, 0.6, 1.0), (-0.1, 0.0, 0.6, 1.0), (0.5, 0.0, 1.2, 1.0)])
def test_scale_factor_refuses_bad_inputs(arguments):
    with pytest.raises(MeasureError):
        bitstream.scale_factor(*arguments)


# decimation

def test_sinc_droop_at_the_band_edge():
    assert bitstream.sinc_response(0.0) == pytest.approx(1.0)
    assert bitstream.sinc_response(250.0) == pytest.approx(0.9018, abs=2e-4)
    assert 20 * math.log10(bitstream.sinc_response(250.0)) == pytest.approx(-0.898, abs=0.002)
    assert bitstream.sinc_response(2000.0) == pytest.approx(0.0, abs=1e-12)


def test_decimated_density_and_sign():
    samples = bitstream.decimate([1, 1, 1, 0] * 5000)
    assert samples.size == (20000 - 4 * 999) // 1000 + 1
    assert samples == pytest.approx(0.5, abs=1e-3)
    assert bitstream.decimate([0, 0, 0, 1] * 5000) == pytest.approx(-0.5, abs=1e-3)


def test_decimated_tone_amplitude():
    count = 400_000
    time = numpy.arange(count) / RATE
    for amplitude in (0.5, 0.25):
        samples = bitstream.decimate(modulate(amplitude * numpy.sin(2 * math.pi * 100.0 * time)))
        expected = amplitude * bitstream.sinc_response(100.0)
        assert (samples.max() - samples.min()) / 2 == pytest.approx(expected, rel=0.01)


def test_decimation_needs_enough_bits():
    with pytest.raises(MeasureError):
        bitstream.decimate([0, 1] * 1000)


# in-band noise

def test_noise_density_of_a_known_white_input():
    density = 1e-4
    bits = modulate(0.2 + white(density, 800_000, 1))
    value = bitstream.noise_density(bits, 2.0)
    assert value == pytest.approx(density * 2.0 * 1e6, rel=0.15)


def test_noise_density_scales_with_noise_and_full_scale():
    noise = white(1e-4, 800_000, 2)
    single = bitstream.noise_density(modulate(noise), 1.0)
    double = bitstream.noise_density(modulate(2 * noise), 1.0)
    assert double / single == pytest.approx(2.0, rel=0.02)
    assert bitstream.noise_density(modulate(noise), 3.68) == pytest.approx(3.68 * single)


def test_noise_density_ignores_a_static_input():
    # what is left is the first-order modulator's own quantization, about 1 ug/rtHz here
    quiet = bitstream.noise_density(modulate(numpy.full(800_000, 0.3)), 3.68)
    assert quiet < 2.0


@pytest.mark.parametrize("count, full_scale, band", [(20_000, 1.0, (1, 250)), (800_000, 0.0, (1, 250)),
                                                     (800_000, 1.0, (1, 2000))])
def test_noise_density_refuses_what_it_cannot_measure(count, full_scale, band):
    with pytest.raises(MeasureError):
        bitstream.noise_density([0, 1] * (count // 2), full_scale, band=band)


# overload and limit cycle

def test_longest_run_in_both_orders():
    first = [0, 1] * 10 + [1] * 30 + [0, 1] * 10 + [0] * 50 + [1, 0] * 5
    second = [0, 1] * 10 + [0] * 50 + [1, 0] * 10 + [1] * 30 + [0, 1] * 5
    assert bitstream.longest_run(first) == (50, 0, 70)
    assert bitstream.longest_run(second) == (50, 0, 20)
    assert bitstream.longest_run([1, 1, 1]) == (3, 1, 0)


def test_overload_by_run_length():
    busy = [1, 1, 0] * 200
    assert not bitstream.overloaded(busy)
    assert bitstream.overloaded(busy + [1] * 65 + [0] + busy)
    assert not bitstream.overloaded(busy + [1] * 64 + [0] + busy)
    assert bitstream.overloaded(busy + [0] * 20 + busy, limit=10)


def test_limit_cycle_found_in_both_orders():
    rng = numpy.random.default_rng(4)
    noise = list(rng.integers(0, 2, 300))
    short, long_ = [1, 1, 0, 0] * 10, [0, 1, 1, 0] * 30
    for bits, start in ((noise + short + [1] * 3 + long_ + noise, 343), (noise + long_ + [0] * 3 + short + noise, 300)):
        length, found = bitstream.limit_cycle_length(bits)
        assert 120 <= length <= 122
        assert start - 1 <= found <= start
        assert bitstream.limit_cycling(bits)


def test_other_patterns_are_no_limit_cycle():
    rng = numpy.random.default_rng(5)
    assert not bitstream.limit_cycling(list(rng.integers(0, 2, 5000)))
    assert bitstream.limit_cycle_length([1, 0] * 500)[0] == 0
    assert bitstream.limit_cycle_length([1, 1, 0] * 500)[0] < 10
    assert bitstream.limit_cycle_length([1] * 500)[0] == 0
    with pytest.raises(MeasureError):
        bitstream.limit_cycle_length([1, 0])


def test_swing_margin_picks_the_worst_in_both_orders():
    assert bitstream.swing_margin({"o1": 0.8}, 1.2) == pytest.approx((0.2, "o1"))
    assert bitstream.swing_margin({"o1": 0.3, "o2": 0.6}, 1.2) == pytest.approx((0.3, "o2"))
    assert bitstream.swing_margin({"o2": 0.6, "o1": 0.3}, 1.2) == pytest.approx((0.3, "o2"))
    assert bitstream.swing_margin({"o1": 0.2}, 1.2, common_mode=0.45) == pytest.approx((0.35, "o1"))


@pytest.mark.parametrize("peaks, common_mode", [({}, None), ({"o1": float("nan")}, None), ({"o1": -0.1}, None),
                                                ({"o1": 0.1}, 1.3)])
def test_swing_margin_refuses_bad_input(peaks, common_mode):
    with pytest.raises(MeasureError):
        bitstream.swing_margin(peaks, 1.2, common_mode)
