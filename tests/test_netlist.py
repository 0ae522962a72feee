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
