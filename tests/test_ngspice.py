"""Tests of the waveform reader."""

import re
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
    with pytest.raises(SimulationError, match=r"line 2 is not a row of numbers: '1e-12 x'"):
        read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0.0 1.0 0.0 2.0\n1e-12 1.1 1e-12\n")
    with pytest.raises(SimulationError, match="line 2 has 3 fields, not 4"):
        read_wrdata(short, ["a", "b"])


def test_measures_reads_meas_and_print_lines():
    log = ("Circuit: * bench\nNo. of Data Rows : 2825\ndelay = 1.5e-11\n  gain_db = -3.2\n"
           "current             =  -1.600039e-05 from=  1.250000e-09 to=  4.251500e-09\n"
           "skew = 2.0e-12 targ= 3.1e-09 trig= 3.0e-09\n")
    assert measures(log) == {"delay": 1.5e-11, "gain_db": -3.2, "current": -1.600039e-05, "skew": 2.0e-12}


@pytest.mark.parametrize("line", ["bad = ", "delay = failed", "gain_db = -nan", "delay = 1.5e-11 ps",
                                  "delay = 1.5e-11 targ= x"])
def test_measures_fails_on_a_garbled_line(line):
    with pytest.raises(SimulationError, match="line 3 of the log .*" + re.escape(repr(line.strip()))):
        measures(f"delay_ok = 1.0\nnoise here\n{line}\n")
