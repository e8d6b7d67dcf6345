import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bomvey_measure.cli import main

ROOT = Path(__file__).parent.parent
from simulate import run_ngspice
LINE = re.compile(r"^([\w.]+) = (-?\d+(\.\d+)?(e[-+]\d+)?)$")


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cli")
    for deck in ("thd_two_tones.cir", "loop_negative.cir",
                 "loop_low_gain.cir", "bandwidth_two_plots.cir"):
        run_ngspice(deck, folder)
    return folder


def figures(capsys, argv):
    """Run the command; return its exit code and {name: value}."""
    code = main([str(a) for a in argv])
    out = capsys.readouterr().out
    found = {}
    for line in out.splitlines():
        match = LINE.match(line)
        assert match, f"not a 'name = number' line: {line!r}"
        found[match[1]] = float(match[2])
    return code, found


def test_thd(raws, capsys):
    raw = raws / "thd_two_tones.raw"
    common = ["--vector", "v(z)", "--f0", "100e3", "--periods", "20"]
    code, out = figures(capsys, ["thd", raw, *common, "--start", "0"])
    assert code == 0 and out.keys() == {"thd_dbc"}
    assert out["thd_dbc"] == pytest.approx(-40, abs=0.05)
    code, out = figures(capsys, ["thd", raw, *common, "--start", "1",
                                 "--name", "thd_h", "--details"])
    assert code == 0
    assert out["thd_h"] == pytest.approx(-30.46, abs=0.05)
    assert out["thd_h_fundamental"] == pytest.approx(1, rel=1e-3)
    assert out["thd_h_h3_dbc"] == pytest.approx(-30.46, abs=0.05)


def test_loop_two_cases(raws, capsys):
    code, out = figures(capsys, [
        "loop", raws / "loop_negative.raw", "--voltage", "v(x)",
        "--current", "i(vi)", "--at", "300e3", "--cases", "h,l",
        "--prefix", "loop_ycg."])
    assert code == 0
    # analytic: p2 = 1 MHz: PM 51.90 deg at 0.7862 MHz; p2 = 3 MHz: 72.43 deg
    assert out["loop_ycg.phase_margin_deg_h"] == pytest.approx(51.90, abs=0.1)
    assert out["loop_ycg.crossover_mhz_h"] == pytest.approx(0.7862, rel=2e-3)
    assert out["loop_ycg.gain_db_at_h"] == pytest.approx(10.083, abs=0.01)
    assert out["loop_ycg.phase_margin_deg_l"] == pytest.approx(72.43, abs=0.1)
    assert out["loop_ycg.phase_margin_deg"] == out[
        "loop_ycg.phase_margin_deg_h"]


def test_loop_single_case_from_two_files(raws, tmp_path, capsys):
    # plots 0 and 1 of the deck's file, split into two files
    blob = (raws / "loop_negative.raw").read_bytes()
    starts = [m.start() for m in re.finditer(rb"Title:", blob)]
    (tmp_path / "run1.raw").write_bytes(blob[starts[0]:starts[1]])
    (tmp_path / "run2.raw").write_bytes(blob[starts[1]:starts[2]])
    code, out = figures(capsys, [
        "loop", tmp_path / "run1.raw", tmp_path / "run2.raw",
        "--voltage", "v(x)", "--current", "i(vi)"])
    assert code == 0
    assert out.keys() == {"phase_margin_deg", "crossover_mhz"}
    assert out["phase_margin_deg"] == pytest.approx(51.90, abs=0.1)


def test_bandwidth_is_the_smallest_of_the_ratio(raws, capsys):
    raw = raws / "bandwidth_two_plots.raw"
    code, out = figures(capsys, ["bandwidth", raw, "--output", "v(z)",
                                 "--input", "v(x)"])
    assert code == 0
    assert out == {"bandwidth_mhz": pytest.approx(0.5, rel=2e-3)}


@pytest.mark.parametrize("argv, message", [
    (["thd", "absent.raw", "--vector", "v(z)", "--f0", "1e5",
      "--periods", "20"], "cannot read"),
    (["thd", "thd_two_tones.raw", "--vector", "v(q)", "--f0", "1e5",
      "--periods", "20", "--start", "0"], "v\\(q\\)"),
    (["thd", "thd_two_tones.raw", "--vector", "v(z)", "--f0", "1e5",
      "--periods", "20"], "--start"),
    (["thd", "thd_two_tones.raw", "--vector", "v(z)", "--f0", "1e5",
      "--periods", "30", "--start", "0"], "shorter"),
    (["loop", "loop_low_gain.raw", "--voltage", "v(x)",
      "--current", "i(vi)"], "starts"),
    (["loop", "loop_negative.raw", "--voltage", "v(x)",
      "--current", "i(vi)", "--at", "1e12"], "outside"),
    (["loop", "thd_two_tones.raw", "--voltage", "v(z)",
      "--current", "v(z)"], "frequency"),
    (["bandwidth", "loop_negative.raw", "--output", "v(z)"], "v\\(z\\)"),
])
def test_errors_print_no_figure(raws, capsys, monkeypatch, argv, message):
    monkeypatch.chdir(raws)
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


def test_module_entry(raws):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run(
        [sys.executable, "-m", "bomvey_measure", "bandwidth",
         str(raws / "bandwidth_two_plots.raw"), "--output", "v(z)",
         "--input", "v(x)"], capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    assert LINE.match(done.stdout.strip())
    done = subprocess.run(
        [sys.executable, "-m", "bomvey_measure", "bandwidth",
         str(raws / "absent.raw"), "--output", "v(z)"],
        capture_output=True, text=True, env=env)
    assert done.returncode != 0 and done.stdout == ""
    assert "error" in done.stderr
