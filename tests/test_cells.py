import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402


def test_device_count_stays_within_the_cap():
    assert loop.mos_count() <= 360


def test_feedback_stacks_hold_their_inner_gates_on_rails():
    devices = loop.hv_devices()
    for side in "pn":
        switch = f"xdut.xfb{side}"
        assert devices[f"{switch}.xup2"][1] == "xdut.vpr"
        assert devices[f"{switch}.xdn2"][1] == "xdut.vnr"
        assert devices[f"{switch}.xiso2"][1] == "xdut.vgn"
        # the stator side of each stack is the inner device
        assert devices[f"{switch}.xup2"][0] == devices[f"{switch}.xdn2"][0] == devices[f"{switch}.xiso2"][0]


def test_feedback_path_deck_lists_the_same_switches():
    devices = loop.fbpath_devices()
    assert devices["xfbp.xup1"] == ("xfbp.pu", "upb_p", "vhv")
    assert devices["xfbn.xdn1"] == ("xfbn.pd", "dnn_g", "vss")
    assert len([name for name in devices if name.startswith(("xfbp.", "xfbn."))]) == 12


def test_shim_order_follows_the_vl_data_lines(tmp_path):
    assert loop.shim_bits("/* x */\nVL_DATA(,out_vec,2,0)\nVL_DATA(8,out_top,1,0)\n") == [
        "out_vec[2]", "out_vec[1]", "out_vec[0]", "out_top[1]", "out_top[0]"]
    header = tmp_path / "outputs.h"
    bits = [f"VL_DATA(,out_vec,{loop.pins.WORD - 1},0)", f"VL_DATA(,out_top,{len(loop.pins.OUTPUTS) - loop.pins.WORD - 1},0)"]
    header.write_text("\n".join(bits) + "\n")
    order = loop.shim_order(header, loop.pins.OUTPUTS)
    assert order[0] == loop.pins.OUTPUTS[loop.pins.WORD - 1] and order[-1] == loop.pins.OUTPUTS[loop.pins.WORD]


def test_shim_order_rejects_garbled_or_short_headers(tmp_path):
    header = tmp_path / "outputs.h"
    for text in ("", "VL_DATA(,out_vec,0,3)\n", f"VL_DATA(,out_vec,{loop.pins.WORD - 1},0)\n"):
        header.write_text(text)
        with pytest.raises(loop.measure.MeasureError):
            loop.shim_order(header, loop.pins.OUTPUTS)
