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
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    subprocess.run(["openvaf", str(ROOT / "model" / "bomvey.va"), "-o",
                    str(folder / "bomvey.osdi")], check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"osdi {folder / 'bomvey.osdi'}\n")
    return folder


def run_case(folder, name, count):
    done = subprocess.run(["ngspice", "-b", str(CASES / name)],
                          cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"^(\w+) = ([-+.\deE]+)\s*$", done.stdout, re.M))
    assert len(figures) == count, done.stdout
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def printed(compiled):
    return run_case(compiled, "model_ports.cir", 3)


@pytest.fixture(scope="module")
def sections(compiled):
    return run_case(compiled, "model_sections.cir", 9)


def test_transimpedance_is_the_network_resistance(printed):
    assert printed["transimpedance_1k"] == pytest.approx(80e3, rel=1e-3)


def test_y_port_follows_gm1_and_the_amplifier(printed):
    gm, gain, unity = 400e-6, 300, 30e6
    amplifier = gain/(1 + 1j*100e3*gain/unity)
    expected = abs(1/(gm*(1 + amplifier)))
    assert printed["y_port_100k"] == pytest.approx(expected, rel=1e-3)


def test_input_noise_has_its_flicker_corner(printed):
    assert printed["input_noise_100k"] == pytest.approx(math.sqrt(25e-24*(1 + 10e3/100e3)), rel=1e-3)


# the parameters of tests/cases/model_sections.cir
SWITCHES = {"m": (2e-3, 0.02, 0.04, 9e-3, -0.04, 0.035, 2e-12),
            "l": (4e-3, 0.02, 0.04, 18e-3, -0.04, 0.035, 4e-12)}
SWING_L = (1e-12, 2e-12, -3e-12, 4e-12, -5e-12)


def swing_capacitance(level):
    return sum(term*level**order for order, term in enumerate(SWING_L, start=1))


def switched_admittance(level, frequency):
    s = 2j*math.pi*frequency
    total = 0
    for gn, vn, sn, gp, vp, sp, capacitance in SWITCHES.values():
        channel = gn*sn*np.logaddexp(0, (vn - level)/sn) + gp*sp*np.logaddexp(0, (level - vp)/sp)
        total += s*capacitance/(1 + s*capacitance/channel)
    return total


def test_range_l_adds_both_sections_and_the_swing_capacitance(sections):
    expected = 0.5e-12 + 1e-12 + swing_capacitance(0.1) + 6e-12
    assert sections["capacitance_l_01"] == pytest.approx(expected, rel=1e-4)


def test_section_switches_lose_with_their_channel_resistance(sections):
    for key, level in (("l_01", 0.1), ("l_05", 0.5)):
        shunt = 0.5e-12 + 1e-12 + swing_capacitance(min(level, 0.4))
        expected = (1/20e3 + 2j*math.pi*10e6*shunt + switched_admittance(level, 10e6))
        assert sections[f"conductance_{key}"] == pytest.approx(expected.real, rel=1e-3)
        assert sections[f"susceptance_{key}"] == pytest.approx(expected.imag, rel=1e-3)


def test_swing_capacitance_keeps_its_edge_value_outside_the_span(sections):
    expected = 0.5e-12 + 1e-12 + swing_capacitance(0.4) + 6e-12
    assert sections["capacitance_l_05"] == pytest.approx(expected, rel=1e-4)


def test_range_h_leaves_the_sections_off(sections):
    assert sections["capacitance_h_01"] == pytest.approx(0.4e-12 - 0.2e-13 + 1.5e-12, rel=1e-4)
    assert sections["conductance_h_01"] == pytest.approx(1/80e3, rel=1e-4)


def test_a_range_table_without_range_l_fails(monkeypatch):
    row = {"range_h": 1, "range_m": 0, "resistance": 80e3, "capacitance": 2e-12,
           "bias": 15e-6, "full_scale": 5e-6}
    monkeypatch.setattr(bench.ranges, "read", lambda: {"h": row})
    with pytest.raises(bench.BenchError):
        bench.table()


def test_the_range_table_gives_bias_and_full_scale():
    table = bench.table()
    assert table["h"]["bias"] == pytest.approx(15e-6)
    assert table["l"]["full_scale"] == pytest.approx(20e-6)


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
