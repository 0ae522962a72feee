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
