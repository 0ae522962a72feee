import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl"))
import cosim_wrapper  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import pins  # noqa: E402
from test_sequencer import FIXED, HALVES  # noqa: E402

VDD = 1.2
HALF = 15.625e-9
START = 234.375e-9   # first rising clock edge after reset
CINT = 0b1010011
CFB = 0b1001


def code_lines(prefix, code, bits):
    return [f"v{prefix}{index} {prefix}{index} 0 {VDD if code >> index & 1 else 0}" for index in range(bits)]


def run_cosim(tmp_path):
    library = ROOT / "build" / "sequencer.so"
    if shutil.which("ngspice") is None or not library.exists():
        pytest.fail("ngspice or build/sequencer.so is missing (make build)")
    shutil.copy(library, tmp_path / "sequencer.so")
    saved = " ".join(f"v({name})" for name in pins.OUTPUTS)
    deck = "\n".join([
        "* logic by d_cosim",
        f"vclock clock_source 0 pulse(0 {VDD} 15.625n 0.2n 0.2n 15.425n 31.25n)",
        "rclock clock_source clk 500",
        f"vreset rst_n 0 pwl(0 0 207.8n 0 208n {VDD})",
        f"vdecision decision 0 {VDD}",
        f"venable fb_en 0 {VDD}",
        *code_lines("cint", CINT, pins.CINT_BITS),
        *code_lines("cfb", CFB, pins.CFB_BITS),
        loop.cosim_lines(VDD),
        ".control",
        "tran 1n 2.3u",
        "set wr_singlescale",
        f"wrdata logic.txt {saved}",
        ".endc",
        ".end",
    ])
    (tmp_path / "logic.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    table = measure.read_singlescale(tmp_path / "logic.txt", list(pins.OUTPUTS))
    times = table["x"]

    def level(name, period, half):
        return int(measure.interpolate(times, table[name], START + (period * HALVES + half + 0.6) * HALF) > VDD / 2)
    return level


def test_every_output_reaches_its_pin(tmp_path):
    level = run_cosim(tmp_path)
    for period in (1, 2, 3):
        for name, expected in FIXED.items():
            assert [half for half in range(HALVES) if level(name, period, half)] == sorted(expected), (name, period)
        assert all(level("bit", period, half) for half in range(HALVES))
    for index in range(pins.CINT_BITS):
        assert level(f"cint{index}_q", 2, 5) == CINT >> index & 1, index
        assert level(f"cint{index}b", 2, 5) != CINT >> index & 1, index
    for index in range(pins.CFB_BITS):
        assert level(f"cfb{index}_q", 2, 20) == CFB >> index & 1, index
        assert level(f"cfb{index}b", 2, 20) != CFB >> index & 1, index


def test_port_order_follows_the_header():
    ports = cosim_wrapper.read_ports("VL_DATA(,out_0,31,0)\nVL_DATA(2,out_1,1,0)\n")
    names = [f"p{index}" for index in range(34)]
    order = cosim_wrapper.digital_order(ports, names, "out")
    assert order[:2] == ["p31", "p30"] and order[31] == "p0" and order[32:] == ["p33", "p32"]
    swapped = cosim_wrapper.digital_order(list(reversed(ports)), names, "out")
    assert swapped[:2] == ["p33", "p32"] and swapped[2] == "p31"


@pytest.mark.parametrize("text", ["", "VL_DATA(64,out_vec,48,0)\n", "VL_DATA(,out_0,31,0)\n", "VL_DATA(out_0)\n",
                                  "VL_DATA(,out_0,31,0)\nVL_DATA(2,out_7,1,0)\n"])
def test_bad_headers_fail(text):
    names = [f"p{index}" for index in range(34)]
    with pytest.raises(cosim_wrapper.PortError):
        cosim_wrapper.digital_order(cosim_wrapper.read_ports(text), names, "out")


def test_wrapper_splits_into_words():
    text = cosim_wrapper.wrapper()
    assert f"logic [{len(pins.OUTPUTS) - 1}:0] out_vec" in text
    assert "output logic [31:0] out_0" in text and "assign out_1 = out_vec[" in text
