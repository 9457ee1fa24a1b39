"""Tests of the wire-load table."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wireload  # noqa: E402


def test_figures_take_only_name_value_lines():
    found = wireload.figures("lane: start\neye_height_mv = 245.9\nnote = see log\nread_errors = 0\n")
    assert found == {"eye_height_mv": 245.9, "read_errors": 0.0}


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
