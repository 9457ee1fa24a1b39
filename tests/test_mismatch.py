"""Mismatch bench: skew, reaches and the searches"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch as bench  # noqa: E402

UI = 62.5e-12
CYCLE = 250e-12


# skew from instants
def test_skew_of_evenly_spaced_slices_is_zero():
    instants = 17e-12 + np.arange(4) * UI
    assert bench.skew(instants) == pytest.approx(0.0, abs=1e-18)


def test_skew_is_the_largest_difference_after_spacing():
    instants = 40e-12 + np.arange(4) * UI + np.array([0.3, -1.1, 0.9, 0.0]) * 1e-12
    assert bench.skew(instants) == pytest.approx(2.0e-12, abs=1e-18)


def test_skew_wraps_across_the_cycle():
    # slices 2 and 3 sample in the next cycle, one 1 ps late and one 0.5 ps early
    instants = np.array([200e-12, 262.5e-12, 325e-12 + 1e-12 - CYCLE, 387.5e-12 - 0.5e-12 - CYCLE])
    assert bench.skew(instants) == pytest.approx(1.5e-12, abs=1e-18)


def test_skew_ignores_a_common_shift():
    instants = np.array([0.0, UI + 0.7e-12, 2 * UI - 0.2e-12, 3 * UI + 0.1e-12])
    assert bench.skew(instants + 97e-12) == pytest.approx(bench.skew(instants), abs=1e-18)


def test_skew_refuses_missing_instants():
    with pytest.raises(ValueError):
        bench.skew([1e-12])
    with pytest.raises(ValueError):
        bench.skew([0.0, np.nan, 0.0, 0.0])


# smaller-side ranges
def test_reaches_count_away_from_the_start():
    below, above = bench.reaches(1.0e-12, -14.0e-12, 16.5e-12)
    assert below == pytest.approx(15.0e-12)
    assert above == pytest.approx(15.5e-12)
    assert bench.smaller_side(below, above) == pytest.approx(15.0e-12)


def test_a_trained_code_near_an_end_leaves_the_small_side():
    # the trim is trained 12 ps late of mid-scale, so only about 4 ps remain to the late end
    below, above = bench.reaches(12e-12, -15e-12, 16e-12)
    assert bench.smaller_side(below, above) == pytest.approx(4e-12)


def test_a_reach_past_the_start_is_negative():
    assert bench.smaller_side(*bench.reaches(0.0, 2e-3, 40e-3)) == pytest.approx(-2e-3)


def test_seed_figures_take_the_worst_slice():
    slices = []
    for n, (early, late, low, high) in enumerate([(-15, 14, -46, 47), (-9, 16, -45, 44), (-14, 15, -41, 48),
                                                  (-16, 13, -47, 46)]):
        figures = bench.SliceFigures()
        instant = 30e-12 + n * UI + [0.0, 0.4e-12, -0.3e-12, 0.2e-12][n]
        figures.instants["after"] = {"rise": instant + 1e-12, "fall": instant - 1e-12}
        figures.trim_reach = bench.reaches(0.0, early * 1e-12, late * 1e-12)
        figures.offsets = {"after": [0.5e-3, -1.5e-3, 0.2e-3, 1.0e-3][n], "bottom": low * 1e-3, "top": high * 1e-3}
        figures.zero = [3e-3, -2e-3, 0.0, 1e-3][n]
        slices.append(figures)
    found = bench.seed_figures(slices)
    assert found["skew_after_ps"] == pytest.approx(0.7)
    assert found["skew_range_ps"] == pytest.approx(9.0)
    # the DAC's range counts from code 0: slice 0 reaches 49 mV down and 44 up, slice 2 41 down
    assert found["offset_range_mv"] == pytest.approx(41.0)
    assert found["offset_after_mv"] == pytest.approx(1.5)


def test_seed_figures_refuse_a_missing_reach():
    figures = bench.SliceFigures()
    figures.instants["after"] = {"rise": 0.0, "fall": 0.0}
    figures.offsets = {"after": 0.0, "bottom": -40e-3, "top": 40e-3}
    figures.trim_reach = (15e-12, 14e-12)
    with pytest.raises(bench.MismatchBenchError):
        bench.seed_figures([figures] * 4)


# reaches from the draw's own runs
def draw_params():
    trim = np.tile(np.linspace(-16e-12, 15e-12, 64), (4, 1))
    trim -= trim[:, [32]]
    return SimpleNamespace(trim=trim, offset=np.array([0.51, 0.49, 0.5, 0.502]), reference=0.5)


def test_trim_reach_is_read_at_the_trained_code():
    params = draw_params()
    found = bench.trim_reaches(params, codes())
    for n, (early, late) in enumerate(found):
        trim = codes().trim[n]
        assert early == pytest.approx(params.trim[n, trim] - params.trim[n, 0])
        assert late == pytest.approx(params.trim[n, 63] - params.trim[n, trim])
        assert early + late == pytest.approx(31e-12)
    # slice 2 is trained three codes late of mid-scale, so its early side is the longer
    assert found[2][0] > found[2][1]


def test_code_zero_threshold_is_the_draws_against_its_reference():
    assert bench.zero_thresholds(draw_params()) == pytest.approx([10e-3, -10e-3, 0.0, 2e-3])


# the search's step rule
@pytest.mark.parametrize("first, resolution", [(4e-12, 0.25e-12), (32e-12, 0.25e-12), (3e-12, 0.25e-12),
                                               (4e-3, 0.125e-3)])
def test_steps_halve_down_to_the_resolution(first, resolution):
    steps = bench.search_steps(first, resolution)
    assert steps[0] == first
    assert steps[-1] <= resolution * (1 + 1e-9)
    assert len(steps) == 1 or steps[-2] > resolution
    assert np.allclose(np.array(steps[1:]) * 2, steps[:-1])


def test_instant_searches_end_in_steps_of_at_most_a_quarter_picosecond():
    for widen in range(bench.WIDENINGS + 1):
        assert bench.search_steps(bench.INSTANT_FIRST_STEP * 2 ** widen, bench.INSTANT_RESOLUTION)[-1] <= 0.25e-12


def test_a_wider_search_reaches_twice_as_far():
    deck = bench.chain_deck(1, codes(), [300e-12] * 4, {"after": [{"rise": 0, "fall": 0}] * 4}, widen=1)
    steps = deck.segment("after", "instant").steps
    assert sum(steps) == pytest.approx(2 * bench.INSTANT_FIRST_STEP * 2 - steps[-1])


def test_steps_refuse_nonsense():
    with pytest.raises(ValueError):
        bench.search_steps(0.0, 0.25e-12)
    with pytest.raises(ValueError):
        bench.search_steps(4e-12, -1.0)


def bisect(threshold, start, steps):
    """A halving search as the decks run it: up after a one (the input above the threshold), down else."""
    value = start
    for step in steps:
        value += step if value < threshold else -step
    return value


@pytest.mark.parametrize("threshold", [0.0, 0.11e-12, -3.3e-12, 7.3e-12, -7.4e-12])
def test_a_search_inside_its_reach_ends_within_its_last_step(threshold):
    steps = bench.search_steps(4e-12, 0.25e-12)
    found = bisect(threshold, 0.0, steps)
    assert abs(found - threshold) <= steps[-1] * (1 + 1e-9)
    assert bench.bracketed(0.0, found, steps)


# a search that stepped the same way every time can't tell its last step's span from anything beyond
@pytest.mark.parametrize("threshold", [7.6e-12, 8.0e-12, -9.5e-12, 30e-12])
def test_a_search_beyond_its_reach_is_refused(threshold):
    steps = bench.search_steps(4e-12, 0.25e-12)
    assert not bench.bracketed(0.0, bisect(threshold, 0.0, steps), steps)


# deck plans
def codes():
    return SimpleNamespace(pi=[5, 21, 37, 53], trim=[30, 33, 35, 29], dac=[3, 35, 0, 40])


def test_rising_edges_are_searched_in_even_cycles():
    deck = bench.chain_deck(1, codes(), [300e-12] * 4, {"after": [{"rise": 0, "fall": 0}] * 4}, before=False)
    segment = deck.segment("after", "instant")
    assert all(cycle % 2 == 0 for cycle in segment.decisions("rise"))
    assert all(cycle % 2 == 1 for cycle in segment.decisions("fall"))


def test_the_chain_deck_does_not_step_the_trim():
    deck = bench.chain_deck(1, codes(), [300e-12] * 4, {"after": [{"rise": 0, "fall": 0}] * 4})
    assert [segment.name for segment in deck.segments] == ["after"]
    assert [code for _, code in deck.changes("trim", 2)] == [codes().trim[2]]


def test_code_zero_is_searched_for_make_cal_only():
    plain = bench.offset_deck(1, codes(), {})
    assert [segment.name for segment in plain.segments] == ["after", "top", "bottom"]
    cal = bench.offset_deck(1, codes(), {}, before=True)
    assert [segment.name for segment in cal.segments] == ["after", "zero", "before", "top", "bottom"]


def test_range_searches_end_at_a_quarter_millivolt():
    steps = bench.offset_deck(1, codes(), {}).segment("top", "offset").steps
    assert steps[-1] == pytest.approx(0.25e-3)
    assert steps[0] == bench.RANGE_FIRST_STEP


@pytest.mark.parametrize("kind", ["chain", "offset"])
def test_a_deck_stops_after_its_last_window_and_code_change(kind):
    if kind == "chain":
        deck = bench.chain_deck(1, codes(), [300e-12, 320e-12, 340e-12, 360e-12],
                                {"after": [{"rise": 0, "fall": 0}] * 4})
    else:
        deck = bench.offset_deck(1, codes(), {})
    last = deck.segments[-1]
    for n in range(4):
        decision = deck.decision_time(n, last.last)
        assert decision + bench.WINDOW_START[kind] + bench.WINDOW < deck.stop()
        assert deck.span(len(deck.segments) - 1, n)[1] <= deck.stop()
    assert deck.stop() <= max(deck.decision_time(n, last.last) for n in range(4)) + 2 * bench.CYCLE * (1 + 1e-9)


def test_a_deck_without_code_settle_keeps_its_cycles():
    offsets = bench.offset_deck(1, codes(), {})
    assert [segment.first for segment in offsets.segments] == [2, 7, 13]
    assert offsets.cycles == 20
    chain = bench.chain_deck(1, codes(), [300e-12] * 4, {}, before=True)
    assert [segment.first for segment in chain.segments] == [2, 12]
    assert chain.cycles == 23


def settled_rows(kind, steps):
    return [(f"code{code}", kind, steps, [code] * 4, [32] * 4) for code in (5, 6, 6, 40)]


@pytest.mark.parametrize("settle, firsts, lead", [(0, [2, 7, 12, 17], 50e-12), (1, [2, 8, 13, 19], 300e-12)])
def test_code_settle_leaves_a_cycle_after_each_code_change(settle, firsts, lead):
    steps = bench.search_steps(2e-3, 0.125e-3)
    deck = bench.Deck(1, "offset", [0] * 4, [300e-12] * 4, settled_rows("offset", steps), {}, code_settle=settle)
    assert [segment.first for segment in deck.segments] == firsts
    changes = deck.changes("dac", 2)
    assert [code for _, code in changes] == [5, 6, 40]

    # the change to 6 and the change to 40, each against the first counted decision of its code
    for (instant, _), index in zip(changes[1:], (1, 3)):
        first = deck.decision_time(2, deck.segments[index].first)
        assert first - instant == pytest.approx(lead)
        assert deck.segments[index - 1].last < deck.segments[index].first - settle


def test_code_settle_keeps_rising_edges_in_even_cycles():
    steps = bench.search_steps(0.375e-12, 0.1875e-12)
    deck = bench.Deck(1, "chain", [0] * 4, [300e-12] * 4, settled_rows("instant", steps), {}, code_settle=1)
    assert [segment.first for segment in deck.segments] == [2, 8, 12, 18]
    assert all(cycle % 2 == 0 for segment in deck.segments for cycle in segment.decisions("rise"))


def test_codes_change_between_segments_only():
    plan = bench.offset_deck(1, codes(), {name: [0.0] * 4 for name in ("after", "before", "top", "bottom")},
                             before=True)
    changes = plan.changes("dac", 1)
    assert [code for _, code in changes] == [35, 0, bench.dac_raw(31), bench.dac_raw(-31)]
    for index, segment in enumerate(plan.segments):
        start, stop = plan.span(index, 1)
        decisions = [plan.decision_time(1, cycle) for cycle in segment.decisions("level")]
        assert start < decisions[0] and decisions[-1] + bench.WINDOW_START["offset"] + bench.WINDOW < stop


def test_dac_codes_are_sign_magnitude():
    assert bench.dac_raw(-31) == 63 and bench.dac_raw(31) == 31 and bench.dac_raw(0) == 0
    assert [bench.dac_signed(bench.dac_raw(code)) for code in range(-31, 32)] == list(range(-31, 32))
    with pytest.raises(ValueError):
        bench.dac_raw(32)


def test_an_unresolved_decision_runs_the_deck_again_wider():
    class Runs:
        names = []

        def slices(self, deck, name):
            self.names.append(name)
            return deck

    attempts = []

    def read(waves, deck):
        attempts.append(deck)
        if len(attempts) == 1:
            raise bench.UnresolvedError("seed 3 slice 0: the decision of cycle 18 is not held through its window")
        return deck

    assert bench.measured(Runs(), lambda widen: widen, read, "offsets_seed3") == 1
    assert Runs.names == ["offsets_seed3", "offsets_seed3_wider1"]


# seeds on the byte's DQs
def files_of(seeds):
    return {seed: Path(f"seed{seed}") / "params.json" for seed in seeds}


def test_a_seed_above_eight_trains_on_dq_0_with_its_own_draw_as_filler():
    dq_of, files = bench.seed_layout([11], files_of([11]))
    assert dq_of == {11: 0}
    assert files == [files_of([11])[11]] * 8


def test_seeds_1_to_8_take_dqs_0_to_7_with_no_filler():
    seeds = list(range(1, 9))
    dq_of, files = bench.seed_layout(seeds, files_of(seeds))
    assert dq_of == {seed: seed - 1 for seed in seeds}
    assert files == [files_of(seeds)[seed] for seed in seeds]


@pytest.mark.parametrize("seed", range(1, 9))
def test_a_single_seed_of_1_to_8_fills_the_byte(seed):
    dq_of, files = bench.seed_layout([seed], files_of([seed]))
    assert dq_of == {seed: 0}
    assert files == [files_of([seed])[seed]] * 8


def test_seeds_take_dqs_in_the_order_given_and_the_first_fills():
    paths = files_of([3, 5])
    dq_of, files = bench.seed_layout([3, 5], paths)
    assert dq_of == {3: 0, 5: 1}
    assert files == [paths[3], paths[5]] + [paths[3]] * 6
    dq_of, files = bench.seed_layout([5, 3], paths)
    assert dq_of == {5: 0, 3: 1}
    assert files == [paths[5], paths[3]] + [paths[5]] * 6


@pytest.mark.parametrize("seeds", [[0], [-3], [4, 4], list(range(1, 10)), [], [2.0], [True], [1, 0, 2]])
def test_a_garbled_seed_list_is_refused(seeds):
    with pytest.raises(bench.MismatchBenchError):
        bench.seed_layout(seeds, {seed: Path("params.json") for seed in seeds})


def test_a_seed_without_a_parameters_file_is_refused():
    with pytest.raises(bench.MismatchBenchError, match="seeds \\[12\\]"):
        bench.seed_layout([11, 12], files_of([11]))


# training results
def byte_codes():
    return [{"pi": [dq, 16 + dq, 32 + dq, 48 + dq], "trim": [30, 31, 32, 33], "dac": [0, 1, 33, 2 + dq], "drv": 7}
            for dq in range(8)]


def test_codes_are_read_from_each_seeds_own_dq():
    found = bench.unflagged_codes({"flag": None, "codes": byte_codes()}, {6: 0, 2: 1})
    assert found[6].pi == [0, 16, 32, 48]
    assert found[2].pi == [1, 17, 33, 49]
    assert found[2].dac == [0, 1, 33, 3]


@pytest.mark.parametrize("flag, named", [
    ("step=CENTRE dq=0 slice=2", "dq 0 trains seed 11"),
    ("step=SKEW dq=5 slice=1", "dq 5 trains a filler of seed 11's draw"),
    ("bench: training did not end within 12000 core cycles", "12000 core cycles")])
def test_a_flagged_training_is_refused_and_named(flag, named):
    with pytest.raises(bench.TrainingFlagError) as error:
        bench.unflagged_codes({"flag": flag, "codes": byte_codes()}, {11: 0})
    assert flag in str(error.value) and named in str(error.value)


def test_a_flag_names_the_seed_of_its_dq():
    with pytest.raises(bench.TrainingFlagError, match="dq 3 trains seed 4"):
        bench.unflagged_codes({"flag": "step=OFFSET dq=3 slice=0", "codes": byte_codes()},
                              {seed: seed - 1 for seed in range(1, 9)})


def test_a_training_result_without_a_flag_entry_or_codes_is_refused():
    with pytest.raises(bench.MismatchBenchError, match="no flag entry"):
        bench.unflagged_codes({"codes": byte_codes()}, {1: 0})
    with pytest.raises(bench.MismatchBenchError):
        bench.unflagged_codes({"flag": None, "codes": byte_codes()[:7]}, {1: 0})
    garbled = byte_codes()
    garbled[0]["trim"] = [30, 31, 64, 33]
    with pytest.raises(bench.MismatchBenchError):
        bench.unflagged_codes({"flag": None, "codes": garbled}, {1: 0})
    garbled[0]["trim"] = [30, 31, 32]
    with pytest.raises(bench.MismatchBenchError):
        bench.unflagged_codes({"flag": None, "codes": garbled}, {1: 0})


# the bench's output on a planted flag
ROW_FIGURES = ("offset_after_trim_mv", "offset_range_mv", "skew_after_trim_ps", "skew_range_ps")


def planted_bench(monkeypatch, tmp_path, seed, flag):
    """The bench's main with block runs and training replaced: training ends with the given flag and codes
    that would be out of range if anything read them."""
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["mismatch.py"] + ([] if seed is None else ["--seed", str(seed)]))
    trained = []

    def draws(folder, corner, seeds):
        paths = {seed: Path(folder) / f"seed{seed}" / "params.json" for seed in seeds}
        return None, {seed: SimpleNamespace() for seed in seeds}, paths

    def train(files, folder, seed=1):
        trained.append(files)
        codes = [{"pi": [99] * 4, "trim": [99] * 4, "dac": [99] * 4, "drv": 0}] * 8
        return {"flag": flag, "training_us": None, "codes": codes, "trace": []}

    def never(*arguments, **keywords):
        raise AssertionError("the bench went on past a flagged training")

    monkeypatch.setattr(bench, "draws", draws)
    monkeypatch.setitem(sys.modules, "logic_tb.train", SimpleNamespace(train=train))
    for name in ("trained_codes", "measure_seeds", "Bench", "seed_figures"):
        monkeypatch.setattr(bench, name, never)
    return trained


@pytest.mark.parametrize("flag", ["step=CENTRE dq=0 slice=3", "step=SKEW dq=6 slice=1",
                                  "bench: training did not end within 12000 core cycles"])
def test_a_planted_flag_ends_the_bench_with_no_row_figures(monkeypatch, tmp_path, capsys, flag):
    trained = planted_bench(monkeypatch, tmp_path, 11, flag)
    with pytest.raises(bench.TrainingFlagError) as error:
        bench.main()
    assert flag in str(error.value)
    assert trained == [[tmp_path / "seed11" / "params.json"] * 8]
    printed = capsys.readouterr().out
    assert "seed 11 on dq 0" in printed
    for name in ROW_FIGURES:
        assert name not in printed
    assert "pi [99" not in printed and "no flag" not in printed


def test_a_planted_flag_on_the_eight_seed_byte_names_its_seed(monkeypatch, tmp_path, capsys):
    trained = planted_bench(monkeypatch, tmp_path, None, "step=CENTRE dq=3 slice=0")
    with pytest.raises(bench.TrainingFlagError, match="dq 3 trains seed 4"):
        bench.main()
    assert trained == [[tmp_path / f"seed{seed}" / "params.json" for seed in range(1, 9)]]
    printed = capsys.readouterr().out
    assert not any(name in printed for name in ROW_FIGURES)


def test_the_bench_refuses_seed_zero_before_any_run(monkeypatch, tmp_path):
    planted_bench(monkeypatch, tmp_path, 0, None)
    monkeypatch.setattr(bench, "draws", lambda *arguments: pytest.fail("block runs started for seed 0"))
    with pytest.raises(bench.MismatchBenchError, match="positive integer"):
        bench.main()


def test_the_script_exits_non_zero_on_a_garbled_seed(tmp_path):
    import os
    import subprocess

    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py"), "--seed", "-2"],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"),
                                                                   CORNER="tt"))
    assert done.returncode != 0
    assert "positive integer" in done.stderr
    assert not (tmp_path / "run").exists()
