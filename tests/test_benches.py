"""Tests of the benches' own measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "offchip"), str(ROOT / "benches")]

import driver  # noqa: E402
import lane  # noqa: E402
from almeye.measure import crossings  # noqa: E402
from almeye.patterns import gray, prbs7  # noqa: E402

UI = lane.UI
VDD = 0.7


def square(time, period, delay, vdd=VDD, edge=10e-12):
    """A clock with linear edges, rising at delay + k * period."""
    phase = (time - delay) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def nrz(time, bits, start, ui, low=0.0, high=VDD, edge=10e-12):
    """Bit k from start + k * ui, with linear edges centred on the boundaries."""
    levels = np.array([high if bit else low for bit in bits])
    centres = start + np.arange(len(bits)) * ui
    index = np.clip(np.searchsorted(centres, time, side="right") - 1, 0, len(bits) - 1)
    value = levels[index]
    previous = levels[np.clip(index - 1, 0, len(bits) - 1)]
    ramp = np.clip((time - centres[index] + edge / 2) / edge, 0, 1)
    return previous + (value - previous) * ramp


# crossings

def test_crossings_known_times():
    time = np.linspace(0, 1e-9, 20001)
    clock = square(time, 250e-12, 40e-12)
    rising = crossings(time, clock, VDD / 2, rising=True)
    falling = crossings(time, clock, VDD / 2, rising=False)
    assert np.allclose(rising[:3], [45e-12, 295e-12, 545e-12], atol=0.05e-12)
    assert np.allclose(falling[:2], [170e-12, 420e-12], atol=0.05e-12)


def test_crossings_level_matters():
    time = np.linspace(0, 1e-9, 20001)
    clock = square(time, 250e-12, 40e-12)
    low = crossings(time, clock, 0.1 * VDD)[0]
    high = crossings(time, clock, 0.9 * VDD)[0]
    assert low == pytest.approx(41e-12, abs=0.05e-12)
    assert high == pytest.approx(49e-12, abs=0.05e-12)


def test_crossings_reject_garbled_input():
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 0.0]), 0.5)
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0]), np.array([0.0, np.nan]), 0.5)
    with pytest.raises(ValueError):
        crossings(np.array([]), np.array([]), 0.5)


# register codes

def test_code_levels_follow_the_slices():
    levels = lane.code_levels(5, 10, VDD)
    for slice_index in range(4):
        code = (5 + 16 * slice_index) % 64
        word = sum(1 << bit for bit in range(6) if levels[f"gray{slice_index}_{bit}"] > VDD / 2)
        assert word == gray(code)
        trim = sum(1 << bit for bit in range(6) if levels[f"trim{slice_index}_{bit}"] > VDD / 2)
        assert trim == 32
        assert all(levels[f"dac{slice_index}_{bit}"] == 0 for bit in range(6))
    drive = sum(1 << bit for bit in range(4) if levels[f"drv{bit}"] > VDD / 2)
    assert drive == 10


# demux words

def demux_columns(bits, delay=60e-12, stop=6e-9):
    """clk2g at 2 GHz and data[7:0] changing just after clk2g falls, word w = bits[8w:8w+8]."""
    time = np.linspace(0, stop, 60001)
    columns = {"clk2g": square(time, lane.WORD, delay)}
    words = len(bits) // 8
    for k in range(8):
        lane_bits = [bits[8 * word + k] for word in range(words)]
        columns[f"data{k}"] = nrz(time, lane_bits, delay - 250e-12 + 30e-12, lane.WORD)
    return time, columns


def test_received_bits_keep_order():
    bits = prbs7(8 * 12, 0x35)
    time, columns = demux_columns(bits)
    received = lane.received_bits(time, columns, VDD)
    shift, errors, compared = lane.measure.align(received, bits, periodic=False)
    assert errors == 0
    assert compared == received.size >= 32


def test_received_bits_catch_a_swapped_lane():
    bits = prbs7(8 * 12, 0x35)
    time, columns = demux_columns(bits)
    columns["data0"], columns["data7"] = columns["data7"], columns["data0"]
    received = lane.received_bits(time, columns, VDD)
    _, errors, _ = lane.measure.align(received, bits, periodic=False)
    assert errors > 5


def test_received_bits_need_a_clock():
    bits = prbs7(8 * 12, 0x35)
    time, columns = demux_columns(bits)
    columns["clk2g"] = np.zeros_like(time)
    with pytest.raises(lane.LaneError):
        lane.received_bits(time, columns, VDD)


# sampling error

def clock_columns(offset, stop=5e-9):
    time = np.linspace(0, stop, 50001)
    return time, {f"xdq.xrx.clk{n}": square(time, lane.CYCLE, 20e-12 + offset + n * UI - 5e-12) for n in range(4)}


@pytest.mark.parametrize("offset", [-12e-12, 7e-12])
def test_sampling_error_sign_and_size(offset):
    time, columns = clock_columns(offset)
    error, spread = lane.sampling_error(time, columns, 0.0, 20e-12, VDD)
    assert error == pytest.approx(offset, abs=0.1e-12)
    assert spread == pytest.approx(0.0, abs=0.1e-12)


def test_sampling_error_sees_a_late_slice():
    time, columns = clock_columns(0.0)
    columns["xdq.xrx.clk2"] = square(time, lane.CYCLE, 20e-12 + 2 * UI - 5e-12 + 8e-12)
    error, spread = lane.sampling_error(time, columns, 0.0, 20e-12, VDD)
    assert error == pytest.approx(2e-12, abs=0.1e-12)
    assert spread == pytest.approx(8e-12, abs=0.1e-12)


# write receiver

def test_write_check_counts_errors():
    vddq = 0.7
    bits = list(prbs7(200))
    time = np.linspace(0, 200 * UI + 2e-9, 200001)
    far = nrz(time, bits, 1.6e-9, UI, low=0.5 * vddq, high=vddq, edge=20e-12)
    compared, errors, found = lane.write_check(time, far, bits, vddq)
    assert compared >= 127
    assert errors == 0
    assert found.height == pytest.approx(0.5 * vddq, rel=0.05)

    # invert the far end: every decision goes wrong
    flipped = 1.5 * vddq - far
    compared, errors, _ = lane.write_check(time, flipped, bits, vddq)
    assert errors > compared // 3


# driver impedance

def test_nearest_code_both_orders():
    assert driver.nearest_code({3: 45.0, 4: 38.0}) == 4
    assert driver.nearest_code({3: 38.0, 4: 45.0}) == 3
    assert driver.nearest_code({3: 44.0, 4: 36.0}) == 3
    with pytest.raises(driver.BenchError):
        driver.nearest_code({0: math.inf})


def test_impedance_at_half_of_a_resistor():
    vddq = 0.7
    pad = np.linspace(0.3, 0.4, 11)
    down = pad / 40.0
    up = -(vddq - pad) / 80.0
    supply = np.full_like(pad, vddq)
    assert driver.impedance_at_half(pad, supply, down, pull_up=False) == pytest.approx(40.0, rel=1e-6)
    assert driver.impedance_at_half(pad, supply, up, pull_up=True) == pytest.approx(80.0, rel=1e-6)
    assert math.isinf(driver.impedance_at_half(pad, supply, -down, pull_up=False))
    with pytest.raises(driver.BenchError):
        driver.impedance_at_half(pad + 0.2, supply, down, pull_up=False)
