"""Tests of the link model's group step and of its line sum."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from logic_tb.dram import CLK0101, CLK1010, HIZ, MARKER, PRBS7, PRBS15, Dram  # noqa: E402
from model.link import (AGGRESSOR_COUNT, CAL, DT, EDGE_COUNT, FIRST, KIND, LEVEL, LOW,  # noqa: E402
                        SEGMENT_COUNT, START, SWING, Codes, Link, LinkGroup, _line)
from model.params import Parameters  # noqa: E402

PARAMS_FILE = ROOT / "tests" / "cases" / "model_params_tt.json"
DELAYS_PS = (0.0, 40.0, 95.0, 2130.0, 190.0, 260.0, 4310.0, 375.0)


def byte_links(params, seed=5):
    """Eight links with their own delays, offsets, skews and noise seeds, on one set of parameters or on a list of
    eight."""
    params = params if isinstance(params, list) else [params] * 8
    rng = np.random.default_rng(seed)
    return [Link(params[dq], seed=100 * seed + dq, delay_ps=DELAYS_PS[dq],
                 offset_mv=np.round(rng.uniform(-30, 30, 4), 2).tolist(),
                 skew_ps=np.round(rng.uniform(-5, 5, 4), 2).tolist()) for dq in range(8)]


def stimulus(cycles, seed=7):
    """Sent bits, codes and cal_en of every cycle: patterns and high impedance with the cal switch on or off,
    and codes that move by a step now and then."""
    rng = np.random.default_rng(seed)
    dram = Dram()
    codes = [Codes(pi=[16 * n for n in range(4)], trim=[32] * 4, dac=[0] * 4) for _ in range(8)]
    cal = [False] * 8
    for cycle in range(cycles):
        if cycle % 4 == 0 and rng.random() < 0.3:
            dq = int(rng.integers(8))
            old = codes[dq]
            codes = list(codes)
            codes[dq] = Codes(pi=[(code + int(rng.integers(-1, 2))) % 64 for code in old.pi],
                              trim=[min(63, max(0, code + int(rng.integers(-1, 2)))) for code in old.trim],
                              dac=[int(rng.integers(64)) if rng.random() < 0.1 else code for code in old.dac])
        if rng.random() < 0.02:
            dram.pattern = int(rng.choice([HIZ, CLK1010, CLK0101, PRBS7, PRBS15, MARKER]))
            cal = [bool(flag) for flag in rng.random(8) < 0.5]
        sent = dram.launch()
        yield sent, codes, cal


def late_fall(params, shift=6):
    """A copy of the parameters whose falling response comes `shift` samples late."""
    late = Parameters(**params.to_dict())
    late.fall = np.concatenate([np.zeros(shift), late.fall[:-shift]])
    return late


# the group against each link alone
@pytest.mark.parametrize("name, block", [("tt", 512), ("ideal", 7), ("mixed", 64)])
def test_group_decides_the_bits_of_each_link_alone(name, block):
    if name == "ideal":
        params = Parameters.ideal()
    else:
        params = Parameters.load(PARAMS_FILE)
        if name == "mixed":
            params = [params, late_fall(params)] * 4
    alone, grouped = byte_links(params), byte_links(params)
    group = LinkGroup(grouped, block=block)
    differing, ones, cycles = 0, 0, 1500
    for cycle, (sent, codes, cal) in enumerate(stimulus(cycles)):
        neighbours = None if sent is None else np.vstack([sent, sent])
        want = np.array([link.step(sent, codes[dq], cal[dq], neighbours) for dq, link in enumerate(alone)])
        got = group.step(sent, codes, cal, neighbours)
        differing += not np.array_equal(want, got)
        ones += int(want.sum())

        # move every clock outside the steps once, as the bench's residuals do
        if cycle == cycles // 2:
            for link_alone, link_grouped in zip(alone, grouped):
                other = Codes(pi=[40, 56, 8, 24], trim=[30] * 4, dac=[3] * 4)
                assert np.array_equal(link_alone.sampling_instants(other, 0),
                                      link_grouped.sampling_instants(other, 0))
    print(f"{name}: {cycles} cycles, {differing} differing, {ones} ones of {cycles * 64} bits, "
          f"{group.responses.shape[0]} response tables")
    assert differing == 0
    assert 0.2 < ones / (cycles * 64) < 0.8
    assert group.responses.shape[0] == (2 if name == "mixed" else 1)
    for link_alone, link_grouped in zip(alone, grouped):
        assert link_alone.steps == link_grouped.steps and link_alone.time_s == link_grouped.time_s
        assert link_alone.phase == link_grouped.phase
        for state in ("segments", "edges", "aggressor_edges", "counts", "memory", "aggressor_levels"):
            assert np.array_equal(getattr(link_alone, state), getattr(link_grouped, state)), state


def test_group_shares_equal_responses_only():
    clean, tapped = Parameters.ideal(), Parameters.ideal(tap=0.1)
    group = LinkGroup([Link(clean), Link(tapped), Link(clean)])
    print(f"tables {group.tables.tolist()}, {group.responses.shape[0]} kept")
    assert group.tables.tolist() == [0, 1, 0]
    assert group.responses.shape[0] == 2


def test_group_refuses_bad_bits_and_unequal_links():
    params = Parameters.ideal()
    group = LinkGroup([Link(params), Link(params)])
    codes = [Codes(pi=[0, 16, 32, 48], trim=[32] * 4, dac=[0] * 4)] * 2
    with pytest.raises(ValueError):
        group.step(np.array([0, 1, 2, 0, 1, 0, 1, 0], dtype=np.int8), codes, [False] * 2)
    with pytest.raises(ValueError):
        group.step(np.zeros(7, dtype=np.int8), codes, [False] * 2)
    with pytest.raises(ValueError):
        group.step(np.zeros(8, dtype=np.int8), codes, [False] * 2, np.full((2, 8), 3))

    # responses of another length, and links at different steps
    longer = Parameters.ideal(length=400e-12)
    with pytest.raises(ValueError):
        LinkGroup([Link(params), Link(longer)])
    stepped = Link(params)
    stepped.step(None, codes[0], False)
    with pytest.raises(ValueError):
        LinkGroup([Link(params), stepped])
    with pytest.raises(TypeError):
        LinkGroup([Link(params), "link"])


# the sum of the line against a plain sum of the same terms
def plain_line(instants, segments, edges, aggressor_edges, counts, responses, constants):
    dt = constants[DT]
    values = []
    for t in instants:
        last = int(counts[SEGMENT_COUNT]) - 1
        s = last
        while s > 0 and segments[s, START] > t:
            s -= 1
        assert segments[s, KIND] != CAL
        level = segments[s, LEVEL]
        end = int(counts[EDGE_COUNT]) if s == last else int(segments[s + 1, FIRST])
        for when, size in edges[int(segments[s, FIRST]):end]:
            level += size * float(np.interp(t - when, np.arange(responses.shape[1]) * dt,
                                             responses[0 if size > 0 else 1], left=0.0))
        value = constants[LOW] + constants[SWING] * level
        for when, size, which in aggressor_edges[:int(counts[AGGRESSOR_COUNT])]:
            value += size * float(np.interp(t - when, np.arange(responses.shape[1]) * dt,
                                            responses[2 + int(which)], left=0.0))
        values.append(value)
    return np.array(values)


def test_line_is_the_sum_of_the_interpolated_responses():
    params = Parameters.load(PARAMS_FILE)
    link = Link(params, seed=3)
    codes = Codes(pi=[0, 16, 32, 48], trim=[32] * 4, dac=[0] * 4)
    dram = Dram()
    dram.pattern = PRBS7
    for _ in range(40):
        sent = dram.launch()
        link.step(sent, codes, False, np.vstack([sent, sent]))
    instants = link.time_s + np.linspace(-4e-9, 1e-9, 97)
    state = (link.segments, link.edges, link.aggressor_edges, link.counts, link.responses, link.constants)
    got, want = _line(instants, *state), plain_line(instants, *state)
    worst = np.max(np.abs(got - want))
    print(f"{link.counts[1]} edges, {link.counts[2]} aggressor edges, worst difference {worst * 1e6:.3g} uV, "
          f"line from {got.min() * 1e3:.1f} to {got.max() * 1e3:.1f} mV")
    assert link.counts[1] > 10 and link.counts[2] > 20
    assert worst < 1e-9
    assert got.max() - got.min() > 0.5 * params.swing
