"""Datasheet row table tests"""

import pytest

from tools import datasheet_rows
from tools.records import RecordError

SPECS = [{"name": "gain_full", "min": 3, "unit": "dB"},
         {"name": "offset_shift", "max": 15, "unit": "mV", "samples": 30}]


def write_values(path, entries):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic" for row, where, value in entries]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_in_either_order(tmp_path, order):
    print(f"summarising corners given in {'rising' if order > 0 else 'falling'} order")
    entries = [("gain_full", "ss_cold", 7.2), ("gain_full", "tt", 6.3), ("gain_full", "ff_hot", 4.7)][::order]
    entries += [("offset_shift", f"tt sample {number}", value) for number, value in enumerate([0.2, 10.8, 3.0], 1)]
    values = datasheet_rows.read_values(write_values(tmp_path / "values.csv", entries))
    lines = datasheet_rows.table([(SPECS, values)])
    gain = lines[lines.index("   * - gain_full"):][:8]
    assert gain[2:5] == ["     - 4.7", "     - 6.3", "     - 7.2"]
    offset = lines[lines.index("   * - offset_shift"):][:8]
    assert offset[2:5] == ["     - 0.2", "     - 3", "     - 10.8"]
    assert offset[6] == "     - 3 samples at tt"


def test_row_without_figure_fails(tmp_path):
    print("refusing a run that lacks a row")
    values = datasheet_rows.read_values(write_values(tmp_path / "values.csv", [("gain_full", "tt", 6.3)]))
    with pytest.raises(RecordError, match="offset_shift"):
        datasheet_rows.table([(SPECS, values)])


@pytest.mark.parametrize("value", ["six", "nan", ""])
def test_garbled_value_fails(tmp_path, value):
    print(f"refusing a value of {value!r}")
    with pytest.raises(RecordError, match="line 2"):
        datasheet_rows.read_values(write_values(tmp_path / "values.csv", [("gain_full", "tt", value)]))


def test_missing_file_fails(tmp_path):
    print("refusing a run folder with no values")
    with pytest.raises(RecordError, match="no such file"):
        datasheet_rows.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("name, words", [
    ("dac_settle_zero", "DAC alone on the bias cell, extracted"),
    ("logic_icarus_checks", "gain logic RTL, testbench in Icarus"),
    ("logic_setup_slack", "gain logic routed on sky130hd, flow's slow and fast corners"),
    ("code_readback", "coeva_coded driven by the gain logic in Icarus, all five cells extracted"),
    ("code_step", "coeva_coded, all five cells extracted"),
    ("model_code_gain", "model at the DAC's block-run outputs against coeva_coded, all five cells extracted"),
    ("gain_full", "whole VGA, all cells extracted"),
])
def test_source_follows_the_first_prefix(name, words):
    assert datasheet_rows.source(name) == words
