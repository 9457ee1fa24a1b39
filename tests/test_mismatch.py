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
