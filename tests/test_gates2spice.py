import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "rtl"))
import pins  # noqa: E402

CONVERTER = os.path.join(os.path.dirname(__file__), "..", "rtl", "gates2spice.py")


def small_netlist(tmp_path, cell="sg13g2_inv_1"):
    """A gate netlist of the logic's ports: one inverter of rst_n and a flop on every output bit."""
    inputs, outputs = len(pins.INPUTS), len(pins.OUTPUTS)
    top = outputs - pins.WORD
    lines = [
        "module sequencer(in_vec, out_vec, out_top);",
        f"  input [{inputs - 1}:0] in_vec;",
        f"  wire [{inputs - 1}:0] in_vec;",
        f"  output [{pins.WORD - 1}:0] out_vec;",
        f"  wire [{pins.WORD - 1}:0] out_vec;",
        f"  output [{top - 1}:0] out_top;",
        f"  wire [{top - 1}:0] out_top;",
        "  wire _00_;",
        f"  {cell} _1_ (.A(in_vec[1]), .Y(_00_));",
    ]
    for index in range(outputs):
        lines.append(f"  sg13g2_dfrbpq_1 _q{index}_ (.CLK(in_vec[0]), .D(_00_), .Q({pins.output_bit(index)}), .RESET_B(in_vec[1]));")
    lines.append("endmodule")
    path = tmp_path / "gates.v"
    path.write_text("\n".join(lines) + "\n")
    return path


def convert(netlist, tmp_path):
    output = tmp_path / "cells.sp"
    done = subprocess.run([sys.executable, CONVERTER, str(netlist), str(output)], capture_output=True, text=True)
    return done, output


def test_known_netlist_maps_bits_to_pins_in_order(tmp_path):
    done, output = convert(small_netlist(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert f".subckt sequencer_cells {' '.join(pins.INPUTS)} {' '.join(pins.OUTPUTS)} vdd vss" in text
    assert pins.INPUTS[:2] == ["clk", "rst_n"]
    # out_vec[0] is clr and out_vec[1] is rst; a swapped order would show here
    assert "x_q0_ clr clk n_00_ rst_n vdd vss sg13g2_dfrbpq_1" in text
    assert "x_q1_ rst clk n_00_ rst_n vdd vss sg13g2_dfrbpq_1" in text
    # the first bit of the second output port is the 33rd output
    assert f"x_q{pins.WORD}_ {pins.OUTPUTS[pins.WORD]} clk n_00_ rst_n vdd vss sg13g2_dfrbpq_1" in text
    assert ".subckt sg13g2_inv_1 " in text and ".subckt sg13g2_dfrbpq_1 " in text


def test_inner_net_named_as_a_pin_is_renamed(tmp_path):
    path = small_netlist(tmp_path)
    path.write_text(path.read_text().replace("_00_", "cds_r"))
    done, output = convert(path, tmp_path)
    assert done.returncode == 0, done.stderr
    assert "x_q0_ clr clk i_cds_r rst_n vdd vss sg13g2_dfrbpq_1" in output.read_text()


def test_unknown_cell_fails(tmp_path):
    done, output = convert(small_netlist(tmp_path, cell="sg13g2_nocell_1"), tmp_path)
    assert done.returncode != 0
    assert "sg13g2_nocell_1" in done.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    done, output = convert(tmp_path / "no_such_netlist.v", tmp_path)
    assert done.returncode != 0
    assert not output.exists()


def test_port_width_mismatch_fails(tmp_path):
    path = small_netlist(tmp_path)
    path.write_text(path.read_text().replace(f"[{len(pins.INPUTS) - 1}:0]", "[1:0]"))
    done, output = convert(path, tmp_path)
    assert done.returncode != 0
    assert not output.exists()
