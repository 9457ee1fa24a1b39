"""Error rate estimates from the link model"""

import numpy as np
from scipy.special import erfc

from almeye.patterns import prbs7
from model.link import JITTER, NOISE, PERIOD_BITS
from model.params import UI

SETTLE_CYCLES = 64
SLOPE_STEP = 0.25e-12


def crossing_delay(params):
    """Delay from launch to the middle of the rise and fall responses at the slicer inputs."""
    time = np.arange(params.rise.size) * params.dt
    delays = [np.interp(0.5, np.maximum.accumulate(response), time) for response in (params.rise, params.fall)]
    return float(np.mean(delays))


def q_function(x):
    return 0.5 * erfc(x / np.sqrt(2))


def margins(link, codes, offsets=(0.0,)):
    """Voltage margin and slope of every slice's PRBS7 samples at these codes, with the sampling instants
    moved by each offset, as arrays (offset, slice, sample). The bit a sample decides is the one whose UI
    holds the instant once the delay to the middle of the edge responses is taken off."""
    params = link.params
    offsets = np.asarray(offsets, dtype=float)
    cycles = np.arange(SETTLE_CYCLES, SETTLE_CYCLES + PERIOD_BITS)
    instants = np.array([link.sampling_instants(codes, cycle) for cycle in cycles]).T
    instants = instants[None, :, :] + offsets[:, None, None]
    launch = params.launch + link.delay + crossing_delay(params)
    count = int(np.ceil((instants.max() - launch) / UI)) + 2
    bits = np.resize(np.array(prbs7(PERIOD_BITS), dtype=np.int8), count)
    index = np.floor((instants[offsets.size // 2] - launch) / UI).astype(int)
    if index.min() < 0:
        raise ValueError("a sample comes before the first bit")
    flat = instants.ravel()
    values = link.waveform(bits, flat, aggressors=True).reshape(instants.shape)
    slopes = (link.waveform(bits, flat + SLOPE_STEP, aggressors=True) -
              link.waveform(bits, flat - SLOPE_STEP, aggressors=True)).reshape(instants.shape) / (2 * SLOPE_STEP)
    signs = 2.0 * bits[index] - 1
    return (values - link.thresholds[None, :, None]) * signs[None], slopes


def _sigmas(link, codes, offsets, noise, jitter):
    margin, slope = margins(link, codes, offsets)
    return margin / np.sqrt(noise ** 2 + (slope * jitter) ** 2)


def error_rate(link, codes, noise=NOISE, jitter=JITTER):
    """Mean error probability of a decision at these codes, from Gaussian noise and jitter on every PRBS7
    sample, and the smallest margin in units of the combined sigma."""
    sigmas = _sigmas(link, codes, [0.0], noise, jitter)[0]
    return float(np.mean(q_function(sigmas))), float(sigmas.min())


def bathtub_width(link, codes, target=1e-12, step=0.5e-12, noise=NOISE, jitter=JITTER):
    """Span in UI of sampling offsets, common to the four slices, about the trained instants over which the
    estimate stays below target, with the estimate at each offset."""
    offsets = np.arange(-UI / 2, UI / 2 + step / 2, step)
    rates = np.mean(q_function(_sigmas(link, codes, offsets, noise, jitter)), axis=(1, 2))
    below = rates < target
    centre = len(offsets) // 2
    if not below[centre]:
        return 0.0, rates
    left = centre
    while left > 0 and below[left - 1]:
        left -= 1
    right = centre
    while right < len(offsets) - 1 and below[right + 1]:
        right += 1
    return (right - left + 1) * step / UI, rates
