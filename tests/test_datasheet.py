"""Tests of the datasheet generator's readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

VALUES = "row,where,value,unit,netlist\ntraining_time,tt,4.5,us,configured\ntraining_time,ss,4.1,us,configured\n" \
         "eye_height,ss,245.9,mV,configured\n"


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    rows = datasheet.values(path)
    assert rows["training_time"]["ss"] == (4.1, "us")
    assert datasheet.figure(rows, "training_time", "us") == "4.5 us at tt, 4.1 us at ss"
    table = datasheet.corner_table(rows).splitlines()
    assert table[2] == "| training_time | 4.5 | 4.1 |  | us |"
    assert table[3] == "| eye_height |  | 245.9 |  | mV |"


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("4.1", "four"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(path)
    path.write_text(VALUES)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure(datasheet.values(path), "rx_energy", "pJ/bit")


def test_pending_rows_become_bullets(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nalmeye:spec:skew_after_trim   2.29 ps at ss\nflow   not built\n")
    assert datasheet.pending(path).splitlines() == ["- `almeye:spec:skew_after_trim`: 2.29 ps at ss",
                                                    "- `flow`: not built"]


def test_wireload_without_table_fails(tmp_path):
    path = tmp_path / "wireload.md"
    path.write_text("# Margins\n\nno runs\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wireload(path)
