"""Tests of the bench channel."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from almeye.measure import align, crossings  # noqa: E402
from almeye.ngspice import SimulationError, run  # noqa: E402
from almeye.patterns import prbs7  # noqa: E402

sys.path.insert(0, str(ROOT / "offchip"))
from sources import aggressor_patterns, data_source, phases, vref  # noqa: E402

CHANNEL = ROOT / "offchip/channel.sp"
TERMINATION = 40.0
FREQUENCY_STEP = 50e6
FREQUENCY_POINTS = 2000
LOSS_AT_8GHZ = 6.0
LOSS_TOLERANCE = 0.5
PULSE_WIDTH = 62.5e-12
PULSE_RAMP = 15e-12 / 0.8
PULSE_DELAY = 100e-12
PULSE_TOLERANCE = 0.01

# Every end not driven is terminated
ENDS = ("near", "far", "agg1_near", "agg1_far", "agg2_near", "agg2_far")


def deck(title, driven, source, analysis, probes, output):
    lines = [title, f'.include "{CHANNEL}"', f"V1 source 0 {source}", f"R1 source {driven} {TERMINATION:g}"]
    lines += [f"R{index} {end} 0 {TERMINATION:g}" for index, end in enumerate(ENDS, 2) if end != driven]
    lines += ["X1 near far agg1_near agg1_far agg2_near agg2_far channel", ".option klu", analysis,
              ".control", "run", f"wrdata {output} {' '.join(probes)}", ".endc"]
    return "\n".join(lines) + "\n"


def load(path, columns):
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"waveform file {path} is missing or empty")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns:
        raise SimulationError(f"waveform file {path} has shape {data.shape}, not {columns} columns")
    return data


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("channel")


@pytest.fixture(scope="module")
def transfer(folder):
    """Frequency and far-end voltage per source volt, from 0 to 100 GHz."""
    print("running the channel's ac sweep")
    text = deck("channel ac", "near", "DC 0 AC 1",
                f".ac lin {FREQUENCY_POINTS + 1} 0 {FREQUENCY_POINTS * FREQUENCY_STEP:g}", ["v(far)"], "ac.txt")
    run(text, folder, "ac")
    data = load(folder / "ac.txt", 3)
    if data.shape[0] != FREQUENCY_POINTS + 1 or data[0, 0] != 0:
        raise SimulationError(f"ac sweep in {folder} has {data.shape[0]} points from {data[0, 0]} Hz")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loss_db(frequency, response, at):
    return float(np.interp(at, frequency, -20 * np.log10(2 * np.abs(response))))


def test_insertion_loss(transfer):
    frequency, response = transfer
    for at in (4e9, 8e9, 16e9):
        print(f"insertion loss at {at / 1e9:g} GHz: {loss_db(frequency, response, at):.2f} dB")
    assert abs(loss_db(frequency, response, 8e9) - LOSS_AT_8GHZ) <= LOSS_TOLERANCE

    # Check that the loss rises smoothly with frequency
    band = (frequency >= 0.1e9) & (frequency <= 20e9)
    loss = -20 * np.log10(2 * np.abs(response[band]))
    assert np.all(np.diff(loss) > 0)

    # Check the delay from the phase between 1 and 8 GHz
    phase = np.unwrap(np.angle(response))
    delay = -np.polyfit(2 * np.pi * frequency[20:161], phase[20:161], 1)[0]
    print(f"delay {delay * 1e12:.1f} ps")
    assert 330e-12 < delay < 370e-12


def test_pulse_response_matches_s21(transfer, folder):
    print("running a 62.5 ps pulse through the channel")
    source = (f"PULSE(0 1 {PULSE_DELAY:g} {PULSE_RAMP:g} {PULSE_RAMP:g} {PULSE_WIDTH - PULSE_RAMP:g} 10n)")
    text = deck("channel pulse", "near", source, ".tran 0.25p 1.5n 0 0.25p", ["v(far)"], "pulse.txt")
    run(text, folder, "pulse")
    simulated = load(folder / "pulse.txt", 2)

    # Predict the response from S21 and the trapezoid's spectrum
    frequency, response = transfer
    spectrum = (PULSE_WIDTH * np.sinc(frequency * PULSE_WIDTH) * np.sinc(frequency * PULSE_RAMP)
                * np.exp(-2j * np.pi * frequency * (PULSE_DELAY + PULSE_RAMP / 2 + PULSE_WIDTH / 2)))
    length = 32 * FREQUENCY_POINTS
    predicted = np.fft.irfft(response * spectrum, length) * length * FREQUENCY_STEP
    time = np.arange(length) / (length * FREQUENCY_STEP)

    # Compare over the transient's span
    inside = time <= simulated[-1, 0]
    expected = predicted[inside]
    error = np.abs(np.interp(time[inside], simulated[:, 0], simulated[:, 1]) - expected)
    peak = expected.max()
    print(f"pulse peak {peak * 1e3:.1f} mV at {time[np.argmax(expected)] * 1e12:.1f} ps, "
          f"largest difference {error.max() / peak * 100:.2f}% of the peak")
    assert peak > 0.25
    assert error.max() <= PULSE_TOLERANCE * peak


def test_crosstalk(folder):
    print("stepping aggressor 1 at the near end")
    source = f"PWL(0 0 {PULSE_DELAY:g} 0 {PULSE_DELAY + PULSE_RAMP:g} 1)"
    text = deck("channel crosstalk", "agg1_near", source, ".tran 0.25p 1.5n 0 0.5p",
                ["v(agg1_near)", "v(near)", "v(far)"], "crosstalk.txt")
    run(text, folder, "crosstalk")
    data = load(folder / "crosstalk.txt", 6)
    swing = data[-1, 1]
    near_end = data[:, 3].max() / swing * 100
    far_end = data[:, 5].min() / swing * 100
    print(f"NEXT {near_end:.2f} mV and FEXT {far_end:.2f} mV per 100 mV of aggressor swing")
    assert 1.5 < near_end < 5
    assert -6 < far_end < -2
    assert data[:, 3].min() > -0.1 * data[:, 3].max()


def test_bench_sources(folder):
    print("running the bench's phase, VREF and data sources")
    bits = prbs7(160)
    nodes = [f"ph{index}" for index in range(8)]
    text = "\n".join(["bench sources", phases(nodes, 0.7), vref("vref", 0.7),
                      data_source("short", "short", bits[:20], 62.5e-12, 100e-12, 0.1, 0.7, 200, folder=folder),
                      data_source("long", "long", bits, 62.5e-12, 100e-12, 0.1, 0.7, 200, folder=folder)]
                     + [f"Cload{index} {node} 0 1f" for index, node in enumerate(nodes)]
                     + ["Rload_short short 0 1meg", "Rload_long long 0 1meg", ".tran 0.1p 11n 0 0.25p",
                        ".control", "run", "wrdata sources.txt v(long) v(ph0) v(ph1) v(ph7) v(vref)", ".endc"])
    run(text, folder, "sources")
    assert (folder / "long.pwl.sp").exists() and not (folder / "short.pwl.sp").exists()
    data = load(folder / "sources.txt", 10)
    time = data[:, 0]

    # Check the data bits at mid-bit and a 15 ps edge
    samples = np.interp(100e-12 + np.arange(160) * 62.5e-12 + 31.25e-12, time, data[:, 1])
    assert align((samples > 0.4).astype(int), bits, periodic=False) == (0, 0, 160)
    edge = crossings(time, data[:, 1], 0.64)[0] - crossings(time, data[:, 1], 0.16)[0]
    print(f"data edge {edge * 1e12:.2f} ps")
    assert edge == pytest.approx(15e-12, abs=0.2e-12)

    # Check phase spacing and duty cycle
    first = crossings(time, data[:, 3], 0.35)[2]
    assert crossings(time, data[:, 5], 0.35)[2] - first == pytest.approx(31.25e-12, abs=0.2e-12)
    assert crossings(time, data[:, 7], 0.35)[2] - first == pytest.approx(7 * 31.25e-12, abs=0.2e-12)
    fall = crossings(time, data[:, 3], 0.35, rising=False)
    assert fall[fall > first][0] - first == pytest.approx(125e-12, abs=0.5e-12)
    assert data[-1, 9] == pytest.approx(0.525, abs=1e-6)

    # Check that the aggressors run 42 and 85 bits apart from the victim
    sent = prbs7(127)
    assert [align(pattern, sent)[:2] for pattern in aggressor_patterns(127)] == [(42, 0), (85, 0)]
