import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))
sys.path.insert(0, str(ROOT / "benches"))
import pins  # noqa: E402
import sequencer  # noqa: E402

PRINTOUT = """\
FAIL segment 1 period 0: rst high at 1-2, expected at 0-2
FAIL segment 3 period 12: up_p high at 16-31, expected at 16-30
periods = 800
open_periods = 265
pulses = 532
failures = 2
sequencer_tb done
/work/tb/sequencer_tb.sv:399: $finish called at 407768925000 (1fs)
"""

RESET_PRINTOUT = """\
FAIL case 4: chop unknown after reset
cases = 10
unknown_starts = 10
unknown_outputs = 1
sequencer_reset_tb done
"""


def read_counts(text, top="sequencer_tb"):
    return sequencer.counts(text, top, sequencer.BENCHES[top])


def test_counts_of_a_printout():
    assert read_counts(PRINTOUT) == {"periods": 800, "open_periods": 265, "pulses": 532, "failures": 2}
    assert read_counts(RESET_PRINTOUT, "sequencer_reset_tb") == {"cases": 10, "unknown_starts": 10,
                                                                 "unknown_outputs": 1}


def test_printout_cut_short_fails():
    with pytest.raises(sequencer.BenchError, match="last line"):
        read_counts(PRINTOUT.split("failures")[0])
    with pytest.raises(sequencer.BenchError, match="last line"):
        read_counts(RESET_PRINTOUT, "sequencer_tb")


@pytest.mark.parametrize("old, new, message", [
    ("failures = 2", "failures = 2x", "not a count"),
    ("failures = 2", "failures = -2", "not a count"),
    ("failures = 2", "failures =", "no failures"),
    ("pulses = 532\n", "pulses = 532\nfailures = 0\n", "twice"),
])
def test_garbled_printout_fails(old, new, message):
    with pytest.raises(sequencer.BenchError, match=message):
        read_counts(PRINTOUT.replace(old, new))


def test_figures_of_both_benches(monkeypatch, tmp_path):
    printouts = {"sequencer_tb": PRINTOUT, "sequencer_reset_tb": RESET_PRINTOUT}
    monkeypatch.setattr(sequencer, "run", lambda folder, top: printouts[top])
    found, notes = sequencer.figures(tmp_path)
    assert found == {"failures": 2, "periods": 800, "open_periods": 265, "pulses": 532,
                     "unknown_outputs": 1, "reset_cases": 10}
    assert len(notes) == 3 and all(note.startswith("# ") for note in notes)


def test_reset_test_with_a_known_start_fails(monkeypatch, tmp_path):
    printouts = {"sequencer_tb": PRINTOUT,
                 "sequencer_reset_tb": RESET_PRINTOUT.replace("unknown_starts = 10", "unknown_starts = 9")}
    monkeypatch.setattr(sequencer, "run", lambda folder, top: printouts[top])
    with pytest.raises(sequencer.BenchError, match="unknown outputs"):
        sequencer.figures(tmp_path)


def test_bench_that_does_not_compile_fails(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial $display(\"x\") endmodule\n")
    with pytest.raises(sequencer.BenchError, match="iverilog"):
        sequencer.run(tmp_path, "broken_tb", [broken])


def test_pin_indices_match_the_pin_list():
    text = pins.svh()
    indices = dict(re.findall(r"localparam int (\w+) = (\d+);", text))
    assert int(indices.pop("INPUTS")) == len(pins.INPUTS)
    assert int(indices.pop("OUTPUTS")) == len(pins.OUTPUTS)
    assert len(indices) == len(pins.OUTPUTS)
    assert indices["CHOP"] == str(pins.OUTPUTS.index("chop")) and indices["CLR"] == "0"
    for name, index in indices.items():
        assert pins.OUTPUTS[int(index)] == name.lower(), name
    for name, printed in re.findall(r"^\s+(\w+): return \"(\w+)\";", text, re.M):
        assert printed == name.lower()


def test_bench_drives_the_inputs_in_pin_order():
    text = (ROOT / "tb" / "sequencer_tb.sv").read_text()
    order = re.search(r"assign in_vec = \{([^}]*)\};", text).group(1).replace(" ", "").split(",")
    widths = {"cfb": pins.CFB_BITS, "cint": pins.CINT_BITS}
    expanded = []
    for name in reversed(order):
        expanded += [f"{name}{index}" for index in range(widths[name])] if name in widths else [name]
    assert expanded == pins.INPUTS
