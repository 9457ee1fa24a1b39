"""Block runs for the link model"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "offchip")]

import sources  # noqa: E402
from almeye import measure, ngspice  # noqa: E402
from almeye.patterns import gray  # noqa: E402
from model.params import CODES, CYCLE, PI_STEP, SLICES, UI, Parameters  # noqa: E402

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

# threshold search, a halving step a cycle
OFFSET_STEPS = [20e-3 / 2 ** k for k in range(10)]
OFFSET_CODES = [0, 16, -16, 31, -31]
OFFSET_FIRST = 2 * CYCLE
OFFSET_LOAD = 250
SEARCH_STEP = 2e-12

# aperture search, one halving step a cycle on rising and falling edges in turn, the edge delay in ns as
# the search voltage
APERTURE_STEPS = [32e-12 / 2 ** k for k in range(8)]
APERTURE_FIRST = 4 * CYCLE
APERTURE_SOURCE_OHM = 25
APERTURE_RAMP = 12e-12
APERTURE_WINDOW = 110e-12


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


def pwl(name, node, points, resistance=SOURCE_OHM):
    return sources.pwl_card(name, node, points, resistance)


def code_nets(prefix, value):
    return " ".join(f"{prefix}{bit}" for bit in range(5, -1, -1)), \
        {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(6)}


def head(includes, title, method="trap reltol=2e-3 klu", offchip=False):
    lines = [f"* almeye model, {title}", *(f'.include "{path}"' for path in includes)]
    if offchip:
        lines += [f'.include "{ROOT / "offchip" / name}"' for name in BENCH_PARTS]
    lines += [f".param wire_scale={os.environ.get('WIRE_SCALE', '1')}", f".option method={method}"]
    return "\n".join(lines) + "\n"


def front_end(clock="idle_clk", dac_nets="0 0 0 0 0 0", legs=True):
    """Pad, termination, CTLE, the write driver's idle legs and four slicers with their DACs."""
    lines = ["cesd_vddq vddq dq {cap_scale * 100f}", "cesd_vss dq 0 {cap_scale * 100f}",
             "xodt dq odt_en vddq 0 rx_odt", "xctle dq vref cal_en outp outn vdd 0 ctle"]
    if legs:
        lines += [f"xleg{k} vddq 0 dq vddq 0 pod_leg" for k in range(LEGS)]
    for n in range(SLICES):
        pin = clock if isinstance(clock, str) else clock[n]
        lines += [f"xsa{n} outp outn {pin} xp{n} xn{n} q{n} qb{n} vdd 0 strongarm",
                  f"xdac{n} xp{n} xn{n} {dac_nets} vdd 0 offset_dac"]
    return "\n".join(lines) + "\n"


def clock_chain(n, pi_nets, trim_nets, source):
    """Slice n's interpolator (or a phase straight into its trim) and trim buffer."""
    if pi_nets is None:
        return f"xbuf{n} {source} {trim_nets} clk{n} vdd 0 clkbuf_trim\n"
    phases = " ".join(f"ph{k}" for k in range(7, -1, -1))
    return (f"xpi{n} {phases} {pi_nets} pi_out{n} vdd 0 pi\n"
            f"xbuf{n} pi_out{n} {trim_nets} clk{n} vdd 0 clkbuf_trim\n")


def retime_load():
    """rx_retime on the four slice clocks, as the slices' own clock load."""
    return "xretime 0 0 0 0 clk3 clk2 clk1 clk0 rq3 rq2 rq1 rq0 vdd 0 rx_retime\n"


def transient(lines, vectors, stop, step, data_file):
    saved = " ".join(vectors)
    lines += [f".save {saved}", f".tran {step * 1e12:g}p {stop * 1e9:.6g}n 0 {step * 1e12:g}p uic", ".control",
              "set wr_singlescale", "run", f"wrdata {data_file} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise BlockError(f"waveform file {path} is missing or empty")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise BlockError(f"waveform file {path} can't be parsed: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns + 1 or data.shape[0] < 50:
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


def last_edge_before(edges, instant):
    earlier = edges[edges < instant]
    if earlier.size == 0:
        raise ValueError(f"no edge before {instant:.4g} s")
    return float(earlier[-1])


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


def walk_steps(n):
    """Instants at which slice n's codes change, the last one closing the final hold."""
    expected = (PHASE_START + WALK_DELAY + (np.arange(CODES + 1) + 16 * n) * PI_STEP
                + (WALK_FIRST + np.arange(CODES + 1)) * CYCLE)
    return expected - WALK_LEAD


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


# runs
class Runner:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.includes = [ngspice.header(self.folder), ngspice.netlist(self.folder, CELLS)]
        self.vdd = ngspice.corner_value("vdd")
        self.vddq = ngspice.corner_value("vddq")
        self.vref = sources.VREF_RATIO * self.vddq
        self.wall = {}

    def run(self, name, deck, vectors=None, data=None):
        started = time.time()
        folder = self.folder / name
        log, _ = ngspice.run(deck, folder, name)
        self.wall[name] = time.time() - started
        print(f"model: run {name} done in {self.wall[name]:.1f} s", flush=True)
        if vectors is None:
            return log
        return read_table(folder / data, len(vectors))

    def vref_card(self):
        card = sources.vref("vref", self.vddq)
        return card.replace(f"DC {sources.volts(self.vref)}", power_up(self.vref))

    # operating point of the CTLE with the pad at VREF
    def reference(self):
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
        found = ngspice.measures(self.run("reference", deck))
        if "reference" not in found or "common" not in found:
            raise BlockError("run reference: no reference or common level in the log")
        return found["reference"], found["common"]

    # edge responses at full swing, and the aggressors' crosstalk
    def responses(self):
        first, second, third, fourth = RESPONSE_EDGES
        lines = [head(self.includes, "edge responses", offchip=True),
                 supplies({"vdd": self.vdd, "vddq": self.vddq}), self.vref_card(),
                 statics({"odt_en": self.vdd, "cal_en": 0.0, "idle_clk": 0.0}), front_end(),
                 "xch dq far agg1_near agg1_far agg2_near agg2_far channel",
                 self.bits_card("dram", "dram_data", [0, 1, 0], [0.0, first, second]),
                 "xdram dram_data far vddq 0 dram_driver"]
        for index, edge in ((1, third), (2, fourth)):
            lines += [self.bits_card(f"agg{index}", f"agg{index}_data", [0, 1], [0.0, edge]),
                      f"xagg{index} agg{index}_data agg{index}_far vddq 0 dram_driver",
                      f"xaggload{index} agg{index}_near vddq 0 dram_load"]
        vectors = ["v(outp)", "v(outn)", "v(dq)"]
        data = self.run("responses", transient(lines, vectors, RESPONSE_STOP, RESPONSE_STEP, "wave.dat"),
                        vectors, "wave.dat")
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
                 front_end(), "xch dq far agg1_near agg1_far agg2_near agg2_far channel",
                 "xdram far vddq 0 dram_idle"]
        for index in (1, 2):
            lines += [f"xagg{index} agg{index}_far vddq 0 dram_idle", f"xaggload{index} agg{index}_near vddq 0 dram_load"]
        vectors = ["v(outp)", "v(outn)", "v(dq)"]
        data = self.run("cal_settling", transient(lines, vectors, CAL_STOP, CAL_STEP, "wave.dat"), vectors, "wave.dat")
        return data[:, 0], data[:, 1] - data[:, 2], data[:, 3]

    # every interpolator and trim through all their codes
    def clock_walk(self):
        lines = [head(self.includes, "clock walk"), supplies({"vdd": self.vdd}),
                 sources.phases([f"ph{k}" for k in range(8)], self.vdd, delay=PHASE_START),
                 statics({"held": 0.45})]
        rise = sources.ramp(sources.EDGE)
        steps = [walk_steps(n) for n in range(SLICES)]
        for n in range(SLICES):
            pi_nets, _ = code_nets(f"gray{n}_", 0)
            trim_nets, _ = code_nets(f"trim{n}_", 0)
            lines.append(clock_chain(n, pi_nets, trim_nets, None))
            lines.append(f"xload{n} held held clk{n} lxp{n} lxn{n} lq{n} lqb{n} vdd 0 strongarm")
            codes = {"gray": ([gray((step + 16 * n) % CODES) for step in range(CODES)], steps[n]),
                     "trim": (list(range(CODES)), steps[n] + WALK_TRIM_SHIFT)}
            for kind, (values, instants) in codes.items():
                for bit in range(6):
                    points = [(0.0, 0.0), (POWER_UP, (values[0] >> bit & 1) * self.vdd)]
                    for step in range(1, CODES):
                        old, new = values[step - 1] >> bit & 1, values[step] >> bit & 1
                        if old != new:
                            points += [(instants[step], old * self.vdd), (instants[step] + rise, new * self.vdd)]
                    lines.append(pwl(f"{kind}{n}_{bit}", f"{kind}{n}_{bit}", points))
        lines.append(retime_load())
        stop = max(step[-1] for step in steps) + WALK_TRIM_SHIFT + 10e-12
        vectors = ["v(ph0)"] + [f"v({node}{n})" for n in range(SLICES) for node in ("pi_out", "clk")]
        data = self.run("clock_walk", transient(lines, vectors, stop, WALK_STEP, "wave.dat"), vectors, "wave.dat")
        pi = np.zeros((SLICES, CODES))
        trim = np.zeros((SLICES, CODES))
        for n in range(SLICES):
            edges, delays = walk_edges(data[:, 0], data[:, 2 + 2 * n], data[:, 3 + 2 * n], self.vdd / 2, steps[n],
                                       steps[n] + WALK_TRIM_SHIFT)
            codes = (np.arange(CODES) + 16 * n) % CODES

            # take phases from the start of ph0's source ramp, the model's time origin
            pi[n, codes] = (edges - PHASE_START) % CYCLE
            trim[n] = delays
        for n in range(SLICES):
            middle = trim[n, 32]
            pi[n] = (pi[n] + middle) % CYCLE
            trim[n] -= middle
        return pi, trim

    # threshold of every slice at one signed DAC code
    def offsets(self, signed, common):
        raw = abs(signed) | (0x20 if signed < 0 else 0)
        lines = [head(self.includes, f"offsets at code {signed:+d}", method="gear"), ".option rshunt=1e9",
                 supplies({"vdd": self.vdd}), sources.phases([f"ph{k}" for k in range(8)], self.vdd, delay=PHASE_START)]
        trim_nets, trim_levels = code_nets("trim", 32)
        dac_nets, dac_levels = code_nets("dac", raw)
        lines.append(statics({key: value * self.vdd for key, value in (trim_levels | dac_levels).items()}))
        start = 1.5e-3 * signed
        for n in range(SLICES):
            # clock every slice from ph0, so the four decisions share the simulator's short steps
            lines.append(clock_chain(n, None, trim_nets, "ph0"))
            lines += [f"xsa{n} inp{n} inn{n} clk{n} xp{n} xn{n} q{n} qb{n} vdd 0 strongarm",
                      f"xdac{n} xp{n} xn{n} {dac_nets} vdd 0 offset_dac"]

            # search the threshold by a halving step after each decision, down after a one
            window = [0.0, 0.0]
            for k, step in enumerate(OFFSET_STEPS):
                instant = PHASE_START + OFFSET_FIRST + k * CYCLE + 140e-12
                rate = step / 40e-12
                window += [instant, 0.0, instant + 4e-12, rate, instant + 40e-12, rate, instant + 44e-12, 0.0]
            points = " ".join(f"{value:.6g}" for value in window)
            lines += [f"Vwindow{n} window{n} 0 pwl({points})",
                      f"Bsearch{n} 0 search{n} i = -1e-12 * v(window{n}) * tanh(30 * (v(q{n}) - {self.vdd / 2}))",
                      f"Csearch{n} search{n} 0 1p", f"Rsearch{n} search{n} 0 1e12",
                      f"Bp{n} psource{n} 0 v = {common:.6g} + v(search{n}) / 2",
                      f"Bn{n} nsource{n} 0 v = {common:.6g} - v(search{n}) / 2",
                      f"Rinp{n} psource{n} inp{n} {OFFSET_LOAD}", f"Rinn{n} nsource{n} inn{n} {OFFSET_LOAD}",
                      f".ic v(search{n})={start:.6g}"]
        stop = PHASE_START + OFFSET_FIRST + (len(OFFSET_STEPS) + 1) * CYCLE
        name = f"offset_{'m' if signed < 0 else 'p'}{abs(signed)}"
        lines += [f".tran {SEARCH_STEP * 1e12:g}p {stop:.6g} 0 {SEARCH_STEP * 1e12:g}p uic", ".control", "run"]
        lines += [f"meas tran threshold{n} find v(search{n}) at={stop - 10e-12:.6g}" for n in range(SLICES)]
        lines += [".endc", ".end"]
        found = ngspice.measures(self.run(name, "\n".join(lines) + "\n"))
        missing = [n for n in range(SLICES) if f"threshold{n}" not in found]
        if missing:
            raise BlockError(f"run {name}: no threshold of slices {missing} in the log")
        return [found[f"threshold{n}"] for n in range(SLICES)]

    # the instant at which one slice decides, found with a fast edge at the CTLE input
    def aperture(self, n):
        low, high = 0.5 * self.vddq, self.vddq
        trim_nets, trim_levels = code_nets("trim", 32)
        clocks = [f"clk{k}" if k == n else "idle_clk" for k in range(SLICES)]
        lines = [head(self.includes, f"aperture of slice {n}", method="gear"), ".option rshunt=1e9",
                 supplies({"vdd": self.vdd, "vddq": self.vddq}), self.vref_card(),
                 sources.phases([f"ph{k}" for k in range(8)], self.vdd, delay=PHASE_START),
                 statics({"odt_en": 0.0, "cal_en": 0.0, "idle_clk": 0.0,
                          **{key: value * self.vdd for key, value in trim_levels.items()}}),
                 front_end(clock=clocks, legs=False), clock_chain(n, None, trim_nets, f"ph{2 * n}")]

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
        data = self.run(f"aperture{n}", transient(lines, vectors, stop, SEARCH_STEP, "wave.dat"), vectors, "wave.dat")
        return data, first, stop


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


def measure_blocks(folder, corner=None):
    """Parameters of the corner in use from its block runs in folder."""
    corner = corner or ngspice.corner_name()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(folder, corner)
    print(f"model: block runs at {corner} in {folder}, {JOBS} at a time", flush=True)
    reference, common = runner.reference()
    print(f"model: CTLE output {reference * 1e3:+.2f} mV with the pad at VREF, common mode {common:.3f} V", flush=True)

    # every run at once, the longest first
    with ThreadPoolExecutor(JOBS) as pool:
        walk = pool.submit(runner.clock_walk)
        responses = pool.submit(runner.responses)
        cal = pool.submit(runner.cal_settling)
        apertures = [pool.submit(runner.aperture, n) for n in range(SLICES)]
        offsets = {code: pool.submit(runner.offsets, code, common) for code in OFFSET_CODES}
        pi, trim = walk.result()
        responses, cal = responses.result(), cal.result()
        apertures = [job.result() for job in apertures]
        offsets = {code: job.result() for code, job in offsets.items()}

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
    reached = float(difference[-1])

    # slices
    thresholds = [{code: offsets[code][n] for code in OFFSET_CODES} for n in range(SLICES)]
    dac = np.array([dac_table(table) for table in thresholds])
    offset = np.array([table[0] for table in thresholds])
    found = [aperture_instant(*apertures[n], offset[n], runner.vddq, runner.vdd) for n in range(SLICES)]
    aperture = np.array([instant for instant, _, _ in found])

    runs = sorted(runner.wall)
    params = Parameters(corner=corner, dt=RESPONSE_DT, rise=rise, fall=fall, crosstalk=crosstalk,
                        low=(low + low_again) / 2, high=(high + high_again) / 2, reference=reference,
                        cal_tau=tau, cal_level=cal_level, launch=DATA_START - PHASE_START, offset=offset, dac=dac,
                        pi=pi, trim=trim, aperture=aperture, runs=runs,
                        notes={"wall_seconds": runner.wall, "cal_level_reached": reached, "cal_pad_level": pad_level,
                               "levels": [low, high, high_again, low_again], "common": common,
                               "aperture_rise_fall": [edges for _, edges, _ in found],
                               "aperture_at_ctle_input": [at_input for _, _, at_input in found],
                               "thresholds": {str(code): [offsets[code][n] for n in range(SLICES)]
                                              for code in OFFSET_CODES}})
    return params, runner


def parameters(folder, corner=None):
    """Run the block runs of the corner in use in folder, write folder/params.json and return the Parameters
    with the CPU seconds of the runs."""
    corner = corner or ngspice.corner_name()
    if corner != ngspice.corner_name():
        raise BlockError(f"corner {corner} asked for, but the environment sets {ngspice.corner_name()}")
    started = os.times()
    params, _ = measure_blocks(folder, corner)
    ended = os.times()
    cpu = (ended.children_user - started.children_user) + (ended.children_system - started.children_system)
    params.notes["cpu_seconds"] = cpu
    params.save(Path(folder) / "params.json")
    return params, cpu
