import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

FS = 2e6
HALF = 1 / (32 * FS)
WARM = 8
BEGIN = 0.6e-6 + WARM / FS
RESET = BEGIN + 6 * HALF
SENSE = BEGIN + 7 * HALF
STEP = 0.1
TAU = 20e-9
DRIFT = 0.001
DRIFT_TAU = 40e-9

# the settle deck's measurement, run on waveforms with a known answer: a differential step of
# STEP settling with TAU from the sense edge (sense 1 only), a drift that starts at the reset sample
# in both runs, summing nodes at 0.30 and 0.31 V, and a 4 mV bump on vcm_fe in the period before
SIGNALS = f"""settle measurement check
.param fs_mhz=2
.param sense=1
.param cint_bit=1
.param crest=1
vfs fs_read 0 {{fs_mhz}}
vreset_read reset_read 0 6
vsense_read sense_read 0 7
vwarm_read warm_read 0 {WARM}
bstep s 0 v = {{sense}} * {STEP} * (time > {SENSE} ? 1 - exp(-(time - {SENSE}) / {TAU}) : 0)
bdrift r 0 v = {DRIFT} * (time > {RESET} ? 1 - exp(-(time - {RESET}) / {DRIFT_TAU}) : 0)
bfp fe_p 0 v = 0.4 + (v(s) + v(r)) / 2
bfn fe_n 0 v = 0.4 - (v(s) + v(r)) / 2
vsp sum_p 0 0.30
vsn sum_n 0 0.31
vcm vcm_fe 0 pwl(0 0.35 {BEGIN - 300e-9} 0.35 {BEGIN - 299e-9} 0.354 {BEGIN - 200e-9} 0.354 {BEGIN - 199e-9} 0.35)
"""


def deck_control():
    text = (ROOT / "benches" / "settle.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, signals):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "check.sp"
    deck.write_text(signals + deck_control() + "\n.end\n")
    output = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True).stdout
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S*)$", output, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def drift(time):
    return DRIFT * (1 - math.exp(-(time - RESET) / DRIFT_TAU)) if time > RESET else 0.0


def test_known_settling(tmp_path):
    figures = run(tmp_path, SIGNALS)
    treset = RESET + 0.2e-9
    tcheck = SENSE + 0.15e-9 + 100e-9
    tfinal = SENSE + 0.15e-9 + 0.5e-6 - 1e-9
    sense_check = STEP * (1 - math.exp(-(tcheck - SENSE) / TAU))
    sense_final = STEP * (1 - math.exp(-(tfinal - SENSE) / TAU))
    step = sense_final + drift(tfinal) - drift(treset)
    error = 100 * abs(sense_check + drift(tcheck) - sense_final - drift(tfinal)) / step
    alone = 100 * abs(sense_check - sense_final) / sense_final
    quiet = 100 * abs(drift(tcheck) - drift(treset)) / step
    assert figures["error_pct"] == pytest.approx(error, rel=0.01)
    assert figures["sense_alone_error_pct"] == pytest.approx(alone, rel=0.01)
    assert figures["no_sense_drift_pct"] == pytest.approx(quiet, rel=0.01)
    assert figures["step_mv"] == pytest.approx(1000 * step, rel=0.001)
    assert figures["sum_p_low_max_code_mv"] == pytest.approx(300, abs=0.1)
    assert figures["sum_n_low_max_code_mv"] == pytest.approx(310, abs=0.1)
    assert figures["out_cm_low_max_code_mv"] == pytest.approx(400, abs=0.1)
    assert figures["vcm_fe_excursion_mv"] == pytest.approx(4, abs=0.05)


def test_missing_sense_time_gives_no_figure(tmp_path):
    figures = run(tmp_path, SIGNALS.replace("vsense_read sense_read 0 7\n", ""))
    assert "error_pct" not in figures
