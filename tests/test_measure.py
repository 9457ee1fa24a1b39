"""Tests of the measurements and patterns."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from almeye.measure import (_longest_open_run, align, crossings, crossings_either_way,  # noqa: E402
                            energy_pj_per_bit, eye, find_latency)
from almeye.patterns import gray, gray_to_binary, prbs7, prbs7_state, prbs15  # noqa: E402

CASES = ROOT / "tests/cases"
UI = 62.5e-12


def nrz(levels, start, transition, ui=UI):
    """Corner points of an NRZ waveform with linear edges centred on the bit boundaries."""
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start + index * ui
            times += [boundary - transition / 2, boundary + transition / 2]
            values += [levels[index - 1], levels[index]]
    times.append(start + (len(levels) + 2) * ui)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def peaked(levels, start, ui=UI):
    """A waveform that runs straight from one bit centre to the next."""
    centres = start + np.arange(len(levels)) * ui + ui / 2
    time = np.concatenate(([0.0], centres, [centres[-1] + ui]))
    volts = np.concatenate(([levels[0]], levels, [levels[-1]]))
    return time, volts


def brute_force_errors(received, sent, shift):
    return sum(int(bit != sent[(index + shift) % len(sent)]) for index, bit in enumerate(received))


# Patterns

def test_prbs7_known_start_and_period():
    print("checking PRBS7 against its known first bits and period")
    bits = prbs7(254)
    assert "".join(map(str, bits[:24])) == "000000100000110000101000"
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[k] == bits[k - 7] ^ bits[k - 6] for k in range(7, 254))


def test_prbs15_period_and_recurrence():
    print("checking PRBS15 period and recurrence")
    bits = prbs15(2 * 32767, 0x1234)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert all(bits[k] == bits[k - 15] ^ bits[k - 14] for k in range(15, 2000))


def test_prbs7_state_shifts_the_sequence():
    reference = prbs7(300)
    for shift in (1, 42, 85, 126):
        assert prbs7(100, prbs7_state(shift)) == reference[shift:shift + 100]


def test_patterns_reject_bad_input():
    for call in (lambda: prbs7(10, 0), lambda: prbs7(10, 0x80), lambda: prbs15(10, 0), lambda: prbs7(-1),
                 lambda: prbs7(3.0), lambda: gray(-1), lambda: gray_to_binary(2.5)):
        with pytest.raises(ValueError):
            call()


def test_gray_code():
    assert [gray(code) for code in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert gray_to_binary(0b100000) == 63
    for code in range(64):
        assert gray_to_binary(gray(code)) == code
        assert bin(gray(code) ^ gray((code + 1) % 64)).count("1") == 1


# Alignment

def test_align_periodic_shift_and_errors():
    print("aligning a PRBS7 stream 37 bits on with three errors")
    sent = prbs7(127)
    received = [sent[(index + 37) % 127] for index in range(200)]
    for index in (5, 77, 150):
        received[index] ^= 1
    assert align(received, sent) == (37, 3, 200)


def test_align_long_sequence():
    sent = prbs15(3000, 0x2A5B)
    received = list(sent[500:800])
    received[10] ^= 1
    received[299] ^= 1
    assert align(received, sent, periodic=False) == (500, 2, 300)


@pytest.mark.parametrize("better, worse", [(10, 90), (90, 10)])
def test_align_picks_fewest_errors_in_either_order(better, worse):
    print(f"aligning a stream that matches shift {better} on 40 bits and shift {worse} on 24")
    sent = prbs7(127)
    received = [sent[(index + better) % 127] for index in range(40)]
    received += [sent[(index + worse) % 127] for index in range(40, 64)]
    shift, errors, compared = align(received, sent)
    assert shift == better
    assert errors == brute_force_errors(received, sent, better)
    assert errors < brute_force_errors(received, sent, worse)
    assert compared == 64


def test_align_matches_brute_force_at_every_shift():
    sent = prbs7(127, 0x15)
    received = [sent[(index * 3 + 11) % 127] for index in range(90)]
    shift, errors, _ = align(received, sent)
    counts = [brute_force_errors(received, sent, candidate) for candidate in range(127)]
    assert errors == min(counts)
    assert shift == counts.index(min(counts))


def test_align_rejects_bad_input():
    good = prbs7(127)
    bad_inputs = [[], good[:31], good[:40] + [2], [0.5] * 40, [float("nan")] * 40, "0101" * 10,
                  [[0, 1]] * 40, ["0", "1"] * 20]
    for bad in bad_inputs:
        with pytest.raises(ValueError):
            align(bad, good)
        with pytest.raises(ValueError):
            align(good, bad)
    with pytest.raises(ValueError):
        align(good, good[:100], periodic=False)


# Eye

def eye_case(latency_error=0.0, levels=None):
    bits = prbs7(127)
    start = 1e-9
    levels = levels or [0.3 if bit else -0.1 for bit in bits]
    time, volts = nrz([-0.1] * 8 + levels + [-0.1] * 8, start - 8 * UI, 20e-12)
    return time, volts, bits, start + latency_error


def test_eye_of_known_waveform():
    print("folding an NRZ eye of 0.3 V and -0.1 V with 20 ps edges")
    time, volts, bits, latency = eye_case()
    result = eye(time, volts, UI, bits, latency, threshold=0.013)

    # Open between the falling crossing 4.35 ps after a boundary and the rising one 4.35 ps before the next
    assert result.height == pytest.approx(0.4, abs=1e-12)
    assert 10e-12 - 1e-15 <= result.phase <= 52.5e-12
    assert result.width == pytest.approx(215 / 250)
    assert result.width == pytest.approx(53.8e-12 / UI, abs=0.25e-12 / UI)
    assert result.opening == pytest.approx(4.5e-12)
    assert result.centre == pytest.approx(31.25e-12, abs=0.25e-12)


def test_eye_at_a_closed_threshold_has_no_width():
    time, volts, bits, latency = eye_case()
    assert eye(time, volts, UI, bits, latency, threshold=0.35).width == 0
    assert eye(time, volts, UI, bits, latency, threshold=-0.2).width == 0


@pytest.mark.parametrize("early, late", [(0.25, 0.2), (0.2, 0.25)])
def test_eye_takes_the_worst_one_and_zero_in_either_order(early, late):
    print(f"eye with weak ones of {early} V then {late} V")
    bits = prbs7(127)
    ones = [index for index in range(1, 126) if bits[index - 1:index + 2] == [0, 1, 0]]
    zeros = [index for index in range(1, 126) if bits[index - 1:index + 2] == [1, 0, 1]]

    # Weaken two lone ones and two lone zeros, the worst of each early in one case and late in the other
    levels = [0.3 if bit else -0.1 for bit in bits]
    levels[ones[0]], levels[ones[-1]] = early, late
    levels[zeros[0]], levels[zeros[-1]] = 0.2 - late, 0.2 - early
    time, volts, bits, latency = eye_case(levels=levels)
    result = eye(time, volts, UI, bits, latency)
    assert result.height == pytest.approx(0.2, abs=1e-12)
    assert 10e-12 - 1e-15 <= result.phase <= 52.5e-12


@pytest.mark.parametrize("offset", [-20e-12, 20e-12])
def test_eye_finds_the_peak_phase_early_or_late(offset):
    print(f"eye of a peaked waveform with the latency {offset * 1e12:+.0f} ps off")
    bits = prbs7(127)
    levels = [0.25 if bit else -0.15 for bit in bits]
    time, volts = peaked([-0.15] * 4 + levels + [-0.15] * 4, 1e-9 - 4 * UI)
    result = eye(time, volts, UI, bits, 1e-9 + offset, threshold=0.05)
    assert result.phase == pytest.approx(UI / 2 - offset)
    assert result.height == pytest.approx(0.4, abs=1e-12)


@pytest.mark.parametrize("pattern, expected", [
    ([0, 1, 1, 0, 1, 1, 1, 1, 0], (4, 4)),
    ([0, 1, 1, 1, 1, 0, 1, 1, 0], (4, 1)),
    ([1, 1, 0, 0, 1, 1, 1], (5, 4)),
    ([1, 1, 1, 0, 0, 1, 1], (5, 5)),
    ([1, 1, 1], (3, 0)),
    ([0, 0, 0], (0, 0)),
])
def test_longest_open_run(pattern, expected):
    assert _longest_open_run(np.array(pattern, dtype=bool)) == expected


def test_eye_rejects_bad_input():
    time, volts, bits, latency = eye_case()
    with pytest.raises(ValueError):
        eye(time, np.where(time > 2e-9, np.nan, volts), UI, bits, latency)
    with pytest.raises(ValueError):
        eye(time[::-1], volts, UI, bits, latency)
    shuffled = time.copy()
    shuffled[[40, 41]] = shuffled[[41, 40]]
    with pytest.raises(ValueError):
        eye(shuffled, volts, UI, bits, latency)
    with pytest.raises(ValueError):
        eye(np.concatenate((time[:40], time[39:-1])), volts, UI, bits, latency)
    with pytest.raises(ValueError):
        eye(time, volts[:-1], UI, bits, latency)
    with pytest.raises(ValueError):
        eye([], [], UI, bits, latency)
    with pytest.raises(ValueError):
        eye(time, volts, UI, bits[:20], latency)
    with pytest.raises(ValueError):
        eye(time, volts, UI, bits, latency + 20 * UI)
    with pytest.raises(ValueError):
        eye(time, volts, UI, [1] * 64, latency)
    with pytest.raises(ValueError):
        eye(time, volts, 0.0, bits, latency)
    with pytest.raises(ValueError):
        eye(time, volts, UI, bits, float("nan"))


def test_eye_reads_a_saved_waveform():
    path = CASES / "eye_nrz.txt"
    data = np.loadtxt(path)
    bits = [int(bit) for bit in (CASES / "eye_nrz_bits.txt").read_text().split()]
    result = eye(data[:, 0], data[:, 1], UI, bits, 1e-9, threshold=0.013)
    assert result.width == pytest.approx(215 / 250)
    assert result.height == pytest.approx(0.4, abs=1e-9)


def test_find_latency_of_a_peaked_waveform():
    print("finding the latency of 127 bits after 40 unrelated ones")
    bits = prbs7(127)
    stream = prbs15(40, 0x3C1) + bits + prbs15(40, 0x0F0F)
    true_start = 40 * UI + 123.0e-12
    time, volts = peaked(np.where(np.array(stream) == 1, 0.2, -0.2), 123.0e-12)
    found = find_latency(time, volts, UI, bits, step=UI / 64)
    assert found == pytest.approx(true_start, abs=UI / 128)

    # Check that a wrong pattern is not found where the true one is
    other = prbs7(127, 0x11)
    assert abs(find_latency(time, volts, UI, other, step=UI / 64) - true_start) > UI / 4


def test_find_latency_rejects_a_short_waveform():
    time = np.linspace(0, 2e-9, 100)
    with pytest.raises(ValueError):
        find_latency(time, np.zeros(100), UI, prbs7(127))
    with pytest.raises(ValueError):
        find_latency(time, np.full(100, np.nan), UI, prbs7(32))


# Crossings

def test_crossings_of_a_triangle():
    print("crossings of a triangle from 0 to 1 V and back, each 100 ps")
    time = np.linspace(0, 400e-12, 401)
    values = np.interp(time, [0, 100e-12, 200e-12, 300e-12, 400e-12], [0, 1, 0, 1, 0])
    assert crossings(time, values, 0.25) == pytest.approx([25e-12, 225e-12], abs=1e-18)
    assert crossings(time, values, 0.25, rising=False) == pytest.approx([175e-12, 375e-12], abs=1e-18)
    assert crossings(time, values, 1.5).size == 0


def test_crossings_either_way_in_order():
    time = np.linspace(0, 400e-12, 401)
    values = np.interp(time, [0, 100e-12, 200e-12, 300e-12, 400e-12], [0, 1, 0, 1, 0])
    found = crossings_either_way(time, values, 0.25)
    assert found == pytest.approx([25e-12, 175e-12, 225e-12, 375e-12], abs=1e-18)
    assert crossings_either_way(time, values, -0.5).size == 0


def test_crossings_reject_bad_input():
    time = np.linspace(0, 400e-12, 401)
    values = np.interp(time, [0, 200e-12, 400e-12], [0, 1, 0])
    garbled = values.copy()
    garbled[150] = np.nan
    backwards = time.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    for function in (crossings, crossings_either_way):
        for bad_time, bad_values in ((time, garbled), (backwards, values), (time, values[:-1]), (time[:1], values[:1])):
            with pytest.raises(ValueError):
                function(bad_time, bad_values, 0.5)
        with pytest.raises(ValueError):
            function(time, values, np.nan)


# Energy

def test_energy_of_a_constant_supply():
    print("energy of 2 mA at 0.7 V and 16 Gb/s")
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    assert energy_pj_per_bit(time, current, 0.7, 1e-9, 9e-9, 16e9) == pytest.approx(0.0875, rel=1e-9)


def test_energy_of_a_ramp_in_a_window_between_samples():
    time = np.linspace(0, 10e-9, 11)
    current = np.linspace(-1e-3, -3e-3, 11)
    volts = np.full_like(time, 0.8)
    result = energy_pj_per_bit(time, current, volts, 2.5e-9, 7.5e-9, 8e9)
    assert result == pytest.approx(0.8 * 2e-3 / 8e9 * 1e12, rel=1e-9)

    # Take only the late half, where the supply delivers more
    late = energy_pj_per_bit(time, current, volts, 5e-9, 10e-9, 8e9)
    assert late == pytest.approx(0.8 * 2.5e-3 / 8e9 * 1e12, rel=1e-9)


def test_energy_of_a_supply_that_absorbs_power_is_negative():
    time = np.linspace(0, 1e-9, 11)
    assert energy_pj_per_bit(time, np.full(11, 1e-3), 0.7, 0, 1e-9, 16e9) < 0


def test_energy_rejects_bad_input():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    bent = time.copy()
    bent[50] = bent[48]
    for call in (lambda: energy_pj_per_bit(time, current, 0.7, 5e-9, 5e-9, 16e9),
                 lambda: energy_pj_per_bit(time, current, 0.7, 5e-9, 11e-9, 16e9),
                 lambda: energy_pj_per_bit(time, current, 0.7, 1e-9, 9e-9, 0),
                 lambda: energy_pj_per_bit(time, current[:-1], 0.7, 1e-9, 9e-9, 16e9),
                 lambda: energy_pj_per_bit(time[::-1], current, 0.7, 1e-9, 9e-9, 16e9),
                 lambda: energy_pj_per_bit(bent, current, 0.7, 1e-9, 9e-9, 16e9),
                 lambda: energy_pj_per_bit(time, np.where(time > 5e-9, np.nan, current), 0.7, 1e-9, 9e-9, 16e9),
                 lambda: energy_pj_per_bit(time, current, "high", 1e-9, 9e-9, 16e9),
                 lambda: energy_pj_per_bit([], [], 0.7, 1e-9, 9e-9, 16e9)):
        with pytest.raises(ValueError):
            call()
