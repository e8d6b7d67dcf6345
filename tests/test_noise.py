import math

import pytest

from bomvey_measure.noise import device_totals, group_shares
from simulate import run_ngspice
from test_cli import figures

BOLTZMANN = 1.380649e-23


def test_totals_skip_components():
    names = ["onoise_r.x1.rbody", "onoise_r.x1.rbody_thermal",
             "onoise.m.x2.m1", "onoise.m.x2.m1.id", "onoise.m.x2.m1.1overf",
             "onoise_spectrum", "inoise_spectrum"]
    values = [3.0, 3.0, 1.0, 0.75, 0.25, 4.0, 9.0]
    assert device_totals(names, values) == {"r.x1.rbody": 3.0, "m.x2.m1": 1.0}


def test_shares_in_either_order():
    names = ["onoise_r.xa.r1", "onoise_r.xb.r2", "onoise_r.xc.r3"]
    groups = [("first", "xa."), ("second", "xb.")]
    forward = group_shares(names, [1.0, 3.0, 0.0], groups)
    backward = group_shares(names[::-1], [0.0, 3.0, 1.0], groups)
    assert forward == backward == {"first": 0.25, "second": 0.75, "other": 0.0}


def test_group_without_devices_has_no_share():
    names = ["onoise_r.xa.r1", "onoise_r.xb.r2"]
    groups = [("first", "xa."), ("absent", "xz.")]
    shares = group_shares(names, [1.0, 3.0], groups)
    assert shares == {"first": 0.25, "other": 0.75}
    assert group_shares(names[:1], [2.0], groups) == {"first": 1.0}


def test_shares_reject_bad_input():
    with pytest.raises(ValueError):
        group_shares(["onoise_spectrum"], [1.0], [])
    with pytest.raises(ValueError):
        group_shares(["onoise_r1"], [-1.0], [])
    with pytest.raises(ValueError):
        group_shares(["onoise_r1"], [0.0], [])


def test_divider(tmp_path, capsys):
    run_ngspice("noise_divider.cir", tmp_path)
    raw = tmp_path / "noise_divider.raw"
    code, out = figures(capsys, ["noise", raw, "--group", "upper=r1",
                                 "--group", "lower=r2", "--require", "upper",
                                 "--scale", "1e9"])
    assert code == 0

    # only R1 makes noise, and the input sees it through no gain: 4kTR1
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3) * 1e9
    assert out["current_parthz"] == pytest.approx(expected, rel=0.01)
    assert out["share_upper_pct"] == pytest.approx(100, abs=0.1)
    # R2 is noiseless, so ngspice lists no contribution of it and it gets no share
    assert "share_lower_pct" not in out

    code, out = figures(capsys, ["noise", raw, "--group", "upper=r1",
                                 "--group", "lower=r2", "--require", "lower"])
    assert code == 1 and out == {}

    # a group whose devices are not in the plot prints nothing and cannot be required
    code, out = figures(capsys, ["noise", raw, "--group", "upper=r1",
                                 "--group", "absent=xnone", "--scale", "1e9"])
    assert code == 0 and "share_absent_pct" not in out
    code, out = figures(capsys, ["noise", raw, "--group", "upper=r1",
                                 "--group", "absent=xnone", "--require", "absent"])
    assert code == 1 and out == {}


def test_missing_file(tmp_path, capsys):
    code, out = figures(capsys, ["noise", tmp_path / "none.raw"])
    assert code == 1 and out == {}
