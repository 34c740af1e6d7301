import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "scripts/crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """ota tt: gain_min_db=56.865, sign=1
row ota_sign, met on the schematic: 1 (at least 1) at tt; 5 values from 1 to 1
row ota_gain, missed on the schematic: 51.8612 dB (at least 60) at ss_hot; 5 values from 51.861 to 59.084, 5 outside
row gain_margin_mismatch, met on the schematic: 13.1808 dB (at least 10) at ff_cold iload=2m vdd=1.8 sample 25; 90 values
Not a sign-off.
"""


def test_rows_read_with_value_unit_and_status():
    rows = crossings.parse_rows(OUTPUT)
    assert [r["name"] for r in rows] == ["ota_sign", "ota_gain", "gain_margin_mismatch"]
    assert [r["missed"] for r in rows] == [False, True, False]
    assert rows[1]["value"] == pytest.approx(51.8612)
    assert rows[1]["unit"] == "dB"
    assert rows[0]["unit"] is None
    assert rows[2]["where"] == "ff_cold iload=2m vdd=1.8 sample 25"
    assert rows[1]["limit"] == "at least 60"


def test_negative_value_keeps_its_sign():
    rows = crossings.parse_rows("row x, met on the schematic: -3.5 mV (at least -10) at tt\n")
    assert rows[0]["value"] == -3.5


def test_garbled_row_line_fails():
    with pytest.raises(ValueError):
        crossings.parse_rows("row ota_gain, missed on the schematic: lots dB at ss_hot\n")


def test_table_marks_the_miss():
    rows = crossings.parse_rows(OUTPUT)
    text = crossings.table([("ota", "sf_1v5", rows)])
    lines = text.splitlines()
    assert len(lines) == 2 + 3
    assert "| ota | sf_1v5 | ota_gain | 51.8612 dB | at least 60 | ss_hot | **missed on the schematic** |" in lines
    assert "| ota | sf_1v5 | ota_sign | 1 | at least 1 | tt | met on the schematic |" in lines
