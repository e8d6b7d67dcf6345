import pytest

from layout.spice import devices, number


def test_sizes(tmp_path):
    netlist = tmp_path / "sizes.spice"
    netlist.write_text(
        "* sizes\n.subckt sizes vdd vss a b top\n"
        "XMP1 a a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger\n"
        "XMN2 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2\n"
        "XR2 a b vss sky130_fd_pr__res_high_po w=0.69 l=53\n"
        "XC1 top b sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
        ".ends sizes\n"
    )
    device = devices(netlist)
    assert device["XMP1"].kind == "pfet_01v8"
    assert device["XMP1"].finger() == {"kind": "pfet_01v8", "w": 2.0, "l": 0.5}
    assert device["XMN2"].nf == 2
    assert device["XMN2"].finger() == {"kind": "nfet_01v8_lvt", "w": 10.0, "l": 0.15}
    assert device["XR2"].l == 53
    assert device["XC1"].nets == ["top", "b"]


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
