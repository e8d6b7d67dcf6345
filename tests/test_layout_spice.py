from pathlib import Path

import pytest

from layout.spice import devices, number

TRIAL = Path(__file__).parent.parent / "layout" / "trial" / "layout_trial.spice"


def test_trial_sizes():
    device = devices(TRIAL)
    assert device["XMP1"].kind == "pfet_01v8"
    assert device["XMP1"].finger() == {"kind": "pfet_01v8", "w": 2.0, "l": 0.5}
    assert device["XMN2"].nf == 1
    assert device["XR2"].l == 53
    assert device["XC1"].nets == ["cap_top", "out_b"]


def test_continuation_and_subcircuit(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(
        ".subckt one a b\nX1 a b sky130_fd_pr__res_high_po w=0.69 l=8\n.ends\n"
        ".subckt two a b vdd\nXM1 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt\n+ w=40 l=1 nf=4\n"
        "Xinner a b one\n.ends two\n"
    )
    device = devices(netlist, "two")
    assert list(device) == ["XM1"]
    assert device["XM1"].finger() == {"kind": "pfet_01v8_lvt", "w": 10.0, "l": 1.0}


def test_number():
    assert number("2.5") == 2.5
    assert number("3u") == pytest.approx(3e-6)
    assert number("1meg") == 1e6
    with pytest.raises(ValueError):
        number("w")
