"""Tests of the datasheet generator's readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

VALUES = "row,where,value,unit,netlist\ntraining_time,tt,4.5,us,configured\ntraining_time,ss,4.1,us,configured\n" \
         "eye_height,ss,245.9,mV,configured\n"
BOUNDS = {"training_time": (None, 20.0), "eye_height": (140.0, None), "driver_pullup": (32.0, 48.0),
          "offset_trim_range": (36.0, None)}


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    rows = datasheet.values(path, BOUNDS)
    assert rows["training_time"]["ss"] == (4.1, "us")
    assert datasheet.figure(rows, "training_time", "us") == "4.5 us at tt, 4.1 us at ss"
    table = datasheet.corner_table(rows).splitlines()
    assert table[2] == "| training_time | 4.5 | 4.1 |  | us |"
    assert table[3] == "| eye_height |  | 245.9 |  | mV |"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_values_at_one_corner(tmp_path, reverse):
    def pair(first, second):
        return (second, first) if reverse else (first, second)

    path = tmp_path / "values.csv"
    lines = [f"offset_trim_range,ss,{value},mV,configured" for value in pair(44.15, 40.84)]
    lines += [f"driver_pullup,ss,{value},ohm,configured" for value in pair(39.0, 46.5)]
    lines += [f"training_time,ss,{value},us,configured" for value in pair(4.415, 4.084)]
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    rows = datasheet.values(path, BOUNDS)
    assert rows["offset_trim_range"]["ss"] == (40.84, "mV")
    assert rows["driver_pullup"]["ss"] == (46.5, "ohm")
    assert rows["training_time"]["ss"] == (4.415, "us")


def test_row_without_limit_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "unknown_row,tt,1.0,ps,configured\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(path, BOUNDS)


def test_limits_follow_include(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "eye_height"\nfigure = "lane.eye"\nmin = 140\n')
    (tmp_path / "top.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "demux_hold"\n'
                                       'figure = "timing.hold"\nmin = 0\n')
    assert datasheet.limits(tmp_path / "top.toml") == {"eye_height": (140, None), "demux_hold": (0, None)}


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path / "absent.csv", BOUNDS)
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("4.1", "four"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(path, BOUNDS)
    path.write_text(VALUES)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure(datasheet.values(path, BOUNDS), "rx_energy", "pJ/bit")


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
