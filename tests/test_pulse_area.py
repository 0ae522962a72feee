import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic_phases  # noqa: E402
import measure  # noqa: E402
import pulse_area  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 500e-9
HALF = PERIOD / 32
ENV = {"vdd": 1.2, "vhv": 3.3, "fs_mhz": 2.0}


# square-law integral

def test_square_difference_integral_known_answer():
    times = [0.0, 1e-6, 2e-6]
    assert measure.square_difference_integral(times, [3.0] * 3, [1.0] * 3, 0.0, 2e-6) == pytest.approx(16e-6)
    assert measure.square_difference_integral(times, [1.0] * 3, [3.0] * 3, 0.5e-6, 1.5e-6) == pytest.approx(-8e-6)


def test_square_difference_integral_rejects_bad_input():
    times = [0.0, 1e-6, 2e-6]
    with pytest.raises(MeasureError):
        measure.square_difference_integral(times, [3.0] * 3, [1.0] * 3, 0.0, 3e-6)
    with pytest.raises(MeasureError):
        measure.square_difference_integral(times, [3.0] * 2, [1.0] * 3, 0.0, 1e-6)


# pulse area figures

def test_pulse_area_figures_known_answer_and_sign():
    area_1, area_0, difference, spread = measure.pulse_area_figures({1: [2.0, 2.0], 0: [1.0]})
    assert (area_1, area_0) == (2.0, 1.0)
    assert difference == pytest.approx(100 / 1.5)
    assert spread == 0.0
    assert measure.pulse_area_figures({1: [1.0], 0: [2.0, 2.0]})[2] == pytest.approx(-100 / 1.5)


def test_pulse_area_spread_picks_the_wider_bit_in_both_orders():
    for wide, narrow in ((1, 0), (0, 1)):
        areas = {wide: [1.0, 1.1], narrow: [1.0, 1.02]}
        spread = measure.pulse_area_figures(areas)[3]
        assert spread == pytest.approx(100 * 0.1 / 1.03)


@pytest.mark.parametrize("areas", [
    {1: [1.0]},
    {1: [1.0], 0: []},
    {1: [1.0], 0: [float("nan")]},
    {1: [1.0], 0: [-1.0]},
    {1: [1.0], 0: ["1.0"]},
    {1: [1.0], 0: [1.0], 2: [1.0]},
])
def test_pulse_area_figures_rejects_missing_or_garbled(areas):
    with pytest.raises(MeasureError):
        measure.pulse_area_figures(areas)


# gate drive and on-intervals

def test_gate_drive_takes_the_terminal_with_more_drive():
    assert measure.gate_drive([1.0], [0.2], [0.5], "n") == pytest.approx([0.8])
    assert measure.gate_drive([1.0], [0.5], [0.2], "n") == pytest.approx([0.8])
    assert measure.gate_drive([0.3], [3.6], [2.0], "p") == pytest.approx([3.3])
    assert measure.gate_drive([0.3], [2.0], [3.6], "p") == pytest.approx([3.3])


def test_gate_drive_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.gate_drive([1.0], [0.0], [0.0], "x")
    with pytest.raises(MeasureError):
        measure.gate_drive([1.0, 1.0], [0.0], [0.0], "n")
    with pytest.raises(MeasureError):
        measure.gate_drive([], [], [], "n")


def test_on_intervals_known_crossings():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    drive = [1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 1.0]
    intervals = measure.on_intervals(times, drive, 0.4)
    assert [edge for interval in intervals for edge in interval] == pytest.approx([0.0, 1.6, 3.4, 6.0])
    assert measure.on_intervals(times, [0.0] * 7, 0.4) == []
    # a drive that touches the threshold without passing it is off
    assert measure.on_intervals(times, [0.4, 0.0, 0.4, 0.0, 0.0, 0.0, 0.0], 0.4) == []


def test_on_intervals_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.on_intervals([0.0, 1.0], [1.0], 0.4)
    with pytest.raises(MeasureError):
        measure.on_intervals([0.0], [1.0], 0.4)


def test_interval_gap_picks_the_smallest_in_both_orders():
    first = [(0.0, 10.0), (20.0, 30.0)]
    second = [(12.0, 18.0), (31.5, 40.0)]
    for one, other in ((first, second), (second, first)):
        assert measure.interval_gap(one, other)[0] == pytest.approx(1.5)


def test_interval_gap_is_negative_by_the_overlap():
    assert measure.interval_gap([(0.0, 10.0)], [(8.0, 20.0)])[0] == pytest.approx(-2.0)
    assert measure.interval_gap([(0.0, 10.0)], [(4.0, 5.0)])[0] == pytest.approx(-1.0)
    assert measure.interval_gap([(5.0, 6.0), (0.0, 10.0)], [(9.0, 12.0)])[0] == pytest.approx(-1.0)


def test_interval_gap_rejects_a_switch_never_on():
    with pytest.raises(MeasureError):
        measure.interval_gap([], [(0.0, 1.0)])
    with pytest.raises(MeasureError):
        measure.interval_gap([(0.0, 1.0)], [])


# the bench's deck and its measurement on a synthetic record

def test_without_elements_drops_continuations():
    lines = ["viso iso_s 0 pwl(0 0", "+ 1n 1)", "riso iso_s iso 1.5k", "* viso note", "xls iso isob a b ls",
             "vdd vdd 0 1.2", "vhv vhv 0 3.3"]
    driven = {"iso_s"}
    kept = pulse_area.without_elements(lines, lambda words: words[0] == "vdd" or any(w in driven for w in words[1:3]))
    assert kept == ["* viso note", "xls iso isob a b ls", "vhv vhv 0 3.3"]


def test_analog_lines_keep_the_path_and_lose_the_logic_sources():
    lines, nets = pulse_area.analog_lines()
    names = [line.split()[0].lower() for line in lines if not line.startswith(("+", "."))]
    assert {"xlsiso", "xlsupp", "xlsupn", "xfbp", "xfbn", "xexc", "n1", "xbias", "xfe", "vdd", "vhv"} <= set(names)
    assert not {"viso", "riso", "vup_n", "vdn_pb", "vsns", "vpre_phase", "vrst", "rcds_r", "vclr", "vcint2_q",
                "rcint2b"} & set(names)
    # the only continuation lines left are the front end's
    owners = []
    for line in lines:
        owners.append(owners[-1] if line.startswith("+") else line.split()[0].lower())
    assert {owner for owner, line in zip(owners, lines) if line.startswith("+")} == {"xfe"}
    codes = [f"cint{index}_q" for index in range(7)] + [f"cint{index}b" for index in range(7)]
    assert nets == sorted(["iso", "isob", "dn_p", "dn_pb", "dn_n", "dn_nb", "up_p", "up_pb", "up_n", "up_nb",
                           "pre", "sns", "rst", "cm1", "cm1b", "cm2", "cm2b", "cds_r", "cds_s", "clr", *codes])


def test_decisions_arrive_early_or_late_before_their_period():
    half, release, first, stop = pulse_area.timing(ENV)
    assert (half, release, first) == (15.625, 39.0625, 46.875)
    changes = pulse_area.decision_changes(ENV)
    assert changes[0] == (0.0, DECISION_BITS[0])
    # the third held bit (1, early) is loaded at the start of period 2 and made at half tick 28 of period 1
    assert changes[1] == (pytest.approx(first + 500 + 28 * half + 2.0), 1)
    # the fifth (1, late) is loaded at the start of period 5, 6 ns after it is made
    assert (pytest.approx(first + 5 * 500 - 6.0), 1) in changes
    assert len(changes) == 1 + sum(1 for left, right in zip(DECISION_BITS, DECISION_BITS[1:]) if left != right)


WIDTH = len(pulse_area.loop.pins.OUTPUTS)


def printout(rows, done=True):
    lines = []
    for time, levels in rows:
        bits = ["0"] * WIDTH
        for name, level in levels.items():
            bits[WIDTH - 1 - pulse_area.loop.pins.OUTPUTS.index(name)] = str(level)
        lines.append(f"{time:.4f} {''.join(bits)}")
    if done:
        lines.append(f"{rows[-1][0]:.4f} done")
    return "\n".join(lines)


def test_logic_events_known_edges():
    text = "0.0000 " + "x" * WIDTH + "\n" + printout([(1.0, {"iso": 0}), (31.25, {"iso": 1}), (31.25, {"iso": 0}),
                                                     (46.875, {"iso": 1}), (250.0, {"iso": 0})])
    events = logic_phases.events(text, 15.625, 39.0625, ["iso", "up_p"])
    assert events["iso"] == (0, [46.875, 250.0])
    assert events["up_p"] == (0, [])


def test_logic_events_reject_an_edge_off_the_half_ticks():
    text = printout([(1.0, {"up_p": 0}), (250.3, {"up_p": 1})])
    with pytest.raises(MeasureError):
        logic_phases.events(text, 15.625, 39.0625, ["up_p"])


def test_logic_events_reject_a_printout_cut_short():
    rows = [(1.0, {"iso": 0}), (46.875, {"iso": 1})]
    assert logic_phases.events(printout(rows), 15.625, 39.0625, ["iso"])["iso"] == (0, [46.875])
    with pytest.raises(MeasureError, match="stops"):
        logic_phases.events(printout(rows, done=False), 15.625, 39.0625, ["iso"])


@pytest.mark.parametrize("text", [
    "",
    "0.0000 " + "x" * WIDTH,
    "50.0000 " + "0" * WIDTH,
    "1.0000 " + "0" * WIDTH + "\n60.0000 " + "0" * (WIDTH - 1) + "z",
    "1.0000 " + "0" * (WIDTH - 1),
])
def test_logic_events_reject_unknown_or_garbled_output(text):
    with pytest.raises(MeasureError):
        logic_phases.events(text + "\n100.0000 done\n", 15.625, 39.0625, ["iso"])


def test_logic_events_reject_a_net_the_logic_lacks():
    with pytest.raises(MeasureError):
        logic_phases.events(printout([(1.0, {})]), 15.625, 39.0625, ["nonet"])


def test_phase_sources_delay_and_ramp_each_edge():
    lines = logic_phases.sources({"iso": (1, [100.0, 200.0])}, 1.2, pulse_area.LOGIC_DELAY_NS, pulse_area.LOGIC_EDGE_NS,
                                 pulse_area.LOGIC_OHMS)
    assert lines[0] == "viso_logic iso_s 0 pwl(0.0000n 1.2 101.0000n 1.2 101.3000n 0 201.0000n 0 201.3000n 1.2)"
    assert lines[1] == "riso_logic iso_s iso 1.5k"
    held = logic_phases.sources({"iso": (1, [100.0])}, 1.2, 0.0, 0.3, "1.5k", dc=True)
    assert held[0] == "viso_logic iso_s 0 dc 0 pwl(0.0000n 1.2 100.0000n 1.2 100.3000n 0)"


DECISION_BITS = [bit for bit, _ in pulse_area.DECISIONS]
STEP = 0.25e-9


def window(start, stop):
    return lambda time: any(start + k * PERIOD <= time < stop + k * PERIOD for k in range(12))


def synthetic(up_on=3e-9, tall=1.0, swap=False, periods=None):
    """A record of the bench's nodes: each held bit pulses its stator from h16 to h32, and the
    switches follow the logic's phases, the pull-up on `up_on` after iso opens."""
    periods = len(pulse_area.DECISIONS) + 1 if periods is None else periods
    times = [index * STEP for index in range(int((periods * PERIOD + 4 * HALF) / STEP) + 1)]
    bits = [None] + DECISION_BITS + [DECISION_BITS[-1]] * 3
    iso = window(2 * HALF, 16 * HALF)
    pre = window(HALF + 1e-9, 2 * HALF - 0.5e-9)
    table = {"x": times, "iso": [], "rotor": [0.0] * len(times), "vhv": [3.3] * len(times),
             "vpre": [0.35] * len(times)}
    for side in "pn":
        for name in ("stator", "up_g", "dn_g", "iso_g", "pre_g", "sum"):
            table[f"{name}_{side}"] = []
    for time in times:
        period = int(time // PERIOD)
        phase = time - period * PERIOD
        table["iso"].append(1.2 if iso(time) else 0.0)
        for side in "pn":
            bit = bits[period]
            pulsed = bit is not None and ("n" if (bit == 1) != swap else "p") == side
            previous = bits[period - 1] if period > 0 else None
            was_pulsed = previous is not None and ("n" if (previous == 1) != swap else "p") == side
            height = 3.3 * (tall if bit == 1 else 1.0)
            table[f"stator_{side}"].append(height if pulsed and phase >= 16 * HALF else 0.35 if iso(time) else 0.0)
            up = pulsed and 16 * HALF + up_on <= phase < 31 * HALF
            table[f"up_g_{side}"].append(0.0 if up else 3.3)
            dn = phase < HALF or (phase >= 17 * HALF and not pulsed)
            table[f"dn_g_{side}"].append(3.3 if dn or (phase < HALF and was_pulsed) else 0.0)
            table[f"iso_g_{side}"].append(3.3 if iso(time) else 0.0)
            table[f"pre_g_{side}"].append(1.2 if pre(time) else 0.0)
            table[f"sum_{side}"].append(0.35)
    switches = {side: {"up": ("vhv", f"up_g_{side}", "vhv", "p", 0.4), "dn": ("0", f"dn_g_{side}", "0", "n", 0.4),
                       "iso": (f"sum_{side}", f"iso_g_{side}", f"sum_{side}", "n", 0.4),
                       "pre": ("vpre", f"pre_g_{side}", "vpre", "n", 0.25)} for side in "pn"}
    return table, switches


def test_measure_run_known_record():
    table, switches = synthetic()
    figures, notes = pulse_area.measure_run(ENV, table, switches)
    assert figures["area_bit1_v2us"] == pytest.approx(3.3 ** 2 * 0.25, rel=0.01)
    assert figures["area_diff_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["a_fb_g"] == pytest.approx(3.68, rel=0.01)
    assert figures["gap_up_iso_ns"] == pytest.approx(3.0, abs=0.3)
    assert figures["gap_up_dn_ns"] == pytest.approx(15.625, abs=0.5)
    assert figures["gap_min_ns"] == pytest.approx(3.0, abs=0.3)
    assert figures["overlap_max_ns"] == 0.0
    assert "up and iso" in notes[0]


def test_measure_run_shows_a_taller_bit_and_its_sign():
    taller = pulse_area.measure_run(ENV, *synthetic(tall=1.01))[0]
    assert taller["area_diff_pct"] == pytest.approx(100 * (1.0201 - 1) / 1.01005, rel=0.02)
    assert taller["offset_mg"] > 0
    shorter = pulse_area.measure_run(ENV, *synthetic(tall=0.99))[0]
    assert shorter["area_diff_pct"] < 0 and shorter["offset_mg"] < 0


def test_measure_run_reports_an_overlap():
    figures = pulse_area.measure_run(ENV, *synthetic(up_on=-2e-9))[0]
    assert figures["overlap_max_ns"] == pytest.approx(2.0, abs=0.3)
    assert figures["gap_min_ns"] == pytest.approx(-2.0, abs=0.3)


def test_measure_run_rejects_a_pulse_on_the_wrong_stator():
    with pytest.raises(MeasureError):
        pulse_area.measure_run(ENV, *synthetic(swap=True))


def test_measure_run_rejects_a_short_record():
    with pytest.raises(MeasureError):
        pulse_area.measure_run(ENV, *synthetic(periods=len(pulse_area.DECISIONS) - 1))


def test_measure_run_rejects_a_missing_node():
    table, switches = synthetic()
    del table["stator_n"]
    with pytest.raises(MeasureError):
        pulse_area.measure_run(ENV, table, switches)


def test_switch_devices_are_the_outer_devices_of_both_stacks():
    devices = pulse_area.switch_devices()
    assert devices["p"]["up"] == ("xfbp.pu", "upb_p", "vhv", "p", 0.4)
    assert devices["n"]["dn"][:3] == ("xfbn.pd", "dnn_g", "vss")
    assert devices["n"]["iso"][1] == "iso_g"
    assert devices["p"]["pre"][1] == "xfbp.preg"


def test_logic_bench_steers_each_held_bit_to_its_stator(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    half, release, first, stop = pulse_area.timing(ENV)
    bench = logic_phases.bench(half, release, stop, pulse_area.decision_changes(ENV))
    text = logic_phases.run(tmp_path, "tb", bench)
    assert (tmp_path / "tb.log").read_text() == text
    events = logic_phases.events(text, half, release, ["up_p", "up_n"])
    for index, bit in enumerate(DECISION_BITS, 1):
        pulsed = "up_n" if bit else "up_p"
        start = first + index * 500
        assert [start + 16 * half, start + 31 * half] == [time for time in events[pulsed][1]
                                                          if start <= time < start + 500]
    assert all(time >= first + 500 for name in ("up_p", "up_n") for time in events[name][1])


def test_logic_run_fails_on_a_bench_that_does_not_build(tmp_path):
    with pytest.raises(MeasureError, match="iverilog"):
        logic_phases.run(tmp_path, "tb", "module logic_tb;\n  sequencer dut (.nopin(1'b0));\nendmodule\n")
