"""Tests of the eye map's text."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from logic_tb import scan  # noqa: E402
from logic_tb.scan import map_lines  # noqa: E402


def test_map_rows_follow_dac_offsets_and_columns_pi_offsets():
    lines = map_lines({"pi_offsets": [-1, 0, 1], "dac_offsets": [-4, 4], "errors": [[64, 0, 3], [12, 0, 65]]})
    assert lines[0].split()[-3:] == ["-1", "+0", "+1"]
    assert lines[1].split() == ["-4", "64", "0", "3"]
    assert lines[2].split() == ["+4", "12", "0", "65"]


def test_short_row_fails():
    with pytest.raises(ValueError):
        map_lines({"pi_offsets": [-1, 0, 1], "dac_offsets": [0], "errors": [[0, 0]]})


def test_scan_stops_on_garbled_parameters(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("not json")
    monkeypatch.setattr(scan, "PARAMS_FILE", garbled)
    monkeypatch.setattr(scan, "build", lambda folder: (_ for _ in ()).throw(AssertionError("built")))
    monkeypatch.setattr(sys, "argv", ["scan.py", "--folder", str(tmp_path / "scan")])
    assert scan.main() == 1
    assert "can't be loaded" in capsys.readouterr().out


def test_scan_maps_eight_codes_each_side():
    from logic_tb.scan import map_case

    case = map_case("params.json", 2, 1, 4)
    assert case["eye_map"]["pi_offsets"] == list(range(-8, 9))
    assert case["eye_map"]["dq"] == 2 and case["eye_map"]["slice_index"] == 1
