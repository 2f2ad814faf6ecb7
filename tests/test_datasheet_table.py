# ============================================================================
# test_datasheet_table.py : datasheet results table
# ============================================================================

import pytest

from homing_edge import datasheet_table


def test_extremes_carry_their_corner_in_either_order():
    records = [("ss_cold", 2.0, "schematic"), ("tt", 1.0, "schematic"), ("ff_hot", 0.5, "schematic")]
    for order in (records, records[::-1]):
        least, typ, greatest, source = datasheet_table.summary(order)
        assert least == "0.5 (ff_hot)"
        assert greatest == "2 (ss_cold)"
        assert typ == "1"
        assert source == "schematic"


def test_row_without_values_reads_not_measured():
    rows = [{"name": "count_match", "figure": "converter.count_error_cycles", "max": 2,
             "unit": "cycles", "about": "self-test lock count against the waveform"}]
    text = datasheet_table.render(rows, {})
    assert "not measured" in text and "pending" in text


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nskew_rise,tt,abc,ns,schematic\n")
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)
    path.write_text("row,value\nskew_rise,1.0\n")
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)
