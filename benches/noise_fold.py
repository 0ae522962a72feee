#!/usr/bin/env python3
"""Electronic noise referred to acceleration, from the noise deck's spectra.

This is an estimate: ngspice has no periodic noise analysis, so each stage's
noise is taken from .noise in a static configuration and then sampled once a
period in arithmetic.  Each stage is counted in the band 1 Hz to 250 Hz as
the sampling leaves it:

- the front end through its correlated double sampling, which removes its
  offset and flicker noise and doubles its white noise;
- integrator1's input noise chopped at f_s/2, so its flicker noise lands at
  f_s/2 and only the noise around odd multiples of f_s/2 folds into the band;
- integrator2's input noise as it is, referred back to the front-end output
  through the loop's gain from there to integrator2's input.

An integrator's noise is what its sensed sample holds beyond the reset
sample, which also carries the switch noise of its sampling path.  Below
SPLICE that difference drowns in the front end's integrated leakage noise,
which the correlated double sampling removes, so there the integrator's own
summing-node spectrum stands in; the two agree around SPLICE.
"""

import bisect
import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BAND = (1.0, 250.0)

# the reset sample is taken as cds rises, the sensed one as it falls
CDS_DELAY = 125e-9

# coefficients of the filter from the cells: a = c_in1 / c_int1 (2 pF / 6.7 pF),
# b = c_fr / c_int2 (50 fF / 0.5 pF) and c = c_in2 / c_int2 (2 pF / 0.5 pF)
COEFFICIENT_A = 2.0 / 6.7
COEFFICIENT_B = 0.05 / 0.5
COEFFICIENT_C = 2.0 / 0.5

SPLICE = 100e3

# the record must reach this many sample rates, and its aliases are summed to its end
MIN_ALIASES = 100


def power_density(frequencies, density):
    """One-sided power density in unit^2/Hz as a function, log-log between points.

    `density` is in unit/rtHz, as ngspice's onoise_spectrum gives it.  Above
    the record the density is taken as zero.
    """
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise measure.MeasureError("frequency and density records differ or are too short")
    for low, high in zip(frequencies, frequencies[1:]):
        if not 0 < low < high:
            raise measure.MeasureError("frequencies must be positive and rising")
    if any(not value >= 0 for value in density):
        raise measure.MeasureError("a noise density must not be negative")
    logs = [math.log(frequency) for frequency in frequencies]
    powers = [value * value for value in density]

    def power(frequency):
        if frequency < frequencies[0]:
            raise measure.MeasureError(f"{frequency:g} Hz lies below the record")
        if frequency > frequencies[-1]:
            return 0.0
        index = min(bisect.bisect_right(logs, math.log(frequency)), len(logs) - 1)
        weight = (math.log(frequency) - logs[index - 1]) / (logs[index] - logs[index - 1])
        low, high = powers[index - 1], powers[index]
        if low > 0 and high > 0:
            return low * (high / low) ** weight
        return low + weight * (high - low)

    return power


def band_mean(power, low, high, points=400):
    """Mean of a power density over [low, high], on a logarithmic grid."""
    grid = [low * (high / low) ** (index / points) for index in range(points + 1)]
    total = sum(0.5 * (power(left) + power(right)) * (right - left) for left, right in zip(grid, grid[1:]))
    return total / (high - low)


def sampled_density(frequencies, density, sample_rate, chopped=False, cds_delay=None, band=BAND):
    """In-band density, in unit/rtHz, of a noise sampled once a period.

    The band's own density (averaged as power) is kept and every alias at a
    multiple of the sample rate folds onto it.  With `cds_delay` the noise is
    the difference of two samples that far apart.  A noise chopped at half the
    sample rate is shifted by it, so the band holds the aliases from odd
    multiples of half the sample rate instead.
    """
    if not sample_rate > 0:
        raise measure.MeasureError("sample rate must be positive")
    if frequencies and frequencies[0] > band[0]:
        raise measure.MeasureError(f"the record starts at {frequencies[0]:g} Hz, above the band")
    raw = power_density(frequencies, density)
    aliases = int(frequencies[-1] / sample_rate)
    if aliases < MIN_ALIASES:
        raise measure.MeasureError(f"the record stops at {frequencies[-1]:g} Hz, short of the aliases")
    if cds_delay is None:
        power = raw
    else:
        def power(frequency):
            return raw(frequency) * 4.0 * math.sin(math.pi * frequency * cds_delay) ** 2
    if chopped:
        total = 2.0 * sum(power((index + 0.5) * sample_rate) for index in range(aliases))
    else:
        folded = 2.0 * sum(power(index * sample_rate) for index in range(1, aliases + 1))
        total = band_mean(power, *band) + folded
    return math.sqrt(total)


def excess(frequencies, sensed, reference, own):
    """Noise density that the sensed sample holds beyond the reference, spliced to `own` below SPLICE.

    All three records share one frequency list.  Where the reference exceeds
    the sensed sample (the front end's noise partly cancelled through the
    sampling capacitor) the excess is taken as zero.
    """
    if not len(frequencies) == len(sensed) == len(reference) == len(own):
        raise measure.MeasureError("the spectra do not share one frequency list")
    if not frequencies or frequencies[-1] < SPLICE:
        raise measure.MeasureError("the spectra stop below the splice")
    spliced = []
    for frequency, high, low, below in zip(frequencies, sensed, reference, own):
        if frequency < SPLICE:
            spliced.append(below)
        else:
            spliced.append(math.sqrt(max(high * high - low * low, 0.0)))
    return spliced


def integrator1_leak(gain):
    """Share of integrator1's output lost each period through its ota's finite gain."""
    if not gain > 1:
        raise measure.MeasureError(f"integrator1's ota gain {gain} is not above 1")
    return COEFFICIENT_A / gain


def integrator2_referral(frequency, sample_rate, leak):
    """Factor from integrator2's input noise to the front-end output at one frequency.

    The front-end output reaches integrator2 directly (c) and through
    integrator1 (a, its lossy integration, then b); integrator2's own input
    noise is sampled through c and b.
    """
    if not 0 <= leak < 1:
        raise measure.MeasureError(f"leak {leak} outside 0 to 1")
    delay = cmath.exp(-2j * math.pi * frequency / sample_rate)
    integration = delay / (1 - (1 - leak) * delay)
    return (COEFFICIENT_C + COEFFICIENT_B) / abs(COEFFICIENT_C + COEFFICIENT_A * COEFFICIENT_B * integration)


def referred_density(frequencies, density, sample_rate, leak, band=BAND):
    """integrator2's in-band density referred to the front-end output, averaged as power."""
    own = sampled_density(frequencies, density, sample_rate, band=band) ** 2
    low, high = band
    factor = band_mean(lambda frequency: integrator2_referral(frequency, sample_rate, leak) ** 2, low, high)
    return math.sqrt(own * factor)


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    if len(found) != 1:
        raise measure.MeasureError(f"the deck printed no single {name}")
    value = float(found[0])
    if not value > 0:
        raise measure.MeasureError(f"{name} is {value}")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sample_rate = 1e6 * float(os.environ.get("SIGNOFF_FS_MHZ", "2"))
    log = (folder / "run.log").read_text(errors="replace")
    gain = printed(log, "fe_gain_mv_per_g") / 1000
    ota_gain = printed(log, "int1_ota_gain")

    spectra = {}
    for name in ("reset", "sensed", "sensed2", "int1", "int2"):
        table = measure.read_table(folder / f"noise_{name}.txt", ["onoise"])
        spectra[name] = table["onoise"]
        if "x" in spectra and table["x"] != spectra["x"]:
            raise measure.MeasureError(f"noise_{name}.txt has another frequency list")
        spectra["x"] = table["x"]
    frequencies = spectra["x"]
    integrator1 = excess(frequencies, spectra["sensed"], spectra["reset"], spectra["int1"])
    integrator2 = excess(frequencies, spectra["sensed2"], spectra["reset"], spectra["int2"])

    stages = {
        "fe": sampled_density(frequencies, spectra["reset"], sample_rate, cds_delay=CDS_DELAY),
        "int1": sampled_density(frequencies, integrator1, sample_rate, chopped=True),
        "int2": referred_density(frequencies, integrator2, sample_rate, integrator1_leak(ota_gain)),
    }
    unchopped = sampled_density(frequencies, integrator1, sample_rate)
    total = math.sqrt(sum(density ** 2 for density in stages.values()))

    print("# estimate from .noise in static configurations, sampled in arithmetic; not a periodic noise analysis")
    print(f"int1_ota_gain_db = {20 * math.log10(ota_gain):.4g}")
    for name, density in stages.items():
        print(f"{name}_nv_rthz = {density * 1e9:.4g}")
        print(f"{name}_ug_rthz = {density / gain * 1e6:.4g}")
    print(f"int1_unchopped_ug_rthz = {unchopped / gain * 1e6:.4g}")
    print(f"accel_ug_rthz = {total / gain * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"noise_fold: {error}")
