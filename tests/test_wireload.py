"""Tests of the wire-load table."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wireload  # noqa: E402


def test_figures_take_name_value_lines():
    found = wireload.figures("lane: start\neye_height_mv = 245.9\n  note = indented\nread_errors = 0\n")
    assert found == {"eye_height_mv": 245.9, "read_errors": 0.0}


@pytest.mark.parametrize("line", ["note = see log", "eye_height_mv = 245.9 mV", "read_errors = nan", "inl_deg ="])
def test_figures_fail_on_a_garbled_line(line):
    with pytest.raises(wireload.WireloadError, match="line 2 of the lane output .*" + re.escape(repr(line))):
        wireload.figures(f"lane: start\n{line}\nread_errors = 0\n", "the lane output")


def test_a_garbled_bench_output_fails_its_run(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 0, "inl_deg = 3.7\nlargest_step_codes = see log\n", ""
    monkeypatch.setattr(wireload.subprocess, "run", lambda *args, **kwargs: Done())
    found, failure = wireload.run("pi", ["benches/pi.py"], "ss", "2", tmp_path / "pi")
    assert found == {}
    assert "line 2 of the output of pi at ss, wire_scale 2" in failure and "'largest_step_codes = see log'" in failure


def test_table_gives_change_and_missing_runs():
    results = {("pi", "tt", "1"): {"inl_deg": 3.7}, ("pi", "tt", "2"): {"inl_deg": 3.2},
               ("pi", "ss", "1"): {"inl_deg": 3.2}}
    text = wireload.table(results, {("pi", "ss", "2"): "exit 1: no edge"}, "0123abc")
    assert "on the tree of commit 0123abc" in text
    assert "| Interpolator INL | tt | 3.7 deg | 3.2 deg | -0.5 | pi |" in text
    assert "| Interpolator INL | ss | 3.2 deg | none | not measured | pi |" in text
    assert "- pi at ss, wire_scale 2: exit 1: no edge" in text


def test_table_rows_only_for_the_corners_run():
    text = wireload.table({("pi", "ss", "1"): {"inl_deg": 3.2}, ("pi", "ss", "2"): {"inl_deg": 7.7}}, {}, "0123abc",
                          ["ss"])
    assert "| Interpolator INL | ss | 3.2 deg | 7.7 deg | +4.5 | pi |" in text
    assert "| Interpolator INL | tt |" not in text
