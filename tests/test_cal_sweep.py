"""Calibration sweep: results and table"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cal_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cal_sweep"


def load(case, seeds=(1, 2)):
    return cal_sweep.load_results(["tt"], list(seeds), CASES / case)


# figures of the typed result
def test_offsets_at_trained_and_best_codes():
    result = load("good")[("tt", 1)]
    centred = cal_sweep.instants_against_centre(result)
    dac = [cal_sweep.slice_figures(result, n, centred)["dac"] for n in range(4)]
    assert [entry["trained_mv"] for entry in dac] == pytest.approx([0.4, -0.5, 0.1, -0.8])
    assert [cal_sweep.dac_label(entry["best"]) for entry in dac] == ["+0", "+1", "-2", "+1"]
    assert [entry["best_mv"] for entry in dac] == pytest.approx([0.4, -0.5, 0.1, 0.7])
    assert [entry["distance"] for entry in dac] == [0, 0, 0, 1]


def test_dac_transfer_reach_steps_and_monotonicity():
    result = load("good")[("tt", 1)]
    centred = cal_sweep.instants_against_centre(result)
    first = cal_sweep.slice_figures(result, 0, centred)["dac"]
    assert first["below"] == pytest.approx(46.5)
    assert first["above"] == pytest.approx(46.5)
    assert first["largest_step"] == pytest.approx(1.5)
    assert first["monotonic"]

    # the code without a decision leaves its side of the reach open
    gap = cal_sweep.slice_figures(result, 2, centred)["dac"]
    assert gap["above"] is None
    assert gap["known"] == 63


def test_instants_against_the_trained_centre():
    result = load("good")[("tt", 1)]
    centred = cal_sweep.instants_against_centre(result)
    trim = [cal_sweep.slice_figures(result, n, centred)["trim"] for n in range(4)]
    assert [entry["trained_ps"] for entry in trim] == pytest.approx([-0.175, -0.675, -0.275, 1.125])
    assert [entry["best"] for entry in trim] == [31, 33, 31, 31]
    assert [entry["best_ps"] for entry in trim] == pytest.approx([-0.175, -0.175, 0.225, 0.125])
    assert trim[0]["early"] == pytest.approx(15.5)
    assert trim[0]["late"] == pytest.approx(16.0)
    assert all(entry["monotonic"] for entry in trim)
    assert cal_sweep.seed_skews(result) == pytest.approx((1.8, 0.4))


# failure rows
def test_failure_rows_keep_every_failure_and_add_the_slice_off_its_best_code():
    found = load("good")
    rows = cal_sweep.failure_rows(found[("tt", 1)])
    assert [(row["kind"], row["slice"], row["sweep"], row["code"]) for row in rows] == [
        ("no decision", 2, "dac", 31), ("off best", 3, "trim", 33)]
    assert "2 codes from the sweep's best 31" in rows[1]["detail"]
    run = cal_sweep.failure_rows(found[("tt", 2)])
    assert [row["kind"] for row in run] == ["run"]


def test_table_names_its_tree_and_holds_every_failure(tmp_path):
    path = tmp_path / "cal_sweep.md"
    text = cal_sweep.write_table(["tt"], [1, 2], CASES / "good", path)
    assert path.read_text() == text
    head = text.splitlines()[:4]
    assert head[0] == "# Calibration code sweep"
    assert "generated" in head[2] and "`make cal-sweep`" in head[2]
    assert "0123456789abcdef0123456789abcdef01234567 with no changes outside doc/" in head[2]
    assert "| tt | 1 | 2 | no decision | dac | +31 |" in text
    assert "| tt | 1 | 3 | off best | trim | 33 |" in text
    assert "| tt | 2 |  | run |" in text
    assert "| tt | -0.80 | +0.70 | 1.80 | 0.40 | 1.50 |" in text
    assert "| 0 of 8 | 3 |" in text


# results that must not reach the table
@pytest.mark.parametrize("case, message", [
    ("truncated", "can't be read"),
    ("text_value", "is not a finite number"),
    ("unreported_gap", "without a failure"),
    ("short_sweep", "does not hold codes 0 to 63"),
])
def test_a_garbled_result_raises(case, message):
    with pytest.raises(cal_sweep.SweepError, match=message):
        load(case, seeds=(1,))


def test_a_missing_result_raises(tmp_path):
    with pytest.raises(cal_sweep.SweepError, match="no result of tt seed 2"):
        cal_sweep.write_table(["tt"], [1, 2], CASES / "missing_seed", tmp_path / "cal_sweep.md")
    assert not (tmp_path / "cal_sweep.md").exists()


def test_results_of_two_trees_raise():
    with pytest.raises(cal_sweep.SweepError, match="2 trees"):
        load("two_trees")


def test_results_of_another_tree_raise():
    with pytest.raises(cal_sweep.SweepError, match="another tree"):
        cal_sweep.load_results(["tt"], [1, 2], CASES / "good", tree={"commit": "0" * 40, "changed": False,
                                                                     "digest": "c" * 64})


# the DAC's sweep order
def test_dac_order_runs_from_minus_31_to_plus_31():
    labels = [cal_sweep.dac_label(raw) for raw in cal_sweep.DAC_ORDER]
    assert labels[:2] == ["-31", "-30"] and labels[30:34] == ["-1", "-0", "+0", "+1"] and labels[-1] == "+31"
    assert sorted(cal_sweep.DAC_ORDER) == list(range(64))
