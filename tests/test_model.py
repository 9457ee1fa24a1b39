"""Tests of the link model on signals with known answers."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from almeye.patterns import prbs7  # noqa: E402
from model.link import Codes, Link, _line  # noqa: E402
from model.params import ParameterError, Parameters  # noqa: E402

UI = 62.5e-12
SPREAD = Codes(pi=[0, 16, 32, 48], trim=[32] * 4, dac=[0] * 4)


def ones_in_cal(link, codes, cycles=800):
    """Fraction of ones of each slice with the line at VREF through the cal switch."""
    for _ in range(50):
        link.step(None, codes, True)
    ones = np.zeros(8)
    for _ in range(cycles):
        ones += link.step(None, codes, True)
    return (ones[:4] + ones[4:]) / (2 * cycles)


# eye of clean edges
@pytest.mark.parametrize("swing", [0.2, 0.1])
def test_ideal_eye_has_the_swing_and_a_whole_ui(swing):
    height, width = Link(Parameters.ideal(swing=swing)).eye(SPREAD)
    print(f"swing {swing * 1e3:.0f} mV: eye {height:.2f} mV, {width:.3f} UI")
    assert height == pytest.approx(swing * 1e3, abs=0.05)
    assert width == pytest.approx(1.0, abs=0.01)


def test_first_post_cursor_closes_the_eye_by_twice_its_value():
    swing, tap = 0.2, 0.15
    height, width = Link(Parameters.ideal(swing=swing, tap=tap)).eye(SPREAD)
    print(f"tap {tap}: eye {height:.2f} mV, {width:.3f} UI")
    assert height == pytest.approx(swing * (1 - 2 * tap) * 1e3, abs=0.05)


def test_a_late_falling_edge_narrows_the_eye_by_its_delay():
    params = Parameters.ideal()
    late = 5e-12
    shift = int(round(late / params.dt))
    params.fall = np.concatenate([np.zeros(shift), params.fall[:-shift]])
    height, width = Link(params).eye(SPREAD)
    print(f"fall {late * 1e12:.0f} ps late: eye {height:.2f} mV, {width:.3f} UI")
    assert width == pytest.approx(1.0 - late / UI, abs=0.01)
    assert height == pytest.approx(200.0, abs=0.05)


# bits through the link
def test_prbs7_passes_with_an_ideal_channel():
    link = Link(Parameters.ideal())
    bits = np.array(prbs7(127 * 8), dtype=np.int8)
    received = np.concatenate([link.step(bits[8 * k:8 * k + 8], SPREAD, False) for k in range(127)])
    settled = received[64:]
    matches = [np.array_equal(settled, bits[64 - shift:127 * 8 - shift]) for shift in range(1, 40)]
    print(f"matching shifts: {[shift for shift, match in zip(range(1, 40), matches) if match]}")
    assert sum(matches) == 1


def test_bad_sent_bits_are_refused():
    link = Link(Parameters.ideal())
    with pytest.raises(ValueError):
        link.step(np.array([0, 1, 2, 0, 1, 0, 1, 0], dtype=np.int8), SPREAD, False)
    with pytest.raises(ValueError):
        link.step(np.zeros(7, dtype=np.int8), SPREAD, False)
    with pytest.raises(ValueError):
        link.step(None, Codes(pi=[0, 16, 32, 64], trim=[32] * 4, dac=[0] * 4), True)


# offset
def test_dac_code_that_cancels_an_offset_gives_half_ones():
    extra = 7.5  # five codes of 1.5 mV
    link = Link(Parameters.ideal(), offset_mv=(0, 0, extra, 0))
    lowered = 0x20 | 5
    ones = ones_in_cal(link, Codes(pi=SPREAD.pi, trim=SPREAD.trim, dac=[0, 0, lowered, 0]))
    print(f"code {lowered}: ones {ones}")
    assert ones[2] == pytest.approx(0.5, abs=0.05)

    # one code either side is 1.5 noise sigma away
    below = ones_in_cal(link, Codes(pi=SPREAD.pi, trim=SPREAD.trim, dac=[0, 0, 0x20 | 4, 0]))[2]
    above = ones_in_cal(link, Codes(pi=SPREAD.pi, trim=SPREAD.trim, dac=[0, 0, 0x20 | 6, 0]))[2]
    print(f"one code short: {below:.3f}, one code over: {above:.3f}")
    assert below < 0.15 and above > 0.85

    # the sign bit clear raises the threshold, so the offset doubles
    assert ones_in_cal(link, Codes(pi=SPREAD.pi, trim=SPREAD.trim, dac=[0, 0, 5, 0]))[2] < 0.01


def test_line_settles_to_vref_with_the_cal_time_constant():
    params = Parameters.ideal()
    link = Link(params, noise=0.0, jitter=0.0)
    quiet = Codes(pi=SPREAD.pi, trim=SPREAD.trim, dac=[0] * 4)
    for _ in range(20):
        link.step(np.ones(8, dtype=np.int8), quiet, False)
    link.step(None, quiet, True)
    start = link.time_s - 8 * UI
    instants = start + np.array([0.5, 1.0, 2.0]) * params.cal_tau
    values = _line(instants, link.segments, link.edges, link.aggressor_edges, link.counts, link.responses,
                   link.constants)
    expected = params.high * np.exp(-np.array([0.5, 1.0, 2.0]))
    print(f"cal settling: {values * 1e3} mV, expected {expected * 1e3} mV")
    assert values == pytest.approx(expected, abs=1e-4)


# skew
def flip_trim(link, pi):
    """Lowest trim code at which slice 0's decision on 1010 differs from its decision at trim 0."""
    pattern = np.array([1, 0] * 4, dtype=np.int8)
    first = None
    for trim in range(64):
        codes = Codes(pi=[pi, pi + 16, pi + 32, pi + 48], trim=[trim] * 4, dac=[0] * 4)
        for _ in range(4):
            bits = link.step(pattern, codes, False)
        if first is None:
            first = bits[0]
        elif bits[0] != first:
            return trim
    return None


def test_extra_skew_moves_the_sampling_instant_by_exactly_that():
    reference = flip_trim(Link(Parameters.ideal(), noise=0.0, jitter=0.0), pi=5)
    skewed = flip_trim(Link(Parameters.ideal(), noise=0.0, jitter=0.0, skew_ps=(2.0, 0, 0, 0)), pi=5)
    print(f"slice 0 flips at trim {reference}, with 2 ps of skew at {skewed}")
    assert reference is not None and skewed is not None
    assert reference - skewed == 4
    link = Link(Parameters.ideal(), skew_ps=(0, 0, 3.0, 0))
    moved = link.sampling_instants(SPREAD, 0) - Link(Parameters.ideal()).sampling_instants(SPREAD, 0)
    assert moved == pytest.approx([0, 0, 3e-12, 0], abs=1e-16)


# parameter files
def test_parameters_survive_a_save_and_load(tmp_path):
    params = Parameters.ideal(tap=0.1)
    loaded = Parameters.load(params.save(tmp_path / "params.json"))
    assert np.array_equal(loaded.rise, params.rise) and np.array_equal(loaded.dac, params.dac)
    assert loaded.corner == "ideal" and loaded.runs == ["analytic"]


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        Parameters.load(tmp_path / "none.json")


@pytest.mark.parametrize("garble", ["truncated", "not a table", "key missing", "nan", "short dac", "flat rise"])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = Parameters.ideal().save(tmp_path / "params.json")
    text = path.read_text()
    data = json.loads(text)
    if garble == "truncated":
        path.write_text(text[:len(text) // 2])
    elif garble == "not a table":
        path.write_text("[1, 2, 3]\n")
    else:
        if garble == "key missing":
            del data["aperture"]
        elif garble == "nan":
            data["offset"][1] = float("nan")
        elif garble == "short dac":
            data["dac"][3] = data["dac"][3][:63]
        elif garble == "flat rise":
            data["rise"] = [0.0] * len(data["rise"])
        path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)


# error estimate
def test_error_estimate_of_a_known_margin():
    from scipy.special import erfc
    from model import estimate
    swing = 0.01
    link = Link(Parameters.ideal(swing=swing))
    centred = Codes(pi=[8, 24, 40, 56], trim=[32] * 4, dac=[0] * 4)
    rate, sigmas = estimate.error_rate(link, centred, noise=1e-3, jitter=0.0)
    expected = 0.5 * erfc(swing / 2 / 1e-3 / np.sqrt(2))
    print(f"{swing * 1e3:.0f} mV swing, 1 mV noise: estimate {rate:.4g}, expected {expected:.4g}")
    assert rate == pytest.approx(expected, rel=1e-6)
    assert sigmas == pytest.approx(5.0, rel=1e-6)

    # a slice offset by 2 mV loses that much margin on one side
    skewed = Link(Parameters.ideal(swing=swing), offset_mv=(0, 2.0, 0, 0))
    rate, sigmas = estimate.error_rate(skewed, centred, noise=1e-3, jitter=0.0)
    assert sigmas == pytest.approx(3.0, rel=1e-6)


def test_a_slow_tail_on_one_edge_adds_no_shift_to_a_dense_pattern():
    params = Parameters.ideal()
    time = np.arange(params.rise.size) * params.dt
    tail = 0.05 * np.exp(-np.maximum(time - 60e-12, 0) / 40e-12) * (time > 60e-12)
    params.rise = params.rise + tail
    params.rise[-1] = 1.0
    link = Link(params)
    bits = np.array([1, 0] * 64)
    instants = 100 * UI + np.arange(0, 8 * UI, 0.25e-12)
    mean = float(np.mean(link.waveform(bits, instants)))
    print(f"1010 mean with a 5% tail on rising edges: {mean * 1e3:.3f} mV")
    assert abs(mean) < 0.5e-3


def test_sampling_instants_are_the_instants_the_slices_decide_at():
    params = Parameters.ideal(tap=0.15)
    link = Link(params, noise=0.0, jitter=0.0, skew_ps=(1.5, -2.0, 0.0, 3.0))
    codes = Codes(pi=[3, 21, 35, 50], trim=[30, 40, 32, 25], dac=[0, 3, 0x22, 0])
    rng = np.random.default_rng(5)
    sent = [np.ones(8, dtype=np.int8)] + [rng.integers(0, 2, 8).astype(np.int8) for _ in range(40)]
    decided = np.concatenate([link.step(bits, codes, False) for bits in sent])

    # the noiseless line at the instants the model reports, against each slice's threshold
    instants = np.concatenate([np.concatenate([link.sampling_instants(codes, 2 * step),
                                               link.sampling_instants(codes, 2 * step + 1)])
                               for step in range(len(sent))])
    thresholds = np.tile([params.threshold(n, codes.dac[n]) for n in range(4)], 2 * len(sent))
    volts = Link(params).waveform(np.concatenate(sent), instants)
    expected = (volts > thresholds).astype(np.int8)
    print(f"{np.count_nonzero(decided != expected)} of {decided.size} decisions differ")
    assert np.array_equal(decided, expected)
    assert 0.3 < decided[64:].mean() < 0.7
