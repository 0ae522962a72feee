import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import netlist  # noqa: E402

CELLS = """.subckt inner a b vdd vss
xn b a vss vss sg13_lv_nmos w=1u l=0.13u
xp b a vdd vdd sg13_lv_pmos w=2u l=0.13u
xh b a vss vss sg13_hv_nmos w=1u l=0.6u
.ends inner
.subckt top in out vdd vss
xone in mid vdd vss inner
xtwo mid out
+ vdd vss inner
.ends top
"""


def test_devices_flatten_with_parent_nets(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    subcircuits = netlist.read_subcircuits([path])
    found = netlist.find_devices(subcircuits, "top", "xdut", {"sg13_hv_nmos"}, {"in": "a_in", "vss": "0"})
    # drain, gate, source of the hv device in each instance, ports resolved to the parent's nets
    assert found == {"xdut.xone.xh": ("xdut.mid", "a_in", "0"), "xdut.xtwo.xh": ("xdut.out", "xdut.mid", "0")}
    every = netlist.find_devices(subcircuits, "top", "xdut", {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"})
    assert len(every) == 6


def test_wrong_port_count_fails(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS.replace("xone in mid vdd vss inner", "xone in mid vdd inner"))
    with pytest.raises(netlist.NetlistError):
        netlist.find_devices(netlist.read_subcircuits([path]), "top", "xdut", {"sg13_hv_nmos"})


def test_unterminated_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS.replace(".ends top\n", ""))
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits([path])


def test_bench_deck_instances_resolve_to_its_own_nets(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    deck = tmp_path / "bench.sp"
    deck.write_text("x title line that is not an instance\nvdd vdd 0 1.2\nxa in out vdd 0 inner\n.end\n")
    subcircuits = netlist.read_subcircuits([cells, deck], top="bench")
    found = netlist.find_devices(subcircuits, "bench", "", {"sg13_hv_nmos"})
    assert found == {"xa.xh": ("out", "in", "0")}


def test_statements_join_continuations_and_drop_comments():
    text = "* cells\nxa in out\n+ vdd vss inner $ the buffer\n\n  * indented note\nr1 a b 1k\n"
    assert netlist.statements(text, "text") == ["xa in out vdd vss inner", "r1 a b 1k"]
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.statements("+ vdd vss inner\n", "text")


def test_definitions_keep_the_lines_as_written():
    lines = netlist.statements(CELLS + "vdd vdd 0 1.2\n", "text")
    found, outside = netlist.definitions(lines, "text")
    header, body = found["top"]
    assert header == [".subckt", "top", "in", "out", "vdd", "vss"]
    assert body == ["xone in mid vdd vss inner", "xtwo mid out vdd vss inner"]
    assert found["inner"][1][0] == "xn b a vss vss sg13_lv_nmos w=1u l=0.13u"
    assert outside == ["vdd vdd 0 1.2"]
    again, _ = netlist.definitions(lines + netlist.statements(CELLS, "text"), "text")
    assert again == found


@pytest.mark.parametrize("text, message", [
    (CELLS + ".subckt top a b\nr1 a b 1\n.ends top\n", "two different"),
    (CELLS.replace(".ends inner\n", ""), "no .ends"),
    (CELLS.replace(".ends top\n", ""), "no .ends"),
    (".ends top\n" + CELLS, "without"),
])
def test_definitions_reject_broken_subcircuits(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.definitions(netlist.statements(text, "text"), "text")


def test_header_and_element_split():
    assert netlist.split_header([".subckt", "ota", "inp", "inn", "params:", "units=14", "comp=0"]) == \
        (["inp", "inn"], ["units=14", "comp=0"])
    assert netlist.split_element("xota sum_p Sum_n OUT ota_FE units=14") == \
        ("xota", ["sum_p", "Sum_n", "OUT"], "ota_fe", ["units=14"])
    with pytest.raises(netlist.NetlistError):
        netlist.split_element("xota units=14")
