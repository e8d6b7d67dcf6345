import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bomvey_measure.rawfile import RawFileError
from model import bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    subprocess.run(["openvaf", str(ROOT / "model" / "bomvey.va"), "-o",
                    str(folder / "bomvey.osdi")], check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"osdi {folder / 'bomvey.osdi'}\n")
    done = subprocess.run(["ngspice", "-b", str(CASES / "model_ports.cir")],
                          cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"^(\w+) = ([-+.\deE]+)\s*$", done.stdout, re.M))
    assert len(figures) == 3, done.stdout
    return {name: float(value) for name, value in figures.items()}


def test_transimpedance_is_the_network_resistance(printed):
    assert printed["transimpedance_1k"] == pytest.approx(80e3, rel=1e-3)


def test_y_port_follows_gm1_and_the_amplifier(printed):
    gm, gain, unity = 400e-6, 300, 30e6
    amplifier = gain/(1 + 1j*100e3*gain/unity)
    expected = abs(1/(gm*(1 + amplifier)))
    assert printed["y_port_100k"] == pytest.approx(expected, rel=1e-3)


def test_input_noise_has_its_flicker_corner(printed):
    assert printed["input_noise_100k"] == pytest.approx(math.sqrt(25e-24*(1 + 10e3/100e3)), rel=1e-3)


def test_missing_and_short_raw_files_fail(tmp_path):
    with pytest.raises(RawFileError):
        bench.raw(tmp_path, "core_dc.raw", 2)
    (tmp_path / "core_dc.raw").write_bytes(b"Title: cut\nDate: x\nPlotname: DC")
    with pytest.raises(RawFileError):
        bench.raw(tmp_path, "core_dc.raw", 2)


def test_a_missing_printed_current_fails():
    with pytest.raises(bench.BenchError):
        bench.echoed("quiescent_l = 1.7e-4\n", "quiescent_h")


def test_a_failing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    (tmp_path / "broken.sp").write_text("broken deck\nR1 a\n.control\nop\n.endc\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(bench.BenchError):
        bench.run("broken", run)


def test_noise_outside_the_sweep_fails():
    freq = np.logspace(4.5, 6, 16)
    with pytest.raises(bench.BenchError):
        bench.integrated_noise(freq, np.ones(freq.shape), 10e3, 1e6)
