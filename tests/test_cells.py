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


def test_feedback_path_deck_holds_its_summing_nodes_through_the_front_end():
    switches = loop.fbpath_devices(("sg13_lv_nmos",))
    assert switches["xfe.xrstp"] == ("sum_p", "rst", "vcm_fe")
    assert switches["xfe.xrstn"] == ("sum_n", "rst", "vcm_fe")
    assert switches["xfe.xrsto"] == ("fe_p", "rst", "fe_n")
    pair = loop.fbpath_devices(("sg13_lv_pmos",))
    assert pair["xfe.xota.xmin1"][1] == "sum_p"
    assert pair["xfe.xota.xmib"][1] == "ib_fe"

    # no bench source, resistor or capacitor of the deck touches a summing node
    deck = (loop.ROOT / "benches" / "fbpath.sp").read_text().splitlines()[1:]
    for line in deck:
        words = line.lower().split()
        if words and words[0][0] in "rvceglib":
            assert not {"sum_p", "sum_n"} & set(words[1:3]), line


def test_feedback_path_deck_sets_the_loop_benchs_c_int_code():
    deck = (loop.ROOT / "benches" / "fbpath.sp").read_text().lower()
    for bit in range(loop.pins.CINT_BITS):
        high = "{vdd}"
        on = loop.CINT_CODE >> bit & 1
        assert f"vcint{bit}_q cint{bit}_q_s 0 {high if on else 0}\n" in deck
        assert f"vcint{bit}b cint{bit}b_s 0 {0 if on else high}\n" in deck


def test_pulse_windows_skip_the_ends_and_sort_by_bit():
    starts = loop.pulse_windows([1, 1, 0, 0, 1, 0], 500e-9, 31.25e-9)
    assert starts[1] == pytest.approx([531.25e-9, 2031.25e-9])
    assert starts[0] == pytest.approx([1031.25e-9, 1531.25e-9])


@pytest.mark.parametrize("bits", [[1, 0], [1, 2, 0], []])
def test_pulse_windows_reject_bad_records(bits):
    with pytest.raises(loop.measure.MeasureError):
        loop.pulse_windows(bits, 500e-9, 31.25e-9)


def test_electrode_follows_the_logic():
    # the logic fires up_n for a held 1 and up_p for a held 0
    assert loop.electrodes(1) == ("n", "p")
    assert loop.electrodes(0) == ("p", "n")
    with pytest.raises(loop.measure.MeasureError):
        loop.electrodes(2)
