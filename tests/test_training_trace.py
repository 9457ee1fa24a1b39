"""Tests of the training trace, from the harness's rows to the datasheet's plot"""

import shutil
import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import datasheet  # noqa: E402
import plots  # noqa: E402
from logic_tb import train as training  # noqa: E402

CASE = ROOT / "tests" / "cases" / "training_trace.csv"
RUN_NAME = "model bench at tt, test case"


def case_folder(tmp_path, text=None):
    folder = tmp_path / "run"
    folder.mkdir()
    if text is None:
        shutil.copy(CASE, folder / plots.TRACE_FILE)
    else:
        (folder / plots.TRACE_FILE).write_text(text)
    return folder


# drawing
def test_trace_is_drawn_and_names_its_run(tmp_path):
    out = tmp_path / "training_trace.png"
    plots.training_trace(case_folder(tmp_path), out, RUN_NAME)
    print(f"training trace: {out.stat().st_size} bytes")
    with Image.open(out) as image:
        assert image.size == (900, 600)
        assert image.text["Source"] == RUN_NAME
    assert out.stat().st_size < 100_000
    assert datasheet.plot_source(out) == RUN_NAME


def test_case_reads_as_typed_rows():
    found = plots.read_code_trace(CASE)
    assert found["dac"].shape == (len(found["time_us"]), 4) and found["trim"].shape == found["dac"].shape
    assert found["dac"].min() < 0 <= found["pi"].min()
    steps = [step for step, _, _ in plots.step_spans(found["time_us"], found["step"])]
    assert steps == ["idle", "offset", "coarse", "skew", "centre", "align", "check", "idle"]
    assert len(plots.read_code_trace(CASE, dq=1)["time_us"]) > 1


def test_step_spans_end_where_the_next_begins():
    spans = plots.step_spans([0.0, 0.5, 1.0, 1.0, 2.5, 3.0], ["idle", "offset", "offset", "coarse", "coarse", "idle"])
    assert spans == [("idle", 0.0, 0.5), ("offset", 0.5, 1.0), ("coarse", 1.0, 3.0), ("idle", 3.0, 3.0)]


# garbled traces
def garble(kind):
    lines = CASE.read_text().splitlines()
    fields = lines[3].split(",")
    if kind == "header":
        lines[0] = lines[0].replace("dac2", "dac_2")
    elif kind == "short row":
        lines[3] = ",".join(fields[:-1])
    elif kind == "word for a code":
        lines[3] = ",".join(fields[:5] + ["four"] + fields[6:])
    elif kind == "DAC beyond 31":
        lines[3] = ",".join(fields[:4] + ["40"] + fields[5:])
    elif kind == "trim below 0":
        lines[3] = ",".join(fields[:8] + ["-1"] + fields[9:])
    elif kind == "unknown step":
        lines[3] = ",".join(fields[:1] + ["sweep"] + fields[2:])
    elif kind == "time backwards":
        lines[-1] = ",".join(["0.0"] + lines[-1].split(",")[1:])
    elif kind == "not a number":
        lines[3] = ",".join(["nan"] + fields[1:])
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["header", "short row", "word for a code", "DAC beyond 31", "trim below 0",
                                  "unknown step", "time backwards", "not a number", "header only", "empty"])
def test_garbled_trace_fails(tmp_path, kind):
    out = tmp_path / "training_trace.png"
    with pytest.raises(plots.TraceError):
        plots.training_trace(case_folder(tmp_path, garble(kind)), out, RUN_NAME)
    assert not out.exists()


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plots.TraceError):
        plots.training_trace(tmp_path, tmp_path / "training_trace.png", RUN_NAME)


def test_command_line_fails_on_a_garbled_trace(tmp_path, monkeypatch):
    folder = case_folder(tmp_path, garble("DAC beyond 31"))
    monkeypatch.setattr(sys, "argv", ["plots.py", "--trace", str(folder), "--trace-name", RUN_NAME,
                                      "--out", str(tmp_path)])
    with pytest.raises(SystemExit) as ended:
        plots.main()
    assert "dac0 40 is outside" in str(ended.value.code)
    assert not (tmp_path / "training_trace.png").exists()


# the datasheet's reader
def test_plot_without_run_name_fails(tmp_path):
    import matplotlib.pyplot as plt

    out = tmp_path / "unnamed.png"
    figure, _ = plt.subplots(figsize=(2, 1))
    figure.savefig(out)
    plt.close(figure)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_source(out)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_source(tmp_path / "absent.png")
    (tmp_path / "garbled.png").write_bytes(b"not a png")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_source(tmp_path / "garbled.png")


# the rows from training
def test_harness_notes_moved_codes_and_every_dq_at_a_boundary():
    from logic_tb.harness import Bench

    bench = Bench.__new__(Bench)
    bench.code_trace, bench.traced_codes = [], [None] * 8
    bench.codes = [{"pi": [0, 16, 32, 48], "trim": [32] * 4, "dac": [0] * 4, "drv": 10} for _ in range(8)]
    instants = iter([0.002, 0.004, 0.006])
    bench.now_us = lambda: next(instants)
    bench.note_codes("idle", True)
    assert len(bench.code_trace) == 8

    # one DQ moves, the raw DAC code 34 being -2
    bench.codes[3] = {"pi": [1, 17, 33, 49], "trim": [31, 32, 32, 32], "dac": [34, 2, 0, 0], "drv": 10}
    bench.note_codes("idle", False)
    assert bench.code_trace[8:] == [[0.004, "idle", 3, 1, -2, 2, 0, 0, 31, 32, 32, 32]]
    bench.note_codes("offset", True)
    assert [row[2] for row in bench.code_trace[9:]] == list(range(8))
    assert {row[1] for row in bench.code_trace[9:]} == {"offset"}


def trained(code_trace):
    codes = [{"pi": [3, 19, 35, 51], "trim": [30, 31, 32, 33], "dac": [0, 1, 33, 2], "drv": 10}] * 8
    result = {"name": "train", "flag": None, "training_us": 6.5, "codes": codes, "trace": [[0.0, "idle"]],
              "offset_after_mv": [1.0] * 8, "skew_after_ps": [0.5] * 8,
              "turnaround": {"read": [1, 0, 0], "write": [0, 1, 0], "read_again": [1, 0, 0], "turnarounds": []}}
    if code_trace is not None:
        result["code_trace"] = code_trace
    return result


def test_train_asks_for_the_code_trace_and_returns_it(tmp_path, monkeypatch):
    cases = []
    rows = [[0.0, "idle", 0, 0, 0, 0, 0, 0, 32, 32, 32, 32], [0.01, "offset", 0, 0, -3, 1, 0, 2, 32, 32, 32, 32]]
    monkeypatch.setattr(training, "build", lambda folder: None)
    monkeypatch.setattr(training, "run_group", lambda folder, name, group: cases.extend(group) or [trained(rows)])
    result = training.train("ideal", tmp_path, code_trace=True)
    assert cases[0]["code_trace"] is True
    assert result["code_trace"] == [tuple(row) for row in rows]

    # without the flag no rows are asked for or returned
    cases.clear()
    assert "code_trace" not in training.train("ideal", tmp_path)
    assert cases[0]["code_trace"] is False


@pytest.mark.parametrize("rows", [None, [], [[0.0, "idle", 0, 0]]])
def test_train_fails_without_a_whole_code_trace(tmp_path, monkeypatch, rows):
    monkeypatch.setattr(training, "build", lambda folder: None)
    monkeypatch.setattr(training, "run_group", lambda folder, name, group: [trained(rows)])
    with pytest.raises(RuntimeError):
        training.train("ideal", tmp_path, code_trace=True)
