"""Calibration sweep: results and table"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]

import cal_sweep  # noqa: E402
import mismatch as bench  # noqa: E402
from almeye import ngspice  # noqa: E402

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


# sweep decks and records
def planned_sweep(tmp_path):
    """A sweep of seed 1 whose runner keeps each deck and fails its run, so that no simulator is needed."""
    sweep = cal_sweep.CornerSweep(bench, ngspice, "tt", [1], 1, tmp_path)
    sweep.codes = {1: SimpleNamespace(pi=[5, 21, 37, 53], trim=[30, 33, 35, 29], dac=[3, 35, 0, 40])}
    sweep.anchors = {1: {"trim": {"clock": [300e-12] * 4}, "dac": {"clock": [330e-12] * 4}}}
    sweep.decks = []

    def slices(deck, name):
        sweep.decks.append(deck)
        raise ngspice.SimulationError(f"ngspice run {name} failed: planted")

    sweep.runner = SimpleNamespace(slices=slices)
    return sweep


@pytest.mark.parametrize("kind, sweep_name, lead", [("offset", "dac", 300e-12), ("instant", "trim", 80e-12)])
def test_dac_decks_settle_a_cycle_after_each_code_change_and_trim_decks_do_not(tmp_path, kind, sweep_name, lead):
    sweep = planned_sweep(tmp_path)
    group = cal_sweep.DAC_ORDER[28:36] if kind == "offset" else cal_sweep.TRIM_ORDER[28:36]
    starts = {(n, code): {"rise": 0.0, "fall": 0.0} if kind == "instant" else 0.0 for n in range(4) for code in group}
    found = sweep.sweep_deck(1, kind, group, starts, 0, 3)
    assert len(found) == 32 and all(entry["failure"]["kind"] == "run" for entry in found.values())
    assert found[(2, group[0])]["failure"]["sweep"] == sweep_name
    deck = sweep.decks[0]
    assert deck.code_settle == cal_sweep.CODE_SETTLE[kind]
    for n in range(4):
        changes = deck.changes("dac" if kind == "offset" else "trim", n)
        assert [code for _, code in changes] == group
        for (instant, _), segment in zip(changes[1:], deck.segments[1:]):
            assert deck.decision_time(n, segment.first) - instant == pytest.approx(lead)


def test_the_dac_anchor_deck_settles_after_its_code_changes(tmp_path, monkeypatch):
    sweep = planned_sweep(tmp_path)
    sweep.params, sweep.transfers = {1: None}, {1: None}
    levels = {name: [1e-3 * n for n in range(4)] for name in ("after", "zero", "before", "top", "bottom")}
    monkeypatch.setattr(bench, "offset_guesses", lambda params, codes, transfer: levels)
    with pytest.raises(ngspice.SimulationError, match="anchors_offsets_seed1"):
        sweep.dac_anchors(1)
    deck = sweep.decks[0]
    assert [(segment.name, segment.first) for segment in deck.segments] == [("after", 2), ("top", 8), ("bottom", 15)]
    assert [code for _, code in deck.changes("dac", 0)] == [3, 31, 63]
    assert deck.guesses["top"] == levels["top"]


def test_slice_records_keep_both_sweeps_in_order(tmp_path):
    sweep = planned_sweep(tmp_path)
    found = {"offset": {(n, code): {"threshold": 1e-3 * (code - 32)} for n in range(4) for code in range(64)},
             "instant": {(n, code): {"instant": {"rise": 100e-12 + code * 0.5e-12, "fall": 102e-12 + code * 0.5e-12},
                                     "clock": 3e-12} for n in range(4) for code in range(64)}}
    found["offset"][(1, 31)] = {"failure": cal_sweep.failure("no decision", "planted", 1, "dac", 31)}
    found["instant"][(1, 7)] = {"failure": cal_sweep.failure("no decision", "planted", 1, "trim", 7)}
    del found["instant"][(0, 63)]
    del found["offset"][(3, 0)]
    records, failures = sweep.slice_records(1, found)
    assert [(row["slice"], row["sweep"], row["code"]) for row in failures] == [
        (0, "trim", 63), (1, "dac", 31), (1, "trim", 7), (3, "dac", 0)]
    assert failures[0]["detail"] == "no deck read this code" and failures[1]["detail"] == "planted"
    assert list(records[0]) == ["threshold_mv", "instant_ps", "rise_ps", "fall_ps", "clock_ps"]
    assert list(records[0]["threshold_mv"]) == [str(code) for code in cal_sweep.DAC_ORDER]
    assert list(records[0]["instant_ps"]) == [str(code) for code in range(64)]
    assert records[2]["threshold_mv"]["63"] == pytest.approx(31.0)
    assert records[2]["threshold_mv"]["5"] == pytest.approx(-27.0)
    assert records[2]["instant_ps"]["10"] == pytest.approx(106.0)
    assert records[2]["rise_ps"]["10"] == pytest.approx(105.0) and records[2]["fall_ps"]["10"] == pytest.approx(107.0)
    assert records[2]["clock_ps"]["10"] == pytest.approx(3.0)
    assert records[1]["threshold_mv"]["31"] is None and records[3]["threshold_mv"]["0"] is None
    assert all(records[1][key]["7"] is None for key in ("instant_ps", "rise_ps", "fall_ps", "clock_ps"))
    assert records[0]["instant_ps"]["63"] is None and records[0]["threshold_mv"]["63"] == pytest.approx(31.0)


def test_a_widened_deck_keeps_every_code_that_decided_beside_one_that_runs_again(tmp_path, monkeypatch):
    sweep = planned_sweep(tmp_path)
    monkeypatch.setattr(cal_sweep, "CODES_PER_DECK", 2)
    calls = []

    def sweep_deck(seed, kind, group, starts, widen, index):
        calls.append((widen, list(group), sorted(starts)))
        if widen == 0:
            return {(n, code): {"retry": True, "start": 0.5, "failure": cal_sweep.failure("no decision", "far", n)}
                    if code in (58, 59) else {"instant": {"rise": 1e-12, "fall": 1e-12}, "clock": 0.0}
                    for n in range(4) for code in group}
        return {(n, code): {"retry": True, "start": 0.7, "failure": cal_sweep.failure("no decision", "farther", n)}
                if (n, code) == (0, 58) else {"instant": {"rise": 2e-12, "fall": 2e-12}, "clock": 0.0}
                for n in range(4) for code in group}

    sweep.sweep_deck = sweep_deck
    found = sweep.sweep_codes({(1, "instant"): [57, 58, 59, 60]})[1]["instant"]
    assert [call[:2] for call in calls] == [(0, [57, 58]), (0, [59, 60]), (1, [58, 59]), (2, [58])]
    assert sorted(found) == [(n, code) for n in range(4) for code in (57, 58, 59, 60)]
    assert all(found[(n, 59)]["instant"]["rise"] == 2e-12 for n in range(4))
    assert all(found[(n, 58)]["instant"]["rise"] == 2e-12 for n in range(1, 4))
    assert found[(0, 58)]["failure"]["detail"] == "farther" and found[(0, 57)]["instant"]["rise"] == 1e-12
