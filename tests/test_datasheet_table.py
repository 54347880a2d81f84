import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_table  # noqa: E402

SPECS = {"inl": (None, 3.0, "mV", "", False), "buffer_gain": (0.98, None, "", "", False),
         "ripple_error": (None, 1.0, "mV", "", False)}


def rows(*values):
    return [{"row": row, "where": where, "value": value, "unit": "mV"} for row, where, value in values]


def cells(text, row):
    lines = text.split("\n")
    start = lines.index(f"   * - {row}")
    return [line.strip()[2:] for line in lines[start + 1:start + 8]]


def test_min_typical_and_max_in_both_orders():
    forward = rows(("inl", "tt", "1.4"), ("inl", "ss_cold", "2.5"), ("inl", "ff_hot", "0.9"))
    for entries in (forward, forward[::-1]):
        got = cells(datasheet_table.table([("run A", entries)], SPECS), "inl")
        assert got[:4] == ["0.9", "1.4", "2.5", "at most 3"]
        assert got[5:] == ["extracted array", "run A"]


def test_samples_and_temperatures_count_for_their_corner():
    entries = rows(("inl", "tt sample 1", "1.2"), ("inl", "tt sample 2", "1.3"), ("inl", "ss_cold temp=85", "2.0"))
    got = cells(datasheet_table.table([("run A", entries)], SPECS), "inl")
    assert got[:3] == ["1.2", "1.2, 1.3", "2"]


def test_first_run_named_wins_and_missing_rows_say_so():
    first = rows(("inl", "tt", "1.0"))
    second = rows(("inl", "tt", "9.0"), ("buffer_gain", "tt", "0.99"))
    text = datasheet_table.table([("run A", first), ("run B", second)], SPECS)
    assert cells(text, "inl")[1] == "1" and cells(text, "inl")[6] == "run A"
    assert cells(text, "buffer_gain")[3] == "at least 0.98" and cells(text, "buffer_gain")[6] == "run B"
    assert cells(text, "ripple_error")[0] == "no figure"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name,figure\ninl,1.0\n")
    with pytest.raises(SystemExit):
        datasheet_table.read_values(garbled)
