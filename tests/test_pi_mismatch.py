"""Tests of the interpolator mismatch figures."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import pi_mismatch  # noqa: E402
from model.params import CODES, CYCLE  # noqa: E402


def test_changes_over_a_sector_wrap_round_the_cycle():
    errors = np.zeros((2, CODES))
    errors[0, 4] = 1e-12
    errors[1, 60] = -2e-12
    middle = pi_mismatch.changes(errors, 4)
    assert middle.size == 16
    assert sorted(np.round(middle * 1e12, 6)) == [-2, -1] + [0] * 12 + [1, 2]
    assert np.all(pi_mismatch.changes(errors, 0) == 0)


def test_changes_fold_a_whole_cycle():
    errors = np.zeros((1, CODES))
    errors[0, 12] = CYCLE - 0.5e-12
    middle = pi_mismatch.changes(errors, 4) * 1e12
    assert np.isclose(middle[0], -0.5) and np.isclose(middle[1], 0.5)
    assert np.allclose(middle[2:], 0)


def test_by_code_leaves_unheld_codes_empty():
    chain = pi_mismatch.chains()[1]
    table = pi_mismatch.by_code(chain, np.arange(len(chain.codes), dtype=float))
    assert np.isnan(table[17]) and table[16] == 0 and table[20] == 1
