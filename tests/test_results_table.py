"""Tests of doc/gen/results_table.py: worst value per corner, limits, a garbled file."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "gen"))
import results_table  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_follows_the_limit(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "a,tt sample 1,0.5,mV,schematic\n"
                           "a,tt sample 2,-0.25,mV,schematic\n"
                           "b,tt,12,mV,schematic\n"
                           "b,tt vdd=3.0,10,mV,schematic\n")
    values = results_table.read_values(path)
    # a row with a max shows the largest value, a row with a min the smallest, in either order
    assert results_table.worst({"max": 0.6}, values[("a", "tt")]) == "0.5"
    assert results_table.worst({"min": 10}, values[("b", "tt")]) == "10"
    assert results_table.worst({"min": 10}, list(reversed(values[("b", "tt")]))) == "10"
    assert results_table.worst({"max": 0.6}, list(reversed(values[("a", "tt")]))) == "0.5"
    assert results_table.worst({"min": 0.5, "max": 2}, values[("a", "tt")]) == "-0.25 .. 0.5"


def test_table_marks_unmeasured_and_skipped_corners(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nrowa,tt,0.12,mV,schematic\n")
    rows = [{"name": "rowa", "max": 0.6, "unit": "mV"},
            {"name": "rowb", "min": 85, "unit": "dB", "corners": ["tt"]}]
    text = results_table.table(rows, results_table.read_values(path))
    assert "| rowa | <= 0.6 | mV | 0.12 | not measured | not measured | schematic |" in text
    assert "| rowb | >= 85 | dB | not measured | - | - | - |" in text


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path, "row,where,value,unit,netlist\na,tt,zero,mV,schematic\n"))
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path, "name;value\na;1\n"))
