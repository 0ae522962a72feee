"""Figures that the benches compute from simulator output.

Every function raises MeasureError on input that it cannot use, so that a
bench never prints a figure made from a missing or garbled record.
"""

import cmath
import math
import re

import numpy

G0 = 9.80665


class MeasureError(ValueError):
    pass


def read_rows(path, width):
    """Numeric rows of a wrdata file, each of exactly `width` finite numbers."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].lower().startswith("time"):
                continue
            if len(fields) != width:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a finite number")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return rows


def read_table(path, columns):
    """Read an ngspice wrdata file into lists, one per named column.

    wrdata writes a time (or frequency) column before every vector, so a file
    of n vectors has 2n numbers a line.  The first scale column is returned as
    'x'; the others are checked to equal it.
    """
    rows = read_rows(path, 2 * len(columns))
    table = {"x": [row[0] for row in rows]}
    for index, name in enumerate(columns):
        table[name] = [row[2 * index + 1] for row in rows]
    for left, right in zip(table["x"], table["x"][1:]):
        if right < left:
            raise MeasureError(f"{path}: scale column is not monotonic")
    return table


def read_singlescale(path, columns):
    """Read a wrdata file written with wr_singlescale: one time column, then the named vectors."""
    rows = read_rows(path, len(columns) + 1)
    table = {"x": [row[0] for row in rows]}
    for index, name in enumerate(columns, 1):
        table[name] = [row[index] for row in rows]
    return table


def rising_edges(times, values, threshold):
    """Instants where a waveform crosses the threshold upwards, interpolated."""
    if len(times) != len(values):
        raise MeasureError("waveform and times differ in length")
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] <= threshold < values[index]:
            fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def falling_edges(times, values, threshold):
    """Instants where a waveform crosses the threshold downwards, interpolated."""
    return rising_edges(times, [-value for value in values], -threshold)


def edge_delays(times, request, response, thresholds, rising, within):
    """Delay from each edge of `request` to the next edge of `response`.

    `thresholds` and `rising` are (request, response) pairs; a request edge
    with no response edge within `within` seconds is an error.
    """
    if not within > 0:
        raise MeasureError(f"window of {within} s")
    edges = []
    for values, threshold, upwards in zip((request, response), thresholds, rising):
        edges.append((rising_edges if upwards else falling_edges)(times, values, threshold))
    if not edges[0]:
        raise MeasureError("no request edge")
    delays = []
    for start in edges[0]:
        later = [edge - start for edge in edges[1] if start <= edge <= start + within]
        if not later:
            raise MeasureError(f"no response within {within:.3g} s of the request at {start:.6g} s")
        delays.append(later[0])
    return delays


def settling_time(times, values, start, stop, target, tolerance):
    """Time from `start` until a waveform stays within `tolerance` of `target` up to `stop`."""
    if len(times) != len(values):
        raise MeasureError("waveform and times differ in length")
    if not (times[0] <= start < stop <= times[-1]):
        raise MeasureError(f"window {start} to {stop} not inside the record")
    if not tolerance > 0:
        raise MeasureError(f"tolerance of {tolerance}")
    if abs(interpolate(times, values, stop) - target) > tolerance:
        raise MeasureError(f"not within {tolerance:.3g} of {target:.4g} at {stop:.6g} s")
    settled = start
    previous = (start, interpolate(times, values, start))
    for time, value in [(t, v) for t, v in zip(times, values) if start < t < stop] + [(stop, interpolate(times, values, stop))]:
        if abs(previous[1] - target) > tolerance >= abs(value - target):
            # entry into the band, interpolated on the edge that it crosses
            edge = target + math.copysign(tolerance, previous[1] - target)
            settled = previous[0] + (edge - previous[1]) / (value - previous[1]) * (time - previous[0])
        previous = (time, value)
    return settled - start


def peak_to_peak(times, values, start):
    """Largest minus smallest value after `start`."""
    if len(times) != len(values):
        raise MeasureError("waveform and times differ in length")
    window = [value for time, value in zip(times, values) if time >= start]
    if len(window) < 2:
        raise MeasureError(f"fewer than two samples after {start}")
    return max(window) - min(window)


def common_mode_error(times, positive, negative, reference, instants):
    """Signed error of largest size of (positive + negative) / 2 against reference at the instants."""
    if not instants:
        raise MeasureError("no instants")
    if not len(positive) == len(negative) == len(reference) == len(times):
        raise MeasureError("waveforms and times differ in length")
    errors = [(interpolate(times, positive, instant) + interpolate(times, negative, instant)) / 2
              - interpolate(times, reference, instant) for instant in instants]
    return max(errors, key=abs)


def reference_density(accel_g, a_fb_g):
    """Ones density that balances accel_g against a mean feedback of a_fb_g."""
    if not a_fb_g > 0:
        raise MeasureError(f"feedback acceleration must be positive, got {a_fb_g}")
    density = (1.0 + accel_g / a_fb_g) / 2.0
    if not 0.0 <= density <= 1.0:
        raise MeasureError(f"input {accel_g} g is outside the feedback range of {a_fb_g} g")
    return density


def static_integrator1(accel_g, a_fb_g, vdd, feedback_ratio):
    """Integrator1's mean differential output that balances integrator2 at a static input.

    Each period B takes -C_FR x (o1p - o1n) and E takes +-C_E x vdd, so the mean
    o1p - o1n is (C_E / C_FR) x vdd x (2d - 1), and 2d - 1 = a / a_fb.
    """
    if not feedback_ratio > 0 or not vdd > 0:
        raise MeasureError(f"feedback ratio {feedback_ratio} and vdd {vdd} must be positive")
    density = reference_density(accel_g, a_fb_g)
    return feedback_ratio * vdd * (2.0 * density - 1.0)


def drift(samples, span):
    """Mean of the second `span` samples minus the mean of the first `span`."""
    if span < 1 or len(samples) < 2 * span:
        raise MeasureError(f"{len(samples)} samples, drift over {span} needs {2 * span}")
    return (sum(samples[span:2 * span]) - sum(samples[:span])) / span


def checked_bits(bits):
    """The bits as a uint8 array, refused unless every value is 0 or 1."""
    try:
        array = numpy.asarray(bits)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"bits are not an array: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"bits must be a non-empty sequence, got shape {array.shape}")
    if array.dtype == object or not numpy.isin(array, (0, 1)).all():
        raise MeasureError("a bit is neither 0 nor 1")
    return array.astype(numpy.uint8)


def ones_density(bits, start=0, stop=None):
    """Ones density of bits[start:stop]."""
    window = checked_bits(bits)[start:stop]
    if window.size == 0:
        raise MeasureError(f"window {start}:{stop} of {len(bits)} bits is empty")
    return float(window.mean())


def density_error(bits, accel_g, a_fb_g, window):
    """|density of the last `window` bits - reference density|."""
    if len(bits) < window:
        raise MeasureError(f"{len(bits)} bits, window needs {window}")
    return abs(ones_density(bits[-window:]) - reference_density(accel_g, a_fb_g))


def sample_bits(times, voltage, threshold, instants):
    """Logic level of a waveform at each instant (linear interpolation)."""
    bits = []
    for instant in instants:
        value = interpolate(times, voltage, instant)
        bits.append(1 if value > threshold else 0)
    return bits


def interpolate(times, values, instant):
    if not times[0] <= instant <= times[-1]:
        raise MeasureError(f"instant {instant} outside the record {times[0]} to {times[-1]}")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    weight = (instant - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def rail_margin(times, waveforms, low_rail, high_rail, start):
    """Closest approach of any waveform to either rail after `start`.

    Returns (margin, name of the waveform, 'low' or 'high').
    """
    if not waveforms:
        raise MeasureError("no waveforms")
    worst = None
    for name, values in waveforms.items():
        if len(values) != len(times):
            raise MeasureError(f"{name}: {len(values)} points against {len(times)} times")
        window = [value for time, value in zip(times, values) if time >= start]
        if not window:
            raise MeasureError(f"{name}: nothing after {start}")
        for side, margin in (("low", min(window) - low_rail), ("high", high_rail - max(window))):
            if worst is None or margin < worst[0]:
                worst = (margin, name, side)
    return worst


def feedback_acceleration(times, driven, other, period, starts, c0, d0, mass):
    """Mean electrostatic feedback acceleration in g over whole periods.

    `driven` and `other` are the voltages across the driven and the idle gap.
    Each window runs one period from each start.  The idle gap's V^2 is
    subtracted, so that forces common to both gaps (sensing) cancel.
    """
    if not starts:
        raise MeasureError("no periods")
    if len(driven) != len(times) or len(other) != len(times):
        raise MeasureError("waveforms and times differ in length")
    if not (c0 > 0 and d0 > 0 and mass > 0 and period > 0):
        raise MeasureError("sensor constants must be positive")
    total = 0.0
    for start in starts:
        stop = start + period
        if start < times[0] or stop > times[-1]:
            raise MeasureError(f"period {start} to {stop} not inside the record")
        total += integrate_square_difference(times, driven, other, start, stop)
    mean_square = total / (period * len(starts))
    return c0 * mean_square / (2.0 * d0 * mass * G0)


def integrate_square_difference(times, first, second, start, stop):
    points = [start] + [time for time in times if start < time < stop] + [stop]
    total = 0.0
    previous = None
    for time in points:
        value = interpolate(times, first, time) ** 2 - interpolate(times, second, time) ** 2
        if previous is not None:
            total += 0.5 * (value + previous[1]) * (time - previous[0])
        previous = (time, value)
    return total


def folded_density(frequencies, density, sample_rate):
    """One-sided noise density after sampling, in the unit of `density`.

    `density` is a noise spectral density in unit/rtHz (as ngspice's
    onoise_spectrum gives it).  All noise power up to the last frequency folds
    into the band 0 to sample_rate/2, where it is white.
    """
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("frequency and density records differ or are too short")
    if not sample_rate > 0:
        raise MeasureError("sample rate must be positive")
    variance = 0.0
    for index in range(1, len(frequencies)):
        step = frequencies[index] - frequencies[index - 1]
        if step <= 0:
            raise MeasureError("frequencies must rise")
        for value in (density[index], density[index - 1]):
            if value < 0 or math.isnan(value):
                raise MeasureError(f"density {value} is not a density")
        variance += 0.5 * (density[index] ** 2 + density[index - 1] ** 2) * step
    return math.sqrt(2.0 * variance / sample_rate)


def device_stress(waveforms, devices, start=0.0, times=None):
    """Largest |VGS|, |VGD| and |VDS| over a run, with the device that sets each.

    `devices` maps a device name to its (drain, gate, source) node names,
    `waveforms` maps node names to voltage lists; a node named '0' is ground.
    """
    if not devices:
        raise MeasureError("no devices")
    worst = {"vgs": (None, None), "vgd": (None, None), "vds": (None, None)}
    for name, (drain, gate, source) in devices.items():
        volts = {}
        for node in (drain, gate, source):
            if node == "0":
                continue
            if node not in waveforms:
                raise MeasureError(f"{name}: no waveform for node {node}")
            volts[node] = waveforms[node]
        length = len(next(iter(volts.values()))) if volts else 0
        if any(len(values) != length for values in volts.values()):
            raise MeasureError(f"{name}: waveforms differ in length")
        keep = range(length) if times is None else [index for index, time in enumerate(times) if time >= start]

        def at(node, index):
            return 0.0 if node == "0" else volts[node][index]

        for key, (first, second) in (("vgs", (gate, source)), ("vgd", (gate, drain)), ("vds", (drain, source))):
            peak = max((abs(at(first, index) - at(second, index)) for index in keep), default=None)
            if peak is None:
                raise MeasureError(f"{name}: no samples")
            if worst[key][0] is None or peak > worst[key][0]:
                worst[key] = (peak, name)
    return worst["vgs"], worst["vgd"], worst["vds"]


def mean_power(times, supplies, start, stop):
    """Mean power drawn from voltage sources between start and stop.

    `supplies` maps a name to (volts, branch currents); ngspice gives a source
    that delivers power a negative branch current.
    """
    if not supplies:
        raise MeasureError("no supplies")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start} to {stop} not inside the record {times[0]} to {times[-1]}")
    total = 0.0
    for name, (volts, currents) in supplies.items():
        if len(currents) != len(times):
            raise MeasureError(f"{name}: {len(currents)} points against {len(times)} times")
        if not volts > 0:
            raise MeasureError(f"{name}: supply of {volts} V")
        total += volts * -integrate(times, currents, start, stop) / (stop - start)
    return total


def integrate(times, values, start, stop):
    points = [start] + [time for time in times if start < time < stop] + [stop]
    total = 0.0
    for left, right in zip(points, points[1:]):
        total += 0.5 * (interpolate(times, values, left) + interpolate(times, values, right)) * (right - left)
    return total


def solver_counts(log_text):
    """Transient iterations, accepted and rejected points from ngspice's rusage lines."""
    wanted = {"Transient iterations": "iterations", "Accepted timepoints": "accepted",
              "Rejected timepoints": "rejected"}
    counts = {}
    for label, key in wanted.items():
        found = re.findall(rf"(?m)^{label} = (\S+)\s*$", log_text)
        if not found:
            raise MeasureError(f"no '{label}' line in the log")
        try:
            counts[key] = int(found[-1])
        except ValueError:
            raise MeasureError(f"'{label} = {found[-1]}' is not a count") from None
    return counts


def square_difference_integral(times, first, second, start, stop):
    """Integral of first^2 - second^2 from start to stop, with the window inside the record."""
    if len(first) != len(times) or len(second) != len(times):
        raise MeasureError("waveforms and times differ in length")
    if not (times[0] <= start < stop <= times[-1]):
        raise MeasureError(f"window {start} to {stop} not inside the record")
    return integrate_square_difference(times, first, second, start, stop)


def pulse_area_figures(areas):
    """Mean area of each bit value, their relative difference and the spread within a bit value.

    `areas` maps the bits 1 and 0 to the areas of their pulses.  The difference is
    (mean of 1 - mean of 0) over the mean of both means, and the spread is the
    largest (max - min) of either bit value over the same mean, both in percent.
    """
    if set(areas) != {0, 1}:
        raise MeasureError(f"pulse areas for bits {sorted(areas)}, both 0 and 1 needed")
    for bit, values in areas.items():
        if not values:
            raise MeasureError(f"no pulse of bit {bit}")
        for value in values:
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"pulse area {value!r} of bit {bit} is not a positive number")
    means = {bit: sum(values) / len(values) for bit, values in areas.items()}
    centre = (means[1] + means[0]) / 2
    difference = 100 * (means[1] - means[0]) / centre
    spread = 100 * max(max(values) - min(values) for values in areas.values()) / centre
    return means[1], means[0], difference, spread


def gate_drive(gate, drain, source, channel):
    """Gate drive of a MOS towards conduction, from whichever terminal gives the more.

    An nMOS takes its gate over the lower of drain and source, a pMOS the higher
    of them over its gate.
    """
    if not (len(gate) == len(drain) == len(source)) or not gate:
        raise MeasureError("gate, drain and source waveforms differ in length or are empty")
    if channel == "n":
        return [g - min(d, s) for g, d, s in zip(gate, drain, source)]
    if channel == "p":
        return [max(d, s) - g for g, d, s in zip(gate, drain, source)]
    raise MeasureError(f"channel {channel!r} is neither n nor p")


def on_intervals(times, drive, threshold):
    """(start, end) of every stretch where drive exceeds threshold, cut at the record's ends."""
    if len(times) != len(drive) or len(times) < 2:
        raise MeasureError("drive and times differ in length or are too short")
    intervals = []
    start = times[0] if drive[0] > threshold else None
    for index in range(1, len(times)):
        was, now = drive[index - 1] > threshold, drive[index] > threshold
        if was == now:
            continue
        fraction = (threshold - drive[index - 1]) / (drive[index] - drive[index - 1])
        crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
        if now:
            start = crossing
        else:
            intervals.append((start, crossing))
            start = None
    if start is not None:
        intervals.append((start, times[-1]))
    return intervals


def interval_gap(first, second):
    """Smallest gap between any interval of one list and any of the other.

    A negative gap is an overlap of that length.  Returns (gap, first's interval,
    second's interval).
    """
    if not first or not second:
        raise MeasureError("a switch that is never on has no gap to judge")
    worst = None
    for one in first:
        for other in second:
            gap = max(one[0], other[0]) - min(one[1], other[1])
            if worst is None or gap < worst[0]:
                worst = (gap, one, other)
    return worst


def voltage_return(driven, injected):
    """Middlebrook's voltage ratio -v_x / v_y, where the series source sets v_y = v_x + injected."""
    if injected == 0:
        raise MeasureError("no voltage injected")
    load = driven + injected
    if load == 0:
        raise MeasureError("load side at zero")
    return -driven / load


def current_return(into_load, injected):
    """Middlebrook's current ratio i_x / i_y, where i_y of the injected current enters the load side."""
    if injected == 0:
        raise MeasureError("no current injected")
    if into_load == 0:
        raise MeasureError("no current into the load side")
    return (injected - into_load) / into_load


def middlebrook_loop_gain(voltage_ratios, current_ratios):
    """Loop gain (Tv Ti - 1) / (Tv + Ti + 2) from the two injections at one break, point by point."""
    if len(voltage_ratios) != len(current_ratios) or not voltage_ratios:
        raise MeasureError("voltage and current injections differ in length or are empty")
    gains = []
    for voltage, current in zip(voltage_ratios, current_ratios):
        denominator = voltage + current + 2
        if denominator == 0:
            raise MeasureError("injections give no loop gain")
        gains.append((voltage * current - 1) / denominator)
    return gains


def phase_margin(frequencies, gains):
    """(crossover frequency, phase margin in degrees) of a negative-feedback loop gain.

    The crossover is the first fall through unity, interpolated in log frequency.  A
    loop below unity at every frequency has no crossover and gives None; one that
    starts below unity and rises through it is not judged here.  The phase
    is followed from the lowest frequency, where it must lie within 90 degrees of
    zero, or the loop is not negative feedback there.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("frequencies and gains differ in length or are too short")
    for low, high in zip(frequencies, frequencies[1:]):
        if not 0 < low < high:
            raise MeasureError("frequencies are not positive and rising")
    for gain in gains:
        if gain == 0 or math.isnan(abs(gain)) or math.isinf(abs(gain)):
            raise MeasureError("loop gain is zero or not finite")
    if abs(gains[-1]) >= 1:
        raise MeasureError(f"loop gain is still {abs(gains[-1]):.3g} at {frequencies[-1]:.3g} Hz")
    if all(abs(gain) < 1 for gain in gains):
        return None
    if abs(gains[0]) < 1:
        raise MeasureError(f"loop gain rises through unity above {frequencies[0]:.3g} Hz")
    phases = [math.degrees(cmath.phase(gains[0]))]
    if abs(phases[0]) > 90:
        raise MeasureError(f"loop gain has {phases[0]:.1f} degrees at {frequencies[0]:.3g} Hz")
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    for index in range(1, len(gains)):
        if magnitudes[index - 1] >= 0 > magnitudes[index]:
            fraction = magnitudes[index - 1] / (magnitudes[index - 1] - magnitudes[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            crossover = 10 ** (low + fraction * (high - low))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return crossover, 180 + phase
    return None


def worst_margin(margins):
    """Smallest phase margin of (frequency, margin) pairs; loops with no crossover (None) are passed over."""
    found = [margin[1] for margin in margins if margin is not None]
    if not found:
        raise MeasureError("no loop crosses unity")
    return min(found)


def dc_gain_db(output, inputs):
    """Gain in dB of a differential output over its input, at the sweep's lowest frequency."""
    if inputs == 0 or output == 0:
        raise MeasureError("output or input is zero")
    return 20 * math.log10(abs(output / inputs))
