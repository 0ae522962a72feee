import cmath
import math
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic_phases  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import ota_ac  # noqa: E402

NETLIST = """* cells
.subckt ota_fe inp inn outp outn cmref ib vdd vss units=14
xmsinkn foldn ctrl vss vss sg13_lv_nmos w=5.5u l=0.5u m={2*units}
xmsinkp foldp ctrl vss vss sg13_lv_nmos w=5.5u l=0.5u m={2*units}
xmkc ctrl clr vcmb vss sg13_lv_nmos w=1u l=0.13u
xccp ctrl outp cap_cmim w=4u l=30u
.ends ota_fe
.subckt frontend sum_p sum_n fe_p fe_n vcm ib vdd vss
xota sum_p sum_n fe_n fe_p vcm ib vdd vss ota_fe units=14
+ comp=0
xcfixp fe_p sum_p cap_cmim w=39.1u l=39.1u $ c_int
.ends frontend
.subckt integrator1 s1p s1n o1p o1n vcm ib vdd vss
xota s1p s1n o1n o1p vcm ib vdd vss ota_fe
.ends integrator1
.subckt integrator2 s2p s2n o2p o2n vcm ib vdd vss
xota s2p s2n o2n o2p vcm ib vdd vss ota_fe
.ends integrator2
"""


def copies(text=NETLIST):
    text = ota_ac.loop_cells(text)
    return netlist.definitions(netlist.statements(text, "copies"), "copies")[0]


def test_copy_breaks_the_ota_pins_and_the_cmfb_node():
    found = copies()
    header, body = found["frontend_loop"]
    assert header[2:] == ["sum_p", "sum_n", "fe_p", "fe_n", "vcm", "ib", "vdd", "vss"]
    probe = [line for line in body if line.startswith("xloop")]
    assert probe == ["xloop loop_inp loop_inn sum_p sum_n loop_outp loop_outn fe_n fe_p "
                     "loop_ctrl loop_ctrl_gate loop_probe"]
    ota = [line for line in body if line.startswith("xota")][0].split()
    assert ota[1:5] == ["loop_inp", "loop_inn", "loop_outp", "loop_outn"]
    assert ota[-5:] == ["loop_ctrl", "loop_ctrl_gate", "ota_fe_loop", "units=14", "comp=0"]
    assert "xcfixp fe_p sum_p cap_cmim w=39.1u l=39.1u" in body


def test_copy_moves_only_the_sink_gates():
    header, body = copies()["ota_fe_loop"]
    assert header[-3:] == ["ctrl", "ctrl_gate", "units=14"]
    gates = {line.split()[0]: line.split()[2] for line in body}
    assert gates["xmsinkn"] == "ctrl_gate"
    assert gates["xmsinkp"] == "ctrl_gate"
    assert gates["xmkc"] == "clr"
    assert [line for line in body if line.startswith("xmkc")][0].split()[1] == "ctrl"
    assert [line for line in body if line.startswith("xccp")][0].split()[1] == "ctrl"


def test_copy_refuses_cells_it_cannot_probe():
    with pytest.raises(ota_ac.BenchError, match="exactly one"):
        ota_ac.loop_cells(NETLIST.replace("xcfixp fe_p sum_p cap_cmim", "xota2 sum_p sum_n fe_n fe_p vcm ib vdd vss ota_fe\nxc fe_p sum_p cap_cmim"))
    with pytest.raises(ota_ac.BenchError, match="no gate"):
        ota_ac.loop_cells(NETLIST.replace("foldn ctrl vss", "foldn bias vss").replace("foldp ctrl vss", "foldp bias vss"))
    with pytest.raises(ota_ac.BenchError, match="no integrator2"):
        ota_ac.loop_cells(NETLIST.replace("integrator2", "other"))
    with pytest.raises(netlist.NetlistError, match="two different"):
        ota_ac.loop_cells(NETLIST + ".subckt integrator2 a b\nr1 a b 1\n.ends integrator2\n")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        ota_ac.loop_cells(NETLIST.replace(".ends integrator2", ""))


@pytest.fixture(scope="module")
def changes(tmp_path_factory):
    return ota_ac.logic_changes(tmp_path_factory.mktemp("logic"))


def level_at(event, time):
    initial, times = event
    return (initial + sum(1 for change in times if change * 1e-9 <= time)) % 2


def instant(period, half):
    return ota_ac.START + (period * ota_ac.HALVES + half + 0.5) * ota_ac.HALF


# the sequencer's windows in half ticks, [first, last) wrapping at the period, and their levels in reset
WINDOWS = {
    "rst": ((0, 3), 0), "cm1": ((1, 3), 0), "cm2": ((4, 32), 1), "cds_r": ((15, 6), 1), "cds_s": ((7, 14), 0),
    "sns": ((7, 15), 0), "int_s": ((15, 27), 0), "int_r": ((28, 14), 1), "iso": ((2, 16), 0),
    "dn_p": ((17, 1), 1), "dn_n": ((17, 1), 1), "pre": ((1, 2), 0), "cmp": ((28, 32), 0),
}


def inside(window, half):
    first, last = window
    return int(first <= half < last if first <= last else half >= first or half < last)


def test_logic_nets_are_the_deck_gates():
    assert ota_ac.logic_nets() == sorted(list(WINDOWS) + ["cm1b", "cm2b", "int_sb", "int_rb", "isob", "dn_pb",
                                                          "dn_nb", "chop", "chopb", "bitd", "bitdb"])


def test_logic_phases_follow_the_windows(changes):
    for net, (window, idle) in WINDOWS.items():
        assert level_at(changes[net], ota_ac.START / 2) == idle, net
        for period in range(ota_ac.WARM + 1):
            expected = [inside(window, half) for half in range(ota_ac.HALVES)]
            assert [level_at(changes[net], instant(period, half)) for half in range(ota_ac.HALVES)] == expected, \
                (net, period)
    for net in ("cm1", "cm2", "int_s", "int_r", "iso", "dn_p", "dn_n", "chop", "bitd"):
        complement = changes[net + "b"]
        assert all(level_at(complement, instant(period, half)) == 1 - level_at(changes[net], instant(period, half))
                   for period in range(ota_ac.WARM + 1) for half in range(ota_ac.HALVES)), net


def test_chopper_turns_over_once_a_period_and_the_bits_follow_the_decisions(changes):
    assert [level_at(changes["chop"], instant(period, 27)) for period in range(4)] == [0, 1, 0, 1]
    assert [level_at(changes["chop"], instant(period, 28)) for period in range(4)] == [1, 0, 1, 0]
    # no bit is loaded in the first period
    assert [level_at(changes["bitd"], instant(period, 0)) for period in range(5)] == [0, 1, 1, 0, 1]
    assert [level_at(changes["bitd"], instant(period, 31)) for period in range(5)] == [0, 1, 1, 0, 1]
    assert len(changes["bitd"][1]) == 3


def test_gates_hold_the_half_tick(changes):
    for phase, half in ota_ac.PHASES.items():
        gates = ota_ac.held_gates(changes, phase)
        for net, event in gates.items():
            held = level_at(changes[net], instant(ota_ac.WARM, half))
            assert logic_phases.final_level(event) == held, (phase, net)
            assert level_at(event, instant(ota_ac.WARM + 3, 7)) == held, (phase, net)
    lines = ota_ac.phase_sources(ota_ac.held_gates(changes, "hold"), 1.2).splitlines()
    assert any(line.startswith("vchop_logic chop_s 0 dc 1.2 pwl(0.0000n 0 ") for line in lines)
    assert "rchop_logic chop_s chop 1500" in lines
    assert any(line.startswith("vclrc clrc_s 0 dc 0 pwl(") for line in lines)


def test_garbled_or_missing_logic_printout_fails(tmp_path, monkeypatch):
    for text in ("", "100.0000 done\n", "1.0000 " + "0" * 52 + "\n2000.0000 done\n"):
        monkeypatch.setattr(logic_phases, "run", lambda folder, name, bench, text=text: text)
        with pytest.raises(measure.MeasureError):
            ota_ac.logic_changes(tmp_path)
    monkeypatch.setattr(ota_ac, "BITS", (1, 0))
    with pytest.raises(ota_ac.BenchError, match="held bits"):
        ota_ac.logic_changes(tmp_path)


def test_holds_take_the_summing_nodes_once_rst_opens(changes):
    assert "sum_p" not in ota_ac.held_nodes(ota_ac.held_gates(changes, "reset"))
    assert {"sum_p", "sum_n", "s1p", "s2n", "xint1.loop_ctrl"} <= set(ota_ac.held_nodes(ota_ac.held_gates(changes, "sense")))


# a loop with a known answer: the driver is a transconductance a(f) with output resistance
# ro, the load side a resistance zl, so the loop gain is a ro zl / (ro + zl)
def two_pole(frequency, dc=3000.0, first=1e3, second=3e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def injections(frequency, ro=2e5, zl=5e4):
    a = two_pole(frequency) * (ro + zl) / (ro * zl)
    k = ro * (a + 1 / zl)
    driven = -k / (1 + k)
    current_ratio = zl * (a + 1 / ro)
    into_load = 1 / (1 + current_ratio)
    return driven, into_load, two_pole(frequency)


def sweep(points=40):
    return [10 ** (1 + index / points) for index in range(9 * points + 1)]


def analytic_margin():
    crossover = sweep(4000)
    for frequency in crossover:
        if abs(two_pole(frequency)) < 1:
            return frequency, 180 + math.degrees(cmath.phase(two_pole(frequency)))


def test_middlebrook_recovers_a_known_loop():
    for frequency in (10.0, 1e6, 3e7, 1e9):
        driven, into_load, expected = injections(frequency)
        (gain,) = measure.middlebrook_loop_gain([measure.voltage_return(driven, 1.0)],
                                                [measure.current_return(into_load, 1.0)])
        assert abs(gain - expected) < 1e-6 * abs(expected)


def test_phase_margin_of_a_two_pole_loop():
    frequencies = sweep()
    crossover, margin = measure.phase_margin(frequencies, [two_pole(f) for f in frequencies])
    expected_crossover, expected_margin = analytic_margin()
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 40 < margin < 60


def test_phase_margin_rejects_what_it_cannot_judge():
    frequencies = sweep()
    with pytest.raises(measure.MeasureError, match="degrees"):
        measure.phase_margin(frequencies, [-two_pole(f) for f in frequencies])
    with pytest.raises(measure.MeasureError, match="still"):
        measure.phase_margin(frequencies, [two_pole(f, second=1e12) * 1e5 for f in frequencies])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies[:-1], [two_pole(f) for f in frequencies])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(list(reversed(frequencies)), [two_pole(f) for f in frequencies])
    assert measure.phase_margin(frequencies, [0.5 * two_pole(f) / 3000 for f in frequencies]) is None
    assert measure.phase_margin(frequencies, [-0.5j * two_pole(f) / 3000 for f in frequencies]) is None
    with pytest.raises(measure.MeasureError, match="rises"):
        measure.phase_margin(frequencies, [1j * f / 1e3 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 1e6))
                                           for f in frequencies])


def test_worst_margin_in_either_order():
    assert measure.worst_margin([(1e6, 70.0), None, (2e6, 55.0)]) == 55.0
    assert measure.worst_margin([(2e6, 55.0), (1e6, 70.0)]) == 55.0
    with pytest.raises(measure.MeasureError):
        measure.worst_margin([None, None])


def test_dc_gain():
    assert measure.dc_gain_db(-2000.0, 1.0) == pytest.approx(66.02, abs=0.01)
    assert measure.dc_gain_db(1.0, 0.5) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.dc_gain_db(1.0, 0.0)


def write(path, frequencies, vectors):
    with open(path, "w") as handle:
        for index, frequency in enumerate(frequencies):
            fields = []
            for vector in vectors:
                fields += [frequency, vector[index].real, frequency, vector[index].imag]
            handle.write(" ".join(f"{field:.12e}" for field in fields) + "\n")


def records(folder, differential, common, gain=3000.0):
    frequencies = sweep()
    for label, model in (("dm", differential), ("cm", common)):
        driven, current = [], []
        for frequency in frequencies:
            value, into_load, _ = injections(frequency, **model)
            driven.append(value)
            # ngspice gives the current through the series source, from the load side to the driver
            current.append(-into_load)
        if label == "dm":
            write(folder / "sense_fe_dmv.txt", frequencies, [driven, [value / gain for value in driven]])
            write(folder / "sense_fe_dmi.txt", frequencies, [current])
        else:
            write(folder / "sense_fe_cmv.txt", frequencies, [driven])
            write(folder / "sense_fe_cmi.txt", frequencies, [current])


def test_loop_figures_from_records(tmp_path):
    records(tmp_path, {}, {"ro": 1e5, "zl": 1e5})
    figures = ota_ac.loop_figures(tmp_path, "sense", "fe")
    expected = analytic_margin()
    assert figures["dm"][1] == pytest.approx(expected[1], abs=0.3)
    assert figures["cm"][1] == pytest.approx(expected[1], abs=0.3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3000), abs=0.01)


def test_loop_figures_fail_on_garbled_records(tmp_path):
    records(tmp_path, {}, {})
    text = (tmp_path / "sense_fe_cmi.txt").read_text().splitlines()
    (tmp_path / "sense_fe_cmi.txt").write_text("\n".join(text[:10] + ["1 2 x"] + text[11:]) + "\n")
    with pytest.raises(measure.MeasureError):
        ota_ac.loop_figures(tmp_path, "sense", "fe")
    (tmp_path / "sense_fe_cmi.txt").unlink()
    with pytest.raises(measure.MeasureError):
        ota_ac.loop_figures(tmp_path, "sense", "fe")


def test_echoed_needs_exactly_one_line():
    assert ota_ac.echoed("run_fe_p = 0.4 0.41 0.39\n", "run_fe_p") == [0.4, 0.41, 0.39]
    with pytest.raises(ota_ac.BenchError):
        ota_ac.echoed("run_fe_p = 0.4\nrun_fe_p = 0.5\n", "run_fe_p")
    with pytest.raises(ota_ac.BenchError):
        ota_ac.echoed("op_fe_p = nan?\n", "op_fe_p")
    with pytest.raises(ota_ac.BenchError):
        ota_ac.echoed("", "op_fe_p")


def raw_file(path, names, rows, points=None):
    header = ["Title: check", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_last_voltages_reads_the_last_point(tmp_path):
    names = [("time", "time"), ("v(sum_p)", "voltage"), ("xfe.loop_ctrl", "voltage"), ("vdd#branch", "current")]
    raw_file(tmp_path / "run.raw", names, [[0.0, 0.1, 0.2, 1e-3], [1e-9, 0.35, 0.28, 2e-3]])
    assert ota_ac.last_voltages(tmp_path / "run.raw") == {"sum_p": 0.35, "xfe.loop_ctrl": 0.28}


def test_last_voltages_fail_on_garbled_files(tmp_path):
    names = [("time", "time"), ("sum_p", "voltage")]
    raw_file(tmp_path / "short.raw", names, [[0.0, 0.1], [1e-9, 0.35]], points=3)
    with pytest.raises(ota_ac.BenchError, match="bytes"):
        ota_ac.last_voltages(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: check\nValues:\n0 0\n")
    with pytest.raises(ota_ac.BenchError, match="binary"):
        ota_ac.last_voltages(tmp_path / "text.raw")
    with pytest.raises(ota_ac.BenchError, match="cannot read"):
        ota_ac.last_voltages(tmp_path / "missing.raw")
