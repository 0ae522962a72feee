import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))
import pins  # noqa: E402

HALVES = 32
PERIODS = 8
DECISIONS = [1, 1, 0, 1, 0, 0, 0, 0]

# half ticks at which each fixed phase is high
FIXED = {
    "rst": range(0, 3),
    "cm1": range(1, 3),
    "cm2": range(4, 32),
    "cds_s": range(7, 14),
    "cds_r": [*range(15, 32), *range(0, 6)],
    "sns": range(7, 15),
    "int_s": range(15, 27),
    "int_r": [*range(28, 32), *range(0, 14)],
    "cmp": range(28, 32),
    "iso": range(2, 16),
    "pre": range(1, 2),
}
COMPLEMENTS = [("cm1", "cm1b"), ("cm2", "cm2b"), ("int_s", "int_sb"), ("int_r", "int_rb"), ("iso", "isob"),
               ("up_p", "up_pb"), ("up_n", "up_nb"), ("dn_p", "dn_pb"), ("dn_n", "dn_nb"), ("bitd", "bitdb"),
               ("chop", "chopb"), ("clr", "clrb")]
CHOP_HALF = 28


def simulate(tmp_path, fb_en=1, bench=None):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    text = (bench or ROOT / "tests" / "cases" / "sequencer_tb.sv").read_text()
    text = text.replace("logic fb_en = 1'b1;", f"logic fb_en = 1'b{fb_en};")
    bench_file = tmp_path / "bench.sv"
    bench_file.write_text(text)
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "sequencer.sv"), str(bench_file)],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in output.splitlines() if re.fullmatch(r"\d+ [01]+", line)]
    assert len(rows) == HALVES * PERIODS
    width = len(rows[0][1])
    assert width == len(pins.OUTPUTS)
    return {name: [int(row[1][width - 1 - index]) for row in rows] for index, name in enumerate(pins.OUTPUTS)}


def high_halves(wave, period):
    return [half for half in range(HALVES) if wave[period * HALVES + half]]


def test_vector_widths_match_the_pin_lists():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    inputs = int(re.search(r"input\s+logic\s+\[(\d+):0\]\s+in_vec", text).group(1)) + 1
    outputs = int(re.search(r"output\s+logic\s+\[(\d+):0\]\s+out_vec", text).group(1)) + 1
    assert (inputs, outputs) == (len(pins.INPUTS), len(pins.OUTPUTS))


def test_fixed_phases_sit_on_their_half_ticks(tmp_path):
    waves = simulate(tmp_path)
    for name, expected in FIXED.items():
        for period in range(PERIODS):
            assert high_halves(waves[name], period) == sorted(expected), (name, period)


def test_complements_are_exact(tmp_path):
    waves = simulate(tmp_path)
    for true, complement in COMPLEMENTS:
        assert all(a != b for a, b in zip(waves[true], waves[complement])), true


def test_held_bit_steers_the_force_pulse(tmp_path):
    waves = simulate(tmp_path)
    for period in range(1, PERIODS):
        bit = DECISIONS[period - 1]
        assert high_halves(waves["bit"], period) == (list(range(HALVES)) if bit else [])
        pulsed, other = ("up_n", "up_p") if bit else ("up_p", "up_n")
        assert high_halves(waves[pulsed], period) == list(range(16, 31))
        assert high_halves(waves[other], period) == []
        # the other pull-down holds through fb, the pulsed one closes as the period ends, a half tick
        # after its pull-up opened
        side, quiet = pulsed[-1], other[-1]
        assert [half for half in high_halves(waves[f"dn_{quiet}"], period) if half >= 2] == list(range(17, 32))
        assert [half for half in high_halves(waves[f"dn_{side}"], period) if half >= 2] == []
        if period + 1 < PERIODS:
            following = high_halves(waves[f"dn_{side}"], period + 1)
            assert following[0] == 0 and 1 not in following


def test_precharge_sits_between_pull_down_and_iso(tmp_path):
    waves = simulate(tmp_path)
    for half, pre in enumerate(waves["pre"]):
        if pre:
            assert not (waves["dn_p"][half] or waves["dn_n"][half] or waves["iso"][half]), half
            assert not (waves["up_p"][half] or waves["up_n"][half]), half


def test_no_pulse_before_the_first_decision(tmp_path):
    waves = simulate(tmp_path)
    assert high_halves(waves["up_p"], 0) == [] and high_halves(waves["up_n"], 0) == []
    assert high_halves(waves["dn_p"], 0) == [0, *range(17, 32)]


def test_open_loop_holds_both_stators_low(tmp_path):
    waves = simulate(tmp_path, fb_en=0)
    for period in range(PERIODS):
        assert high_halves(waves["up_p"], period) == [] and high_halves(waves["up_n"], period) == []
        assert high_halves(waves["dn_n"], period) == [0, *range(17, 32)]


def test_codes_pass_with_complements(tmp_path):
    waves = simulate(tmp_path)
    code = sum(waves[f"cint{index}_q"][-1] << index for index in range(pins.CINT_BITS))
    assert code == 0b0101100
    assert sum(waves[f"cfb{index}_q"][-1] << index for index in range(pins.CFB_BITS)) == 0b1010
    assert all(waves[f"cint{index}b"][-1] != waves[f"cint{index}_q"][-1] for index in range(pins.CINT_BITS))


def test_chop_turns_over_once_a_period_at_its_half_tick(tmp_path):
    waves = simulate(tmp_path)
    chop = waves["chop"]
    turns = [index for index in range(1, len(chop)) if chop[index] != chop[index - 1]]
    assert turns == [period * HALVES + CHOP_HALF for period in range(PERIODS)]
    assert chop[0] == 0


def test_chop_turns_while_integrator1_is_quiet(tmp_path):
    waves = simulate(tmp_path)
    chop = waves["chop"]
    for index in range(1, len(chop)):
        if chop[index] == chop[index - 1]:
            continue
        # integrator1 takes charge while cds_s is high and when the held bit moves c_fb1,
        # and integrator2 samples its output while int_s is high
        for name in ("cds_s", "int_s"):
            assert waves[name][index] == 0 and waves[name][index - 1] == 0, name
        assert waves["bitd"][index] == waves["bitd"][index - 1]


def test_broken_bench_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module sequencer_tb; initial $display(\"no rows\"); endmodule\n")
    with pytest.raises(AssertionError):
        simulate(tmp_path, bench=broken)
