import os
import subprocess
import sys

CASES = os.path.join(os.path.dirname(__file__), "cases")
CONVERTER = os.path.join(os.path.dirname(__file__), "..", "rtl", "gates2spice.py")


def convert(netlist, tmp_path):
    output = tmp_path / "cells.sp"
    done = subprocess.run([sys.executable, CONVERTER, str(netlist), str(output)], capture_output=True, text=True)
    return done, output


def test_known_netlist_maps_bits_to_pins_in_order(tmp_path):
    done, output = convert(os.path.join(CASES, "gates_small.v"), tmp_path)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert ".subckt sequencer_cells clk rst_n clr cmp int fb cds iso rst dump vdd vss" in text
    # out_vec[0] is dump and out_vec[7] is clr; a swapped order would show here
    assert "x_q0_ dump clk n_00_ rst_n vdd vss sg13g2_dfrbpq_1" in text
    assert "x_q7_ clr clk n_00_ rst_n vdd vss sg13g2_dfrbpq_1" in text
    assert ".subckt sg13g2_inv_1 " in text and ".subckt sg13g2_dfrbpq_1 " in text


def test_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "unknown_cell.v"
    with open(os.path.join(CASES, "gates_small.v")) as handle:
        netlist.write_text(handle.read().replace("sg13g2_inv_1 _1_", "sg13g2_nocell_1 _1_"))
    done, output = convert(netlist, tmp_path)
    assert done.returncode != 0
    assert "sg13g2_nocell_1" in done.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    done, output = convert(os.path.join(CASES, "no_such_netlist.v"), tmp_path)
    assert done.returncode != 0
    assert not output.exists()
