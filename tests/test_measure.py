import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# wrdata reader

def test_read_table_known_values():
    table = measure.read_table(os.path.join(CASES, "good_wrdata.txt"), ["a", "b"])
    assert table["x"] == [0.0, 1e-9, 2e-9]
    assert table["a"] == [0.1, 0.3, 0.5]
    assert table["b"] == [0.2, 0.4, 0.6]


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_line_wrdata.txt", "missing.txt"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, name), ["a", "b"])


# ones density

def test_reference_density_signs():
    assert measure.reference_density(1.0, 3.68) == pytest.approx(0.6359, abs=1e-4)
    assert measure.reference_density(-1.5, 3.68) == pytest.approx(0.2962, abs=1e-4)


def test_reference_density_rejects_overrange_and_bad_feedback():
    with pytest.raises(MeasureError):
        measure.reference_density(4.0, 3.68)
    with pytest.raises(MeasureError):
        measure.reference_density(1.0, 0.0)


def test_density_error_uses_last_window_only():
    bits = [0] * 100 + [1, 1, 1, 0] * 50
    assert measure.density_error(bits, 1.0, 2.0, 200) == pytest.approx(0.0)
    # a swapped sign of the input would give 0.5 error
    assert measure.density_error(bits, -1.0, 2.0, 200) == pytest.approx(0.5)


def test_density_error_factor_of_two_in_feedback_shows():
    bits = [1, 1, 1, 0] * 50
    assert measure.density_error(bits, 1.0, 2.0, 200) < 1e-12
    assert measure.density_error(bits, 1.0, 4.0, 200) == pytest.approx(0.125)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0, 1, None]])
def test_density_rejects_bad_bits(bits):
    with pytest.raises(MeasureError):
        measure.ones_density(bits)


def test_density_error_needs_full_window():
    with pytest.raises(MeasureError):
        measure.density_error([1, 0] * 10, 0.0, 3.0, 200)


def test_sample_bits_threshold_and_edges():
    times = [0.0, 1.0, 2.0, 3.0]
    volts = [0.0, 1.2, 1.2, 0.0]
    assert measure.sample_bits(times, volts, 0.6, [0.25, 1.5, 2.75]) == [0, 1, 0]
    with pytest.raises(MeasureError):
        measure.sample_bits(times, volts, 0.6, [3.5])


# rail margin

def test_rail_margin_picks_worst_in_both_orders():
    times = [0.0, 1.0, 2.0]
    near_low = [0.6, 0.3, 0.6]
    near_high = [0.6, 0.95, 0.6]
    for order in ([("a", near_low), ("b", near_high)], [("b", near_high), ("a", near_low)]):
        margin, name, side = measure.rail_margin(times, dict(order), 0.0, 1.2, 0.5)
        assert (round(margin, 6), name, side) == (0.25, "b", "high")
    margin, name, side = measure.rail_margin(times, {"a": near_low, "c": [0.6, 1.05, 0.6]}, 0.0, 1.2, 0.5)
    assert (round(margin, 6), name, side) == (0.15, "c", "high")


def test_rail_margin_ignores_start_up():
    times = [0.0, 1.0, 2.0]
    assert measure.rail_margin(times, {"a": [0.01, 0.6, 0.6]}, 0.0, 1.2, 0.5)[0] == pytest.approx(0.6)


def test_rail_margin_rejects_missing_input():
    with pytest.raises(MeasureError):
        measure.rail_margin([0.0, 1.0], {}, 0.0, 1.2, 0.0)
    with pytest.raises(MeasureError):
        measure.rail_margin([0.0, 1.0], {"a": [0.5]}, 0.0, 1.2, 0.0)
    with pytest.raises(MeasureError):
        measure.rail_margin([0.0, 1.0], {"a": [0.5, 0.5]}, 0.0, 1.2, 2.0)


# feedback acceleration

def pulse_record(high, period, periods, duty=0.5, steps=400):
    times, driven, other = [], [], []
    for index in range(periods * steps + 1):
        time = index * period / steps
        phase = (time % period) / period
        times.append(time)
        driven.append(high if 0.5 - duty / 2 <= phase < 0.5 + duty / 2 else 0.0)
        other.append(0.0)
    return times, driven, other


SENSOR = dict(c0=7e-12, d0=2e-6, mass=2.64e-7)


def test_feedback_acceleration_half_period_pulse():
    times, driven, other = pulse_record(3.3, 500e-9, 4)
    starts = [0.0, 500e-9, 1000e-9]
    value = measure.feedback_acceleration(times, driven, other, 500e-9, starts, **SENSOR)
    assert value == pytest.approx(3.68, rel=0.01)
    # a stronger rail raises it as V squared, a shorter pulse lowers it in proportion
    stronger = measure.feedback_acceleration(times, [2 * v for v in driven], other, 500e-9, starts, **SENSOR)
    assert stronger == pytest.approx(4 * value, rel=1e-6)
    times, driven, other = pulse_record(3.3, 500e-9, 4, duty=0.25)
    shorter = measure.feedback_acceleration(times, driven, other, 500e-9, starts, **SENSOR)
    assert shorter == pytest.approx(value / 2, rel=0.02)


def test_feedback_acceleration_subtracts_idle_gap():
    times, driven, other = pulse_record(3.3, 500e-9, 3)
    common = [0.35] * len(times)
    both = measure.feedback_acceleration(times, [max(d, 0.35) for d in driven], common, 500e-9, [0.0, 500e-9], **SENSOR)
    assert both == pytest.approx(3.68 - 7e-12 * 0.35 ** 2 / (2 * 2e-6 * 2.64e-7 * 9.80665) / 2, rel=0.01)
    swapped = measure.feedback_acceleration(times, other, driven, 500e-9, [0.0, 500e-9], **SENSOR)
    assert swapped == pytest.approx(-3.68, rel=0.01)


def test_feedback_acceleration_rejects_bad_windows():
    times, driven, other = pulse_record(3.3, 500e-9, 2)
    with pytest.raises(MeasureError):
        measure.feedback_acceleration(times, driven, other, 500e-9, [800e-9], **SENSOR)
    with pytest.raises(MeasureError):
        measure.feedback_acceleration(times, driven, other, 500e-9, [], **SENSOR)
    with pytest.raises(MeasureError):
        measure.feedback_acceleration(times, driven[:-1], other, 500e-9, [0.0], **SENSOR)


# noise folding

def test_folded_density_white_noise_known_answer():
    frequencies = [1e3 * index for index in range(10001)]  # to 10 MHz
    density = [1e-9] * len(frequencies)
    folded = measure.folded_density(frequencies, density, 2e6)
    # 1 nV/rtHz over 10 MHz is 1e-11 V^2, white over 1 MHz after sampling
    assert folded == pytest.approx(math.sqrt(2 * 1e-18 * 1e7 / 2e6), rel=1e-3)
    assert folded == pytest.approx(3.162e-9, rel=1e-3)


def test_folded_density_scales_linearly_with_density():
    frequencies = [0.0, 1e6, 2e6]
    one = measure.folded_density(frequencies, [1e-9] * 3, 2e6)
    two = measure.folded_density(frequencies, [2e-9] * 3, 2e6)
    assert two == pytest.approx(2 * one)


@pytest.mark.parametrize("frequencies,density", [([0.0], [1e-9]), ([0.0, 1e6], [1e-9]), ([1e6, 0.0], [1e-9, 1e-9]), ([0.0, 1e6], [1e-9, float("nan")])])
def test_folded_density_rejects_bad_records(frequencies, density):
    with pytest.raises(MeasureError):
        measure.folded_density(frequencies, density, 2e6)


# device stress

def test_device_stress_picks_worst_in_both_orders():
    waveforms = {"a": [0.0, 3.0], "b": [0.0, 3.4], "c": [0.1, 0.2], "d": [3.5, 3.5]}
    first = {"m1": ("a", "a", "0"), "m2": ("c", "b", "0"), "m3": ("d", "0", "c")}
    second = dict(reversed(list(first.items())))
    for devices in (first, second):
        (vgs, vgs_device), (vgd, vgd_device), (vds, vds_device) = measure.device_stress(waveforms, devices)
        assert (vgs, vgs_device) == (pytest.approx(3.4), "m2")
        assert (vgd, vgd_device) == (pytest.approx(3.5), "m3")
        assert (vds, vds_device) == (pytest.approx(3.4), "m3")


def test_device_stress_sees_negative_gate_source():
    waveforms = {"g": [0.0, 0.3], "s": [3.6, 3.6]}
    (vgs, _), (vgd, _), _ = measure.device_stress(waveforms, {"pmos": ("s", "g", "s")})
    assert vgs == pytest.approx(3.6)
    assert vgd == pytest.approx(3.6)


def test_device_stress_keeps_gate_drain_apart_from_gate_source():
    # an off switch: gate and source at 0, drain at 3.6 V, so only vgd and vds see it
    waveforms = {"d": [3.6, 3.6]}
    (vgs, _), (vgd, _), (vds, _) = measure.device_stress(waveforms, {"off": ("d", "0", "0")})
    assert (vgs, vgd, vds) == (pytest.approx(0.0), pytest.approx(3.6), pytest.approx(3.6))


def test_device_stress_rejects_missing_nodes():
    with pytest.raises(MeasureError):
        measure.device_stress({"a": [0.0]}, {"m1": ("a", "missing", "0")})
    with pytest.raises(MeasureError):
        measure.device_stress({}, {})


# supply power

def test_mean_power_known_answer_and_sign():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    core = [-1e-3] * 5
    feedback = [0.0, -2e-4, 0.0, -2e-4, 0.0]
    power = measure.mean_power(times, {"vdd": (1.2, core), "vhv": (3.3, feedback)}, 0.0, 4.0)
    assert power == pytest.approx(1.2e-3 + 3.3 * 1e-4)
    # a source that takes power back counts against the total
    assert measure.mean_power(times, {"vdd": (1.2, [1e-3] * 5)}, 0.0, 4.0) == pytest.approx(-1.2e-3)


def test_mean_power_uses_its_window():
    times = [0.0, 1.0, 2.0, 3.0]
    currents = [-5e-3, -5e-3, -1e-3, -1e-3]
    assert measure.mean_power(times, {"vdd": (1.0, currents)}, 2.0, 3.0) == pytest.approx(1e-3)


def test_mean_power_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.mean_power([0.0, 1.0], {}, 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.mean_power([0.0, 1.0], {"vdd": (1.2, [-1e-3])}, 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.mean_power([0.0, 1.0], {"vdd": (1.2, [-1e-3, -1e-3])}, 0.0, 2.0)
    with pytest.raises(MeasureError):
        measure.mean_power([0.0, 1.0], {"vdd": (0.0, [-1e-3, -1e-3])}, 0.0, 1.0)


# single-scale wrdata and edges

def test_read_singlescale_known_values():
    table = measure.read_singlescale(os.path.join(CASES, "good_singlescale.txt"), ["a", "b"])
    assert table["x"] == [0.0, 1e-9, 2e-9]
    assert table["a"] == [0.1, 0.3, 0.5]
    assert table["b"] == [0.2, 0.4, 0.6]


@pytest.mark.parametrize("name,columns", [("good_singlescale.txt", ["a"]), ("nan_singlescale.txt", ["a", "b"]),
                                          ("garbled_wrdata.txt", ["a", "b", "c"]), ("missing.txt", ["a", "b"])])
def test_read_singlescale_rejects_bad_files(name, columns):
    with pytest.raises(MeasureError):
        measure.read_singlescale(os.path.join(CASES, name), columns)


def test_rising_edges_interpolates_and_ignores_falling():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 0.0, 1.2]
    assert measure.rising_edges(times, values, 0.6) == [pytest.approx(0.6), pytest.approx(3.5)]
    assert measure.rising_edges(times, [1.0 - v for v in values], 0.6) == [pytest.approx(1.6)]
    with pytest.raises(MeasureError):
        measure.rising_edges(times, values[:-1], 0.6)


# solver counts from rusage

RUSAGE = """Total iterations = 43540
Transient iterations = 43534
Transient timepoints = 14290
Accepted timepoints = 12269
Rejected timepoints = 2020
"""


def test_solver_counts_known_values():
    assert measure.solver_counts(RUSAGE) == {"iterations": 43534, "accepted": 12269, "rejected": 2020}


def test_solver_counts_takes_the_transient_line_not_the_total():
    swapped = RUSAGE.replace("Total iterations = 43540", "Total iterations = 1")
    assert measure.solver_counts(swapped)["iterations"] == 43534


@pytest.mark.parametrize("text", [RUSAGE.replace("Accepted timepoints = 12269\n", ""),
                                  RUSAGE.replace("= 2020", "= many"), ""])
def test_solver_counts_rejects_missing_or_garbled_lines(text):
    with pytest.raises(MeasureError):
        measure.solver_counts(text)


def test_static_integrator1_known_answer_and_sign():
    # -1.5 g against 3.6 g of feedback, C_E / C_FR = 0.4, 1.2 V: 0.4 x 1.2 x (-1.5 / 3.6) = -0.2 V
    assert measure.static_integrator1(-1.5, 3.6, 1.2, 0.4) == pytest.approx(-0.2)
    assert measure.static_integrator1(1.5, 3.6, 1.2, 0.4) == pytest.approx(0.2)
    assert measure.static_integrator1(1.5, 3.6, 1.2, 0.8) == pytest.approx(0.4)
    assert measure.static_integrator1(0.0, 3.6, 1.2, 0.4) == 0.0


@pytest.mark.parametrize("accel, a_fb, vdd, ratio", [(4.0, 3.6, 1.2, 0.4), (1.0, 0.0, 1.2, 0.4),
                                                      (1.0, 3.6, 1.2, 0.0), (1.0, 3.6, -1.2, 0.4)])
def test_static_integrator1_rejects_bad_input(accel, a_fb, vdd, ratio):
    with pytest.raises(measure.MeasureError):
        measure.static_integrator1(accel, a_fb, vdd, ratio)


def test_drift_known_answer_in_both_directions():
    assert measure.drift([0, 0, 1, 1], 2) == pytest.approx(1.0)
    assert measure.drift([1, 1, 0, 0], 2) == pytest.approx(-1.0)
    assert measure.drift([0.1, 0.3, 0.2, 0.4, 9, 9], 2) == pytest.approx(0.1)


@pytest.mark.parametrize("samples, span", [([1, 2, 3], 2), ([], 1), ([1, 2], 0)])
def test_drift_rejects_short_records(samples, span):
    with pytest.raises(measure.MeasureError):
        measure.drift(samples, span)


# edges, delays, settling and kicks of the feedback path

def test_falling_edges_interpolates_and_ignores_rising():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [1.0, 0.0, 1.0, 0.5]
    assert measure.falling_edges(times, values, 0.25) == [pytest.approx(0.75)]
    assert measure.falling_edges(times, values, 0.75) == [pytest.approx(0.25), pytest.approx(2.5)]


def test_edge_delays_pairs_each_request_with_the_next_response():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    request = [0, 1, 1, 1, 0, 0, 1, 1, 1]
    # response falls 1.5 after each request rises, inverted and with its own swing
    response = [3, 3, 3, 0, 0, 3, 3, 3, 0]
    delays = measure.edge_delays(times, request, response, (0.5, 1.5), (True, False), 3.0)
    assert delays == [pytest.approx(2.0), pytest.approx(2.0)]
    # the response's other edge is not taken: the second request has no rising response after it
    assert measure.edge_delays(times[:6], request[:6], response[:6], (0.5, 1.5), (True, True), 4.5) == [
        pytest.approx(4.0)]
    with pytest.raises(MeasureError):
        measure.edge_delays(times, request, response, (0.5, 1.5), (True, True), 4.5)


def test_edge_delays_rejects_missing_response():
    times = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        measure.edge_delays(times, [0, 1, 1, 1], [0, 0, 0, 0], (0.5, 0.5), (True, True), 2.0)
    with pytest.raises(MeasureError):
        measure.edge_delays(times, [0, 0, 0, 0], [0, 1, 1, 1], (0.5, 0.5), (True, True), 2.0)


def test_settling_time_of_an_exponential():
    tau = 1e-9
    times = [index * 1e-11 for index in range(2001)]
    values = [3.0 - 2.65 * math.exp(-time / tau) for time in times]
    # 2% of 3 V is 60 mV: ln(2.65 / 0.06) = 3.788 time constants
    settled = measure.settling_time(times, values, 0.0, times[-1], 3.0, 0.06)
    assert settled == pytest.approx(3.788e-9, rel=2e-3)
    # a ringing waveform settles at its last entry into the band
    ringing = [3.0 + (0.1 if 5e-9 < time < 6e-9 else 0.0) for time in times]
    assert measure.settling_time(times, ringing, 0.0, times[-1], 3.0, 0.06) == pytest.approx(6e-9, abs=2e-11)


def test_settling_time_rejects_unsettled_and_bad_windows():
    times = [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError):
        measure.settling_time(times, [0.0, 1.0, 2.0], 0.0, 2.0, 3.0, 0.06)
    with pytest.raises(MeasureError):
        measure.settling_time(times, [3.0, 3.0, 3.0], 0.5, 2.5, 3.0, 0.06)
    with pytest.raises(MeasureError):
        measure.settling_time(times, [3.0, 3.0], 0.0, 1.0, 3.0, 0.06)


def test_peak_to_peak_skips_start_up():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.8, 2.9, 2.75, 2.8]
    assert measure.peak_to_peak(times, values, 1.5) == pytest.approx(0.15)
    assert measure.peak_to_peak(times, values, 0.0) == pytest.approx(2.9)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(times, values, 3.5)


# front-end output common mode

def test_common_mode_error_known_answer_and_sign():
    times = [0.0, 1e-9, 2e-9]
    reference = [0.48, 0.48, 0.48]
    error = measure.common_mode_error(times, [0.6, 0.7, 0.6], [0.4, 0.1, 0.4], reference, [0.0])
    assert error == pytest.approx(0.02)
    error = measure.common_mode_error(times, [0.6, 0.7, 0.6], [0.4, 0.1, 0.4], reference, [1e-9])
    assert error == pytest.approx(-0.08)


def test_common_mode_error_picks_worst_in_both_orders():
    times = [0.0, 1e-9]
    reference = [0.5, 0.5]
    low_first = measure.common_mode_error(times, [0.47, 0.52], [0.47, 0.52], reference, [0.0, 1e-9])
    high_first = measure.common_mode_error(times, [0.52, 0.47], [0.52, 0.47], reference, [0.0, 1e-9])
    assert low_first == pytest.approx(-0.03)
    assert high_first == pytest.approx(-0.03)


@pytest.mark.parametrize("negative, instants", [([0.5], [0.0]), ([0.5, 0.5], []), ([0.5, 0.5], [2e-9])])
def test_common_mode_error_rejects_missing_input(negative, instants):
    with pytest.raises(MeasureError):
        measure.common_mode_error([0.0, 1e-9], [0.5, 0.5], negative, [0.5, 0.5], instants)
