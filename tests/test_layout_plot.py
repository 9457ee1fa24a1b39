"""Tests of the routed layout plot that the datasheet shows"""

import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import datasheet  # noqa: E402
import plots  # noqa: E402

RUN_NAME = "flow bench, test case"


def flow_folder(tmp_path):
    folder = tmp_path / "flow"
    folder.mkdir()
    pixels = np.zeros((90, 90, 3), dtype=np.uint8)
    pixels[10:40, 10:40] = (200, 120, 40)
    Image.fromarray(pixels).save(folder / "layout.png")
    return folder


# drawing
def test_layout_is_drawn_and_names_its_run(tmp_path):
    out = tmp_path / "flow_layout.png"
    plots.layout(flow_folder(tmp_path), out, RUN_NAME)
    print(f"layout plot: {out.stat().st_size} bytes")
    assert out.stat().st_size < 200_000
    assert datasheet.plot_source(out) == RUN_NAME


# failures
def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.layout(tmp_path, tmp_path / "flow_layout.png", RUN_NAME)
    assert not (tmp_path / "flow_layout.png").exists()


def test_layout_without_a_run_name_fails_on_the_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["plots.py", "--layout", str(flow_folder(tmp_path))])
    with pytest.raises(SystemExit):
        plots.main()
    assert "--layout-name" in capsys.readouterr().err
