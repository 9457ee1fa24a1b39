"""Bit-by-bit link model"""

from dataclasses import dataclass

import numba
import numpy as np

from almeye.patterns import prbs7, prbs7_state
from model.params import CODES, CYCLE, SLICES, UI, Parameters

WORD = 8 * UI
NOISE = 1e-3
JITTER = 1e-12
AGGRESSOR_SHIFTS = (42, 85)
PERIOD_BITS = 127

# Slice 0's sample of cycle m is taken at m * CYCLE + LATENCY + its phase. LATENCY puts every sample of a step
# before the first bit of the next step, however far the unwrapped phase wanders between a cycle early and two
# cycles late. Beyond that the phase is folded back by a whole cycle.
LATENCY = -3 * CYCLE
PHASE_LOW = -CYCLE
PHASE_HIGH = 2 * CYCLE

# line modes of a step
DRIVEN = 0
TERMINATED = 1
CAL = 2

# outcomes of a group step
OK, BAD_BIT, FULL = range(3)

# history sizes, and the columns of the state arrays
SEGMENTS = 8
HISTORY = 2048
START, KIND, LEVEL, FIRST = range(4)
SEGMENT_COUNT, EDGE_COUNT, AGGRESSOR_COUNT, AGGRESSOR_POSITION = range(4)
DT, LOW, SWING, CAL_LEVEL, CAL_TAU, SETTLE = range(6)


@dataclass
class Codes:
    pi: list
    trim: list
    dac: list

    def key(self):
        return (*self.pi, *self.trim, *self.dac)


# The response is inlined and reads its row in place. Taking the row out as an array of its own cost about half of
# the model's time in the sum.
@numba.njit(cache=False, inline="always")
def _response(responses, row, last, dt, age):
    if age <= 0.0:
        return 0.0
    position = age / dt
    index = int(position)
    if index >= last:
        return responses[row, last]
    fraction = position - index
    return responses[row, index] * (1.0 - fraction) + responses[row, index + 1] * fraction


@numba.njit(cache=False)
def _line(instants, segments, edges, aggressor_edges, counts, responses, constants):
    """Noiseless slicer-input voltage at each instant."""
    dt = constants[DT]
    last_point = responses.shape[1] - 1
    values = np.empty(instants.size)
    for k in range(instants.size):
        t = instants[k]

        # find the segment that holds the instant
        last = counts[SEGMENT_COUNT] - 1
        s = last
        while s > 0 and segments[s, START] > t:
            s -= 1

        # sum the edges of a driven stretch, or let the cal switch settle the line
        if segments[s, KIND] == CAL:
            age = max(t - segments[s, START], 0.0)
            value = constants[CAL_LEVEL] + (segments[s, LEVEL] - constants[CAL_LEVEL]) * np.exp(-age / constants[CAL_TAU])
        else:
            level = segments[s, LEVEL]
            end = counts[EDGE_COUNT] if s == last else int(segments[s + 1, FIRST])
            for e in range(int(segments[s, FIRST]), end):
                size = edges[e, 1]
                level += size * _response(responses, 0 if size > 0.0 else 1, last_point, dt, t - edges[e, 0])
            value = constants[LOW] + constants[SWING] * level

        # add the aggressors' crosstalk
        for e in range(counts[AGGRESSOR_COUNT]):
            row = 2 + int(aggressor_edges[e, 2])
            value += aggressor_edges[e, 1] * _response(responses, row, last_point, dt, t - aggressor_edges[e, 0])
        values[k] = value
    return values


@numba.njit(cache=False)
def _shift_rows(table, source, target, count):
    """Move count rows of table from row source to row target, target below source."""
    for row in range(count):
        for column in range(table.shape[1]):
            table[target + row, column] = table[source + row, column]


@numba.njit(cache=False)
def _drop_segments(segments, edges, counts, drop):
    """Drop the oldest segments with their edges."""
    keep = counts[SEGMENT_COUNT] - drop
    first = int(segments[drop, FIRST])
    _shift_rows(segments, drop, 0, keep)
    for s in range(keep):
        segments[s, FIRST] -= first
    _shift_rows(edges, first, 0, counts[EDGE_COUNT] - first)
    counts[EDGE_COUNT] -= first
    counts[SEGMENT_COUNT] = keep


@numba.njit(cache=False)
def _add_segment(segments, edges, counts, start, kind, level):
    if counts[SEGMENT_COUNT] == segments.shape[0]:
        _drop_segments(segments, edges, counts, 1)
    s = counts[SEGMENT_COUNT]
    segments[s, START] = start
    segments[s, KIND] = kind
    segments[s, LEVEL] = level
    segments[s, FIRST] = counts[EDGE_COUNT]
    counts[SEGMENT_COUNT] += 1


@numba.njit(cache=False)
def _step(mode, sent, start, launch, instants, draws, thresholds, jitter, noise, segments, edges, aggressor_edges,
          counts, memory, aggressor_bits, aggressor_levels, responses, constants):
    """One receive cycle of the line. Returns the 8 decisions, or an empty array for a bad bit."""
    last = counts[SEGMENT_COUNT] - 1

    # switch the line between the DRAM, the termination and the cal switch
    if mode == CAL:
        if segments[last, KIND] != CAL:
            level = _line(np.array([start]), segments, edges, aggressor_edges, counts, responses, constants)[0]
            _add_segment(segments, edges, counts, start, CAL, level)
    else:
        if segments[last, KIND] == CAL:
            level = _line(np.array([start]), segments, edges, aggressor_edges, counts, responses, constants)[0]
            memory[0] = (level - constants[LOW]) / constants[SWING]
            _add_segment(segments, edges, counts, start, DRIVEN, memory[0])

        # launch the DRAM's bits, or ones while the termination holds the line
        if counts[EDGE_COUNT] + 8 > edges.shape[0] or counts[AGGRESSOR_COUNT] + 16 > aggressor_edges.shape[0]:
            return np.empty(1, dtype=np.int8)
        for k in range(8):
            bit = 1.0 if mode == TERMINATED else float(sent[k])
            if bit != 0.0 and bit != 1.0:
                return np.empty(0, dtype=np.int8)
            if bit != memory[0]:
                edges[counts[EDGE_COUNT], 0] = launch + k * 62.5e-12
                edges[counts[EDGE_COUNT], 1] = bit - memory[0]
                counts[EDGE_COUNT] += 1
                memory[0] = bit

        # run the aggressors while the DRAMs drive
        if mode == DRIVEN:
            for k in range(8):
                column = (counts[AGGRESSOR_POSITION] + k) % aggressor_bits.shape[1]
                for index in range(aggressor_bits.shape[0]):
                    change = aggressor_bits[index, column] - aggressor_levels[index]
                    if change != 0:
                        n = counts[AGGRESSOR_COUNT]
                        aggressor_edges[n, 0] = launch + k * 62.5e-12
                        aggressor_edges[n, 1] = change
                        aggressor_edges[n, 2] = index
                        counts[AGGRESSOR_COUNT] += 1
                        aggressor_levels[index] = aggressor_bits[index, column]
            counts[AGGRESSOR_POSITION] = (counts[AGGRESSOR_POSITION] + 8) % aggressor_bits.shape[1]

    # decide with noise and jitter
    values = _line(instants + jitter * draws[:8], segments, edges, aggressor_edges, counts, responses, constants)
    bits = np.empty(8, dtype=np.int8)
    for k in range(8):
        bits[k] = 1 if values[k] + noise * draws[8 + k] > thresholds[k] else 0
    return bits


@numba.njit(cache=False)
def _fold(before, segments, edges, aggressor_edges, counts):
    """Forget what can no longer reach an instant after `before`: old segments, and settled edges, whose
    full size goes into the level of their segment."""
    drop = 0
    while drop < counts[SEGMENT_COUNT] - 1 and segments[drop + 1, START] < before:
        drop += 1
    if drop:
        _drop_segments(segments, edges, counts, drop)
    last = counts[SEGMENT_COUNT] - 1
    first = int(segments[last, FIRST])
    old = first
    while old < counts[EDGE_COUNT] and edges[old, 0] < before:
        segments[last, LEVEL] += edges[old, 1]
        old += 1
    _shift_rows(edges, old, first, counts[EDGE_COUNT] - old)
    counts[EDGE_COUNT] -= old - first
    old = 0
    while old < counts[AGGRESSOR_COUNT] and aggressor_edges[old, 0] < before:
        old += 1
    _shift_rows(aggressor_edges, old, 0, counts[AGGRESSOR_COUNT] - old)
    counts[AGGRESSOR_COUNT] -= old


@numba.njit(cache=False)
def _step_group(modes, sent, aggressor_bits, draws, row, steps, phases, relative, thresholds, launches, delays,
                jitters, noises, lengths, segments, edges, aggressor_edges, counts, memory, aggressor_levels,
                responses, tables, constants, bits):
    """One receive cycle of several links that have all made `steps` steps, with the arithmetic of Link.step in
    the same order. Returns OK, BAD_BIT or FULL."""
    instants = np.empty(8)
    start = steps * WORD
    for link in range(modes.size):

        # place the instants of this cycle
        base = 2 * steps * CYCLE + LATENCY + phases[link]
        for k in range(8):
            instants[k] = base + relative[link, k]

        # launch and decide
        decided = _step(modes[link], sent, start, start + launches[link] + delays[link], instants, draws[link, row],
                        thresholds[link], jitters[link], noises[link], segments[link], edges[link],
                        aggressor_edges[link], counts[link], memory[link], aggressor_bits, aggressor_levels[link],
                        responses[tables[link]], constants[link])
        if decided.size == 0:
            return BAD_BIT
        if decided.size != 8:
            return FULL
        bits[link] = decided

        # forget what the next samples can't see
        _fold((steps + 1) * WORD + LATENCY + PHASE_LOW - UI - lengths[link], segments[link], edges[link],
              aggressor_edges[link], counts[link])
    return OK


def edge_responses(params):
    """Rising and falling responses as the link sums them.

    The difference between the measured rising and falling responses is kept up to the middle of the edge and
    faded out over the next UI. Their tails differ by the CTLE's compression of long runs, and summed over the
    edges of a dense pattern that difference builds a shift that a transistor run does not show (41 to 52 mV
    on 1010 at tt and ff).
    """
    time = np.arange(params.rise.size) * params.dt
    mean = (params.rise + params.fall) / 2
    middle = np.interp(0.5, np.maximum.accumulate(mean), time)
    kept = np.clip(1 - (time - middle) / UI, 0.0, 1.0)
    difference = (params.rise - params.fall) / 2 * kept
    return mean + difference, mean - difference


def sent_bits(sent):
    sent = np.asarray(sent)
    if sent.shape != (8,):
        raise ValueError(f"sent must be 8 bits, not {sent!r}")
    return sent


def neighbour_bits(neighbours):
    bits = np.asarray(neighbours, dtype=np.int64)
    if bits.shape != (len(AGGRESSOR_SHIFTS), 8) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"neighbours must be {len(AGGRESSOR_SHIFTS)} rows of 8 bits, not {neighbours!r}")
    return bits


class Link:
    """One DQ of the read path, from the DRAM's bits to the words of rx_demux2."""

    SLICE_OF_BIT = (0, 1, 2, 3, 0, 1, 2, 3)

    def __init__(self, params, seed=1, delay_ps=0.0, offset_mv=(0, 0, 0, 0), skew_ps=(0, 0, 0, 0),
                 noise=NOISE, jitter=JITTER):
        if not isinstance(params, Parameters):
            raise TypeError("params must be a Parameters")
        if len(offset_mv) != SLICES or len(skew_ps) != SLICES:
            raise ValueError(f"offset_mv and skew_ps need {SLICES} values each")
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.delay = float(delay_ps) * 1e-12
        self.extra_offset = np.asarray(offset_mv, dtype=float) * 1e-3
        self.extra_skew = np.asarray(skew_ps, dtype=float) * 1e-12
        self.noise = float(noise)
        self.jitter = float(jitter)
        self.time_s = 0.0
        self.steps = 0
        self.response_length = params.dt * (params.rise.size - 1)
        self.responses = np.vstack([*edge_responses(params), params.crosstalk])
        self.constants = np.array([params.dt, params.low, params.swing, params.cal_level, params.cal_tau, 0.0])

        # line history, starting settled high under the termination
        self.segments = np.zeros((SEGMENTS, 4))
        self.segments[0] = (-1.0, DRIVEN, 1.0, 0)
        self.edges = np.zeros((HISTORY, 2))
        self.aggressor_edges = np.zeros((HISTORY, 3))
        self.counts = np.array([1, 0, 0, 0], dtype=np.int64)
        self.memory = np.ones(1)
        self.aggressor_bits = np.array([prbs7(PERIOD_BITS, prbs7_state(shift)) for shift in AGGRESSOR_SHIFTS],
                                       dtype=np.int64)
        self.aggressor_levels = np.zeros(len(AGGRESSOR_SHIFTS), dtype=np.int64)

        # clock state, set by the first codes
        self.codes_key = None
        self.phase = 0.0
        self.first_instant = None
        self.relative = np.zeros(SLICES)
        self.thresholds = np.zeros(SLICES)

    # codes
    def _clock(self, codes):
        """Slice 0's unwrapped sampling phase, each slice's instant after it, and the thresholds."""
        params = self.params
        try:
            pi, trim, dac = ([int(code) for code in values] for values in (codes.pi, codes.trim, codes.dac))
        except (TypeError, ValueError, AttributeError) as error:
            raise ValueError(f"codes are not integers: {codes}") from error
        if any(len(values) != SLICES for values in (pi, trim, dac)) or \
                any(not 0 <= code < CODES for code in pi + trim + dac):
            raise ValueError(f"codes must be four values from 0 to {CODES - 1} each: {codes}")
        instants = np.array([params.pi[n, pi[n]] + params.trim[n, trim[n]] + params.aperture[n] + self.extra_skew[n]
                             for n in range(SLICES)])

        # move slice 0 the shortest way round the cycle, as its interpolator does
        if self.first_instant is None:
            self.phase = instants[0]
        else:
            self.phase += (instants[0] - self.first_instant + CYCLE / 2) % CYCLE - CYCLE / 2
        if self.phase >= PHASE_HIGH:
            self.phase -= CYCLE
        elif self.phase < PHASE_LOW:
            self.phase += CYCLE
        self.first_instant = instants[0]

        # place the other slices within the cycle after slice 0
        self.relative = (instants - instants[0] + UI / 2) % CYCLE - UI / 2
        self.thresholds = np.array([params.threshold(n, dac[n]) for n in range(SLICES)]) + self.extra_offset
        self.word_relative = np.concatenate([self.relative, self.relative + CYCLE])
        self.word_thresholds = np.tile(self.thresholds, 2)
        self.codes_key = codes.key()

    def sampling_instants(self, codes, cycle):
        """The noiseless instants at which each slice samples in 4 GHz cycle `cycle`."""
        if codes.key() != self.codes_key:
            self._clock(codes)
        return cycle * CYCLE + LATENCY + self.phase + self.relative

    # receive cycle
    def step(self, sent, codes, cal_en, neighbours=None):
        """Launch 8 bits (or none) and return the 8 bits of rx_demux2's word in this cycle. The aggressors run
        their own PRBS7, or send `neighbours` (one row of 8 bits for each) when the neighbouring DQ carry known
        bits, as in training, where the DRAM drives one pattern on every DQ."""
        if codes.key() != self.codes_key:
            self._clock(codes)
        start = self.time_s
        if sent is None:
            mode = CAL if cal_en else TERMINATED
            sent = np.zeros(8, dtype=np.int8)
        else:
            mode = DRIVEN
            sent = sent_bits(sent)
        aggressor_bits = self.aggressor_bits
        if neighbours is not None:
            aggressor_bits = neighbour_bits(neighbours)
            self.counts[AGGRESSOR_POSITION] = 0
        instants = (2 * self.steps * CYCLE + LATENCY + self.phase) + self.word_relative
        bits = _step(mode, sent, start, start + self.params.launch + self.delay, instants,
                     self.rng.standard_normal(16), self.word_thresholds, self.jitter, self.noise, self.segments,
                     self.edges, self.aggressor_edges, self.counts, self.memory, aggressor_bits,
                     self.aggressor_levels, self.responses, self.constants)
        if bits.size == 0:
            raise ValueError(f"sent must be 8 bits of 0 and 1, not {sent!r}")
        if bits.size != 8:
            raise RuntimeError("the link's edge history is full, so the responses are too long for it")

        # advance, and forget what the next samples can't see
        self.steps += 1
        self.time_s = self.steps * WORD
        _fold(self.time_s + LATENCY + PHASE_LOW - UI - self.response_length, self.segments, self.edges,
              self.aggressor_edges, self.counts)
        return bits

    # figures
    def waveform(self, bits, instants, aggressors=False):
        """Noiseless slicer-input voltage at instants for bits launched from time 0 as step() launches them,
        the line settled at the first bit's level before them, with the aggressors running alongside if asked."""
        bits = np.asarray(bits, dtype=float)
        start = self.params.launch + self.delay
        index = np.nonzero(np.diff(bits))[0] + 1
        edges = np.column_stack([start + index * UI, bits[index] - bits[index - 1]])
        segments = np.array([[-1.0, DRIVEN, bits[0], 0]])
        crosstalk = np.zeros((1, 3))
        count = 0
        if aggressors:
            rows = []
            for which, pattern in enumerate(self.aggressor_bits):
                levels = np.concatenate([[0], np.resize(pattern, bits.size)])
                changes = np.nonzero(np.diff(levels))[0]
                rows += [(start + k * UI, levels[k + 1] - levels[k], which) for k in changes]
            if rows:
                crosstalk = np.array(sorted(rows), dtype=float)
                count = len(rows)
        counts = np.array([1, index.size, count, 0], dtype=np.int64)
        return _line(np.asarray(instants, dtype=float), segments, edges, crosstalk, counts, self.responses,
                     self.constants)

    def _prbs_eye(self, threshold):
        # scipy takes seconds to import and only the eye needs it, so the logic bench's simulators never load it
        from almeye import measure

        periods = 4 + int(np.ceil(self.response_length / (PERIOD_BITS * UI)))
        bits = np.tile(np.array(prbs7(PERIOD_BITS), dtype=np.int8), periods)
        first = (periods - 1) * PERIOD_BITS
        start = first * UI + self.params.launch + self.delay
        step = 0.25e-12

        # look for the bits about the middle of the rising edge response
        grid = np.arange(self.params.rise.size) * self.params.dt
        delay = float(np.interp(0.5, np.maximum.accumulate(self.params.rise), grid))
        time = np.arange(start + delay - 3 * UI, start + delay + (PERIOD_BITS + 3) * UI, step)
        volts = self.waveform(bits, time, aggressors=True)

        # place the bits as the lane does, by the best correlation of mid-bit samples
        sent = bits[first - 1:first + PERIOD_BITS + 1]
        latency = measure.find_latency(time, volts - threshold, UI, sent, earliest=start + delay - 2 * UI,
                                       latest=start + delay, step=UI / 64)
        found = measure.eye(time, volts, UI, sent[1:-1], latency + UI, threshold=threshold)

        # measure again with the eye centred in the UI until it stays there, so the open span is never cut
        # at the bit boundary
        for _ in range(12):
            if not np.isfinite(found.centre) or abs(found.centre - UI / 2) < step:
                break
            latency += found.centre - UI / 2
            found = measure.eye(time, volts, UI, sent[1:-1], latency + UI, threshold=threshold)
        return found

    def eye(self, codes):
        """Noiseless PRBS7 eye at the slicer inputs, as (mV, UI): the height at the best phase, the width at
        the slices' mean threshold at these codes."""
        if codes.key() != self.codes_key:
            self._clock(codes)
        found = self._prbs_eye(float(np.mean(self.thresholds)))
        return found.height * 1e3, found.width


class LinkGroup:
    """Links stepped together in one compiled call a receive cycle, each deciding the bits that its own
    Link.step would decide. The group takes over the links' line history and noise, so once grouped a link is
    stepped only through its group."""

    def __init__(self, links, block=512):
        links = list(links)
        if not links or any(not isinstance(link, Link) for link in links):
            raise TypeError("a group needs one or more Link objects")
        if len({link.responses.shape for link in links}) != 1:
            raise ValueError("the links' responses differ in length")
        if len({link.steps for link in links}) != 1:
            raise ValueError("the links have made different numbers of steps")
        aggressors = links[0].aggressor_bits
        if any(not np.array_equal(link.aggressor_bits, aggressors) for link in links):
            raise ValueError("the links run different aggressor patterns")
        count = len(links)
        self.links = links
        self.steps = links[0].steps
        self.block = int(block)
        self.aggressor_bits = aggressors

        # move each link's state into rows of shared arrays, and leave the link a view of its row
        for name in ("segments", "edges", "aggressor_edges", "counts", "memory", "aggressor_levels", "constants"):
            stacked = np.stack([getattr(link, name) for link in links])
            setattr(self, name, stacked)
            for index, link in enumerate(links):
                setattr(link, name, stacked[index])

        # keep one copy of equal responses, which the sums then find in the cache
        unique, tables = [], []
        for link in links:
            match = next((number for number, kept in enumerate(unique) if np.array_equal(kept, link.responses)), None)
            if match is None:
                match = len(unique)
                unique.append(link.responses)
            tables.append(match)
        self.responses = np.stack(unique)
        self.tables = np.array(tables, dtype=np.int64)

        # figures of each link, and its clock as its last _clock left it
        self.launches = np.array([link.params.launch for link in links])
        self.delays = np.array([link.delay for link in links])
        self.jitters = np.array([link.jitter for link in links])
        self.noises = np.array([link.noise for link in links])
        self.lengths = np.array([link.response_length for link in links])
        self.phases = np.zeros(count)
        self.relative = np.zeros((count, 8))
        self.thresholds = np.zeros((count, 8))
        self.clocks = [None] * count
        self.driven = np.full(count, DRIVEN, dtype=np.int64)
        self.undriven = {}
        self.bits = np.zeros((count, 8), dtype=np.int8)
        self.zeros = np.zeros(8, dtype=np.int8)

        # draw the noise of a block of cycles at once, which gives each link the same numbers as a draw a cycle
        self.draws = np.zeros((count, self.block, 16))
        self.row = self.block

    def step(self, sent, codes, cal_en, neighbours=None):
        """Launch 8 bits (or none) on every link and return the rows of 8 bits that rx_demux2 delivers, one row a
        link, as Link.step does for each with its own codes and cal_en. The returned array is reused by the next
        step."""
        links = self.links

        # follow each link's codes, and its clock wherever _clock moved it
        for index, link in enumerate(links):
            if codes[index].key() != link.codes_key:
                link._clock(codes[index])
            if link.word_relative is not self.clocks[index]:
                self.clocks[index] = link.word_relative
                self.phases[index] = link.phase
                self.relative[index] = link.word_relative
                self.thresholds[index] = link.word_thresholds

        # set the line mode and the aggressors' bits as Link.step does
        if sent is None:
            sent = self.zeros
            cal = tuple(bool(flag) for flag in cal_en)
            modes = self.undriven.get(cal)
            if modes is None:
                modes = self.undriven[cal] = np.array([CAL if flag else TERMINATED for flag in cal], dtype=np.int64)
        else:
            modes = self.driven
            sent = sent_bits(sent)
        aggressor_bits = self.aggressor_bits
        if neighbours is not None:
            aggressor_bits = neighbour_bits(neighbours)
            self.counts[:, AGGRESSOR_POSITION] = 0

        # draw the next block of noise
        if self.row == self.block:
            for index, link in enumerate(links):
                self.draws[index] = link.rng.standard_normal((self.block, 16))
            self.row = 0
        outcome = _step_group(modes, sent, aggressor_bits, self.draws, self.row, self.steps, self.phases,
                              self.relative, self.thresholds, self.launches, self.delays, self.jitters, self.noises,
                              self.lengths, self.segments, self.edges, self.aggressor_edges, self.counts, self.memory,
                              self.aggressor_levels, self.responses, self.tables, self.constants, self.bits)
        self.row += 1
        if outcome == BAD_BIT:
            raise ValueError(f"sent must be 8 bits of 0 and 1, not {sent!r}")
        if outcome == FULL:
            raise RuntimeError("the link's edge history is full, so the responses are too long for it")

        # advance every link
        self.steps += 1
        time_s = self.steps * WORD
        for link in links:
            link.steps = self.steps
            link.time_s = time_s
        return self.bits
