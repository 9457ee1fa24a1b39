"""Block runs for the link model"""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "offchip")]

import sources  # noqa: E402
from almeye import measure, mismatch, ngspice  # noqa: E402
from almeye.patterns import gray  # noqa: E402
from model.params import CODES, CYCLE, PI_STEP, SLICES, TRIM_MID, UI, Parameters, dac_raw, dac_signed  # noqa: E402

CELLS = ["rx_odt", "ctle", "strongarm", "offset_dac", "pi", "clkbuf_trim", "rx_retime", "pod_leg"]
BENCH_PARTS = ["channel.sp", "dram.sp"]
JOBS = min(4, int(os.environ.get("MODEL_JOBS", "3")))
SOURCE_OHM = 200
POWER_UP = 100e-12
PHASE_START = 200e-12
DATA_START = 300e-12
LEGS = 15

# edge responses, the victim's two edges and then each aggressor's rising edge, each followed by its window
RESPONSE_DT = 0.5e-12
RESPONSE_EDGES = [1.5e-9, 4.0e-9, 6.5e-9, 9.0e-9]
RESPONSE_STOP = 11.5e-9
RESPONSE_LENGTH = 2.4e-9
RESPONSE_STEP = 2e-12

# line settling through the cal switch
CAL_START = 2.0e-9
CAL_STOP = 12.0e-9
CAL_STEP = 5e-12
CAL_SKIP = 0.3e-9

# The CTLE compresses the first 100 mV of the settling, so the slicer-input level is fitted from here on
CAL_LINEAR = 6e-9

# clock walk, one code a cycle and a code step. Each interpolator code changes WALK_LEAD before its expected
# edge at typical, and each trim code WALK_TRIM_SHIFT after it, so that at every corner the interpolator edge
# comes after its code has settled and the trim code holds from before that edge until after its clock edge.
WALK_FIRST = 3
WALK_DELAY = 90e-12
WALK_LEAD = 175e-12
# 50 ps, not later: at 105 ps the trim code changed while the buffer's middle node was high, and bit 5's
# floating switched load took charge from it, so code 32 read 2 ps early (doc/notes/model.md). The ss
# interpolator edge bounds it below at about 44 ps.
WALK_TRIM_SHIFT = 50e-12
WALK_SETTLED = 140e-12
WALK_LATE = 20e-12
WALK_TRIM_GUARD = 10e-12
WALK_STEP = 4e-12

# A run whose holds can't be read is repeated with its holds moved only if the edges came at least this far from
# their typical place, because a smaller move would repeat the same run.
WALK_MOVE_LEAST = 2e-12
CLOCK_METHOD = "trap reltol=2e-3 klu"

# each slice's own clock run, as (code less the slice's operating code, trim code) a hold. Every code after the
# first is held for two cycles and read in the second, because at ss the first edge after a step of 8 codes
# came 1.5 to 2.2 ps late while the weights settled. The codes only move forward, by at most 7, because a
# step of 16 codes back lost an edge at ss. The trims are read at the operating code.
SLICE_HOLDS = [(-8, TRIM_MID), (-1, TRIM_MID), (-1, TRIM_MID), (0, TRIM_MID), (0, TRIM_MID), (0, 24), (0, 31),
               (0, 33), (0, 40), (0, CODES - 1), (0, 0), (1, TRIM_MID), (1, TRIM_MID), (8, TRIM_MID),
               (8, TRIM_MID)]
SLICE_FIRST = 2

# threshold search, a halving step a cycle
OFFSET_STEPS = [20e-3 / 2 ** k for k in range(9)]
DAC_CODES = [0, 16, -16, 31, -31]
OFFSET_FIRST = CYCLE
OFFSET_LOAD = 250
SEARCH_STEP = 2e-12

# Threshold and aperture searches integrate by trapezoids. Gear at the same 2 ps step put the shift at DAC
# code 16 up to 0.8 mV and the aperture 0.5 ps away from what a quarter of the step gives.
SEARCH_METHOD = "trap"

# Offsets at code 0 take a clock with the edges that a mid-scale trim buffer gives its slicer (0 to 100% in 35
# and 28 ps, mid-points 46.2 and 167.1 ps after ph0's source starts), which gave the same thresholds as the
# buffer itself. The DAC transfer keeps the buffer, because a ramp clock moved the shift at code 16 by 1.2%.
IDEAL_CLOCK_EDGES = (35e-12, 28e-12)
IDEAL_CLOCK_MIDDLES = (46.2e-12, 167.1e-12)

# aperture search, one halving step a cycle on rising and falling edges in turn, the edge delay in ns as
# the search voltage
APERTURE_STEPS = [32e-12 / 2 ** k for k in range(8)]
APERTURE_FIRST = 4 * CYCLE
APERTURE_SOURCE_OHM = 25
APERTURE_RAMP = 12e-12
APERTURE_WINDOW = 110e-12

# decision instants of slicers driven straight at their inputs, against the ideal clock, a halving search for
# rising edges in even cycles and one for falling edges in odd cycles. One search over both edges in turn put
# the instant at ss 1.4 ps later at DAC code +16 and 0.1 ps later at -16, and the other way round at tt.
INSTANT_STEPS = [8e-12 / 2 ** k for k in range(8)]
INSTANT_START = 10e-12


class BlockError(RuntimeError):
    pass


# deck text
def power_up(level):
    return f"PWL(0 0 {POWER_UP * 1e12:g}p {level:.6g})"


def supplies(levels):
    lines = []
    for node, level in levels.items():
        lines += [f"V{node} {node}_source 0 {power_up(level)}", f"R{node} {node}_source {node} 0.05"]
    return "\n".join(lines) + "\n"


def statics(levels):
    lines = []
    for node, level in levels.items():
        lines += [f"Vset_{node} set_{node} 0 {power_up(level)}", f"Rset_{node} set_{node} {node} {SOURCE_OHM}"]
    return "\n".join(lines) + "\n"


def vref_card(vddq):
    """The bench's VREF, rising with the supplies."""
    level = sources.VREF_RATIO * vddq
    return sources.vref("vref", vddq).replace(f"DC {sources.volts(level)}", power_up(level))


def pwl(name, node, points, resistance=SOURCE_OHM):
    return sources.pwl_card(name, node, points, resistance)


def code_nets(prefix, value):
    return " ".join(f"{prefix}{bit}" for bit in range(5, -1, -1)), \
        {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(6)}


def code_sources(prefix, values, instants, vdd):
    """Six bit sources that step through values, each value from its instant on."""
    rise = sources.ramp(sources.EDGE)
    cards = []
    for bit in range(6):
        points = [(0.0, 0.0), (POWER_UP, (values[0] >> bit & 1) * vdd)]
        for step in range(1, len(values)):
            old, new = values[step - 1] >> bit & 1, values[step] >> bit & 1
            if old != new:
                points += [(instants[step], old * vdd), (instants[step] + rise, new * vdd)]
        cards.append(pwl(f"{prefix}{bit}", f"{prefix}{bit}", points))
    return "".join(cards)


def head(includes, title, method="trap reltol=2e-3 klu", offchip=False):
    lines = [f"* almeye model, {title}", *(f'.include "{path}"' for path in includes)]
    if offchip:
        lines += [f'.include "{ROOT / "offchip" / name}"' for name in BENCH_PARTS]
    lines += [f".param wire_scale={ngspice.wire_scale()}", f".option method={method}"]
    return "\n".join(lines) + "\n"


def phase_cards(vdd, used=range(8), smooth=False):
    """The bench's 4 GHz phases that a deck uses, each through its source resistance.

    Smooth phases are behavioural sources of the same trapezoid. They set no breakpoints, so the simulator
    does not cut its step at each of the 32 corners a cycle.
    """
    rise = sources.ramp(sources.EDGE)
    width = CYCLE / 2 - rise
    lines = []
    for k in used:
        start = PHASE_START + k * CYCLE / 8
        if smooth:
            age = f"(time-{start:.6g})"
            folded = f"({age}-{CYCLE:.6g}*floor({age}/{CYCLE:.6g}))"
            lines.append(f"Bph{k} ph{k}_source 0 v = u({age}) * {vdd:.6g} * max(0, min(1, min({folded}/{rise:.6g}, "
                         f"({2 * rise + width:.6g}-{folded})/{rise:.6g})))")
        else:
            lines.append(f"Vph{k} ph{k}_source 0 PULSE(0 {sources.volts(vdd)} {sources.seconds(start)} "
                         f"{sources.seconds(rise)} {sources.seconds(rise)} {sources.seconds(width)} "
                         f"{sources.seconds(CYCLE)})")
        lines.append(f"Rph{k} ph{k}_source ph{k} {sources.SOURCE_RESISTANCE:g}")
    return "\n".join(lines) + "\n"


def front_end(clock="idle_clk", dac_nets="0 0 0 0 0 0", legs=True, dacs=range(SLICES)):
    """Pad, termination, CTLE, the write driver's idle legs and four slicers, with the DACs of dacs.

    An idle slicer's DAC at code 0 only loads the integrating nodes, which the reset holds at VDD, so decks
    that clock no slicer leave it out.
    """
    lines = ["cesd_vddq vddq dq {cap_scale * 100f}", "cesd_vss dq 0 {cap_scale * 100f}",
             "xodt dq odt_en vddq 0 rx_odt", "xctle dq vref cal_en outp outn vdd 0 ctle"]
    if legs:
        lines += [f"xleg{k} vddq 0 dq vddq 0 pod_leg" for k in range(LEGS)]
    for n in range(SLICES):
        pin = clock if isinstance(clock, str) else clock[n]
        lines.append(f"xsa{n} outp outn {pin} xp{n} xn{n} q{n} qb{n} vdd 0 strongarm")
        if n in dacs:
            lines.append(f"xdac{n} xp{n} xn{n} {dac_nets} vdd 0 offset_dac")
    return "\n".join(lines) + "\n"


def front_end_aliases():
    names = {"xodt": "rx.odt", "xctle": "rx.ctle"}
    for n in range(SLICES):
        names |= {f"xsa{n}": f"rx.s{n}.sa", f"xdac{n}": f"rx.s{n}.dac"}
    return names


def clock_chain(n, pi_nets, trim_nets, source):
    """Slice n's interpolator (or a phase straight into its trim) and trim buffer."""
    if pi_nets is None:
        return f"xbuf{n} {source} {trim_nets} clk{n} vdd 0 clkbuf_trim\n"
    phases = " ".join(f"ph{k}" for k in range(7, -1, -1))
    return (f"xpi{n} {phases} {pi_nets} pi_out{n} vdd 0 pi\n"
            f"xbuf{n} pi_out{n} {trim_nets} clk{n} vdd 0 clkbuf_trim\n")


def retime_load(clocks, name="xretime"):
    """rx_retime with clocks on its clk[0] to clk[3]."""
    pins = " ".join(reversed(clocks))
    outputs = " ".join(f"{name}_q{k}" for k in range(3, -1, -1))
    return f"{name} 0 0 0 0 {pins} {outputs} vdd 0 rx_retime\n"


def clock_loads(count):
    """Retiming loads of the first count slice clocks.

    Each clock gets one of clk[1] to clk[3] of an rx_retime, which with its dummy gates is the whole load of a
    slice clock, as in the pi and clkbuf benches. clk[0] carries no dummy, because rx_demux2 loads clk0 in the
    lane, so slice 0's clock goes to clk[1] of a second rx_retime.
    """
    lines = retime_load(["0", "clk0", "0", "0"], "xretime0")
    if count > 1:
        lines += retime_load(["0"] + [f"clk{k}" if k < count else "0" for k in (1, 2, 3)])
    return lines


def transient(lines, vectors, stop, step, data_file):
    saved = " ".join(vectors)
    lines += [f".save {saved}", f".tran {step * 1e12:g}p {stop * 1e9:.6g}n 0 {step * 1e12:g}p uic", ".control",
              "set wr_singlescale", "run", f"wrdata {data_file} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns, rows=50):
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise BlockError(f"waveform file {path} is missing or empty")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise BlockError(f"waveform file {path} can't be parsed: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns + 1 or data.shape[0] < rows:
        raise BlockError(f"waveform file {path} holds {data.shape}, not {columns + 1} columns of a transient")
    return ngspice.increasing_times(data)


# measurements
def edge_response(time, values, edge, stop, dt=RESPONSE_DT, length=RESPONSE_LENGTH):
    """Normalised response (0 to 1) of values to an edge at `edge`, sampled every dt from the edge, and the
    levels before the edge and at `stop`."""
    time, values = measure._waveform(time, values, "response")
    if not time[0] < edge < edge + length <= stop <= time[-1]:
        raise ValueError(f"edge at {edge:.4g} s with {length:.4g} s of response does not fit in "
                         f"{time[0]:.4g} to {time[-1]:.4g} s before {stop:.4g} s")
    before = float(np.interp(edge, time, values))
    after = float(np.interp(stop, time, values))
    if abs(after - before) < 1e-6:
        raise ValueError(f"the edge at {edge:.4g} s moved the level by {(after - before) * 1e3:.4f} mV only")
    grid = edge + np.arange(int(round(length / dt)) + 1) * dt
    response = (np.interp(grid, time, values) - before) / (after - before)
    response[-1] = 1.0
    return response, before, after


def crosstalk_response(time, values, edge, dt=RESPONSE_DT, length=RESPONSE_LENGTH):
    """Change of values from its level at `edge`, sampled every dt from the edge, in volts.

    What is left at the end of the window is taken out in proportion to time, so the response ends at zero
    and the model can forget an aggressor's edge after the window without a step.
    """
    time, values = measure._waveform(time, values, "crosstalk")
    if not time[0] < edge < edge + length <= time[-1]:
        raise ValueError(f"edge at {edge:.4g} s with {length:.4g} s of response does not fit in the run")
    grid = edge + np.arange(int(round(length / dt)) + 1) * dt
    response = np.interp(grid, time, values) - float(np.interp(edge, time, values))
    return response - response[-1] * np.linspace(0.0, 1.0, grid.size)


def settling(time, values, start):
    """Time constant and final level of an exponential settling that begins at start."""
    time, values = measure._waveform(time, values, "settling")
    chosen = time >= start
    if np.count_nonzero(chosen) < 10:
        raise ValueError(f"fewer than 10 points after {start:.4g} s")
    age, level = time[chosen] - start, values[chosen]
    span = level[0] - level[-1]
    if abs(span) < 1e-6:
        raise ValueError("the level does not move, so there is no time constant")

    # fit from the time at which the step has fallen to 1/e
    guess = age[np.argmin(np.abs(level - (level[-1] + span / np.e)))] or age[-1] / 3

    def shape(t, final, first, tau):
        return final + (first - final) * np.exp(-t / tau)
    try:
        (final, first, tau), _ = curve_fit(shape, age, level, p0=(level[-1], level[0], guess), maxfev=4000)
    except RuntimeError as error:
        raise ValueError(f"the exponential fit failed: {error}") from None
    if not (np.isfinite(tau) and tau > 0):
        raise ValueError(f"the fit gave a time constant of {tau}")
    return float(tau), float(final)


def final_level(time, values, start, tau):
    """Level that values settle to after start, fitted with a known time constant."""
    time, values = measure._waveform(time, values, "settling")
    chosen = time >= start
    if np.count_nonzero(chosen) < 10:
        raise ValueError(f"fewer than 10 points after {start:.4g} s")
    basis = np.column_stack([np.ones(np.count_nonzero(chosen)), np.exp(-(time[chosen] - start) / tau)])
    (final, _), *_ = np.linalg.lstsq(basis, values[chosen], rcond=None)
    return float(final)


def walk_edges(time, interpolated, clock, level, steps, trim_steps):
    """For each interpolator code held from steps[k] to steps[k + 1], the last interpolator edge that comes at
    least WALK_SETTLED after the step and at most WALK_LATE after the next. For each trim code held from
    trim_steps[k] to trim_steps[k + 1], the delay from the last interpolator edge whose clock edge comes
    within the hold to that clock edge."""
    sources_ = measure.crossings(time, interpolated, level)
    clocks = measure.crossings(time, clock, level)
    edges, delays = [], []
    for start, stop in zip(steps[:-1], steps[1:]):
        settled = sources_[(sources_ > start + WALK_SETTLED) & (sources_ < stop + WALK_LATE)]
        if settled.size == 0:
            raise ValueError(f"no settled interpolator edge from {start:.4g} to {stop:.4g} s")
        edges.append(settled[-1])
    for start, stop in zip(trim_steps[:-1], trim_steps[1:]):
        held = []
        for edge in sources_[(sources_ > start + WALK_TRIM_GUARD) & (sources_ < stop)]:
            later = clocks[clocks > edge]
            if later.size and later[0] < stop - WALK_TRIM_GUARD:
                held.append(later[0] - edge)
        if not held:
            raise ValueError(f"no clock edge within the trim hold from {start:.4g} to {stop:.4g} s")
        delays.append(held[-1])
    return np.array(edges), np.array(delays)


def lateness(time, interpolated, level, steps):
    """How much later than expected at typical the interpolator edges of a clock run come, folded into the
    cycle: the median over the holds of the last rising edge in each hold against the edge expected there."""
    rising = measure.crossings(time, interpolated, level)
    late = []
    for start, stop in zip(steps[:-1], steps[1:]):
        inside = rising[(rising > start) & (rising <= stop)]
        if inside.size:
            late.append(float(circular(inside[-1] - start - WALK_LEAD)))
    if not late:
        raise ValueError(f"no interpolator edge from {steps[0]:.4g} to {steps[-1]:.4g} s")
    return float(np.median(late))


def hold_steps(positions, first=WALK_FIRST):
    """Instants at which the codes change for holds at the given unwrapped interpolator codes, one hold a
    cycle after the first `first` cycles, the last position closing the final hold."""
    positions = np.asarray(positions, dtype=float)
    expected = PHASE_START + WALK_DELAY + positions * PI_STEP + (first + np.arange(positions.size)) * CYCLE
    return expected - WALK_LEAD


def walk_steps(n):
    """Instants at which slice n's codes change in a walk through every code from 16 n."""
    return hold_steps(np.arange(CODES + 1) + 16 * n)


def dac_table(thresholds):
    """Threshold shift of every raw DAC code from the thresholds at the measured signed codes.

    Each side is fitted through zero with a linear and a quadratic term in the magnitude, because the
    capacitors load the integrating nodes more as more of them switch in.
    """
    if 0 not in thresholds:
        raise ValueError("no threshold at code 0")
    table = np.zeros(CODES)
    zero = thresholds[0]
    for sign in (1, -1):
        measured = sorted(abs(code) for code in thresholds if code * sign > 0)
        if not measured:
            raise ValueError(f"no threshold on the {'positive' if sign > 0 else 'negative'} side")
        shifts = np.array([thresholds[sign * magnitude] - zero for magnitude in measured])
        magnitudes = np.array(measured, dtype=float)
        terms = [magnitudes, magnitudes ** 2] if len(measured) > 1 else [magnitudes]
        coefficients, *_ = np.linalg.lstsq(np.column_stack(terms), shifts, rcond=None)
        for magnitude in range(1, 32):
            raw = magnitude | (0x20 if sign < 0 else 0)
            table[raw] = sum(c * magnitude ** (k + 1) for k, c in enumerate(coefficients))
    return table




# merging a slice's own readings into the shapes
def circular(values):
    """Phase differences folded into half a cycle either way."""
    return (np.asarray(values, dtype=float) + CYCLE / 2) % CYCLE - CYCLE / 2


def corrected_phases(shape, codes, measured):
    """The phase curve shape (one phase in the cycle a code) moved by a correction that runs piecewise
    linearly, around the cycle of codes, through measured - shape at the measured codes. Readings of one code
    are averaged."""
    shape = np.asarray(shape, dtype=float)
    if shape.shape != (CODES,):
        raise ValueError(f"the phase shape has shape {shape.shape}, not ({CODES},)")
    differences = {}
    for code, value in zip(codes, measured):
        if not 0 <= int(code) < CODES:
            raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
        differences.setdefault(int(code), []).append(float(circular(value - shape[int(code)])))
    if not differences:
        raise ValueError("no measured code to correct the phase shape with")
    points = sorted(differences)
    values = [float(np.mean(differences[code])) for code in points]
    correction = np.interp(np.arange(CODES), points, values, period=CODES)
    return (shape + correction) % CYCLE


def corrected_trim(shape, ends):
    """The trim curve shape (delay against mid-scale a code) moved by a correction that runs linearly from
    zero at mid-scale to the measured delay less the shape at each measured code."""
    shape = np.asarray(shape, dtype=float)
    if shape.shape != (CODES,):
        raise ValueError(f"the trim shape has shape {shape.shape}, not ({CODES},)")
    points = {TRIM_MID: 0.0}
    for code, delay in ends.items():
        if not 0 <= int(code) < CODES or int(code) == TRIM_MID:
            raise ValueError(f"trim code {code} is outside 0 to {CODES - 1} or is mid-scale")
        points[int(code)] = float(delay) - (shape[int(code)] - shape[TRIM_MID])
    codes = sorted(points)
    return shape - shape[TRIM_MID] + np.interp(np.arange(CODES), codes, [points[code] for code in codes])


def slice_curves(shape_edges, shape_delays, codes, trims, edges, delays):
    """One slice's pi and trim tables from the shapes and its own readings. Only holds whose interpolator code
    is the one before it, or the first hold, are read. Interpolator edges come from those at mid-scale trim,
    and trim delays from those at the code held most often, against mid-scale there."""
    codes, trims = list(codes), list(trims)
    settled = [k for k in range(len(codes)) if k == 0 or codes[k] == codes[k - 1]]
    middle = [k for k in settled if trims[k] == TRIM_MID]
    held = max(set(codes[k] for k in settled), key=lambda code: sum(codes[k] == code for k in settled))
    own = [k for k in settled if codes[k] == held]
    if not middle or not any(trims[k] == TRIM_MID for k in own):
        raise ValueError("no settled hold at mid-scale trim at the code held most often")
    phases = corrected_phases(shape_edges, [codes[k] for k in middle], [edges[k] for k in middle])
    delay = float(np.mean([delays[k] for k in own if trims[k] == TRIM_MID]))
    ends = {}
    for k in own:
        if trims[k] != TRIM_MID:
            ends.setdefault(trims[k], []).append(delays[k] - delay)
    trim = corrected_trim(np.asarray(shape_delays) - shape_delays[TRIM_MID],
                          {code: float(np.mean(values)) for code, values in ends.items()})
    return (phases + delay) % CYCLE, trim, delay


def operating_code(shapes):
    """Slice 0's interpolator code, 0 to 15, whose sampling instant at mid-scale trim lies nearest the centre
    of the eye of the shapes' edge responses, half a UI after the mean of their crossings of the reference."""
    level = (shapes.reference - shapes.low) / (shapes.high - shapes.low)
    rise, fall = np.asarray(shapes.rise), np.asarray(shapes.fall)
    if not (0 < level < 1 and rise.max() >= level and fall.max() >= 1 - level):
        raise ValueError(f"the edge responses do not cross the reference at {level:.3f} of the swing")
    time = np.arange(rise.size) * RESPONSE_DT
    centre = DATA_START - PHASE_START + (time[np.argmax(rise >= level)] + time[np.argmax(fall >= 1 - level)]) / 2 \
        + UI / 2
    instants = np.asarray(shapes.edges) + shapes.delays[TRIM_MID] + shapes.aperture
    miss = (instants - centre + UI / 2) % UI - UI / 2
    return int(np.argmin(np.abs(miss))) % (CODES // SLICES)


@dataclass
class Chain:
    """One interpolator and trim buffer of a clock run, with the key of the slice it stands for. positions
    are the unwrapped interpolator codes of the holds, and one more that closes the last hold."""
    slice: int
    positions: list
    trims: list

    @property
    def codes(self):
        return [int(position) % CODES for position in self.positions[:-1]]


@dataclass
class Shapes:
    """Figures of the runs that don't depend on the slice, from slice 0 where a slice is needed."""
    corner: str
    seed: object
    reference: float
    common: float
    rise: list
    fall: list
    crosstalk: list
    levels: list
    cal_tau: float
    cal_level: float
    cal_reached: float
    cal_pad_level: float
    edges: list
    delays: list
    thresholds: dict
    dac: list
    aperture: float
    aperture_rise_fall: list
    aperture_at_input: float
    slicer_edge: list = field(default_factory=list)
    instants: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)
    wall: dict = field(default_factory=dict)
    drawn: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    operating_code: int = None

    @property
    def low(self):
        return (self.levels[0] + self.levels[3]) / 2

    @property
    def high(self):
        return (self.levels[1] + self.levels[2]) / 2

    def save(self, path):
        data = asdict(self)
        for name, value in data.items():
            if isinstance(value, np.ndarray):
                data[name] = value.tolist()
        data["thresholds"] = {str(code): value for code, value in self.thresholds.items()}
        data["instants"] = {str(code): value for code, value in self.instants.items()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")
        return path


# runs
class Runner:
    def __init__(self, folder, corner, seed=None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.seed = seed
        self.includes = [ngspice.header(self.folder), ngspice.netlist(self.folder, CELLS)]
        self.vdd = ngspice.corner_value("vdd")
        self.vddq = ngspice.corner_value("vddq")
        self.vref = sources.VREF_RATIO * self.vddq
        self.wall = {}
        self.drawn = {}

    def run(self, name, deck, aliases, vectors=None, data=None):
        """Run a deck, with this runner's mismatch draw on every transistor below its instances."""
        started = time.time()
        drawn = ""
        if self.seed is not None:
            deck, self.drawn[name] = mismatch.apply(deck, self.seed, aliases)
            drawn = f", {self.drawn[name]} transistors drawn"
        folder = self.folder / name
        log, _ = ngspice.run(deck, folder, name)
        self.wall[name] = time.time() - started
        print(f"model: run {name} done in {self.wall[name]:.1f} s{drawn}", flush=True)
        if vectors is None:
            return log
        return read_table(folder / data, len(vectors))

    def vref_card(self):
        return vref_card(self.vddq)

    # operating point of the CTLE with the pad at VREF
    def reference(self, name="reference"):
        deck = head(self.includes, "ctle at vref") + f"""
vvdd vdd 0 {self.vdd}
vvddq vddq 0 {self.vddq}
vref vref 0 {self.vref}
vdq dq 0 {self.vref}
vcal cal_en 0 0
xctle dq vref cal_en outp outn vdd 0 ctle
.control
op
let reference = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
print reference common
.endc
.end
"""
        found = ngspice.measures(self.run(name, deck, {"xctle": "rx.ctle"}))
        if "reference" not in found or "common" not in found:
            raise BlockError(f"run {name}: no reference or common level in the log")
        return found["reference"], found["common"]

    # edge responses at full swing, and the aggressors' crosstalk
    def responses(self):
        first, second, third, fourth = RESPONSE_EDGES
        lines = [head(self.includes, "edge responses", offchip=True),
                 supplies({"vdd": self.vdd, "vddq": self.vddq}), self.vref_card(),
                 statics({"odt_en": self.vdd, "cal_en": 0.0, "idle_clk": 0.0}), front_end(dacs=()),
                 "xch dq far agg1_near agg1_far agg2_near agg2_far channel",
                 self.bits_card("dram", "dram_data", [0, 1, 0], [0.0, first, second]),
                 "xdram dram_data far vddq 0 dram_driver"]
        for index, edge in ((1, third), (2, fourth)):
            lines += [self.bits_card(f"agg{index}", f"agg{index}_data", [0, 1], [0.0, edge]),
                      f"xagg{index} agg{index}_data agg{index}_far vddq 0 dram_driver",
                      f"xaggload{index} agg{index}_near vddq 0 dram_load"]
        vectors = ["v(outp)", "v(outn)", "v(dq)"]
        data = self.run("responses", transient(lines, vectors, RESPONSE_STOP, RESPONSE_STEP, "wave.dat"),
                        front_end_aliases(), vectors, "wave.dat")
        return data[:, 0], data[:, 1] - data[:, 2], data[:, 3]

    def bits_card(self, name, node, bits, times):
        """A source that holds each bit from its time, with the bench's centred 15 ps edges."""
        rise = sources.ramp(sources.EDGE)
        points = [(0.0, bits[0] * self.vddq)]
        for bit, instant in zip(bits[1:], times[1:]):
            points += [(instant - rise / 2, points[-1][1]), (instant + rise / 2, bit * self.vddq)]
        return pwl(name, node, points)

    # the line through the cal switch, from VDDQ toward VREF
    def cal_settling(self):
        rise = sources.ramp(sources.EDGE)
        lines = [head(self.includes, "cal settling", offchip=True),
                 supplies({"vdd": self.vdd, "vddq": self.vddq}), self.vref_card(), statics({"idle_clk": 0.0}),
                 pwl("odt", "odt_en", [(0, 0), (POWER_UP, self.vdd), (CAL_START, self.vdd), (CAL_START + rise, 0)]),
                 pwl("cal", "cal_en", [(0, 0), (CAL_START, 0), (CAL_START + rise, self.vdd)]),
                 front_end(dacs=()), "xch dq far agg1_near agg1_far agg2_near agg2_far channel",
                 "xdram far vddq 0 dram_idle"]
        for index in (1, 2):
            lines += [f"xagg{index} agg{index}_far vddq 0 dram_idle", f"xaggload{index} agg{index}_near vddq 0 dram_load"]
        vectors = ["v(outp)", "v(outn)", "v(dq)"]
        data = self.run("cal_settling", transient(lines, vectors, CAL_STOP, CAL_STEP, "wave.dat"),
                        front_end_aliases(), vectors, "wave.dat")
        return data[:, 0], data[:, 1] - data[:, 2], data[:, 3]

    # interpolators and trim buffers held at codes a cycle at a time
    def clock_run(self, name, chains, first):
        """Each chain's interpolator edge and trim delay at each of its holds.

        The holds are placed for the edges at typical. Where a chain's holds can't be read, the run is repeated
        once as name_moved with each chain's holds moved by the lateness of its interpolator edges in the first
        run, so that the holds follow the edges wherever they land in the cycle.
        """
        data, steps = self.clock_deck_run(name, chains, first, [0.0] * len(chains))
        try:
            return self.clock_readings(name, chains, data, steps)
        except BlockError as error:
            moves = []
            for index in range(len(chains)):
                try:
                    moves.append(lateness(data[:, 0], data[:, 1 + 2 * index], self.vdd / 2, steps[index]))
                except ValueError as why:
                    raise BlockError(f"{error}, and chain {index}'s edges can't be placed: {why}") from None
            if max(abs(move) for move in moves) < WALK_MOVE_LEAST:
                raise
            print(f"model: {error}. The interpolator edges came " +
                  ", ".join(f"{move * 1e12:+.1f}" for move in moves) +
                  f" ps from their typical place, so the holds move by that in run {name}_moved", flush=True)
        data, steps = self.clock_deck_run(f"{name}_moved", chains, first, moves)
        return self.clock_readings(f"{name}_moved", chains, data, steps)

    def clock_deck_run(self, name, chains, first, moves):
        """One clock run with each chain's holds moved by its entry of moves. Returns the waveforms and the
        instants at which each chain's interpolator codes change."""
        lines = [head(self.includes, name.replace("_", " "), method=CLOCK_METHOD), supplies({"vdd": self.vdd}),
                 phase_cards(self.vdd, smooth=True), statics({"held": 0.45})]
        aliases = {"xretime": "rx.retime", "xretime0": "rx.retime"}
        steps = [hold_steps(chain.positions, first) + move for chain, move in zip(chains, moves)]
        for index, chain in enumerate(chains):
            pi_nets, _ = code_nets(f"gray{index}_", 0)
            trim_nets, _ = code_nets(f"trim{index}_", 0)
            lines += [clock_chain(index, pi_nets, trim_nets, None),
                      f"xload{index} held held clk{index} lxp{index} lxn{index} lq{index} lqb{index} vdd 0 strongarm",
                      code_sources(f"gray{index}_", [gray(code) for code in chain.codes], steps[index], self.vdd),
                      code_sources(f"trim{index}_", chain.trims, steps[index] + WALK_TRIM_SHIFT, self.vdd)]
            aliases |= {f"xpi{index}": f"rx.s{chain.slice}.pi", f"xbuf{index}": f"rx.s{chain.slice}.trim",
                        f"xload{index}": f"rx.s{chain.slice}.sa"}
        lines.append(clock_loads(len(chains)))
        stop = max(step[-1] for step in steps) + WALK_TRIM_SHIFT + 10e-12
        vectors = [f"v({node}{k})" for k in range(len(chains)) for node in ("pi_out", "clk")]
        data = self.run(name, transient(lines, vectors, stop, WALK_STEP, "wave.dat"), aliases, vectors, "wave.dat")
        return data, steps

    def clock_readings(self, name, chains, data, steps):
        found = []
        for index, chain in enumerate(chains):
            try:
                edges, delays = walk_edges(data[:, 0], data[:, 1 + 2 * index], data[:, 2 + 2 * index],
                                           self.vdd / 2, steps[index], steps[index] + WALK_TRIM_SHIFT)
            except ValueError as error:
                raise BlockError(f"run {name}, chain {index}: {error}") from None

            # take phases from the start of ph0's source ramp, the model's time origin
            found.append(((edges - PHASE_START) % CYCLE, delays))
        return found

    def clock_card(self, node):
        """A slicer clock with the edges that a trim buffer at mid-scale gives a slicer, from ph0's source."""
        rise, fall = IDEAL_CLOCK_EDGES
        middle, falling = IDEAL_CLOCK_MIDDLES
        start = PHASE_START + middle - rise / 2
        width = falling - fall / 2 - (middle + rise / 2)
        return (f"V{node} {node} 0 PULSE(0 {sources.volts(self.vdd)} {sources.seconds(start)} {sources.seconds(rise)} "
                f"{sources.seconds(fall)} {sources.seconds(width)} {sources.seconds(CYCLE)})\n")

    # thresholds of slicers at DAC codes, each with its own search
    def thresholds(self, name, slices, common, ideal_clock=False):
        """Threshold of each (slice, signed DAC code) of slices, every slicer a copy of that slice."""
        lines = [head(self.includes, name.replace("_", " "), method=SEARCH_METHOD), ".option rshunt=1e9",
                 supplies({"vdd": self.vdd}), phase_cards(self.vdd, used=[] if ideal_clock else [0])]
        trim_nets, trim_levels = code_nets("trim", TRIM_MID)
        if not ideal_clock:
            lines.append(statics({key: value * self.vdd for key, value in trim_levels.items()}))
        aliases = {}
        for k, (n, signed) in enumerate(slices):
            raw = dac_raw(signed)
            dac_nets, dac_levels = code_nets(f"dac{k}_", raw)
            lines.append(statics({key: value * self.vdd for key, value in dac_levels.items()}))

            # clock every slicer at once, so the decisions share the simulator's short steps
            if ideal_clock:
                lines.append(self.clock_card(f"clk{k}"))
            else:
                lines.append(clock_chain(k, None, trim_nets, "ph0"))
            lines += [f"xsa{k} inp{k} inn{k} clk{k} xp{k} xn{k} q{k} qb{k} vdd 0 strongarm",
                      f"xdac{k} xp{k} xn{k} {dac_nets} vdd 0 offset_dac"]
            aliases |= {f"xsa{k}": f"rx.s{n}.sa", f"xdac{k}": f"rx.s{n}.dac", f"xbuf{k}": f"rx.s{n}.trim"}

            # search the threshold by a halving step after each decision, down after a one
            window = [0.0, 0.0]
            for step_index, step in enumerate(OFFSET_STEPS):
                instant = PHASE_START + OFFSET_FIRST + step_index * CYCLE + 140e-12
                rate = step / 40e-12
                window += [instant, 0.0, instant + 4e-12, rate, instant + 40e-12, rate, instant + 44e-12, 0.0]
            points = " ".join(f"{value:.6g}" for value in window)
            lines += [f"Vwindow{k} window{k} 0 pwl({points})",
                      f"Bsearch{k} 0 search{k} i = -1e-12 * v(window{k}) * tanh(30 * (v(q{k}) - {self.vdd / 2}))",
                      f"Csearch{k} search{k} 0 1p", f"Rsearch{k} search{k} 0 1e12",
                      f"Bp{k} psource{k} 0 v = {common:.6g} + v(search{k}) / 2",
                      f"Bn{k} nsource{k} 0 v = {common:.6g} - v(search{k}) / 2",
                      f"Rinp{k} psource{k} inp{k} {OFFSET_LOAD}", f"Rinn{k} nsource{k} inn{k} {OFFSET_LOAD}",
                      f".ic v(search{k})={1.5e-3 * signed:.6g}"]
        stop = PHASE_START + OFFSET_FIRST + (len(OFFSET_STEPS) - 1) * CYCLE + 200e-12
        lines += [f".tran {SEARCH_STEP * 1e12:g}p {stop:.6g} 0 {SEARCH_STEP * 1e12:g}p uic", ".control", "run"]
        lines += [f"meas tran threshold{k} find v(search{k}) at={stop - 10e-12:.6g}" for k in range(len(slices))]
        lines += [".endc", ".end"]
        found = ngspice.measures(self.run(name, "\n".join(lines) + "\n", aliases))
        missing = [k for k in range(len(slices)) if f"threshold{k}" not in found]
        if missing:
            raise BlockError(f"run {name}: no threshold of slicers {missing} in the log")
        values = [found[f"threshold{k}"] for k in range(len(slices))]

        # a search that ran to the end of its reach found no threshold
        reach = sum(OFFSET_STEPS) - OFFSET_STEPS[-1]
        for k, ((n, signed), value) in enumerate(zip(slices, values)):
            if abs(value - 1.5e-3 * signed) >= reach:
                raise BlockError(f"run {name}: slicer {k} (slice {n}, code {signed:+d}) ran to the end of its "
                                 f"search at {value * 1e3:+.2f} mV")
        return values

    # the instants at which slicers decide, found with an edge at their inputs
    def instants(self, name, slices, centres, common, edge):
        """Decision instant of each (slice, signed DAC code) of slices against the ideal clock's rising edge:
        the mean over rising and falling edges of the delay of a differential edge at the slicer inputs, of the
        amplitude and whole-swing time of edge and about each centre, at which the slicer decides each way
        equally often."""
        amplitude, ramp = edge
        clock = PHASE_START + IDEAL_CLOCK_MIDDLES[0]
        lines = [head(self.includes, name.replace("_", " "), method=SEARCH_METHOD), ".option rshunt=1e9",
                 supplies({"vdd": self.vdd}), self.clock_card("clk")]

        # rising edges move later after a one, falling edges earlier
        for variable, sign in (("rise", 1), ("fall", -1)):
            window = [0.0, 0.0]
            for k, step in enumerate(INSTANT_STEPS):
                instant = PHASE_START + APERTURE_FIRST + (2 * k + (variable == "fall")) * CYCLE + APERTURE_WINDOW
                rate = sign * step * 1e9 / 40e-12
                window += [instant, 0.0, instant + 4e-12, rate, instant + 40e-12, rate, instant + 44e-12, 0.0]
            points = " ".join(f"{value:.6g}" for value in window)
            lines.append(f"Vwindow_{variable} window_{variable} 0 pwl({points})")

        period = 2 * CYCLE
        phase = f"(time - {clock:.9g} - {period:.6g} * floor((time - {clock:.9g} + {CYCLE / 2:.6g}) / {period:.6g}))"
        aliases = {}
        for k, ((n, signed), centre) in enumerate(zip(slices, centres)):
            raw = dac_raw(signed)
            dac_nets, dac_levels = code_nets(f"dac{k}_", raw)
            lines += [statics({key: value * self.vdd for key, value in dac_levels.items()}),
                      f"xsa{k} inp{k} inn{k} clk xp{k} xn{k} q{k} qb{k} vdd 0 strongarm",
                      f"xdac{k} xp{k} xn{k} {dac_nets} vdd 0 offset_dac"]
            aliases |= {f"xsa{k}": f"rx.s{n}.sa", f"xdac{k}": f"rx.s{n}.dac"}

            # a rising edge about the threshold in even cycles and a falling one in odd cycles, each at its delay
            up = f"max(0, min(1, ({phase} - v(rise{k}) * 1e-9) / {ramp:.6g} + 0.5))"
            down = f"max(0, min(1, 0.5 - ({phase} - {CYCLE:.6g} - v(fall{k}) * 1e-9) / {ramp:.6g}))"
            difference = f"({centre:.6g} + {2 * amplitude:.6g} * (({phase} < {CYCLE / 2:.6g} ? {up} : {down}) - 0.5))"
            lines += [f"Bp{k} psource{k} 0 v = {common:.6g} + {difference} / 2",
                      f"Bn{k} nsource{k} 0 v = {common:.6g} - {difference} / 2",
                      f"Rinp{k} psource{k} inp{k} {OFFSET_LOAD}", f"Rinn{k} nsource{k} inn{k} {OFFSET_LOAD}"]
            for variable in ("rise", "fall"):
                lines += [f"Bsearch_{variable}{k} 0 {variable}{k} i = 1e-12 * v(window_{variable}) * "
                          f"tanh(30 * (v(q{k}) - {self.vdd / 2}))",
                          f"C{variable}{k} {variable}{k} 0 1p", f"R{variable}{k} {variable}{k} 0 1e12",
                          f".ic v({variable}{k})={INSTANT_START * 1e9:.6g}"]
        stop = PHASE_START + APERTURE_FIRST + 2 * len(INSTANT_STEPS) * CYCLE + CYCLE / 2
        lines += [f".tran {SEARCH_STEP * 1e12:g}p {stop:.6g} 0 {SEARCH_STEP * 1e12:g}p uic", ".control", "run"]
        lines += [f"meas tran {variable}{k} find v({variable}{k}) at={stop - 10e-12:.6g}"
                  for k in range(len(slices)) for variable in ("rise", "fall")]
        lines += [".endc", ".end"]
        found = ngspice.measures(self.run(name, "\n".join(lines) + "\n", aliases))
        missing = [f"{variable}{k}" for k in range(len(slices)) for variable in ("rise", "fall")
                   if f"{variable}{k}" not in found]
        if missing:
            raise BlockError(f"run {name}: no {', '.join(missing)} in the log")

        # a search that ran to the end of its reach found no instant
        reach = sum(INSTANT_STEPS) - INSTANT_STEPS[-1]
        values = []
        for k, (n, signed) in enumerate(slices):
            pair = [found[f"{variable}{k}"] * 1e-9 for variable in ("rise", "fall")]
            if any(abs(value - INSTANT_START) >= reach for value in pair):
                raise BlockError(f"run {name}: slicer {k} (slice {n}, code {signed:+d}) ran to the end of its "
                                 f"search at {pair[0] * 1e12:+.2f} ps rising and {pair[1] * 1e12:+.2f} ps falling")
            values.append(float(np.mean(pair)))
        return values

    # the instant at which one slice decides, found with a fast edge at the CTLE input
    def aperture(self, n):
        low, high = 0.5 * self.vddq, self.vddq
        trim_nets, trim_levels = code_nets("trim", TRIM_MID)
        clocks = [f"clk{k}" if k == n else "idle_clk" for k in range(SLICES)]
        lines = [head(self.includes, f"aperture of slice {n}", method=SEARCH_METHOD), ".option rshunt=1e9",
                 supplies({"vdd": self.vdd, "vddq": self.vddq}), self.vref_card(),
                 phase_cards(self.vdd, used=[2 * n]),
                 statics({"odt_en": 0.0, "cal_en": 0.0, "idle_clk": 0.0,
                          **{key: value * self.vdd for key, value in trim_levels.items()}}),
                 front_end(clock=clocks, legs=False, dacs=(n,)), clock_chain(n, None, trim_nets, f"ph{2 * n}")]

        # a 2 GHz square wave whose edges come the search's delay after slice n's phase source
        first = PHASE_START + n * UI + sources.ramp(sources.EDGE) / 2
        phase = f"(time - {first:.6g} - v(delay) * 1e-9)"
        folded = f"({phase} - 5e-10 * floor(({phase} + 1.25e-10) / 5e-10))"
        lines.append(f"Bdata data_source 0 v = {low:.6g} + {high - low:.6g} * max(0, min(1, "
                     f"min({folded}, 2.5e-10 - {folded}) / {APERTURE_RAMP:.6g} + 0.5))")
        lines.append(f"Rdata data_source dq {APERTURE_SOURCE_OHM}")

        # move the edge later after a one on a rising edge or a zero on a falling edge, else earlier
        window = [0.0, 0.0]
        for k, step in enumerate(APERTURE_STEPS):
            instant = first + APERTURE_FIRST + k * CYCLE + APERTURE_WINDOW
            rate = (1 if k % 2 == 0 else -1) * step * 1e9 / 40e-12
            window += [instant, 0.0, instant + 4e-12, rate, instant + 40e-12, rate, instant + 44e-12, 0.0]
        points = " ".join(f"{value:.6g}" for value in window)
        lines += [f"Vwindow window 0 pwl({points})",
                  f"Bsearch 0 delay i = 1e-12 * v(window) * tanh(30 * (v(q{n}) - {self.vdd / 2}))",
                  "Cdelay delay 0 1p", "Rdelay delay 0 1e12", ".ic v(delay)=0"]
        stop = first + APERTURE_FIRST + len(APERTURE_STEPS) * CYCLE + CYCLE / 2
        vectors = ["v(dq)", "v(outp)", "v(outn)", f"v(clk{n})", "v(delay)"]
        aliases = front_end_aliases() | {f"xbuf{n}": f"rx.s{n}.trim"}
        data = self.run(f"aperture{n}", transient(lines, vectors, stop, SEARCH_STEP, "wave.dat"), aliases, vectors,
                        "wave.dat")
        return data, first, stop


def slicer_edge(data, first, threshold):
    """Half the swing of the CTLE output in an aperture run, and the time its edges would take over the whole
    swing at their slope through the threshold, for an edge of the same shape at a slicer input."""
    time, difference = data[:, 0], data[:, 2] - data[:, 3]
    searched = time > first + APERTURE_FIRST
    amplitude = float(np.percentile(difference[searched], 99) - np.percentile(difference[searched], 1)) / 2
    crossings = measure.crossings(time[searched], difference[searched], threshold)
    if crossings.size < 2 or amplitude <= 0:
        raise ValueError("the CTLE output of the aperture run does not cross the threshold in the searched cycles")
    slopes = np.abs(np.interp(crossings, time, np.gradient(difference, time)))
    return amplitude, float(2 * amplitude / np.mean(slopes))


def likely_codes(offsets, dac, level):
    """Each slice's raw DAC code whose threshold lies nearest level, the code that offset training is expected
    to find when the cal switch holds the slicer inputs at level."""
    return [int(np.argmin(np.abs(offset + np.asarray(dac) - level))) for offset in offsets]


def code_table(values):
    """A figure at every raw DAC code, piecewise linear in the signed code through the measured signed codes
    and held beyond the outermost."""
    signed = sorted(values)
    table = np.zeros(CODES)
    for raw in range(CODES):
        table[raw] = np.interp(dac_signed(raw), signed, [values[code] for code in signed])
    return table


def aperture_instant(data, first, stop, threshold, vddq, vdd):
    """Slicer-input instant of a slice against its clock edge, the mean over the last rising and falling
    searched edges of the time at which the CTLE output crosses the slice's threshold, less the clock edge,
    each moved from the delay that edge had to the delay the search ended at. Also the two instants, and the
    mean delay of the CTLE input's edge (at VREF) against the clock edge."""
    time, dq, difference, clock, delay = data[:, 0], data[:, 1], data[:, 2] - data[:, 3], data[:, 4], data[:, 5]
    found = float(np.interp(stop - 10e-12, time, delay)) * 1e-9
    instants, at_input = [], []
    for step in (len(APERTURE_STEPS) - 2, len(APERTURE_STEPS) - 1):
        rising = step % 2 == 0
        centre = first + APERTURE_FIRST + step * CYCLE
        inputs = measure.crossings(time, dq, 0.75 * vddq, rising=rising)
        inputs = inputs[(inputs > centre - 80e-12) & (inputs < centre + 80e-12)]
        if inputs.size == 0:
            raise ValueError(f"no {'rising' if rising else 'falling'} edge at the CTLE input in searched cycle {step}")
        outputs = measure.crossings(time, difference, threshold, rising=rising)
        outputs = outputs[outputs > inputs[0] - 20e-12]
        clocks = measure.crossings(time, clock, vdd / 2)
        clocks = clocks[(clocks > centre - 100e-12) & (clocks < centre + 150e-12)]
        if outputs.size == 0 or clocks.size == 0:
            raise ValueError(f"no CTLE output crossing or clock edge in searched cycle {step}")
        used = float(np.interp(inputs[0] - 60e-12, time, delay)) * 1e-9
        instants.append(outputs[0] - clocks[0] + (found - used))
        at_input.append(inputs[0] - clocks[0] + (found - used))
    return float(np.mean(instants)), instants, float(np.mean(at_input))



# parameters of a corner
def corner_in_use(corner):
    corner = corner or ngspice.corner_name()
    if corner != ngspice.corner_name():
        raise BlockError(f"corner {corner} asked for, but the environment sets {ngspice.corner_name()}")
    return corner


def children_cpu():
    used = os.times()
    return used.children_user + used.children_system


def seed_text(seed):
    return "no mismatch" if seed is None else mismatch.describe(seed)


def walk_chain():
    return Chain(0, list(range(CODES + 1)), list(range(CODES)))


def slice_chains(code):
    """Each slice's holds about its operating code, slice 0's code plus 16 n."""
    chains = []
    for n in range(SLICES):
        start = code % (CODES // SLICES) + n * CODES // SLICES
        positions = [start + step for step, _ in SLICE_HOLDS]
        chains.append(Chain(n, positions + positions[-1:], [trim for _, trim in SLICE_HOLDS]))
    return chains


def shapes(folder, corner=None, seed=None):
    """Runs whose figures don't depend on the slice: the CTLE's reference, the edge responses, the cal
    settling, and slice 0's clock walk, DAC transfer and aperture."""
    corner = corner_in_use(corner)
    started = children_cpu()
    runner = Runner(folder, corner, seed)
    print(f"model: shapes at {corner} in {folder}, {seed_text(seed)}, runs {JOBS} at a time", flush=True)
    reference, common = runner.reference()
    print(f"model: CTLE output {reference * 1e3:+.2f} mV with the pad at VREF, common mode {common:.3f} V", flush=True)

    # every run at once, the longest first, and slice 0's decision instants at the DAC codes once its
    # thresholds and the CTLE output's edge are known
    with ThreadPoolExecutor(JOBS) as pool:
        walk = pool.submit(runner.clock_run, "clock_walk", [walk_chain()], WALK_FIRST)
        responses = pool.submit(runner.responses)
        dac = pool.submit(runner.thresholds, "dac", [(0, code) for code in DAC_CODES], common)
        aperture = pool.submit(runner.aperture, 0)
        cal = pool.submit(runner.cal_settling)
        dac, aperture = dac.result(), aperture.result()
        thresholds = dict(zip(DAC_CODES, dac))
        edge = slicer_edge(aperture[0], aperture[1], thresholds[0])
        instants = pool.submit(runner.instants, "instants", [(0, code) for code in DAC_CODES], dac, common, edge)
        (edges, delays), = walk.result()
        responses, cal, instants = responses.result(), cal.result(), instants.result()

    # responses
    first, second, third, fourth = RESPONSE_EDGES
    time_axis, difference, _ = responses
    rise, low, high = edge_response(time_axis, difference, first, second)
    fall, high_again, low_again = edge_response(time_axis, difference, second, third)
    crosstalk = np.array([crosstalk_response(time_axis, difference, third),
                          crosstalk_response(time_axis, difference, fourth)])
    time_axis, difference, pad = cal
    tau, pad_level = settling(time_axis, pad, CAL_START + CAL_SKIP)
    cal_level = final_level(time_axis, difference, CAL_LINEAR, tau)

    # slice 0
    instant, rise_fall, at_input = aperture_instant(*aperture, thresholds[0], runner.vddq, runner.vdd)
    found = Shapes(corner=corner, seed=seed, reference=reference, common=common, rise=rise.tolist(),
                   fall=fall.tolist(), crosstalk=crosstalk.tolist(), levels=[low, high, high_again, low_again],
                   cal_tau=tau, cal_level=cal_level, cal_reached=float(difference[-1]), cal_pad_level=pad_level,
                   edges=edges.tolist(), delays=delays.tolist(), thresholds=thresholds,
                   dac=dac_table(thresholds).tolist(), aperture=instant, aperture_rise_fall=list(rise_fall),
                   aperture_at_input=at_input, slicer_edge=list(edge), instants=dict(zip(DAC_CODES, instants)),
                   runs=sorted(runner.wall), wall=runner.wall, drawn=runner.drawn,
                   cpu_seconds=children_cpu() - started)
    found.operating_code = operating_code(found)
    print(f"model: slice 0 expected at interpolator code {found.operating_code} and every 16 codes on", flush=True)
    print("model: slice 0's decision instants at DAC codes " +
          ", ".join(f"{code:+d} {value * 1e12:.2f} ps" for code, value in found.instants.items()) +
          f" (an edge of {edge[0] * 2e3:.0f} mV in {edge[1] * 1e12:.1f} ps at the slicer inputs)", flush=True)
    found.save(Path(folder) / (f"shapes_seed{seed}.json" if seed is not None else "shapes.json"))
    print(f"model: shapes at {corner}, {seed_text(seed)}: {found.cpu_seconds:.1f} CPU s in {len(runner.wall)} runs",
          flush=True)
    return found


def draw(folder, corner, seed, shapes):
    """Each slice's own runs for one mismatch draw (its offset at DAC code 0, its interpolator and trim about
    its operating code, the CTLE's reference), merged with the shapes."""
    corner = corner_in_use(corner)
    if shapes.corner != corner:
        raise BlockError(f"shapes of corner {shapes.corner} can't serve a draw at {corner}")
    started = children_cpu()
    runner = Runner(folder, corner, seed)
    suffix = "" if seed is None else f"_seed{seed}"
    print(f"model: draw at {corner} in {folder}, {seed_text(seed)}", flush=True)

    # the CTLE's offset moves every slicer-input level, so the levels follow its reference
    if seed == shapes.seed:
        reference, common = shapes.reference, shapes.common
    else:
        reference, common = runner.reference(f"reference{suffix}")
    shift = reference - shapes.reference

    code = shapes.operating_code if shapes.operating_code is not None else operating_code(shapes)
    chains = slice_chains(code)

    # each slice's decision instant at the DAC code expected to cancel its offset, once the offset is known
    def offsets_and_instants():
        offsets = runner.thresholds(f"offsets{suffix}", [(n, 0) for n in range(SLICES)], common, True)
        codes = likely_codes(offsets, shapes.dac, shapes.cal_level + shift)
        slices = [(n, dac_signed(raw)) for n, raw in enumerate(codes)]
        centres = [offset + shapes.dac[raw] for offset, raw in zip(offsets, codes)]
        instants = runner.instants(f"instants{suffix}", slices, centres, common, shapes.slicer_edge)
        return offsets, [signed for _, signed in slices], instants

    with ThreadPoolExecutor(min(JOBS, 2)) as pool:
        clocks = pool.submit(runner.clock_run, f"slices{suffix}", chains, SLICE_FIRST)
        offsets = pool.submit(offsets_and_instants)
        clocks, (offsets, aperture_codes, instants) = clocks.result(), offsets.result()

    # each slice's aperture is slice 0's, moved by its decision instant against slice 0's at code 0
    reference_instant = shapes.instants[0]
    apertures = np.array([shapes.aperture + instant - reference_instant for instant in instants])
    moved = code_table({code: value - reference_instant for code, value in shapes.instants.items()})
    by_code = [(aperture - moved[dac_raw(code)] + moved).tolist()
               for aperture, code in zip(apertures, aperture_codes)]

    pi, trim, corrections = np.zeros((SLICES, CODES)), np.zeros((SLICES, CODES)), []
    for n, (chain, (edges, delays)) in enumerate(zip(chains, clocks)):
        pi[n], trim[n], middle = slice_curves(shapes.edges, shapes.delays, chain.codes, chain.trims, edges, delays)
        corrections.append({"codes": chain.codes, "trims": chain.trims, "edges": edges.tolist(),
                            "delays": delays.tolist(), "mid_delay": middle})

    cpu = children_cpu() - started
    levels = np.asarray(shapes.levels) + shift
    params = Parameters(corner=corner, dt=RESPONSE_DT, rise=np.array(shapes.rise), fall=np.array(shapes.fall),
                        crosstalk=np.array(shapes.crosstalk), low=shapes.low + shift, high=shapes.high + shift,
                        reference=reference, cal_tau=shapes.cal_tau, cal_level=shapes.cal_level + shift,
                        launch=DATA_START - PHASE_START, offset=np.array(offsets),
                        dac=np.tile(shapes.dac, (SLICES, 1)), pi=pi, trim=trim,
                        aperture=apertures, runs=sorted(set(shapes.runs) | set(runner.wall)),
                        notes={"seed": seed, "mismatch": seed_text(seed), "shapes_seed": shapes.seed,
                               "drawn": shapes.drawn | runner.drawn,
                               "wall_seconds": shapes.wall | runner.wall, "shapes_cpu_seconds": shapes.cpu_seconds,
                               "draw_cpu_seconds": cpu, "cpu_seconds": cpu, "ctle_shift": shift,
                               "cal_level_reached": shapes.cal_reached + shift, "cal_pad_level": shapes.cal_pad_level,
                               "levels": levels.tolist(), "common": common,
                               "aperture_rise_fall": [[value + moved_by for value in shapes.aperture_rise_fall]
                                                      for moved_by in apertures - shapes.aperture],
                               "aperture_at_ctle_input": (shapes.aperture_at_input + apertures
                                                          - shapes.aperture).tolist(),
                               "aperture_codes": aperture_codes, "slicer_instants": instants,
                               "aperture_by_code": by_code,
                               "thresholds": {str(code): value for code, value in shapes.thresholds.items()},
                               "operating_code": code, "slice_runs": corrections})
    print(f"model: draw at {corner}, {seed_text(seed)}: apertures " +
          ", ".join(f"{value * 1e12:.2f}" for value in apertures) +
          f" ps at DAC codes {aperture_codes}, {cpu:.1f} CPU s in {len(runner.wall)} runs", flush=True)
    return params


def parameters(folder, corner=None, seed=None):
    """Run the block runs of the corner in use in folder with the mismatch draw of seed, write
    folder/params.json and return the Parameters with the CPU seconds of the runs."""
    corner = corner_in_use(corner)
    found = shapes(folder, corner, seed)
    params = draw(folder, corner, seed, found)
    cpu = found.cpu_seconds + params.notes["draw_cpu_seconds"]
    params.notes["cpu_seconds"] = cpu
    params.save(Path(folder) / "params.json")
    print(f"model: block runs at {corner}, {seed_text(seed)}: {cpu:.1f} CPU s", flush=True)
    return params, cpu
