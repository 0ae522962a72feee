#!/usr/bin/env python3
"""Electronic noise referred to acceleration, from the noise deck's two spectra.

This is an estimate: ngspice has no periodic noise analysis, so each sample's
noise is taken from .noise in that sample's static configuration and folded
into the band below half the sample rate, where it is white.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sample_rate = 1e6 * float(os.environ.get("SIGNOFF_FS_MHZ", "2"))
    log = (folder / "run.log").read_text(errors="replace")
    found = re.findall(r"(?m)^fe_gain_mv_per_g = (\S+)", log)
    if len(found) != 1:
        raise measure.MeasureError("the deck printed no single front-end gain")
    gain = float(found[0]) / 1000
    if not gain > 0:
        raise measure.MeasureError(f"front-end gain {gain} V/g")
    densities = []
    for name in ("noise_reset.txt", "noise_sensed.txt"):
        table = measure.read_table(folder / name, ["onoise"])
        densities.append(measure.folded_density(table["x"], table["onoise"], sample_rate))
    total = math.sqrt(sum(density ** 2 for density in densities))
    print(f"reset_sample_nv_rthz = {densities[0] * 1e9:.4g}")
    print(f"sensed_sample_nv_rthz = {densities[1] * 1e9:.4g}")
    print(f"accel_ug_rthz = {total / gain * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"noise_fold: {error}")
