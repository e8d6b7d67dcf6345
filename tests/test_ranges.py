from pathlib import Path

import pytest

from bomvey_measure import ranges

CASES = Path(__file__).parent / "cases"


def test_table_holds_the_three_ranges():
    table = ranges.read()
    assert sorted(table) == ["h", "l", "m"]
    assert table["h"]["resistance"] == pytest.approx(80e3)
    assert table["m"]["capacitance"] == pytest.approx(4e-12)
    assert table["l"]["bias"] == pytest.approx(45e-6)
    assert table["l"]["full_scale"] == pytest.approx(20e-6)
    assert (table["m"]["range_h"], table["m"]["range_m"]) == (0, 1)


def test_each_range_keeps_the_swing_and_the_pole():
    # the swing at full scale and the channel pole are the same in every range
    table = ranges.read()
    swing = {name: row["resistance"]*row["full_scale"] for name, row in table.items()}
    pole = {name: row["resistance"]*row["capacitance"] for name, row in table.items()}
    assert max(swing.values()) == pytest.approx(min(swing.values()))
    assert max(pole.values()) == pytest.approx(min(pole.values()))


def test_missing_field_fails():
    with pytest.raises(ranges.RangeTableError, match="full_scale"):
        ranges.read(CASES / "ranges_missing_field.spice")


def test_garbled_value_fails():
    with pytest.raises(ranges.RangeTableError, match="not a number"):
        ranges.read(CASES / "ranges_garbled.spice")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ranges.RangeTableError):
        ranges.read(tmp_path / "none.spice")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* no ranges\n")
    with pytest.raises(ranges.RangeTableError, match="no ranges"):
        ranges.read(path)
