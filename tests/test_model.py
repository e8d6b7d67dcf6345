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
    return run_case(compiled, "model_sections.cir", 14)


@pytest.fixture(scope="module")
def states(compiled):
    return run_case(compiled, "model_weights.cir", 24)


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
SWITCHES = {"m": (2.5e-3, 2e-12), "l": (5e-3, 4e-12)}
SWING_L = (1e-12, 2e-12, -3e-12, 4e-12, -5e-12)


def swing_capacitance(level):
    return sum(term*level**order for order, term in enumerate(SWING_L, start=1))


def switched_admittance(frequency, sections=("m", "l")):
    s = 2j*math.pi*frequency
    total = 0
    for section in sections:
        conductance, capacitance = SWITCHES[section]
        total += s*capacitance/(1 + s*capacitance/conductance)
    return total


def test_range_l_adds_both_sections_and_the_swing_capacitance(sections):
    expected = 0.5e-12 + 1e-12 + swing_capacitance(0.1) + 6e-12
    assert sections["capacitance_l_01"] == pytest.approx(expected, rel=1e-4)


def test_section_switches_lose_the_same_resistance_at_every_x_level(sections):
    for key, level in (("l_01", 0.1), ("l_05", 0.5)):
        shunt = 0.5e-12 + 1e-12 + swing_capacitance(min(level, 0.4))
        expected = 1/20e3 + 2j*math.pi*10e6*shunt + switched_admittance(10e6)
        assert sections[f"conductance_{key}"] == pytest.approx(expected.real, rel=1e-3)
        assert sections[f"susceptance_{key}"] == pytest.approx(expected.imag, rel=1e-3)
    assert sections["conductance_l_05"] - 1/20e3 == pytest.approx(
        sections["conductance_l_01"] - 1/20e3, rel=1e-3)


def test_swing_capacitance_keeps_its_edge_value_outside_the_span(sections):
    expected = 0.5e-12 + 1e-12 + swing_capacitance(0.4) + 6e-12
    assert sections["capacitance_l_05"] == pytest.approx(expected, rel=1e-4)


def test_range_m_adds_section_m_alone(sections):
    expected = 0.45e-12 + 0.5e-12*0.1 + 1.2e-12 + 2e-12
    assert sections["capacitance_m_01"] == pytest.approx(expected, rel=1e-4)
    shunt = 0.45e-12 + 0.5e-12*0.1 + 1.2e-12
    expected = 1/40e3 + 2j*math.pi*10e6*shunt + switched_admittance(10e6, ("m",))
    assert sections["conductance_m_01"] == pytest.approx(expected.real, rel=1e-3)
    assert sections["susceptance_m_01"] == pytest.approx(expected.imag, rel=1e-3)


def test_range_h_leaves_the_sections_off(sections):
    assert sections["capacitance_h_01"] == pytest.approx(0.4e-12 - 0.2e-13 + 1.5e-12, rel=1e-4)
    assert sections["conductance_h_01"] == pytest.approx(1/80e3, rel=1e-4)


def test_powered_down_network_is_the_always_on_section(sections):
    assert sections["capacitance_off_01"] == pytest.approx(sections["capacitance_h_01"], rel=1e-6)
    assert sections["conductance_off_01"] == pytest.approx(1/80e3, rel=1e-4)


# the pin states of tests/cases/model_weights.cir
STATES = {"h": 0, "h_range_m_high": 1, "m": 2, "l": 3, "half": 4, "off": 5}


@pytest.mark.parametrize("state, resistance, supply, output", [
    ("h", 80e3, 100e-6, 700),
    ("h_range_m_high", 80e3, 100e-6, 700),
    ("m", 40e3, 125e-6, 650),
    ("l", 20e3, 150e-6, 600),
])
def test_each_range_takes_its_own_parameter_set(states, state, resistance, supply, output):
    number = STATES[state]
    assert states[f"transimpedance_{number}"] == pytest.approx(resistance, rel=2e-3)
    assert states[f"supply_{number}"] == pytest.approx(supply, rel=1e-6)
    assert states[f"z_port_{number}"] == pytest.approx(output, rel=1e-3)


def test_a_pin_at_half_supply_blends_two_sets_equally(states):
    number = STATES["half"]
    assert states[f"supply_{number}"] == pytest.approx(0.5*(100e-6 + 150e-6), rel=1e-6)
    assert states[f"z_port_{number}"] == pytest.approx(0.5*(700 + 600), rel=1e-3)


def test_en_low_draws_no_supply_current(states):
    assert abs(states[f"supply_{STATES['off']}"]) < 1e-12


def test_en_low_leaves_z_high_impedance_and_y_without_signal(states):
    number = STATES["off"]
    assert states[f"z_port_{number}"] > 1e11
    assert states[f"transimpedance_{number}"] < 1e-3
    assert states[f"y_port_{number}"] == pytest.approx(10e3, rel=1e-3)


def test_a_range_table_without_range_l_fails(monkeypatch):
    row = {"range_h": 1, "range_m": 0, "resistance": 80e3, "capacitance": 2e-12,
           "bias": 15e-6, "full_scale": 5e-6}
    monkeypatch.setattr(bench.ranges, "read", lambda: {"h": row})
    with pytest.raises(bench.BenchError):
        bench.table()


def test_the_range_table_gives_bias_and_full_scale():
    table = bench.table()
    assert table["h"]["bias"] == pytest.approx(15e-6)
    assert table["m"]["bias"] == pytest.approx(30e-6)
    assert table["l"]["full_scale"] == pytest.approx(20e-6)


def test_a_range_table_without_range_m_fails(monkeypatch):
    row = {"range_h": 0, "range_m": 0, "resistance": 20e3, "capacitance": 8e-12,
           "bias": 45e-6, "full_scale": 20e-6}
    monkeypatch.setattr(bench.ranges, "read", lambda: {"h": row, "l": row})
    with pytest.raises(bench.BenchError):
        bench.table()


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


def test_each_range_counts_the_sections_it_switches_on():
    params = {"cn_h": 1e-12, "cn_m": 1.2e-12, "cn_l": 1.5e-12, "cs_m": 2e-12, "cs_l": 4e-12}
    assert bench.network_capacitance(params, "h") == pytest.approx(1e-12)
    assert bench.network_capacitance(params, "m") == pytest.approx(3.2e-12)
    assert bench.network_capacitance(params, "l") == pytest.approx(7.5e-12)


def test_swing_capacitance_recovers_the_polynomial():
    rise = 5e-6
    time = np.linspace(0, 2*rise, 4001)
    swing = 0.45 - 0.9*np.abs(time - rise)/rise
    rate = np.gradient(swing, time)
    terms = (0.7e-12, 0.1e-12, -0.3e-12, 0.2e-12, 0.0, 0.0)
    capacitance = np.polynomial.polynomial.polyval(swing, terms)
    leak = 1e-9*np.sin(3*swing)
    fitted = bench.swing_capacitance(time, swing, capacitance*rate + leak)
    assert fitted == pytest.approx(terms, abs=1e-16)


def test_switch_figures_come_from_the_fitted_conductance_and_its_spread():
    params = {"cs_m": 2e-12, "gs_m": 2e-3}
    quoted = bench.switched(params, {"m": (1.6e-3, 2.5e-3)}, "m")
    assert quoted["section_capacitance_m_pf"] == pytest.approx(2.0)
    assert quoted["switch_resistance_m_ohm"] == pytest.approx(500)
    assert quoted["switch_resistance_m_highest_ohm"] == pytest.approx(625)
    assert quoted["switch_resistance_m_lowest_ohm"] == pytest.approx(400)


def test_range_m_is_judged_and_quoted_as_the_others():
    assert bench.RANGES == ("h", "m", "l")
    assert [bench.PICK[name] for name in bench.RANGES] == [0, 1, 2]
    params = {f"{key}_m": 1.0 for key in ("gm", "fy", "ay", "beta", "k2", "k3", "fm", "km", "cy",
                                          "ny", "rx", "cx", "rn", "cn", "alpha", "rz", "lz", "rq",
                                          "sw", "fc", "iq")}
    params.update({f"cx{order}_m": 0.0 for order in range(1, bench.X_ORDER + 1)})
    params["cs_m"] = 2.0
    quoted = bench.quoted(params, "m")
    assert quoted["mirror_pole_m_mhz"] == pytest.approx(1e-6)
    assert quoted["network_capacitance_m_pf"] == pytest.approx(3e12)
