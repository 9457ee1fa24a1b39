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

TRAINED = {"pi": [57, 9, 25, 41], "trim": [33, 30, 35, 29], "dac": [0x21, 3, 0, 0x25], "drv": 11}


def field(levels, prefix, width=6):
    return sum(1 << bit for bit in range(width) if levels[f"{prefix}{bit}"] > VDD / 2)


def test_code_levels_put_each_slice_codes_on_its_own_nets():
    codes, drv = lane.trained_codes({"codes": [TRAINED, {"pi": [0] * 4, "trim": [0] * 4, "dac": [0] * 4,
                                                         "drv": 0}]})
    levels = lane.code_levels(codes, drv, VDD)
    for n in range(4):
        assert field(levels, f"gray{n}_") == gray(TRAINED["pi"][n])
        assert field(levels, f"trim{n}_") == TRAINED["trim"][n]
        assert field(levels, f"dac{n}_") == TRAINED["dac"][n]
    assert field(levels, "drv", 4) == 11


def test_trained_codes_refuse_a_short_or_garbled_result():
    with pytest.raises(lane.LaneError):
        lane.trained_codes({"codes": []})
    with pytest.raises(lane.LaneError):
        lane.trained_codes({"codes": [dict(TRAINED, pi=[1, 2, 3])]})
    with pytest.raises(lane.LaneError):
        lane.trained_codes({"codes": [dict(TRAINED, trim=None)]})
    codes, _ = lane.trained_codes({"codes": [dict(TRAINED, dac=[64, 0, 0, 0])]})
    with pytest.raises(lane.LaneError):
        lane.code_levels(codes, 10, VDD)


def subckt_lines(path):
    """Logical lines of a SPICE file, continuations joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def test_slice_n_code_nets_reach_rx_slice_n():
    # the lane's xdq line names every port of dq_slice by the port's own name, in order
    instance = " ".join(line[1:].strip() if line.startswith("+") else line
                        for line in lane.slice_instance().splitlines()).split()
    header = next(line for line in subckt_lines(ROOT / "spice/dq_slice.sp") if line.startswith(".subckt"))
    assert instance[1:-2] == header.split()[2:-1]
    assert (instance[-2], header.split()[-1]) == ("0", "vss")

    # dq_slice passes them to rx_path by name, and rx_path gives slice n's nets to xs{n}
    xrx = next(line for line in subckt_lines(ROOT / "spice/dq_slice.sp") if line.startswith("xrx"))
    rx_header = next(line for line in subckt_lines(ROOT / "spice/rx_path.sp") if line.startswith(".subckt"))
    assert xrx.split()[1:-1] == rx_header.split()[2:]
    lines = subckt_lines(ROOT / "spice/rx_path.sp")
    for n in range(4):
        slice_line = next(line for line in lines if line.startswith(f"xs{n} ")).split()
        nets = [f"{kind}{n}_{bit}" for kind in ("gray", "trim", "dac") for bit in range(5, -1, -1)]
        assert slice_line[11:29] == nets
        assert slice_line[29] == f"clk{n}"


# sources without breakpoints

def pulse_value(card, time):
    """A PULSE source's value, from its card."""
    low, high, delay, rise, fall, width, period = (
        float(word.rstrip("p")) * (1e-12 if word.endswith("p") else 1)
        for word in card.split("PULSE(")[1].rstrip(")").split())
    age = np.maximum(time - delay, 0) % period
    rising = np.clip(age / rise, 0, 1)
    falling = np.clip((age - rise - width) / fall, 0, 1)
    value = low + (high - low) * (rising - falling)
    return np.where(time < delay, low, value)


def behavioural_value(line, time):
    expression = line.split("v = ", 1)[1]
    names = {"time": time, "u": lambda x: (x >= 0).astype(float), "floor": np.floor,
             "min": np.minimum, "max": np.maximum}
    return eval(expression, {"__builtins__": {}}, names)


def test_behavioural_phases_follow_the_pulse_phases():
    time = np.linspace(0, 2e-9, 80001)
    pulses = [line for line in lane.sources.phases(lane.PHASES, VDD, delay=lane.PHASE_START).splitlines()
              if line.startswith("V")]
    behavioural = [line for line in lane.phase_cards(VDD).splitlines() if line.startswith("B")]
    resistors = [line for line in lane.phase_cards(VDD).splitlines() if line.startswith("R")]
    assert len(pulses) == len(behavioural) == len(resistors) == 8
    for k, (pulse, line) in enumerate(zip(pulses, behavioural)):
        assert line.split()[1] == f"ph{k}_source"
        assert np.abs(behavioural_value(line, time) - pulse_value(pulse, time)).max() < 1e-6
        assert resistors[k].split()[1:] == [f"ph{k}_source", f"ph{k}", "200"]


def test_data_card_holds_the_pwl_corners(tmp_path):
    bits = prbs7(90)
    include = lane.data_card("dram", "dram_data", bits, UI, lane.DATA_START, 0.1, 0.7, tmp_path)
    assert include.strip() == f'.include "{(tmp_path / "dram.pwl.sp").resolve()}"'
    lines = subckt_lines(tmp_path / "dram.pwl.sp")
    source = next(line for line in lines if line.startswith("Bdram"))
    assert source.split()[1:3] == ["dram_source", "0"]
    numbers = [float(word) for word in source.split("pwl(time,", 1)[1].rstrip(")").replace(",", " ").split()]
    points = lane.sources.pwl_points(bits, UI, lane.DATA_START, 0.1, 0.7)
    assert np.allclose(numbers[:-2], [value for point in points for value in point], rtol=1e-7, atol=1e-18)

    # the last level holds beyond the run, since pwl() would go on along the last edge
    assert numbers[-1] == numbers[-3]
    assert numbers[-2] >= numbers[-4] + 1e-6
    assert "Rdram dram_source dram_data 200" in lines


# model against transistors

def test_model_eye_of_clean_edges_has_the_swing():
    from model.link import Link
    from model.params import Parameters

    params = Parameters.ideal(swing=0.2)
    params.launch = lane.DATA_START - lane.PHASE_START
    link = Link(params)
    sent = prbs7(180)
    found, latency = lane.model_slicer_eye(link, sent, (20, 140), 9.5e-9, 0.0)
    assert found.height == pytest.approx(0.2, abs=1e-4)
    assert found.width == pytest.approx(1.0, abs=0.02)

    # the ideal response's edge is 20 ps after the DRAM's bit boundary
    assert (latency - lane.DATA_START) % UI == pytest.approx(20e-12, abs=UI / 16 + 1e-15)


def test_percent_error_is_absolute_and_needs_an_open_eye():
    assert lane.percent_error(90.0, 100.0) == pytest.approx(10.0)
    assert lane.percent_error(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(lane.LaneError):
        lane.percent_error(50.0, 0.0)


def test_clock_agreement_finds_a_late_slice():
    from model.link import Codes
    from model.params import Parameters

    params = Parameters.ideal()
    codes = Codes(pi=[5, 21, 37, 53], trim=[32, 34, 30, 32], dac=[0] * 4)
    time = np.linspace(0, 4e-9, 80001)
    late = [0.0, 0.0, 3e-12, 0.0]
    columns = {}
    for n in range(4):
        edge = lane.PHASE_START + params.pi[n, codes.pi[n]] + params.trim[n, codes.trim[n]] + late[n]
        columns[f"xdq.xrx.clk{n}"] = square(time, lane.CYCLE, edge - 5e-12)
    found = lane.clock_agreement(time, columns, params, codes, VDD)
    assert found == pytest.approx(late, abs=0.05e-12)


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
