"""Tests of the block benches' measurements."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import clkbuf  # noqa: E402
import frontend  # noqa: E402
import pi  # noqa: E402
import serdes_timing  # noqa: E402
import slicer  # noqa: E402

VDD = 0.7


def pulses(time, rises, falls, high=VDD, edge=10e-12):
    """A waveform from low with linear edges of the given length centred on each rise and fall."""
    events = sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls])
    corners_time, corners_value, level = [time[0]], [0.0], 0.0
    for instant, value in events:
        corners_time += [instant - edge / 2, instant + edge / 2]
        corners_value += [level, value]
        level = value
    corners_time.append(time[-1])
    corners_value.append(level)
    return np.interp(time, corners_time, corners_value)


def clock(time, period, first_rise, high_time=None, edge=10e-12):
    high_time = period / 2 if high_time is None else high_time
    rises = np.arange(first_rise, time[-1] - high_time, period)
    return pulses(time, rises, rises + high_time, edge=edge)


def pwl_points(text, name):
    """Corner times and values of one PWL source in a deck fragment."""
    line = next(line for line in text.splitlines() if line.split()[0].lower() == name.lower())
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line, re.I).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# frontend: gain spread

VREF = 0.525
SPAN = frontend.SWEEP_SPAN
SWEEP = np.arange(VREF - SPAN - 0.02, VREF + SPAN + 0.02 + frontend.SWEEP_STEP / 2, frontend.SWEEP_STEP)


def test_gain_spread_of_a_straight_line_is_zero():
    print("gain spread of a linear CTLE")
    assert frontend.gain_spread_db(SWEEP, 3.0 * (SWEEP - VREF) + 0.01, VREF, SPAN) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("shape, expected", [
    (lambda x, a: np.tanh(a * x) / a, lambda a: 40 * math.log10(math.cosh(a * SPAN))),
    (lambda x, a: np.sinh(a * x) / a, lambda a: 20 * math.log10(math.cosh(a * SPAN))),
])
def test_gain_spread_of_a_known_curve(shape, expected):
    print("gain spread of a compressing and an expanding curve")
    a = 3.0
    found = frontend.gain_spread_db(SWEEP, shape(SWEEP - VREF, a), VREF, SPAN)
    assert found == pytest.approx(expected(a), rel=0.01)


@pytest.mark.parametrize("curvature", [1.0, -1.0])
def test_gain_spread_takes_the_worse_side_in_either_order(curvature):
    print(f"gain spread of a parabola of curvature {curvature:+.0f} per V")
    differential = (SWEEP - VREF) + curvature * (SWEEP - VREF) ** 2
    weak = 20 * math.log10(1 / (1 - 2 * SPAN))
    strong = 20 * math.log10(1 + 2 * SPAN)
    assert frontend.gain_spread_db(SWEEP, differential, VREF, SPAN) == pytest.approx(weak, rel=0.01)

    # Check that the weak side lands on the half it belongs to
    halves = frontend.gain_spreads(SWEEP, differential, VREF)
    low, high = (weak, strong) if curvature > 0 else (strong, weak)
    assert halves["ctle_gain_spread_db"] == pytest.approx(weak, rel=0.01)
    assert halves["ctle_gain_spread_low_db"] == pytest.approx(low, rel=0.01)
    assert halves["ctle_gain_spread_high_db"] == pytest.approx(high, rel=0.01)


@pytest.mark.parametrize("rounding", [1e-9, -1e-9])
def test_gain_spreads_keep_the_points_one_step_past_vref(rounding):
    print(f"halves of a parabola with {rounding * 1e9:+.0f} nV of rounding on the points one step from vref")
    differential = (SWEEP - VREF) + (SWEEP - VREF) ** 2
    level = SWEEP.copy()
    next_up = int(np.argmin(np.abs(SWEEP - (VREF + frontend.SWEEP_STEP))))
    next_down = int(np.argmin(np.abs(SWEEP - (VREF - frontend.SWEEP_STEP))))
    level[next_up] += rounding
    level[next_down] -= rounding
    halves = frontend.gain_spreads(level, differential, VREF)

    # Expect each half to end one point past vref on the other side
    low = frontend.gain_spread_db(level[:next_up + 1], differential[:next_up + 1], VREF - SPAN / 2, SPAN / 2, VREF)
    high = frontend.gain_spread_db(level[next_down:], differential[next_down:], VREF + SPAN / 2, SPAN / 2, VREF)
    assert halves["ctle_gain_spread_low_db"] == pytest.approx(low, rel=1e-12)
    assert halves["ctle_gain_spread_high_db"] == pytest.approx(high, rel=1e-12)


def test_gain_spread_reads_a_halt_in_gain_as_infinite():
    differential = (SWEEP - VREF) - 10 * (SWEEP - VREF) ** 3
    assert frontend.gain_spread_db(SWEEP, differential, VREF, SPAN) == math.inf


def test_gain_spread_rejects_an_inverted_ctle_and_a_short_sweep():
    with pytest.raises(frontend.BenchError):
        frontend.gain_spread_db(SWEEP, -(SWEEP - VREF), VREF, SPAN)
    inside = np.abs(SWEEP - VREF) < SPAN - 0.01
    with pytest.raises(frontend.BenchError):
        frontend.gain_spread_db(SWEEP[inside], SWEEP[inside] - VREF, VREF, SPAN)
    with pytest.raises(frontend.BenchError):
        frontend.gain_spread_db(SWEEP[:4], SWEEP[:4] - VREF, VREF - SPAN - 0.015, 0.001)
    with pytest.raises(ValueError):
        frontend.gain_spread_db(SWEEP, (SWEEP - VREF)[:-1], VREF, SPAN)


def test_gain_spread_rejects_nan_in_the_sweep_level():
    level = SWEEP.copy()
    level[30] = np.nan
    with pytest.raises(frontend.BenchError):
        frontend.gain_spread_db(level, SWEEP - VREF, VREF, SPAN)


def test_gain_spread_rejects_nan_in_the_output():
    differential = (SWEEP - VREF) + (SWEEP - VREF) ** 2
    differential[20] = np.nan
    with pytest.raises((frontend.BenchError, ValueError)):
        frontend.gain_spread_db(SWEEP, differential, VREF, SPAN)


def test_gain_spread_rejects_an_unordered_sweep():
    order = np.arange(SWEEP.size)
    order[[10, 140]] = order[[140, 10]]
    with pytest.raises((frontend.BenchError, ValueError)):
        frontend.gain_spread_db(SWEEP[order], (SWEEP - VREF)[order], VREF, SPAN)


# frontend: figures and kickback

def test_figure_needs_a_finite_value():
    assert frontend.figure({"ctle_dc_gain_db": 2.5}, "ctle_dc_gain_db", "ctle") == 2.5
    for found in ({}, {"ctle_dc_gain_db": math.nan}, {"ctle_dc_gain_db": math.inf}):
        with pytest.raises(frontend.BenchError):
            frontend.figure(found, "ctle_dc_gain_db", "ctle")


KICK_INSTANTS = [frontend.KICK_START + frontend.EDGE / 2 + step * frontend.CLOCK_PERIOD / frontend.SLICERS
                 for step in range(frontend.SLICERS * frontend.KICK_CYCLES)]


def kick_wave(bumps, quiet=0.01):
    """The slicer inputs at quiet volts, moved by each bump (instant index, volts) for 10 ps either side."""
    time = np.arange(0, frontend.KICK_START + frontend.KICK_CYCLES * frontend.CLOCK_PERIOD + 50e-12, 0.5e-12)
    differential = np.full_like(time, quiet)
    for index, volts in bumps:
        differential += volts * np.clip(1 - np.abs(time - KICK_INSTANTS[index]) / 10e-12, 0, 1)
    return time, differential


@pytest.mark.parametrize("first, second", [(-2e-3, 3e-3), (3e-3, -2e-3)])
def test_kickback_takes_the_largest_later_move(first, second):
    print(f"kickback of {first * 1e3:+.0f} mV then {second * 1e3:+.0f} mV")

    # Put a larger move in the first cycle, which the measure leaves out
    time, differential = kick_wave([(2, 8e-3), (5, first), (14, second)])
    kick, quiet = frontend.kickback(time, differential, "kickback")
    assert kick == pytest.approx(3e-3, abs=1e-9)
    assert quiet == pytest.approx(0.01, abs=1e-9)


def test_kickback_needs_a_positive_input():
    time, differential = kick_wave([(6, 1e-3)], quiet=-0.01)
    with pytest.raises(frontend.BenchError):
        frontend.kickback(time, differential, "kickback")


def test_kickback_rejects_a_truncated_waveform():
    time, differential = kick_wave([(6, 1e-3)])
    short = time < 500e-12
    with pytest.raises((frontend.BenchError, ValueError)):
        frontend.kickback(time[short], differential[short], "kickback")


def test_kickback_rejects_nan():
    time, differential = kick_wave([(6, 1e-3)])
    differential[time > 600e-12] = np.nan
    with pytest.raises((frontend.BenchError, ValueError)):
        frontend.kickback(time, differential, "kickback")


# slicer: crossing

def test_slicer_crossing_direction_and_start():
    time = np.linspace(0, 1e-9, 2001)
    wave = clock(time, 250e-12, 100e-12)
    assert slicer.crossing(time, wave, VDD / 2, 0.0) == pytest.approx(100e-12, abs=1e-15)
    assert slicer.crossing(time, wave, VDD / 2, 0.0, rising=False) == pytest.approx(225e-12, abs=1e-15)
    assert slicer.crossing(time, wave, VDD / 2, 230e-12) == pytest.approx(350e-12, abs=1e-15)
    assert slicer.crossing(time, wave, VDD / 2, 230e-12, rising=True) == pytest.approx(350e-12, abs=1e-15)
    assert slicer.crossing(time, wave, 0.1 * VDD, 0.0) == pytest.approx(96e-12, abs=1e-15)
    assert slicer.crossing(time, wave, VDD / 2, 0.99e-9) is None
    assert slicer.crossing(time, wave, 2 * VDD, 0.0) is None


def test_slicer_crossing_rejects_nan():
    time = np.linspace(0, 1e-9, 2001)
    wave = clock(time, 250e-12, 100e-12)
    wave[190:210] = np.nan
    with pytest.raises(ValueError):
        slicer.crossing(time, wave, VDD / 2, 0.0)


# slicer: stimulus and codes

def test_stepped_inputs_hold_each_difference_over_its_clock_edge():
    differences = [-1e-3, 2e-3, -3e-3, 4e-3]
    text = slicer.stepped_inputs(differences)
    positive = pwl_points(text, "Vinp")
    negative = pwl_points(text, "Vinn")
    for k, difference in enumerate(differences):
        edge = slicer.EDGE + k * slicer.PERIOD
        for instant in (edge - 44e-12, edge, edge + slicer.PERIOD / 2):
            p, n = np.interp(instant, *positive), np.interp(instant, *negative)
            assert p - n == pytest.approx(difference, abs=1e-9)
            assert (p + n) / 2 == pytest.approx(slicer.COMMON, abs=1e-9)


def test_code_nets_sign_then_magnitude_msb_first():
    assert slicer.code_nets(0) == "vss vss vss vss vss vss"
    assert slicer.code_nets(5) == "vss vss vss vdd vss vdd"
    assert slicer.code_nets(-5) == "vdd vss vss vdd vss vdd"
    assert slicer.code_nets(16) == "vss vdd vss vss vss vss"
    assert slicer.code_nets(-31) == "vdd vdd vdd vdd vdd vdd"


def test_code_nets_rejects_a_code_out_of_range():
    for code in (32, -40):
        with pytest.raises(ValueError):
            slicer.code_nets(code)


# slicer: DAC figures

def dac(step_mv=1.5, codes=slicer.SIGNED_CODES, zero=0.4):
    return {code: zero + step_mv * code for code in codes}


def test_dac_figures_of_a_linear_dac():
    print("DAC figures of 1.5 mV per code with 0.4 mV of offset at code 0")
    positive, negative, lsb, reversals = slicer.dac_figures(dac())
    assert positive == pytest.approx(46.5)
    assert negative == pytest.approx(46.5)
    assert lsb == pytest.approx(1.5)
    assert reversals == 0


@pytest.mark.parametrize("code", [2, 15, -3, -31])
def test_dac_figures_take_the_largest_step_anywhere(code):
    print(f"DAC with 3 mV more from code {code:+d} outwards")
    offsets = dac()
    for other in offsets:
        if np.sign(other) == np.sign(code) and abs(other) >= abs(code):
            offsets[other] += 3.0 * np.sign(code)
    _, _, lsb, reversals = slicer.dac_figures(offsets)
    gap = min(abs(code - other) for other in slicer.SIGNED_CODES if other != code and abs(other) < abs(code)
              and np.sign(other) in (0, np.sign(code)))
    assert lsb == pytest.approx(1.5 + 3.0 / gap)
    assert reversals == 0


@pytest.mark.parametrize("code", [4, -8])
def test_dac_figures_count_a_reversal_on_either_side(code):
    offsets = dac()
    inner = max((c for c in slicer.SIGNED_CODES if np.sign(c) == np.sign(code) and abs(c) < abs(code)), key=abs)
    offsets[code] = offsets[inner] - 0.2 * np.sign(code)
    assert slicer.dac_figures(offsets)[3] == 1

    # A code that does not move counts too
    offsets[code] = offsets[inner]
    assert slicer.dac_figures(offsets)[3] == 1


def test_dac_figures_of_an_inverted_dac():
    positive, negative, _, reversals = slicer.dac_figures(dac(step_mv=-1.5))
    assert positive == pytest.approx(-46.5)
    assert negative == pytest.approx(-46.5)
    assert reversals == len(slicer.SIGNED_CODES) - 1


def test_dac_figures_need_the_end_codes():
    for missing in (0, 31, -31):
        offsets = dac()
        del offsets[missing]
        with pytest.raises(KeyError):
            slicer.dac_figures(offsets)


def test_dac_figures_reject_nan():
    offsets = dac()
    offsets[3] = math.nan
    with pytest.raises(ValueError):
        slicer.dac_figures(offsets)


# slicer: resolve time and kickback

RESOLVE_DIFFERENCES = [-1e-3, 1e-3, -1e-3, 1e-3, -1e-3]


def resolve_waves(delays, bumps=(), invert=False):
    """Clock, q after each edge by its delay, and inputs with a bump (side, edge, volts) after some edges."""
    period, edge = slicer.PERIOD, slicer.EDGE
    time = np.arange(0, edge + len(RESOLVE_DIFFERENCES) * period, 0.25e-12)
    clock_edges = edge + np.arange(len(RESOLVE_DIFFERENCES)) * period
    waves = {"clk": (time, pulses(time, clock_edges, clock_edges + period / 2, edge=16e-12))}

    # Let q follow each decision after its delay
    rises, falls, level = [], [], 0
    for k in range(1, len(RESOLVE_DIFFERENCES)):
        decision = int(RESOLVE_DIFFERENCES[k] > 0) ^ int(invert)
        if decision != level:
            (rises if decision else falls).append(clock_edges[k] + delays[k - 1])
            level = decision
    q = pulses(time, rises, falls, edge=8e-12)
    waves["q"] = (time, VDD - q if invert else q)

    # Move each input by a triangle that peaks 10 ps after its edge and ends at 80 ps
    sources = {"p": np.full_like(time, slicer.COMMON), "n": np.full_like(time, slicer.COMMON)}
    nodes = {side: sources[side].copy() for side in sources}
    for side, k, volts in bumps:
        after = time - clock_edges[k]
        nodes[side] += volts * np.interp(after, [0, 10e-12, 80e-12], [0, 1, 0], left=0, right=0)
    waves.update({"inp": (time, nodes["p"]), "psource": (time, sources["p"]),
                  "inn": (time, nodes["n"]), "nsource": (time, sources["n"])})
    return waves


@pytest.mark.parametrize("delays", [[30e-12, 22e-12, 25e-12, 20e-12], [20e-12, 25e-12, 22e-12, 30e-12],
                                    [20e-12, 30e-12, 22e-12, 25e-12]])
def test_resolve_takes_the_slowest_decision_rising_or_falling(delays):
    print(f"resolve with q delays {[round(d * 1e12) for d in delays]} ps")
    resolve_ps, _ = slicer.resolve_figures(resolve_waves(delays), RESOLVE_DIFFERENCES, VDD)
    assert resolve_ps == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("big, small", [("p", "n"), ("n", "p")])
def test_resolve_kickback_on_either_input(big, small):
    print(f"kickback of 4 mV on in{big} and -2 mV on in{small}")
    waves = resolve_waves([20e-12] * 4, bumps=[(big, 2, 4e-3), (small, 2, -2e-3)])
    _, (kick, differential, later) = slicer.resolve_figures(waves, RESOLVE_DIFFERENCES, VDD)
    assert kick == pytest.approx(4.0, abs=0.01)
    assert differential == pytest.approx(6.0, abs=0.01)

    # Read 1 mV left on the larger side one UI after the edge
    assert later == pytest.approx(1.0, abs=0.01)


def test_resolve_leaves_out_the_first_cycle():
    waves = resolve_waves([20e-12] * 4, bumps=[("p", 0, 9e-3), ("p", 3, 2e-3)])
    _, (kick, _, _) = slicer.resolve_figures(waves, RESOLVE_DIFFERENCES, VDD)
    assert kick == pytest.approx(2.0, abs=0.01)


def test_resolve_fails_on_a_wrong_or_missing_decision():
    with pytest.raises(SystemExit):
        slicer.resolve_figures(resolve_waves([20e-12] * 4, invert=True), RESOLVE_DIFFERENCES, VDD)
    with pytest.raises(SystemExit):
        slicer.resolve_figures(resolve_waves([20e-12, 20e-12, 140e-12, 20e-12]), RESOLVE_DIFFERENCES, VDD)
    waves = resolve_waves([20e-12] * 4)
    waves["q"] = (waves["q"][0], np.zeros_like(waves["q"][1]))
    with pytest.raises(SystemExit):
        slicer.resolve_figures(waves, RESOLVE_DIFFERENCES, VDD)
    waves = resolve_waves([20e-12] * 4)
    waves["clk"] = (waves["clk"][0], np.zeros_like(waves["clk"][1]))
    with pytest.raises(SystemExit):
        slicer.resolve_figures(waves, RESOLVE_DIFFERENCES, VDD)


# clkbuf: netlist helpers

def test_has_cell_follows_includes(tmp_path):
    (tmp_path / "strongarm.spice").write_text("* slicer\n.SUBCKT StrongARM inp inn clk\n.ends\n")
    (tmp_path / "other.spice").write_text(".subckt strongarm_copy a b\n.ends\n")
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path}/other.spice"\n.include "{tmp_path}/strongarm.spice"\n')
    (tmp_path / "top.spice").write_text(f".include {tmp_path}/cells.spice\n")
    (tmp_path / "deep.spice").write_text(f".include {tmp_path}/top.spice\n")
    assert clkbuf.has_cell(tmp_path / "strongarm.spice", "strongarm")
    assert clkbuf.has_cell(tmp_path / "cells.spice", "strongarm")
    assert clkbuf.has_cell(tmp_path / "top.spice", "strongarm")
    assert not clkbuf.has_cell(tmp_path / "deep.spice", "strongarm")
    assert not clkbuf.has_cell(tmp_path / "other.spice", "strongarm")
    assert not clkbuf.has_cell(tmp_path / "missing.spice", "strongarm")


def test_clock_loads_put_a_slicer_and_one_retime_pin_on_every_clock(tmp_path):
    built = tmp_path / "built.spice"
    built.write_text(".subckt strongarm inp inn clk xp xn q qb vdd vss\n.ends\n"
                     ".subckt rx_retime d3 d2 d1 d0 c3 c2 c1 c0 q3 q2 q1 q0 vdd vss\n.ends\n")
    lines = clkbuf.clock_loads(["o0", "o1", "o2", "o3"], built).splitlines()
    slicers = [line.split() for line in lines if line.startswith("Xslicer")]
    retimers = [line.split() for line in lines if line.startswith("Xretime")]
    assert [words[3] for words in slicers] == ["o0", "o1", "o2", "o3"]
    assert len(retimers) == 2

    # clk[1] to clk[3] carry the clocks, clk[0] and unused pins stay at vss
    assert retimers[0][5:9] == ["o2", "o1", "o0", "vss"]
    assert retimers[1][5:9] == ["vss", "vss", "o3", "vss"]
    assert all(len(words) == 16 and words[-1] == "rx_retime" for words in retimers)


def test_clock_loads_need_both_cells(tmp_path):
    slicer_only = tmp_path / "slicer.spice"
    slicer_only.write_text(".subckt strongarm inp inn clk xp xn q qb vdd vss\n.ends\n")
    with pytest.raises(ValueError, match="rx_retime"):
        clkbuf.clock_loads(["out"], slicer_only)
    with pytest.raises(ValueError, match="strongarm"):
        clkbuf.clock_loads(["out"], tmp_path / "missing.spice")


def test_trim_bits_msb_first():
    assert clkbuf.trim_bits(32) == "vdd vss vss vss vss vss"
    assert clkbuf.trim_bits(1) == "vss vss vss vss vss vdd"
    assert clkbuf.trim_bits(0b101100) == "vdd vss vdd vdd vss vss"


def test_trim_bits_rejects_a_code_out_of_range():
    for code in (64, -1):
        with pytest.raises(ValueError):
            clkbuf.trim_bits(code)


# clkbuf: crossings, delay and duty

def test_clkbuf_crossings_known_times():
    time = np.linspace(0, 1e-9, 4001)
    wave = clock(time, 250e-12, 40e-12, high_time=110e-12)
    assert np.allclose(clkbuf.crossings(time, wave, VDD / 2), [40e-12, 290e-12, 540e-12, 790e-12], atol=1e-15)
    assert np.allclose(clkbuf.crossings(time, wave, VDD / 2, rising=False)[:2], [150e-12, 400e-12], atol=1e-15)
    assert clkbuf.crossings(time, wave, 0.9 * VDD)[0] == pytest.approx(44e-12, abs=1e-15)


def test_clkbuf_crossings_reject_nan():
    time = np.linspace(0, 1e-9, 4001)
    wave = clock(time, 250e-12, 40e-12)
    wave[1000:1010] = np.nan
    with pytest.raises(ValueError):
        clkbuf.crossings(time, wave, VDD / 2)


def buffer_waves(delay, high_time, stop=1e-9, invert=False):
    time = np.arange(0, stop, 0.5e-12)
    clock_in = clock(time, clkbuf.PERIOD, clkbuf.PERIOD / 2 + 7.5e-12)
    clock_out = clock(time, clkbuf.PERIOD, clkbuf.PERIOD / 2 + 7.5e-12 + delay, high_time=high_time)
    return time, clock_in, VDD - clock_out if invert else clock_out


@pytest.mark.parametrize("delay, duty", [(37e-12, 0.45), (180e-12, 0.56)])
def test_delay_and_duty_of_a_known_buffer(delay, duty):
    print(f"buffer of {delay * 1e12:.0f} ps and {duty * 100:.0f} % duty")
    time, clock_in, clock_out = buffer_waves(delay, duty * clkbuf.PERIOD)
    found_delay, found_duty = clkbuf.delay_and_duty(time, clock_in, clock_out, VDD / 2, clkbuf.PERIOD * 1.5)
    assert found_delay == pytest.approx(delay, abs=0.01e-12)
    assert found_duty == pytest.approx(duty, abs=1e-4)


def test_delay_and_duty_of_an_inverting_buffer_is_half_a_period_out():
    time, clock_in, clock_out = buffer_waves(37e-12, 0.45 * clkbuf.PERIOD, invert=True)
    delay, duty = clkbuf.delay_and_duty(time, clock_in, clock_out, VDD / 2, clkbuf.PERIOD * 1.5)
    assert delay == pytest.approx(37e-12 + 0.45 * clkbuf.PERIOD, abs=0.01e-12)
    assert duty == pytest.approx(0.55, abs=1e-4)


def test_delay_and_duty_need_edges_after_the_start():
    time, clock_in, clock_out = buffer_waves(37e-12, 0.45 * clkbuf.PERIOD)
    with pytest.raises(ValueError):
        clkbuf.delay_and_duty(time, clock_in, clock_out, VDD / 2, 0.8e-9)
    with pytest.raises(ValueError):
        clkbuf.delay_and_duty(time, clock_in, np.zeros_like(time), VDD / 2, clkbuf.PERIOD * 1.5)
    with pytest.raises(ValueError):
        clkbuf.delay_and_duty(time, np.full_like(time, VDD), clock_out, VDD / 2, clkbuf.PERIOD * 1.5)


def test_delay_and_duty_reject_nan():
    time, clock_in, clock_out = buffer_waves(37e-12, 0.45 * clkbuf.PERIOD)
    clock_out[(time > 520e-12) & (time < 530e-12)] = np.nan
    with pytest.raises(ValueError):
        clkbuf.delay_and_duty(time, clock_in, clock_out, VDD / 2, clkbuf.PERIOD * 1.5)


# clkbuf: trim figures

def test_trim_figures_of_a_linear_trim():
    figures = clkbuf.trim_figures(20e-12 + 1e-12 * np.arange(64))
    assert figures["trim_span_neg_ps"] == pytest.approx(32.0)
    assert figures["trim_span_pos_ps"] == pytest.approx(31.0)
    assert figures["trim_step_max_ps"] == pytest.approx(1.0)
    assert figures["trim_nonmonotonic"] == 0


@pytest.mark.parametrize("code", [3, 60])
def test_trim_figures_take_the_largest_step_anywhere(code):
    delays = 20e-12 + 1e-12 * np.arange(64)
    delays[code:] += 1.5e-12
    assert clkbuf.trim_figures(delays)["trim_step_max_ps"] == pytest.approx(2.5)


# A step that goes backwards is nonmonotonic, a flat step is not and is counted on its own
@pytest.mark.parametrize("code", [5, 40])
def test_trim_figures_count_a_reversal(code):
    delays = 20e-12 + 1e-12 * np.arange(64)
    delays[code:] -= 3e-12
    figures = clkbuf.trim_figures(delays)
    assert figures["trim_nonmonotonic"] == 1
    assert figures["trim_flat_steps"] == 0
    assert figures["trim_step_max_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("code", [5, 40])
def test_trim_figures_count_a_flat_step_apart(code):
    delays = 20e-12 + 1e-12 * np.arange(64)
    delays[code:] -= 1e-12
    delays[code] = delays[code - 1]
    figures = clkbuf.trim_figures(delays)
    assert figures["trim_nonmonotonic"] == 0
    assert figures["trim_flat_steps"] == 1


def test_trim_figures_of_an_inverted_trim():
    figures = clkbuf.trim_figures(100e-12 - 1e-12 * np.arange(64))
    assert figures["trim_span_neg_ps"] == pytest.approx(-32.0)
    assert figures["trim_span_pos_ps"] == pytest.approx(-31.0)
    assert figures["trim_nonmonotonic"] == 63


def test_trim_figures_reject_bad_delays():
    delays = 20e-12 + 1e-12 * np.arange(64)
    for bad in (delays[:63], np.where(np.arange(64) == 9, np.nan, delays), np.where(np.arange(64) == 9, np.inf, delays),
                delays.reshape(8, 8), []):
        with pytest.raises(ValueError):
            clkbuf.trim_figures(bad)


@pytest.mark.parametrize("duties, worst", [([0.5, 0.45, 0.53], 0.45), ([0.5, 0.53, 0.45], 0.45),
                                           ([0.47, 0.56], 0.56), ([0.56, 0.47], 0.56)])
def test_worst_duty_in_either_order(duties, worst):
    assert clkbuf.worst_duty(duties) == worst


def test_worst_duty_rejects_nan():
    with pytest.raises(ValueError):
        clkbuf.worst_duty([0.5, math.nan, 0.52])


# serdes_timing: stimulus and crossings

def test_pwl_source_crosses_half_supply_at_the_given_times():
    text = serdes_timing.pwl_source("d0", "d0", [100e-12, 200e-12, 300e-12, 400e-12], [1, 1, 0, 1], VDD, 0)
    assert "Rd0 d0_ideal d0 200" in text
    times, values = pwl_points(text, "Vd0")
    time = np.linspace(0, 500e-12, 5001)
    wave = np.interp(time, times, values)
    assert wave[0] == 0
    assert np.allclose(serdes_timing.crossings(time, wave, VDD / 2), [100e-12, 300e-12, 400e-12], atol=1e-15)
    assert np.allclose(serdes_timing.crossings(time, wave, VDD / 2, rising=False), [300e-12], atol=1e-15)


def test_serdes_crossings_both_directions():
    time = np.linspace(0, 1e-9, 4001)
    wave = clock(time, 250e-12, 40e-12, high_time=110e-12)
    assert np.allclose(serdes_timing.crossings(time, wave, VDD / 2)[:3], [40e-12, 150e-12, 290e-12], atol=1e-15)
    assert np.allclose(serdes_timing.crossings(time, wave, VDD / 2, rising=True)[:2], [40e-12, 290e-12], atol=1e-15)
    assert np.allclose(serdes_timing.crossings(time, wave, VDD / 2, rising=False)[:2], [150e-12, 400e-12], atol=1e-15)


def test_serdes_crossings_reject_nan():
    time = np.linspace(0, 1e-9, 4001)
    wave = clock(time, 250e-12, 40e-12)
    wave[1000:1010] = np.nan
    with pytest.raises(ValueError):
        serdes_timing.crossings(time, wave, VDD / 2)


def test_level_at_samples_against_half_supply():
    time = np.linspace(0, 1e-9, 4001)
    waves = {"q0": (time, clock(time, 250e-12, 40e-12))}
    found = serdes_timing.level_at(waves, "q0", np.array([30e-12, 50e-12, 160e-12, 170e-12, 300e-12]), VDD)
    assert list(found) == [0, 1, 1, 0, 1]


# serdes_timing: margins

@pytest.mark.parametrize("changes, setup, hold", [
    ([80e-12, 105e-12, 320e-12, 370e-12], 20e-12, 5e-12),
    ([70e-12, 120e-12, 330e-12, 355e-12], 20e-12, 5e-12),
    ([60e-12, 125e-12, 335e-12, 370e-12], 15e-12, 20e-12),
])
def test_separations_take_the_smallest_setup_and_hold_in_either_order(changes, setup, hold):
    print(f"setup and hold of changes at {[round(c * 1e12) for c in changes]} ps")
    edges = np.array([100e-12, 350e-12])
    assert serdes_timing.separations(edges, np.array(changes)) == pytest.approx((setup, hold), abs=1e-18)


def test_separations_count_a_change_on_the_edge_as_hold():
    edges = np.array([100e-12, 350e-12])
    assert serdes_timing.separations(edges, np.array([50e-12, 100e-12, 300e-12])) == pytest.approx((50e-12, 0.0))


def test_separations_need_changes_on_both_sides():
    edges = np.array([100e-12, 350e-12])
    with pytest.raises(serdes_timing.BenchError):
        serdes_timing.separations(edges, np.array([400e-12, 500e-12]))
    with pytest.raises(serdes_timing.BenchError):
        serdes_timing.separations(edges, np.array([10e-12, 20e-12]))
    with pytest.raises(serdes_timing.BenchError):
        serdes_timing.separations(edges, np.array([]))
    with pytest.raises(serdes_timing.BenchError):
        serdes_timing.separations(np.array([]), np.array([50e-12, 150e-12]))


@pytest.mark.parametrize("changes", [[50e-12, 120e-12, 90e-12, 300e-12], [50e-12, np.nan, 120e-12, 300e-12]])
def test_separations_reject_garbled_changes(changes):
    with pytest.raises((serdes_timing.BenchError, ValueError)):
        serdes_timing.separations(np.array([100e-12, 350e-12]), np.array(changes))


def test_last_passing_offset_of_a_sweep():
    offsets = 40e-12 - 2.5e-12 * np.arange(8)
    good = np.array([True, True, True, True, False, True, False, False])
    assert serdes_timing.last_passing(good, offsets, "setup") == pytest.approx(32.5e-12)
    for bad in ([False] + [True] * 7, [True] * 8):
        with pytest.raises(serdes_timing.BenchError):
            serdes_timing.last_passing(np.array(bad), offsets, "setup")


def test_window_margins_sign_inside_and_outside():
    print("lane changes against windows from 0 to 62.5 ps each 250 ps")
    opens = np.arange(4) * 250e-12
    closes = np.concatenate(([-187.5e-12], opens + 62.5e-12))
    changes = [20e-12, 300e-12, 350e-12, 600e-12, 740e-12]
    found = serdes_timing.window_margins(opens, closes, changes, 10e-12)
    assert found == pytest.approx([-20e-12, -12.5e-12, 37.5e-12, 37.5e-12, 10e-12], abs=1e-18)

    # Leave out the changes before the given time
    assert serdes_timing.window_margins(opens, closes, changes, 310e-12) == pytest.approx(found[2:], abs=1e-18)


def test_window_margins_need_windows():
    with pytest.raises(ValueError):
        serdes_timing.window_margins(np.array([]), np.array([62.5e-12]), [100e-12], 0.0)


def divider_wave(first_rise, period=2 * serdes_timing.PERIOD, skip=None):
    time = np.arange(0, serdes_timing.START + 12 * serdes_timing.PERIOD, 0.5e-12)
    rises = list(np.arange(first_rise, time[-1] - period, period))
    if skip is not None:
        del rises[skip]
    return time, pulses(time, rises, np.array(rises) + period / 2)


def test_divided_clock_delay_from_reset():
    start, period = serdes_timing.START, serdes_timing.PERIOD
    time, value = divider_wave(start + 2 * period + 30e-12)
    rises, falls, delay = serdes_timing.divided_clock(time, value, VDD, "receive")
    assert delay == pytest.approx(30e-12, abs=1e-15)
    assert rises[0] == pytest.approx(start + 2 * period + 30e-12, abs=1e-15)
    assert falls[0] == pytest.approx(start + 3 * period + 30e-12, abs=1e-15)


def test_divided_clock_rejects_a_wrong_divider():
    start, period = serdes_timing.START, serdes_timing.PERIOD
    for label, wave in (("undivided", divider_wave(start + 2 * period + 30e-12, period=period)),
                        ("a cycle late", divider_wave(start + 3 * period + 30e-12)),
                        ("a cycle early", divider_wave(start + period + 30e-12)),
                        ("a lost pulse", divider_wave(start + 2 * period + 30e-12, skip=2))):
        print(f"clk2g {label}")
        with pytest.raises(serdes_timing.BenchError):
            serdes_timing.divided_clock(*wave, VDD, "receive")
    time, _ = divider_wave(start)
    with pytest.raises(serdes_timing.BenchError):
        serdes_timing.divided_clock(time, np.zeros_like(time), VDD, "receive")


# pi: codes

def test_pi_gray_and_bit_levels():
    assert [pi.gray(code) for code in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert pi.bit_levels(1, VDD) == [VDD, 0, 0, 0, 0, 0]
    assert pi.bit_levels(63, VDD) == [0, 0, 0, 0, 0, VDD]
    assert pi.bit_levels(2, VDD) == [VDD, VDD, 0, 0, 0, 0]


def test_pi_bit_levels_reject_a_code_out_of_range():
    with pytest.raises(ValueError):
        pi.bit_levels(64, VDD)


# pi: linearity

def test_linearity_of_an_ideal_interpolator():
    figures = pi.linearity(40e-12 + pi.CODE_STEP * np.arange(pi.CODES))
    assert figures["nonmonotonic_steps"] == 0
    assert figures["flat_steps"] == 0
    assert figures["static_step_max_codes"] == pytest.approx(1.0)
    assert figures["inl_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_ps_per_code"] == pytest.approx(3.90625)


def test_linearity_inl_of_a_bow():
    print("INL of a parabolic bow of 1 ps at the ends after the best-fit line")
    codes = np.arange(pi.CODES)

    # A bow symmetric about the middle code leaves the line's slope alone and peaks at the end codes
    bow = (codes - 31.5) ** 2 * 1e-12 / (31.5 ** 2 - (64 ** 2 - 1) / 12)
    figures = pi.linearity(40e-12 + pi.CODE_STEP * codes + bow)
    assert figures["inl_deg"] == pytest.approx(1e-12 / pi.PERIOD * 360, rel=1e-6)
    assert figures["gain_ps_per_code"] == pytest.approx(3.90625, rel=1e-6)


@pytest.mark.parametrize("code", [2, 61])
def test_linearity_takes_the_largest_step_anywhere(code):
    delays = 40e-12 + pi.CODE_STEP * np.arange(pi.CODES)
    delays[code:] += pi.CODE_STEP
    assert pi.linearity(delays)["static_step_max_codes"] == pytest.approx(2.0)


# A step that goes backwards is nonmonotonic, a flat step is not and is counted on its own
@pytest.mark.parametrize("code", [7, 50])
def test_linearity_counts_reversed_steps_and_flat_steps_apart(code):
    delays = 40e-12 + pi.CODE_STEP * np.arange(pi.CODES)
    delays[code:] -= 1.5 * pi.CODE_STEP
    figures = pi.linearity(delays)
    assert (figures["nonmonotonic_steps"], figures["flat_steps"]) == (1, 0)
    delays = 40e-12 + pi.CODE_STEP * np.arange(pi.CODES)
    delays[code:] -= pi.CODE_STEP
    delays[code] = delays[code - 1]
    figures = pi.linearity(delays)
    assert (figures["nonmonotonic_steps"], figures["flat_steps"]) == (0, 1)


def test_linearity_of_an_inverted_interpolator():
    figures = pi.linearity(300e-12 - pi.CODE_STEP * np.arange(pi.CODES))
    assert figures["nonmonotonic_steps"] == 63
    assert figures["gain_ps_per_code"] == pytest.approx(-3.90625)


def test_linearity_rejects_bad_delays():
    delays = 40e-12 + pi.CODE_STEP * np.arange(pi.CODES)
    for bad in (delays[:-1], np.where(np.arange(pi.CODES) == 9, np.nan, delays), delays.reshape(8, 8), []):
        with pytest.raises(ValueError):
            pi.linearity(bad)


# pi: code walk

PI_DELAY = 40e-12
BUFFER_DELAY = 20e-12
BUFFER_HIGH = 0.46 * pi.PERIOD


def held_code(instants):
    """Code held at each instant, counted on past 63 so that a step from 63 to 0 moves on by one code."""
    moves = (np.diff([0, *pi.WALK]) + pi.CODES // 2) % pi.CODES - pi.CODES // 2
    unwrapped = np.concatenate([[0], np.cumsum(moves)])
    steps = np.floor((instants - pi.WALK_START) / pi.WALK_INTERVAL).astype(int)
    return np.where(instants < pi.WALK_START, 0, unwrapped[np.clip(steps + 1, 0, len(pi.WALK))])


def test_walk_crosses_every_sector_boundary_three_times():
    moves = (np.diff([0, *pi.WALK]) + pi.CODES // 2) % pi.CODES - pi.CODES // 2
    assert set(moves) == {-1, 1} and moves.sum() == pi.CODES
    for boundary in range(0, pi.CODES, 8):
        crossings = [step for step, code in enumerate(pi.WALK)
                     if {code, pi.WALK[step - 1] if step else 0} == {boundary, (boundary - 1) % pi.CODES}]
        offsets = {round((pi.WALK_INTERVAL * step) % pi.PERIOD * 1e12) for step in crossings}
        assert len(crossings) == 3 and len(offsets) == 3, boundary


def walk_waves(code_step=pi.CODE_STEP, drop=None, glitch=None):
    """ph0, the interpolator output and the buffered clock of an ideal walk."""
    time = np.arange(0, pi.walk_stop(), 0.5e-12)
    references = np.arange(pi.FIRST_EDGE, time[-1] - pi.PERIOD, pi.PERIOD)

    # Take each edge's code where it is interpolated, one fixed delay before it leaves
    unwrapped = held_code(references)
    for _ in range(2):
        unwrapped = held_code(references + unwrapped * code_step)
    sources = references + PI_DELAY + unwrapped * code_step
    outputs = sources + BUFFER_DELAY
    output_falls = outputs + BUFFER_HIGH
    if drop is not None:
        outputs, output_falls = np.delete(outputs, drop), np.delete(output_falls, drop)
    if glitch is not None:
        outputs = np.sort(np.append(outputs, outputs[glitch] + 160e-12))
        output_falls = np.sort(np.append(output_falls, outputs[glitch + 1] + 40e-12))
    reference = pulses(time, references, references + pi.PERIOD / 2)
    interpolated = pulses(time, sources, sources + pi.PERIOD / 2)
    output = pulses(time, outputs, output_falls)
    return time, reference, interpolated, output


@pytest.fixture(scope="module")
def walk():
    return walk_waves()


def test_held_delays_of_an_ideal_walk(walk):
    print("held delays of an ideal walk with 40 ps in the interpolator and 20 ps in the buffer")
    delays, highs = pi.held_delays(*walk, VDD / 2)
    expected = PI_DELAY + BUFFER_DELAY + pi.CODE_STEP * np.arange(pi.CODES)
    assert np.allclose(delays, expected, atol=0.01e-12)
    assert np.allclose(highs, BUFFER_HIGH, atol=0.01e-12)


def test_held_delays_follow_a_half_size_code_step():
    time, reference, interpolated, output = walk_waves(code_step=pi.CODE_STEP / 2)
    delays, _ = pi.held_delays(time, reference, interpolated, output, VDD / 2)
    assert pi.linearity(delays)["gain_ps_per_code"] == pytest.approx(3.90625 / 2, rel=1e-3)


def test_held_delays_need_output_edges(walk):
    time, reference, interpolated, output = walk
    with pytest.raises(ValueError):
        pi.held_delays(time, reference, interpolated, np.zeros_like(output), VDD / 2)
    with pytest.raises(ValueError):
        pi.held_delays(time, reference, np.zeros_like(interpolated), output, VDD / 2)


def test_count_edges_of_an_ideal_walk(walk):
    time, reference, _, output = walk
    delays, _ = pi.held_delays(*walk, VDD / 2)
    missing, extra, largest, found, needed = pi.count_edges(time, reference, output, VDD / 2, delays)
    assert (missing, extra) == (0, 0)
    assert found == needed > 60
    assert largest == pytest.approx(1.0, abs=1e-3)


def test_count_edges_sees_a_missing_and_an_extra_edge(walk):
    time, reference, _, _ = walk
    delays, _ = pi.held_delays(*walk, VDD / 2)
    print("dropping one output edge in the middle of the walk")
    _, _, _, output = walk_waves(drop=50)
    missing, extra, largest, _, _ = pi.count_edges(time, reference, output, VDD / 2, delays)
    assert (missing, extra) == (1, 0)
    assert largest == pytest.approx(pi.PERIOD / pi.CODE_STEP, rel=0.05)

    print("adding one short output pulse in the middle of the walk")
    _, _, _, output = walk_waves(glitch=50)
    missing, extra, _, _, _ = pi.count_edges(time, reference, output, VDD / 2, delays)
    assert (missing, extra) == (0, 1)


def test_count_edges_needs_settled_edges_after_the_walk(walk):
    time, reference, _, output = walk
    delays, _ = pi.held_delays(*walk, VDD / 2)
    short = time < pi.WALK_START + len(pi.WALK) * pi.WALK_INTERVAL
    with pytest.raises(ValueError):
        pi.count_edges(time[short], reference[short], output[short], VDD / 2, delays)


# serdes_timing: lag between two slices' serial outputs

def serial_wave(bits, delay, time):
    edges = delay + np.arange(len(bits)) * 62.5e-12
    index = np.searchsorted(edges, time, side="right") - 1
    return np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, None)], 0) * VDD


@pytest.mark.parametrize("lag", [10e-12, -10e-12, 62.5e-12 * 8 + 3e-12])
def test_best_lag_finds_a_known_delay_in_either_direction(lag):
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 48)
    time = np.arange(0, 3.5e-9, 0.5e-12)
    first = serial_wave(bits, 100e-12, time)
    second = serial_wave(bits, 100e-12 + lag, time)
    assert serdes_timing.best_lag(time, first, second, VDD / 2, 1.0e-9) == pytest.approx(lag, abs=0.6e-12)
    assert serdes_timing.best_lag(time, second, first, VDD / 2, 1.0e-9) == pytest.approx(-lag, abs=0.6e-12)


def test_best_lag_rejects_garbled_waves():
    time = np.arange(0, 3e-9, 1e-12)
    wave = serial_wave([0, 1, 1, 0] * 12, 0.0, time)
    with pytest.raises(serdes_timing.BenchError):
        serdes_timing.best_lag(time, wave, wave[:-1], VDD / 2, 0.5e-9)
    broken = wave.copy()
    broken[10] = np.nan
    with pytest.raises(serdes_timing.BenchError):
        serdes_timing.best_lag(time, wave, broken, VDD / 2, 0.5e-9)
    with pytest.raises(serdes_timing.BenchError):
        serdes_timing.best_lag(time, np.zeros_like(time), wave, VDD / 2, 0.5e-9)
    with pytest.raises(serdes_timing.BenchError):
        serdes_timing.best_lag(time, wave, wave, VDD / 2, 1e-9)


@pytest.mark.parametrize("delays", [[20e-12, 21e-12, 20.5e-12, 20.2e-12], [21e-12, 20e-12, 20.2e-12, 20.5e-12]])
def test_clock_skew_is_the_largest_difference_in_either_order(delays):
    assert clkbuf.clock_skew(delays) == pytest.approx(1e-12)


def test_clock_skew_rejects_bad_delays():
    for bad in ([20e-12], [20e-12, np.nan], [[20e-12, 21e-12]], []):
        with pytest.raises(ValueError):
            clkbuf.clock_skew(bad)
