"""Tests of the block-run measurements of the link model on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.params import CODES, CYCLE  # noqa: E402


def test_edge_response_of_a_known_exponential():
    time = np.arange(0, 5e-9, 1e-12)
    edge, tau = 1e-9, 100e-12
    values = np.where(time < edge, -0.1, -0.1 + 0.3 * (1 - np.exp(-(time - edge) / tau)))
    response, before, after = blocks.edge_response(time, values, edge, 4e-9, length=2e-9)
    print(f"levels {before:.4f} to {after:.4f} V, response at tau {response[200]:.4f}")
    assert before == pytest.approx(-0.1) and after == pytest.approx(0.2, abs=1e-9)
    assert response[200] == pytest.approx(1 - np.exp(-1), abs=1e-4)
    assert response[0] == pytest.approx(0.0) and response[-1] == 1.0


def test_falling_edge_response_also_runs_from_zero_to_one():
    time = np.arange(0, 5e-9, 1e-12)
    values = np.where(time < 1e-9, 0.2, 0.2 - 0.3 * np.clip((time - 1e-9) / 50e-12, 0, 1))
    response, before, after = blocks.edge_response(time, values, 1e-9, 4e-9, length=2e-9)
    assert before == pytest.approx(0.2) and after == pytest.approx(-0.1)
    assert response[50] == pytest.approx(0.5, abs=1e-3)


def test_edge_response_refuses_a_flat_or_short_waveform():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(ValueError):
        blocks.edge_response(time, np.zeros_like(time), 1e-9, 4e-9, length=2e-9)
    with pytest.raises(ValueError):
        blocks.edge_response(time, time, 4e-9, 4.5e-9, length=2e-9)


def test_crosstalk_is_taken_from_the_level_at_the_edge():
    time = np.arange(0, 5e-9, 1e-12)
    values = 0.05 + np.where(time > 2e-9, 3e-3 * np.exp(-(time - 2e-9) / 50e-12) * (time - 2e-9) / 50e-12, 0)
    response = blocks.crosstalk_response(time, values, 2e-9, length=1e-9)
    assert response[0] == pytest.approx(0.0)
    assert response.max() == pytest.approx(3e-3 / np.e, rel=1e-3)

    # a level still 1 mV away at the end of the window is taken out along it
    tail = values + np.where(time > 2e-9, 1e-3, 0)
    response = blocks.crosstalk_response(time, tail, 2e-9, length=1e-9)
    assert response[-1] == pytest.approx(0.0, abs=1e-12)
    assert response[1000] == pytest.approx(np.interp(2.5e-9, time, values) - 0.05 + 0.5e-3, abs=1e-6)


@pytest.mark.parametrize("start, final", [(0.7, 0.525), (0.3, 0.525)])
def test_settling_finds_the_time_constant_and_the_level(start, final):
    time = np.arange(0, 12e-9, 5e-12)
    tau = 3.3e-9
    values = np.where(time < 2e-9, start, final + (start - final) * np.exp(-(time - 2e-9) / tau))
    found_tau, found_final = blocks.settling(time, values, 2.3e-9)
    print(f"tau {found_tau * 1e9:.3f} ns, final {found_final:.4f} V")
    assert found_tau == pytest.approx(tau, rel=1e-3)
    assert found_final == pytest.approx(final, abs=1e-5)
    assert blocks.final_level(time, values, 6e-9, tau) == pytest.approx(final, abs=1e-6)


def test_settling_refuses_a_still_line():
    time = np.arange(0, 12e-9, 5e-12)
    with pytest.raises(ValueError):
        blocks.settling(time, np.full_like(time, 0.5), 2e-9)


def square(time, edges, ramp=10e-12, period=CYCLE):
    """A clock of the given period whose rising edges come at the given instants, one a period."""
    values = np.zeros_like(time)
    for edge in edges:
        values += np.clip((time - edge) / ramp + 0.5, 0, 1) - np.clip((time - edge - period / 2) / ramp + 0.5, 0, 1)
    return values * 0.7


def test_walk_edges_reads_each_hold_and_the_trim_delay():
    steps = blocks.walk_steps(0)[:5]
    trim_steps = steps + blocks.WALK_TRIM_SHIFT
    time = np.arange(steps[0] - 300e-12, trim_steps[-1] + 300e-12, 0.25e-12)
    phases = steps[:-1] + blocks.WALK_LEAD + np.array([0.0, 1.0, 2.5, 4.0]) * 1e-12
    delays = np.array([20e-12, 21e-12, 19.5e-12, 22e-12])
    interpolated = square(time, phases)
    clock = square(time, phases + delays)
    edges, found = blocks.walk_edges(time, interpolated, clock, 0.35, steps, trim_steps)
    print(f"edges {(edges - phases) * 1e12} ps off, delays {found * 1e12} ps")
    assert edges == pytest.approx(phases, abs=0.05e-12)
    assert found == pytest.approx(delays, abs=0.05e-12)


def test_walk_edges_skips_an_edge_that_the_next_trim_code_reaches():
    steps = blocks.walk_steps(0)[:3]
    trim_steps = steps + blocks.WALK_TRIM_SHIFT
    time = np.arange(steps[0] - 300e-12, trim_steps[-1] + 600e-12, 0.25e-12)
    phases = steps[:-1] + blocks.WALK_LEAD
    late = trim_steps[1:] - phases + 5e-12
    _, found = blocks.walk_edges(time, square(time, phases), square(time, phases + np.array([20e-12, 20e-12])),
                                 0.35, steps, trim_steps)
    assert found == pytest.approx([20e-12, 20e-12], abs=0.05e-12)
    with pytest.raises(ValueError):
        blocks.walk_edges(time, square(time, phases), square(time, phases + late), 0.35, steps, trim_steps)


def test_walk_edges_fails_without_an_edge():
    steps = blocks.walk_steps(0)[:3]
    time = np.arange(steps[0] - 300e-12, steps[-1] + 300e-12, 0.25e-12)
    with pytest.raises(ValueError):
        blocks.walk_edges(time, np.zeros_like(time), np.zeros_like(time), 0.35, steps, steps)


def test_dac_table_of_a_bent_transfer():
    def threshold(code):
        magnitude = abs(code)
        shift = 1.6e-3 * magnitude - 4e-6 * magnitude ** 2
        return -2e-3 + (shift if code >= 0 else -1.1 * shift)
    table = blocks.dac_table({code: threshold(code) for code in (0, 16, -16, 31, -31)})
    assert table.shape == (CODES,)
    for raw in (1, 5, 16, 23, 31):
        assert table[raw] == pytest.approx(threshold(raw) - threshold(0), abs=1e-9)
        assert table[raw | 0x20] == pytest.approx(threshold(-raw) - threshold(0), abs=1e-9)
    assert table[0] == 0.0 and table[0x20] == 0.0
    assert table[31] > 0 > table[63]


def test_dac_table_needs_code_zero_and_both_sides():
    with pytest.raises(ValueError):
        blocks.dac_table({16: 0.02, -16: -0.02})
    with pytest.raises(ValueError):
        blocks.dac_table({0: 0.0, 16: 0.02, 31: 0.04})


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "none.dat", 3)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n1 2 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(garbled, 2)


def test_aperture_instant_of_known_edges():
    first, vdd, vddq = 200e-12, 0.7, 0.7
    searched = [first + blocks.APERTURE_FIRST + step * CYCLE for step in range(len(blocks.APERTURE_STEPS))]
    time = np.arange(0, searched[-1] + 200e-12, 0.25e-12)
    delay_ns = 0.030
    edges = np.array(searched) + delay_ns * 1e-9

    # a square wave at the CTLE input, its output 5 ps later, the clock 25 ps before the input
    def wave(offset, low, high):
        level = np.full_like(time, low)
        for k, edge in enumerate(edges):
            ramp = np.clip((time - edge - offset) / 10e-12 + 0.5, 0, 1)
            level = level + (ramp if k % 2 == 0 else -ramp) * (high - low)
        return level
    dq = wave(0.0, 0.35, 0.7)
    difference = wave(5e-12, -0.15, 0.15)
    clock = square(time, edges - 25e-12)
    data = np.column_stack([time, dq, difference, np.zeros_like(time), clock, np.full_like(time, delay_ns)])
    instant, pair, at_input = blocks.aperture_instant(data, first, time[-1], 0.0, vddq, vdd)
    print(f"instant {instant * 1e12:.3f} ps, rise and fall {np.array(pair) * 1e12}, input {at_input * 1e12:.3f} ps")
    assert instant == pytest.approx(30e-12, abs=0.05e-12)
    assert at_input == pytest.approx(25e-12, abs=0.05e-12)

    # a threshold of 30 mV moves the rising crossing later and the falling one earlier by 1 ps each
    _, pair, _ = blocks.aperture_instant(data, first, time[-1], 0.03, vddq, vdd)
    assert pair[0] == pytest.approx(31e-12, abs=0.05e-12) and pair[1] == pytest.approx(29e-12, abs=0.05e-12)


# merging a slice's own readings into the shapes
def test_phase_correction_through_sector_codes_is_piecewise_linear():
    shape = (np.arange(CODES) * blocks.PI_STEP + 3e-12 * np.sin(np.arange(CODES) / 5)) % CYCLE
    codes = list(range(0, CODES, 8))
    moved = [1e-12 * (k % 3) for k in range(len(codes))]
    found = blocks.corrected_phases(shape, codes, [(shape[c] + m) % CYCLE for c, m in zip(codes, moved)])
    print(f"corrections at codes 0, 4, 8 and 60: {((found - shape)[[0, 4, 8, 60]] * 1e12).round(3)} ps")
    assert (found - shape)[codes] == pytest.approx(moved, abs=1e-16)
    assert found[4] - shape[4] == pytest.approx((moved[0] + moved[1]) / 2, abs=1e-16)

    # between the last sector code and code 0 the correction wraps around the cycle
    assert found[60] - shape[60] == pytest.approx((moved[-1] + moved[0]) / 2, abs=1e-16)


def test_phase_correction_wraps_readings_across_the_cycle_end():
    shape = np.full(CODES, CYCLE - 0.5e-12)
    found = blocks.corrected_phases(shape, [0, 32], [0.3e-12, CYCLE - 0.5e-12])
    print(f"code 0 at {found[0] * 1e12:.3f} ps, code 16 at {found[16] * 1e12:.3f} ps")
    assert found[0] == pytest.approx(0.3e-12, abs=1e-18)
    assert found[32] == pytest.approx(CYCLE - 0.5e-12, abs=1e-18)
    assert blocks.circular(found[16] - shape[16]) == pytest.approx(0.4e-12, abs=1e-18)


def test_phase_correction_averages_repeated_codes_and_refuses_bad_input():
    shape = np.zeros(CODES)
    found = blocks.corrected_phases(shape, [8, 8], [1e-12, 2e-12])
    assert found == pytest.approx(np.full(CODES, 1.5e-12), abs=1e-18)
    with pytest.raises(ValueError):
        blocks.corrected_phases(shape, [], [])
    with pytest.raises(ValueError):
        blocks.corrected_phases(shape, [64], [0.0])
    with pytest.raises(ValueError):
        blocks.corrected_phases(np.zeros(8), [0], [0.0])


def test_trim_correction_through_the_ends():
    shape = (np.arange(CODES) - 32) * 0.5e-12 + 0.1e-12 * np.cos(np.arange(CODES))
    found = blocks.corrected_trim(shape, {0: -17e-12, 63: 14e-12})
    print(f"ends {found[0] * 1e12:.3f} and {found[63] * 1e12:.3f} ps, mid-scale {found[32] * 1e12:.3f} ps")
    assert found[32] == 0.0
    assert found[0] == pytest.approx(-17e-12, abs=1e-18) and found[63] == pytest.approx(14e-12, abs=1e-18)

    # the correction is linear on each side, so the shape's wiggles stay
    correction = found - (shape - shape[32])
    assert np.diff(correction[:33]) == pytest.approx(np.full(32, correction[0] / -32), abs=1e-18)
    assert np.diff(correction[32:]) == pytest.approx(np.full(31, correction[63] / 31), abs=1e-18)
    with pytest.raises(ValueError):
        blocks.corrected_trim(shape, {32: 0.0})


def test_slice_curves_read_only_settled_holds():
    shape_edges = (np.arange(CODES) * blocks.PI_STEP + 20e-12) % CYCLE
    shape_delays = 40e-12 + (np.arange(CODES) - 32) * 0.5e-12
    chain = blocks.slice_chains(10)[1]
    codes = chain.codes
    settled = [k == 0 or codes[k] == codes[k - 1] for k in range(len(codes))]

    # a hold just after a code step reads 2 ps late and its trim 1 ps long, which the tables must not take
    edges = np.array([shape_edges[c] + (0.7e-12 if ok else 2.7e-12) for c, ok in zip(codes, settled)])
    delays = np.array([shape_delays[t] + (2e-12 if ok else 3e-12) for t, ok in zip(chain.trims, settled)])
    pi, trim, delay = blocks.slice_curves(shape_edges, shape_delays, codes, chain.trims, edges, delays)
    print(f"slice 1 codes {codes}, trims {chain.trims}, mid-scale delay {delay * 1e12:.2f} ps")
    assert delay == pytest.approx(42e-12)
    assert blocks.circular(pi - (shape_edges + 0.7e-12 + 42e-12)) == pytest.approx(np.zeros(CODES), abs=1e-18)
    assert trim == pytest.approx(shape_delays - shape_delays[32], abs=1e-18)


def test_slice_curves_take_the_trims_at_the_code_held_most_often():
    shape_edges = np.zeros(CODES)
    shape_delays = (np.arange(CODES) - 32) * 0.5e-12
    codes, trims = [5, 6, 6, 6, 6], [32, 32, 32, 40, 63]
    delays = [50e-12, 51e-12, 51e-12, 56e-12, 68e-12]
    _, trim, delay = blocks.slice_curves(shape_edges, shape_delays, codes, trims, np.zeros(5), delays)
    assert delay == pytest.approx(51e-12)
    assert trim[40] == pytest.approx(5e-12) and trim[63] == pytest.approx(17e-12)
    with pytest.raises(ValueError):
        blocks.slice_curves(shape_edges, shape_delays, [5, 6, 6], [40, 32, 63], np.zeros(3), np.zeros(3))


def test_slice_chains_hold_each_slice_about_its_operating_code():
    for n, chain in enumerate(blocks.slice_chains(27)):
        start = 11 + 16 * n
        codes = chain.codes
        settled = [k == 0 or codes[k] == codes[k - 1] for k in range(len(codes))]
        middle = {code for code, trim, ok in zip(codes, chain.trims, settled) if ok and trim == 32}
        assert middle == {(start + step) % CODES for step in (-8, -1, 0, 1, 8)}
        assert {trim for code, trim, ok in zip(codes, chain.trims, settled) if ok and code == start} == \
            {0, 24, 31, 32, 33, 40, CODES - 1}
        assert chain.slice == n and len(chain.trims) == len(blocks.SLICE_HOLDS)

        # the code only moves forward, and by less than 8
        assert all(0 <= step < 8 for step in np.diff(chain.positions))
        assert np.all(np.diff(blocks.hold_steps(chain.positions, blocks.SLICE_FIRST)) > CYCLE - 1e-15)


def test_operating_code_centres_the_eye_of_ramp_responses():
    response = np.clip((np.arange(400) * blocks.RESPONSE_DT - 150e-12) / 20e-12 + 0.5, 0, 1)
    shapes = type("Shapes", (), {})()
    shapes.rise, shapes.fall, shapes.low, shapes.high, shapes.reference = response, response, -0.1, 0.1, 0.0
    shapes.edges = (np.arange(CODES) * blocks.PI_STEP) % CYCLE
    shapes.delays = np.full(CODES, 40e-12)
    shapes.aperture = 10e-12

    # the eye centre lies at 100 + 150 + 31.25 ps, so code 11 samples 0.78 ps early and code 12 3.13 ps late
    code = blocks.operating_code(shapes)
    print(f"operating code {code}")
    assert code == 11
    shapes.aperture = 8e-12
    assert blocks.operating_code(shapes) == 12
    shapes.reference = 0.2
    with pytest.raises(ValueError):
        blocks.operating_code(shapes)


def test_likely_codes_cancel_each_offset():
    dac = np.array([1.5e-3 * (-(raw & 0x1F) if raw & 0x20 else raw) for raw in range(CODES)])
    codes = blocks.likely_codes([4.4e-3, -7.6e-3, 0.0], dac, 0.1e-3)
    print(f"raw codes {codes}")
    assert codes == [0x20 | 3, 5, 0]


def test_code_table_runs_through_the_signed_codes_and_holds_beyond():
    table = blocks.code_table({0: 0.0, 16: 0.8e-12, -16: 0.4e-12})
    assert table[0] == 0.0 and table[16] == pytest.approx(0.8e-12) and table[0x20 | 16] == pytest.approx(0.4e-12)
    assert table[8] == pytest.approx(0.4e-12) and table[0x20 | 4] == pytest.approx(0.1e-12)
    assert table[31] == pytest.approx(0.8e-12) and table[0x20 | 31] == pytest.approx(0.4e-12)


def test_slicer_edge_of_a_trapezoid_square_wave():
    time = np.arange(0, 4e-9, 0.5e-12)
    first = 0.2e-9
    folded = time % 500e-12
    wave = 0.1 * np.clip((np.minimum(folded, 500e-12 - folded) - 125e-12) / 30e-12, -1, 1)
    data = np.column_stack([time, np.zeros_like(time), wave / 2, -wave / 2])
    amplitude, ramp = blocks.slicer_edge(data, first, 0.0)
    print(f"half swing {amplitude * 1e3:.2f} mV, whole-swing time {ramp * 1e12:.2f} ps")
    assert amplitude == pytest.approx(0.1, rel=1e-3) and ramp == pytest.approx(60e-12, rel=1e-2)
    with pytest.raises(ValueError):
        blocks.slicer_edge(data, first, 0.2)


def test_instant_searches_take_rising_edges_in_even_cycles_and_falling_ones_in_odd(monkeypatch, tmp_path):
    decks = []

    def run(self, name, deck, aliases, vectors=None, data=None):
        decks.append((deck, aliases))
        return "rise0 = 1.2e-02\nfall0 = 1.0e-02\nrise1 = 1.1e-02\nfall1 = 1.1e-02\n"
    monkeypatch.setattr(blocks.Runner, "run", run)
    monkeypatch.setattr(blocks.ngspice, "header", lambda folder: Path(folder) / "header.spice")
    monkeypatch.setattr(blocks.ngspice, "netlist", lambda folder, cells=None: Path(folder) / "cells.spice")
    runner = blocks.Runner(tmp_path, "tt")
    found = runner.instants("instants", [(2, 5), (3, -4)], [7.5e-3, -6e-3], 0.5, (0.2, 15e-12))
    print(f"instants {np.round(np.array(found) * 1e12, 3)} ps")
    assert found == pytest.approx([11e-12, 11e-12])
    deck, aliases = decks[0]
    assert aliases == {"xsa0": "rx.s2.sa", "xdac0": "rx.s2.dac", "xsa1": "rx.s3.sa", "xdac1": "rx.s3.dac"}

    # each window opens in a cycle of its own parity, counted from the ideal clock's first edge
    for variable, parity in (("rise", 0), ("fall", 1)):
        line = next(line for line in deck.splitlines() if line.startswith(f"Vwindow_{variable}"))
        values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
        opens = np.array(values[2::8]) - blocks.PHASE_START - blocks.APERTURE_WINDOW
        assert np.round(opens / CYCLE) % 2 == pytest.approx(np.full(len(blocks.INSTANT_STEPS), parity))

    # a search that ran out of reach is refused
    monkeypatch.setattr(blocks.Runner, "run", lambda *args, **kwargs: "rise0 = 3e-02\nfall0 = 1e-02\n")
    with pytest.raises(blocks.BlockError):
        runner.instants("instants", [(0, 0)], [0.0], 0.5, (0.2, 15e-12))


def test_hold_steps_match_the_walk():
    assert blocks.walk_steps(2) == pytest.approx(blocks.hold_steps(np.arange(CODES + 1) + 32, blocks.WALK_FIRST))
    assert np.diff(blocks.walk_steps(0)) == pytest.approx(np.full(CODES, CYCLE + blocks.PI_STEP))


def test_decks_name_every_instance_that_a_draw_needs():
    aliases = blocks.front_end_aliases()
    deck = blocks.front_end(dacs=(0,))
    for line in deck.splitlines():
        name = line.split()[0]
        if name.startswith("x") and not name.startswith("xleg"):
            assert name in aliases, name
    assert "xdac0" in deck and "xdac1" not in deck
    loads = blocks.clock_loads(4)
    assert "xretime0 0 0 0 0 0 0 clk0 0" in loads and "xretime 0 0 0 0 clk3 clk2 clk1 0" in loads


@pytest.mark.parametrize("late", [64e-12, -110e-12, 120e-12])
def test_lateness_finds_the_edges_wherever_they_land(late):
    steps = blocks.walk_steps(0)[:9]
    time = np.arange(steps[0] - 300e-12, steps[-1] + 600e-12, 0.25e-12)
    phases = steps[:-1] + blocks.WALK_LEAD + late + np.array([0, 1, -1, 2, 0, 1, -2, 0]) * 1e-12
    found = blocks.lateness(time, square(time, phases), 0.35, steps)
    # an edge that lands after the next step is taken against that hold, one code step off
    assert found == pytest.approx(late, abs=blocks.PI_STEP + 0.5e-12)


def test_holds_moved_by_the_lateness_read_a_late_edge():
    steps = blocks.walk_steps(0)[:9]
    time = np.arange(steps[0] - 300e-12, steps[-1] + 800e-12, 0.25e-12)
    late, delay = 64e-12, 80e-12
    phases = steps[:-1] + blocks.WALK_LEAD + late
    interpolated, clock = square(time, phases), square(time, phases + delay)
    with pytest.raises(ValueError):
        blocks.walk_edges(time, interpolated, clock, 0.35, steps, steps + blocks.WALK_TRIM_SHIFT)
    moved = steps + blocks.lateness(time, interpolated, 0.35, steps)
    edges, delays = blocks.walk_edges(time, interpolated, clock, 0.35, moved, moved + blocks.WALK_TRIM_SHIFT)
    assert edges == pytest.approx(phases, abs=0.05e-12)
    assert delays == pytest.approx(np.full(8, delay), abs=0.05e-12)


def fake_runner(monkeypatch, late, clock_delay):
    """A runner whose clock runs return square edges `late` after the holds' expected place, and the names of its
    runs. The edges stay where the first run found them, whatever the holds' move. With clock_delay None the trim
    output never moves."""
    runner = blocks.Runner.__new__(blocks.Runner)
    runner.vdd = 0.7
    runs = []

    def deck_run(name, chains, first, moves):
        placed = [blocks.hold_steps(chain.positions, first) for chain in chains]
        steps = [hold + move for hold, move in zip(placed, moves)]
        time = np.arange(steps[0][0] - 300e-12, steps[0][-1] + 800e-12, 0.25e-12)
        phases = placed[0][:-1] + blocks.WALK_LEAD + late
        clock = square(time, phases + clock_delay) if clock_delay is not None else np.zeros_like(time)
        runs.append((name, moves))
        return np.column_stack([time, square(time, phases), clock]), steps
    monkeypatch.setattr(runner, "clock_deck_run", deck_run, raising=False)
    return runner, runs


def test_clock_run_repeats_once_with_moved_holds(monkeypatch):
    chain = blocks.Chain(0, list(range(9)), [32] * 8)
    runner, runs = fake_runner(monkeypatch, 64e-12, 80e-12)
    (edges, delays), = runner.clock_run("walk", [chain], 3)
    assert [name for name, _ in runs] == ["walk", "walk_moved"]
    assert runs[1][1][0] == pytest.approx(64e-12, abs=1e-12)
    assert delays == pytest.approx(np.full(8, 80e-12), abs=0.05e-12)


def test_clock_run_does_not_repeat_a_run_whose_edges_are_in_place(monkeypatch):
    chain = blocks.Chain(0, list(range(9)), [32] * 8)
    runner, runs = fake_runner(monkeypatch, 0.0, None)
    with pytest.raises(blocks.BlockError, match="no clock edge within the trim hold"):
        runner.clock_run("walk", [chain], 3)
    assert [name for name, _ in runs] == ["walk"]
