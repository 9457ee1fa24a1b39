"""Eye, alignment and energy measurements."""

from dataclasses import dataclass

import numpy as np
from scipy import signal

MINIMUM_BITS = 32


@dataclass
class Eye:
    height: float
    phase: float
    width: float
    opening: float
    centre: float
    phases: np.ndarray
    lowest_one: np.ndarray
    highest_zero: np.ndarray


def _bits(values, name):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a bit sequence") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} is empty or not a flat bit sequence")
    if array.dtype == bool:
        array = array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} holds {array.dtype} values, not bits")
    if np.any((array != 0) & (array != 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    if array.size < MINIMUM_BITS:
        raise ValueError(f"{name} has {array.size} bits, fewer than {MINIMUM_BITS}")
    return array.astype(np.int8)


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} number, not {value!r}")
    return number


def _waveform(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time axis is missing or has fewer than two points")
    if values.shape != time.shape:
        raise ValueError(f"{name} has shape {values.shape}, the time axis {time.shape}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ValueError(f"time axis or {name} holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time axis is not strictly increasing")
    return time, values


def align(received, sent, periodic=True):
    """Shift of received against sent with the fewest errors, as (shift, errors, compared).

    received[k] is compared with sent[k + shift], taken modulo len(sent) when sent is one period of a
    periodic pattern, else within sent, which must then be at least as long as received.
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    count = received.size
    signs = 2.0 * received - 1
    reference = 2.0 * sent - 1

    # Correlate the signed bits over every shift
    if periodic:
        folded = np.bincount(np.arange(count) % sent.size, weights=signs, minlength=sent.size)
        correlation = np.fft.irfft(np.conj(np.fft.rfft(folded)) * np.fft.rfft(reference), sent.size)
    else:
        if sent.size < count:
            raise ValueError(f"sent has {sent.size} bits, fewer than the {count} received")
        correlation = signal.correlate(reference, signs, mode="valid")

    # Count errors and take the first best shift
    errors = np.rint((count - correlation) / 2).astype(int)
    shift = int(np.argmin(errors))
    return shift, int(errors[shift]), count


def _longest_open_run(open_phases):
    count = open_phases.size
    if open_phases.all():
        return count, 0
    if not open_phases.any():
        return 0, 0

    # Start the scan just after a closed phase so that a run across the cycle's end counts once
    first_closed = int(np.argmin(open_phases))
    order = np.roll(np.arange(count), -(first_closed + 1))
    best, best_start, run, run_start = 0, 0, 0, 0
    for index in order:
        if open_phases[index]:
            if run == 0:
                run_start = index
            run += 1
            if run > best:
                best, best_start = run, run_start
        else:
            run = 0
    return best, best_start


def _samples(time, volts, ui, count, latency, offsets):
    first = latency + offsets.min()
    last = latency + (count - 1) * ui + offsets.max()
    if first < time[0] or last > time[-1]:
        raise ValueError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, the bits need {first:.4g} "
                         f"to {last:.4g} s")
    instants = latency + np.arange(count)[:, None] * ui + offsets[None, :]
    return np.interp(instants, time, volts)


def eye(time, volts, ui, bits, latency, threshold=0.0, step=0.25e-12):
    """Eye of a waveform folded by the UI.

    Bit k occupies the interval from latency + k * ui. Height is the largest over sampling phases of the
    lowest one less the highest zero. Width is the longest span of phases, in UI and wrapping around the
    cycle, where every one is above threshold and every zero below it.
    """
    time, volts = _waveform(time, volts, "voltage")
    ui = _number(ui, "ui", positive=True)
    latency = _number(latency, "latency")
    threshold = _number(threshold, "threshold")
    step = _number(step, "step", positive=True)
    bits = _bits(bits, "bits")
    if not bits.any() or bits.all():
        raise ValueError("bits need both ones and zeros")
    if step > ui:
        raise ValueError(f"step {step} is longer than the UI {ui}")

    # Sample every bit at every phase
    count = int(round(ui / step))
    phases = np.arange(count) * ui / count
    values = _samples(time, volts, ui, bits.size, latency, phases)
    lowest_one = values[bits == 1].min(axis=0)
    highest_zero = values[bits == 0].max(axis=0)

    # Take the best phase for height
    heights = lowest_one - highest_zero
    best = int(np.argmax(heights))

    # Find the widest open span at the threshold
    run, start = _longest_open_run((lowest_one > threshold) & (highest_zero < threshold))
    width = run / count
    opening = phases[start]
    centre = (opening + (run - 1) * ui / count / 2) % ui if run else float("nan")
    return Eye(float(heights[best]), float(phases[best]), width, float(opening), float(centre), phases,
               lowest_one, highest_zero)


def find_latency(time, volts, ui, bits, threshold=0.0, earliest=None, latest=None, step=None):
    """Latency (start of bit 0) whose mid-bit samples correlate best with the bits."""
    time, volts = _waveform(time, volts, "voltage")
    ui = _number(ui, "ui", positive=True)
    threshold = _number(threshold, "threshold")
    bits = _bits(bits, "bits")
    step = ui / 16 if step is None else _number(step, "step", positive=True)
    earliest = time[0] if earliest is None else _number(earliest, "earliest")
    latest = time[-1] - bits.size * ui if latest is None else _number(latest, "latest")
    latest = min(latest, time[-1] - bits.size * ui)
    earliest = max(earliest, time[0])
    if latest < earliest:
        raise ValueError(f"waveform of {time[-1] - time[0]:.4g} s is too short for {bits.size} bits")

    # Score each candidate by the signed mid-bit samples
    candidates = np.arange(earliest, latest + step / 2, step)
    signs = 2.0 * bits - 1
    middles = np.arange(bits.size) * ui + ui / 2
    scores = np.empty(candidates.size)
    for first in range(0, candidates.size, 512):
        chunk = candidates[first:first + 512]
        samples = np.interp(chunk[:, None] + middles[None, :], time, volts) - threshold
        scores[first:first + 512] = samples @ signs
    return float(candidates[int(np.argmax(scores))])


def crossings(time, values, level, rising=True):
    """Times at which values cross level upwards (rising) or downwards, by linear interpolation."""
    time, values = _waveform(time, values, "waveform")
    level = _number(level, "level")
    above = values > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings_either_way(time, values, level):
    """Times at which values cross level in either direction, in order."""
    both = np.concatenate([crossings(time, values, level, rising=rising) for rising in (True, False)])
    return np.sort(both)


def energy_pj_per_bit(time, current, volts, start, stop, bit_rate):
    """Mean power that a supply delivers over [start, stop], per bit, in pJ.

    current is the supply source's current as ngspice reports it, flowing into its + terminal, so a supply
    that delivers power shows a negative current. volts is the supply voltage, a number or a waveform.
    """
    time, current = _waveform(time, current, "current")
    if np.ndim(volts) == 0:
        volts = np.full_like(current, _number(volts, "volts"))
    else:
        time, volts = _waveform(time, volts, "voltage")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    bit_rate = _number(bit_rate, "bit rate", positive=True)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is empty or outside {time[0]:.4g} to "
                         f"{time[-1]:.4g} s")

    # Integrate the delivered power over the window
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(instants, time, current) * np.interp(instants, time, volts)
    energy = np.trapezoid(power, instants)
    return energy / (stop - start) / bit_rate * 1e12
