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
    found, failure = wireload.run("pi", ["benches/pi.py"], "ss", "2", tmp_path / "pi", 10)
    assert found == {}
    assert "line 2 of the output of pi at ss, wire_scale 2" in failure and "'largest_step_codes = see log'" in failure


def test_table_gives_change_and_missing_runs():
    results = {("pi", "tt", "1"): {"inl_deg": 3.7}, ("pi", "tt", "2"): {"inl_deg": 3.2},
               ("pi", "ss", "1"): {"inl_deg": 3.2}}
    text = wireload.table(results, {("pi", "ss", "2"): "exit 1: no edge"}, None)
    assert "| Interpolator INL | tt | 3.7 deg | 3.2 deg | -0.5 | pi |" in text
    assert "| Interpolator INL | ss | 3.2 deg | none | not measured | pi |" in text
    assert "- pi at ss, wire_scale 2: exit 1: no edge" in text


def test_baseline_needs_the_bench_log(tmp_path):
    log = tmp_path / "pi" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("inl_deg = 3.727\n")
    assert wireload.baseline(tmp_path, "pi", "tt") == {"inl_deg": 3.727}
    assert wireload.baseline(tmp_path, "pi", "ss") is None
    assert wireload.baseline(tmp_path, None, "tt") is None


def test_a_garbled_baseline_fails(tmp_path):
    log = tmp_path / "pi" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("inl_deg = 3.727\nlargest_step_codes = 1.39 codes\n")
    with pytest.raises(wireload.WireloadError, match=re.escape(f"line 2 of {log}")):
        wireload.baseline(tmp_path, "pi", "tt")
