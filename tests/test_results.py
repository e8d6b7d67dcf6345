import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "results", Path(__file__).parent.parent / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

HEADER = "row,where,value,unit,netlist\n"


def csv_file(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_worst_corner_in_either_order(tmp_path):
    spec = {"name": "thd", "max": -40, "unit": "dBc"}
    lines = ["thd,tt,-53.2,dBc,schematic", "thd,ss_hot,-41.5,dBc,schematic",
             "thd,ss_cold,-48.0,dBc,schematic"]
    forward = results.figure(spec, results.values(csv_file(tmp_path, lines))["thd"])
    backward = results.figure(spec, results.values(csv_file(tmp_path, lines[::-1]))["thd"])
    assert forward == backward == ("-53.2 dBc", "-41.5 dBc (ss_hot)")


def test_lower_limit_takes_the_smallest():
    spec = {"name": "pm", "min": 45, "unit": "deg"}
    found = [("tt", 70.0), ("ff_hot", 66.7), ("ss_cold", 80.0)]
    assert results.figure(spec, found) == ("70 deg", "66.7 deg (ff_hot)")
    assert results.figure(spec, found[::-1]) == ("70 deg", "66.7 deg (ff_hot)")


def test_two_sided_limit_takes_the_nearest_edge():
    spec = {"name": "model", "min": -3, "max": 3, "unit": "dB"}
    found = [("tt", 0.5), ("ss_cold", -2.9), ("ss_hot", 2.0)]
    assert results.figure(spec, found)[1] == "-2.9 dB (ss_cold)"
    assert results.figure(spec, found[::-1])[1] == "-2.9 dB (ss_cold)"


def test_samples_give_the_spread_of_the_worst_corner(tmp_path):
    spec = {"name": "thd_mc", "max": -40, "unit": "dBc", "samples": 30}
    lines = ["thd_mc,ss_cold sample 1,-45.2,dBc,schematic",
             "thd_mc,ss_cold sample 2,-51.4,dBc,schematic",
             "thd_mc,ss_hot sample 1,-48.3,dBc,schematic",
             "thd_mc,ss_hot sample 2,-50.5,dBc,schematic"]
    found = results.values(csv_file(tmp_path, lines))["thd_mc"]
    assert results.figure(spec, found) == ("", "-51.4 to -45.2 dBc (ss_cold)")


def test_three_sigma_pair_at_the_typical_corner(tmp_path):
    spec = {"name": "beta", "min": -2, "max": 2, "unit": "%", "samples": 30}
    lines = ['beta,"tt, 3sigma of 30 samples",1.4,%,schematic',
             'beta,"tt, 3sigma of 30 samples",-1.14,%,schematic']
    found = results.values(csv_file(tmp_path, lines))["beta"]
    assert results.figure(spec, found) == ("-1.14 to 1.4 %", "")


def test_values_at_a_swept_parameter_keep_the_worst():
    spec = {"name": "thd_offset", "max": -40, "unit": "dBc"}
    found = [("ss_hot", -48.1), ("ss_hot", -47.7), ("tt", -53.0)]
    assert results.figure(spec, found) == ("-53 dBc", "-47.7 dBc (ss_hot)")


@pytest.mark.parametrize("lines", [
    ["thd,tt,abc,dBc,schematic"],
    ["thd,tt,nan,dBc,schematic"],
    ["thd,tt,-50"],
])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(results.ResultsError):
        results.values(csv_file(tmp_path, lines))


def test_missing_or_headless_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.values(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("thd,tt,-50,dBc,schematic\n")
    with pytest.raises(results.ResultsError):
        results.values(bad)


def test_row_without_an_extracted_value_fails():
    with pytest.raises(results.ResultsError, match="thd"):
        results.table([{"name": "thd", "max": -40}], {}, {})


def test_page_is_written_between_its_markers_only(tmp_path):
    page = tmp_path / "README.md"
    page.write_text(f"intro\n{results.BEGIN}\nold table\n{results.END}\noutro\n")
    results.write(page, "new table")
    assert page.read_text() == f"intro\n{results.BEGIN}\nnew table\n{results.END}\noutro\n"
    page.write_text("no markers\n")
    with pytest.raises(results.ResultsError):
        results.write(page, "new table")


def test_macro_table_names_each_macro_and_its_rows(tmp_path):
    specs = [{"name": "function_pair_typical", "max": 5, "unit": "%", "about": "pair error"},
             {"name": "iq_phase", "max": 1, "unit": "deg", "samples": 30}]
    lines = ["function_pair_typical,tt,1.4,%,configured",
             "iq_phase,tt sample 1,0.2,deg,configured", "iq_phase,ss_hot sample 1,0.4,deg,configured"]
    found = results.values(csv_file(tmp_path, lines))
    text = results.macro_table([("signoff/iq.toml", specs, found)])
    assert "| iq | pair error | at most 5 % | 1.4 % |  |" in text
    assert "| iq | iq_phase | at most 1 deg | 0.2 to 0.2 deg | 0.4 to 0.4 deg (ss_hot) |" in text


def test_macro_table_needs_every_row(tmp_path):
    found = results.values(csv_file(tmp_path, ["other,tt,1,%,configured"]))
    with pytest.raises(results.ResultsError):
        results.macro_table([("signoff/top.toml", [{"name": "function_top_typical", "max": 5}], found)])
