"""Tests of the waveform reader."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from almeye.ngspice import SimulationError, measures, read_wrdata  # noqa: E402


def test_read_wrdata_drops_repeated_times(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [(0.0, 0.1, 0.0, 0.5), (1e-12, 0.2, 1e-12, 0.6), (1e-12, 0.2, 1e-12, 0.6), (2e-12, 0.3, 2e-12, 0.7)]
    np.savetxt(path, rows)
    waves = read_wrdata(path, ["a", "b"])
    time, a = waves["a"]
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(a) == [0.1, 0.2, 0.3]
    assert list(waves["b"][1]) == [0.5, 0.6, 0.7]


def test_read_wrdata_rejects_bad_files(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "missing.txt", ["a"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(SimulationError):
        read_wrdata(empty, ["a"])
    wide = tmp_path / "wide.txt"
    np.savetxt(wide, [(0.0, 1.0, 0.0, 2.0)])
    with pytest.raises(SimulationError):
        read_wrdata(wide, ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 1.0\n1e-12 x\n")
    with pytest.raises(SimulationError):
        read_wrdata(garbled, ["a"])


def test_measures_reads_name_value_lines():
    found = measures("delay = 1.5e-11\nnoise here\n  gain_db = -3.2\nbad = \n")
    assert found == {"delay": 1.5e-11, "gain_db": -3.2}
