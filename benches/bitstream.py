"""Figures of the loop's bitstream: density, decimation, scale factor, noise, overload and limit cycles.

A bitstream is the held bit of each period, 0 or 1, first period first. Every
function raises MeasureError on a record that it cannot use.
"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, ones_density, checked_bits as checked  # noqa: E402,F401

SAMPLE_RATE = 2e6
BAND = (1.0, 250.0)

# sinc^4 over 1000 periods to 2 kHz: nulls on every multiple of 2 kHz, 0.898 dB droop at 250 Hz
DECIMATION = 1000
SINC_ORDER = 4

# a stable loop at full scale on the weakest rail holds runs of equal bits far shorter than this
# (doc/model.rst, Bitstream checks)
RUN_LIMIT = 64

# the f_s/4 limit cycle, 1100 repeated: flagged after this many periods of it
LIMIT_CYCLE_PERIODS = 64


def read_bits(path, cycles=None):
    """Bits of a model record: lines of 0 and 1, then `end N` with the number of periods."""
    try:
        lines = Path(path).read_text().split()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 2 or lines[-2] != "end":
        raise MeasureError(f"{path}: no closing count, the record was cut short")
    text = "".join(lines[:-2])
    if text.strip("01"):
        raise MeasureError(f"{path}: characters other than 0 and 1")
    try:
        count = int(lines[-1])
    except ValueError:
        raise MeasureError(f"{path}: closing count {lines[-1]!r} is not a number") from None
    if len(text) != count:
        raise MeasureError(f"{path}: {len(text)} bits against a closing count of {count}")
    if cycles is not None and count != cycles:
        raise MeasureError(f"{path}: {count} bits, {cycles} expected")
    if count == 0:
        raise MeasureError(f"{path}: no bits")
    return numpy.frombuffer(text.encode(), dtype=numpy.uint8) - ord("0")


def sinc_response(frequency, sample_rate=SAMPLE_RATE, factor=DECIMATION, order=SINC_ORDER):
    """Magnitude of the sinc^order decimator at `frequency`, 1 at DC."""
    frequency = numpy.asarray(frequency, dtype=float)
    angle = numpy.pi * frequency / sample_rate
    with numpy.errstate(invalid="ignore", divide="ignore"):
        ratio = numpy.where(angle == 0, 1.0, numpy.sin(factor * angle) / (factor * numpy.sin(angle)))
    return numpy.abs(ratio) ** order


def decimate(bits, factor=DECIMATION, order=SINC_ORDER):
    """The bipolar stream 2b - 1 through a sinc^order filter, one sample every `factor` periods.

    Each output sample averages the (order x (factor - 1) + 1) periods that end on it.
    """
    if factor < 1 or order < 1:
        raise MeasureError(f"decimation by {factor} with order {order}")
    signal = 2.0 * checked(bits) - 1.0
    for _ in range(order):
        if signal.size < factor:
            raise MeasureError(f"{len(bits)} bits are too few for sinc^{order} over {factor}")
        total = numpy.concatenate(([0.0], numpy.cumsum(signal)))
        signal = (total[factor:] - total[:-factor]) / factor
    return signal[::-1][::factor][::-1].copy()


def scale_factor(density_1, accel_1, density_2, accel_2):
    """Change of ones density per g between two static inputs."""
    for density in (density_1, density_2):
        if not 0.0 <= density <= 1.0:
            raise MeasureError(f"density {density} lies outside 0 to 1")
    if accel_1 == accel_2:
        raise MeasureError(f"both inputs are {accel_1} g")
    return (density_2 - density_1) / (accel_2 - accel_1)


def noise_density(bits, full_scale_g, sample_rate=SAMPLE_RATE, band=BAND, factor=DECIMATION, order=SINC_ORDER):
    """In-band noise in ug/rtHz, the band's mean power from one record.

    The decimated record is detrended and Hann-windowed, its periodogram is divided by the
    decimator's response, and the bins from the band's low edge (or the second bin, the
    first outside the window's DC lobe) to its high edge are averaged. `full_scale_g` is the
    acceleration that a stream of all ones balances (a_fb, or 1 / (2 x scale factor)).
    """
    if not full_scale_g > 0:
        raise MeasureError(f"full scale {full_scale_g} g must be positive")
    samples = decimate(bits, factor, order)
    rate = sample_rate / factor
    if band[1] > rate / 2:
        raise MeasureError(f"band edge {band[1]} Hz lies above the decimated Nyquist {rate / 2} Hz")
    count = samples.size
    ramp = numpy.arange(count)
    slope, intercept = numpy.polyfit(ramp, samples, 1)
    window = numpy.hanning(count)
    spectrum = numpy.fft.rfft((samples - slope * ramp - intercept) * window)
    frequencies = numpy.fft.rfftfreq(count, 1.0 / rate)
    power = 2.0 * numpy.abs(spectrum) ** 2 / (rate * numpy.sum(window ** 2))
    low = max(band[0], 2 * rate / count)
    chosen = (frequencies >= low) & (frequencies <= band[1])
    if chosen.sum() < 10:
        raise MeasureError(f"{chosen.sum()} bins in the band; the record of {len(bits)} bits is too short")
    power = power[chosen] / sinc_response(frequencies[chosen], sample_rate, factor, order) ** 2
    return float(numpy.sqrt(power.mean()) * full_scale_g * 1e6)


def longest_run(bits):
    """(length, bit, start) of the longest run of equal bits, the first where two are equal."""
    array = checked(bits)
    edges = numpy.flatnonzero(numpy.diff(array)) + 1
    starts = numpy.concatenate(([0], edges))
    lengths = numpy.diff(numpy.concatenate((starts, [array.size])))
    index = int(numpy.argmax(lengths))
    return int(lengths[index]), int(array[starts[index]]), int(starts[index])


def overloaded(bits, limit=RUN_LIMIT):
    """True when a run of equal bits is longer than `limit` periods."""
    return longest_run(bits)[0] > limit


def limit_cycle_length(bits):
    """(periods, start) of the longest stretch of the f_s/4 pattern 1100.

    Inside such a stretch every bit differs from the one two periods before it, and no
    other pattern does that. Two bits of the stretch's first period are needed for the
    comparison, so the stretch counts from its first bit.
    """
    array = checked(bits)
    if array.size < 3:
        raise MeasureError(f"{array.size} bits are too few to look for a period of four")
    differs = numpy.concatenate(([0], (array[2:] != array[:-2]).astype(numpy.int8), [0]))
    changes = numpy.flatnonzero(numpy.diff(differs))
    if changes.size == 0:
        return 0, 0
    starts, stops = changes[::2], changes[1::2]
    index = int(numpy.argmax(stops - starts))
    return int(stops[index] - starts[index] + 2), int(starts[index])


def limit_cycling(bits, periods=LIMIT_CYCLE_PERIODS):
    """True when the 1100 pattern runs for at least `periods` periods."""
    return limit_cycle_length(bits)[0] >= periods


def swing_margin(peaks, vdd, common_mode=None):
    """(margin, name) of the integrator output nearest a rail.

    `peaks` maps each integrator to its largest |differential output| over the window; each
    side moves half of it around `common_mode` (vdd / 2 unless given). The plan's limit is 0.2 V.
    """
    if not peaks:
        raise MeasureError("no integrator peaks")
    middle = vdd / 2 if common_mode is None else common_mode
    if not 0 < middle < vdd:
        raise MeasureError(f"common mode {middle} V lies outside the rails 0 to {vdd} V")
    margins = []
    for name, peak in peaks.items():
        if not numpy.isfinite(peak) or peak < 0:
            raise MeasureError(f"peak of {name} is {peak}")
        margins.append((min(middle, vdd - middle) - peak / 2, name))
    return min(margins)
