"""Bit order of the logic's two vectors, shared by the benches and the gate-to-SPICE converter."""

CINT_BITS = 7
CFB_BITS = 4

INPUTS = (
    ["clk", "rst_n", "decision", "fb_en"]
    + [f"cint{index}" for index in range(CINT_BITS)]
    + [f"cfb{index}" for index in range(CFB_BITS)]
)

OUTPUTS = (
    ["clr", "rst", "cm1", "cm1b", "cm2", "cm2b", "cds_s", "cds_r", "sns",
     "int_s", "int_sb", "int_r", "int_rb", "cmp", "iso", "isob",
     "up_p", "up_pb", "up_n", "up_nb", "dn_p", "dn_pb", "dn_n", "dn_nb",
     "bitd", "bitdb", "bit"]
    + [f"cint{index}_q" for index in range(CINT_BITS)]
    + [f"cint{index}b" for index in range(CINT_BITS)]
    + [f"cfb{index}_q" for index in range(CFB_BITS)]
    + [f"cfb{index}b" for index in range(CFB_BITS)]
    + ["pre"]
    + ["chop", "chopb", "clrb"]
)


def ports():
    """(vector bit, pin name) pairs, inputs first, each vector from bit 0."""
    return ([(f"in_vec[{index}]", name) for index, name in enumerate(INPUTS)]
            + [(f"out_vec[{index}]", name) for index, name in enumerate(OUTPUTS)])


def svh():
    """SystemVerilog header of the output indices and their names, included by the testbenches."""
    lines = ["// written by rtl/pins.py from its pin lists",
             f"localparam int INPUTS = {len(INPUTS)};", f"localparam int OUTPUTS = {len(OUTPUTS)};", ""]
    lines += [f"localparam int {name.upper()} = {index};" for index, name in enumerate(OUTPUTS)]
    lines += ["", "function automatic string pin_name(input int pin);", "  case (pin)"]
    lines += [f'    {name.upper()}: return "{name}";' for name in OUTPUTS]
    lines += ["  endcase", '  return $sformatf("out_vec[%0d]", pin);', "endfunction", ""]
    return "\n".join(lines)
