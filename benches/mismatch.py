#!/usr/bin/env python3
"""Mismatch bench"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "offchip")]

import sources  # noqa: E402
from almeye import measure, mismatch, ngspice  # noqa: E402
from almeye.patterns import gray  # noqa: E402
from model import blocks  # noqa: E402
from model.params import dac_raw, dac_signed  # noqa: E402

UI = 62.5e-12
CYCLE = 4 * UI
SLICES = 4
DQS = 8
CODES = 64
TRIM_MID = 32
SEEDS = list(range(1, 9))
SHAPES_SEED = 1
JOBS = min(4, int(os.environ.get("MISMATCH_JOBS", "4")))
CELLS = ["rx_odt", "ctle", "strongarm", "offset_dac", "pi", "clkbuf_trim", "rx_retime", "pod_leg"]
BENCH_PARTS = ["channel.sp", "dram.sp"]
PHASE_PINS = " ".join(f"ph{k}" for k in range(7, -1, -1))

# deck timing, with the model's time origin at the start of ph0's first ramp
POWER_UP = 100e-12
PHASE_START = 200e-12
SOURCE_OHM = 200
# Decks that decided from cycle 1 moved instants by up to 0.75 ps and thresholds by up to 0.71 mV at tt
FIRST_CYCLE = 2
SETTLE_CYCLES = 2
WINDOW = 44e-12
# The chain deck steps at 1.5 ps, because at 3 ps its clock edges came up to 0.16 ps late at ss and seed 2's
# skew after trim moved by 0.22 ps against runs at 1 ps
MAX_STEP = {"chain": 1.5e-12, "offset": 3e-12}
RESOLVED = 0.4

# Each window opens this long after a slice's expected clock edge, and codes change this long after it. The
# offset deck clocks every slice from ph0 through its trim buffer and expects the edge BUFFER_DELAY after ph0's
# mid-ramp, which the buffer at ss passes by about 25 ps, so its windows open later.
WINDOW_START = {"chain": 110e-12, "offset": 140e-12}
CODE_CHANGE = {"chain": 170e-12, "offset": 200e-12}
BUFFER_DELAY = 30e-12
EARLIEST_WINDOW = 85e-12

# the edge at the CTLE input, a 2 GHz square wave of full swing through the DRAM's low impedance
EDGE_RAMP = 12e-12
EDGE_SOURCE_OHM = 25

# The source's edge centre comes before the pad crosses VREF, the falling edge more than the rising one
# (the slices' decisions at tt with no mismatch), and the searches start there
RISE_LEAD = 3e-12
FALL_LEAD = 5e-12

# The three other slices' slicer inputs on the CTLE output, as gate capacitance only
OTHER_SLICER_INPUTS = 5.0e-15

# searches: halving steps, the last within the resolution asked for. The first steps cover what the draw's
# model missed by (at ss 4.9 ps, at tt 0.63 mV at the trained codes and 5.75 mV at the DAC's ends), and a
# search that runs to the end of its reach is run again with every first step doubled.
INSTANT_FIRST_STEP = 3e-12
INSTANT_RESOLUTION = 0.1875e-12
OFFSET_FIRST_STEP = 2e-3
OFFSET_RESOLUTION = 0.125e-3
RANGE_FIRST_STEP = 8e-3
RANGE_RESOLUTION = 0.25e-3
WIDENINGS = 2

# the CTLE's transfer with the pad about VREF
TRANSFER_SPAN = 0.12
TRANSFER_STEP = 1e-3

# R10, the line charged through the cal switch from VDDQ
CAL_SETTLE = 200e-9
CAL_START = 2e-9
CAL_STEP = 50e-12


class MismatchBenchError(RuntimeError):
    pass


class ReachError(MismatchBenchError):
    pass


class UnresolvedError(MismatchBenchError):
    pass


class TrainingFlagError(MismatchBenchError):
    pass


# searches and figures
def search_steps(first, resolution):
    """Halving steps from first until a step is at or below resolution."""
    if first <= 0 or resolution <= 0:
        raise ValueError("the first step and the resolution must be positive")
    steps = [first]
    while steps[-1] > resolution * (1 + 1e-9):
        steps.append(steps[-1] / 2)
    return steps


def bracketed(start, final, steps):
    """Whether a halving search turned at least once. One that stepped the same way every time ended at the
    end of its reach and can't tell an answer there from one beyond."""
    return abs(final - start) < sum(steps) - steps[-1] / 2


def skew(instants):
    """Largest difference between two slices' sampling instants after the nominal UI spacing is removed."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size < 2 or not np.all(np.isfinite(instants)):
        raise ValueError(f"skew needs two or more finite instants, not {instants}")
    relative = instants - instants[0] - np.arange(instants.size) * UI
    relative = (relative + CYCLE / 2) % CYCLE - CYCLE / 2
    return float(relative.max() - relative.min())


def smaller_side(below, above):
    """The smaller of two reaches, each counted positive away from the starting point."""
    return float(min(below, above))


def reaches(start, low_end, high_end):
    """Reach of a trim from its code's figure to the figures at its two ends, positive away from the start."""
    return start - low_end, high_end - start


@dataclass
class Segment:
    """Cycles in which every slice of a deck runs one kind of search at one set of codes: 'instant' (a rising
    and a falling edge search in turn) or 'offset' (a level search)."""
    name: str
    kind: str
    steps: list
    dac: list
    trim: list
    first: int = 0

    @property
    def cycles(self):
        return 2 * len(self.steps) if self.kind == "instant" else len(self.steps)

    @property
    def last(self):
        return self.first + self.cycles - 1

    def decisions(self, variable):
        """Cycle indices in which a search of this segment decides. Rising edges come in even cycles."""
        if self.kind == "instant":
            offset = 0 if variable == "rise" else 1
            return [self.first + 2 * k + offset for k in range(len(self.steps))]
        return [self.first + k for k in range(len(self.steps))]


@dataclass
class Deck:
    """One seed's four slices in one transient: their codes, expected clock edges and search starts. With
    code_settle, that many cycles without a counted decision follow every change of a slice's codes."""
    seed: object
    kind: str
    pi: list
    clock: list
    rows: list
    guesses: dict
    segments: list = field(default_factory=list)
    code_settle: int = 0

    def __post_init__(self):
        cycle = FIRST_CYCLE
        for name, kind, steps, dac, trim in self.rows:
            if self.segments:
                previous = self.segments[-1]
                changed = list(dac) != previous.dac or list(trim) != previous.trim
                cycle += max(SETTLE_CYCLES if kind != previous.kind else 0, self.code_settle if changed else 0)
            cycle += kind == "instant" and cycle % 2
            self.segments.append(Segment(name, kind, list(steps), list(dac), list(trim), cycle))
            cycle += self.segments[-1].cycles

        # a spare cycle after the last decisions, because at ss the last window of an offset deck ends late
        self.cycles = cycle + 1

    def decision_time(self, n, cycle):
        return self.clock[n] + cycle * CYCLE

    def span(self, index, n):
        """Slice n's time from the end of the previous segment to just after its own last decision."""
        start = 0.0 if index == 0 else self.span(index - 1, n)[1]
        return start, self.decision_time(n, self.segments[index].last) + CODE_CHANGE[self.kind]

    def changes(self, kind, n):
        """(time, code) of slice n's DAC or trim code, changed at the start of a segment."""
        found = []
        for index, segment in enumerate(self.segments):
            code = getattr(segment, kind)[n]
            if not found or code != found[-1][1]:
                found.append((self.span(index, n)[0], code))
        return found

    def segment(self, name, kind):
        return next(item for item in self.segments if item.name == name and item.kind == kind)

    def stop(self):
        """Two cycles after the last decisions, which cover the last window and the code change after it."""
        return max(self.decision_time(n, self.cycles) for n in range(SLICES))


def chain_deck(seed, codes, clock, guesses, before=False, widen=0):
    """The sampling instants of every slice with its own interpolator, trim buffer, slicer and DAC at its
    codes. The trim's reach comes from the draw's own trim runs, so the deck does not step the trim."""
    instant = search_steps(INSTANT_FIRST_STEP * 2 ** widen, INSTANT_RESOLUTION)
    rows = [("after", "instant", instant, codes.dac, codes.trim)]
    if before:
        rows.append(("before", "instant", instant, [0] * SLICES, [TRIM_MID] * SLICES))
    return Deck(seed, "chain", list(codes.pi), list(clock), rows, guesses)


def offset_deck(seed, codes, guesses, before=False, widen=0, code_settle=0):
    """The threshold of every slice at its codes, then at the DAC's two ends with the trim left at its code,
    since the DAC's gain moves with the clock edge that the trim shapes. For make cal also at DAC code 0, with
    the trim at its code and at mid-scale."""
    trained = search_steps(OFFSET_FIRST_STEP * 2 ** widen, OFFSET_RESOLUTION)
    span = search_steps(RANGE_FIRST_STEP * 2 ** widen, RANGE_RESOLUTION)
    rows = [("after", "offset", trained, codes.dac, codes.trim)]
    if before:
        rows += [("zero", "offset", trained, [0] * SLICES, codes.trim),
                 ("before", "offset", trained, [0] * SLICES, [TRIM_MID] * SLICES)]
    rows += [("top", "offset", span, [dac_raw(31)] * SLICES, codes.trim),
             ("bottom", "offset", span, [dac_raw(-31)] * SLICES, codes.trim)]
    clock = [PHASE_START + sources.ramp(sources.EDGE) / 2 + BUFFER_DELAY] * SLICES
    return Deck(seed, "offset", list(codes.pi), clock, rows, guesses, code_settle=code_settle)


# deck text
def code_sources(prefix, changes, vdd):
    """Six bit sources of a code that changes at the given instants, each bit through SOURCE_OHM."""
    instants, values = zip(*changes)
    return blocks.code_sources(f"{prefix}_", values, instants, vdd).rstrip()


def code_nets(prefix):
    return " ".join(f"{prefix}_{bit}" for bit in range(5, -1, -1))


def pwl_text(points):
    return " ".join(f"{instant:.6g} {value:.6g}" for instant, value in points)


def timed(name, points):
    """A behavioural source that follows points in time. Unlike a PWL source it sets no breakpoints, so the
    simulator does not cut its step at every corner. pwl() carries its last slope on, so a last point far
    away holds the last value."""
    held = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    return f"B{name} {name} 0 v = pwl(time, {pwl_text(held).replace(' ', ', ')})"


def window_source(name, instants, steps, scale, delay):
    """The rate at which a search variable moves in the window that opens delay after each of its decisions, in
    units of scale, so that one window moves it by one step. It changes only between windows."""
    points = [(0.0, 0.0)]
    for instant, step in zip(instants, steps):
        start = instant + delay
        rate = step / scale / (WINDOW / 2)
        points += [(start - 60e-12, 0.0), (start - 50e-12, rate), (start + WINDOW + 50e-12, rate),
                   (start + WINDOW + 60e-12, 0.0)]
    return timed(name, points)


def window_shape(first):
    """Raised-cosine windows of WINDOW a cycle from first. Smooth, so the integrators take the same step
    whatever time steps the simulator chooses."""
    age = f"(time - {first:.9g})"
    folded = f"({age} - {CYCLE:.6g} * floor({age} / {CYCLE:.6g}))"
    return f"({folded} < {WINDOW:.6g} ? 0.5 - 0.5 * cos({2 * np.pi / WINDOW:.9g} * {folded}) : 0)"


def selector(name, start, stop):
    """1 from start to stop, with 10 ps ramps, else 0."""
    points = [(0.0, 0.0), (start + 1e-13, 0.0), (start + 10e-12, 1.0), (stop, 1.0), (stop + 10e-12, 0.0)]
    if start <= 0:
        points = [(0.0, 1.0), (stop, 1.0), (stop + 10e-12, 0.0)]
    return timed(name, points)


def search_variable(name, rate, window, decision, threshold, sign, start):
    """An integrator that moves by its rate's step in each window, up after a one where sign is 1."""
    decided = f"tanh(30 * (v({decision}) - {threshold:.6g}))"
    return [f"B{name} 0 {name} i = {sign} * 1e-12 * v({rate}) * {window} * {decided}",
            f"C{name} {name} 0 1p", f"R{name} {name} 0 1e12", f".ic v({name})={start:.9g}"]


def edge_expression(base, low, high, rise, fall):
    """Edge mode of a pad source: rising edges at base + rise in even cycles and falling edges at base + fall
    in odd cycles, each a ramp of EDGE_RAMP, with rise and fall in ns."""
    period = 2 * CYCLE
    fold = f"floor((time - {base:.9g} + {CYCLE / 2:.6g}) / {period:.6g})"
    phase = f"(time - {base:.9g} - {period:.6g} * {fold})"
    up = f"max(0, min(1, ({phase} - {rise} * 1e-9) / {EDGE_RAMP:.6g} + 0.5))"
    down = f"max(0, min(1, 0.5 - ({phase} - {CYCLE:.6g} - {fall} * 1e-9) / {EDGE_RAMP:.6g}))"
    return f"({low:.6g} + {high - low:.6g} * ({phase} < {CYCLE / 2:.6g} ? {up} : {down}))"


@dataclass
class Transfer:
    levels: np.ndarray
    outputs: np.ndarray
    reference: float
    common: float

    def output(self, level):
        """The CTLE's differential output against the reference for a pad level about VREF."""
        if not self.levels[0] <= level <= self.levels[-1]:
            raise MismatchBenchError(f"pad level {level * 1e3:+.2f} mV is outside the CTLE's swept transfer")
        return float(np.interp(level, self.levels, self.outputs)) - self.reference

    def level(self, output):
        """The pad level about VREF at which the CTLE's output is `output` above the reference."""
        if not np.all(np.diff(self.outputs) > 0):
            raise MismatchBenchError("the CTLE's transfer is not monotonic over the swept levels")
        return float(np.interp(output + self.reference, self.outputs, self.levels))


class Bench:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.header = ngspice.header(self.folder)
        self.cells = ngspice.netlist(self.folder, CELLS)
        self.vdd = ngspice.corner_value("vdd")
        self.vddq = ngspice.corner_value("vddq")
        self.vref = sources.VREF_RATIO * self.vddq
        self.wall = {}
        self.drawn = {}

    def head(self, title, method="trap", offchip=False):
        lines = [f"* almeye mismatch, {title}", f'.include "{self.header}"', f'.include "{self.cells}"']
        if offchip:
            lines += [f'.include "{ROOT / "offchip" / name}"' for name in BENCH_PARTS]
        lines += [f".param wire_scale={ngspice.wire_scale()}", f".option method={method}",
                  ".option rshunt=1e9"]
        return lines

    def run(self, name, lines, seed, aliases):
        deck = "\n".join(lines) + "\n"
        count = 0
        if seed is not None:
            deck, count = mismatch.apply(deck, seed, aliases)
        started = time.time()
        log, _ = ngspice.run(deck, self.folder / name, name)
        self.wall[name] = time.time() - started
        self.drawn[name] = count
        print(f"mismatch: run {name} done in {self.wall[name]:.1f} s, {count} transistors drawn", flush=True)
        return log

    # the CTLE's differential output against the pad about VREF
    def transfer(self, seed):
        name = f"transfer_seed{seed}"
        lines = self.head(f"CTLE transfer, seed {seed}") + [
            f"vvdd vdd 0 {self.vdd}", f"vvddq vddq 0 {self.vddq}", f"vref vref 0 {self.vref}",
            "Vstep dq vref 0", "vcal cal_en 0 0", "vodt odt_en 0 0",
            "xodt dq odt_en vddq 0 rx_odt", "xctle dq vref cal_en outp outn vdd 0 ctle",
            ".control", f"dc Vstep {-TRANSFER_SPAN:.6g} {TRANSFER_SPAN:.6g} {TRANSFER_STEP:.6g}",
            "set wr_singlescale", "wrdata transfer.dat v(outp)-v(outn) v(outp)+v(outn)", ".endc", ".end"]
        self.run(name, lines, seed, {"xctle": "rx.ctle", "xodt": "rx.odt"})
        table = blocks.read_table(self.folder / name / "transfer.dat", 2, rows=10)
        levels, outputs, common = table[:, 0], table[:, 1], table[:, 2] / 2
        return Transfer(levels, outputs, float(np.interp(0.0, levels, outputs)), float(np.interp(0.0, levels, common)))

    # one seed's four slices in one transient
    def slices(self, deck, name):
        vdd, vddq = self.vdd, self.vddq
        lines = self.head(f"{deck.kind} deck of seed {deck.seed}")
        lines += [blocks.supplies({"vdd": vdd, "vddq": vddq}).rstrip(), blocks.vref_card(vddq).rstrip()]
        lines.append(blocks.phase_cards(vdd, smooth=True).rstrip())
        lines += ["Vset_off off_source 0 0", f"Roff off_source off {SOURCE_OHM}"]
        aliases = {"xretime0": "rx.retime", "xretime1": "rx.retime"}
        saved = []
        for n in range(SLICES):
            aliases |= {f"xpi{n}": f"rx.s{n}.pi", f"xbuf{n}": f"rx.s{n}.trim", f"xsa{n}": f"rx.s{n}.sa",
                        f"xdac{n}": f"rx.s{n}.dac", f"xctle{n}": "rx.ctle", f"xodt{n}": "rx.odt"}
            lines.append(code_sources(f"trim{n}", deck.changes("trim", n), vdd))
            lines.append(code_sources(f"dac{n}", deck.changes("dac", n), vdd))

            # clock chain: the slice's interpolator in the chain deck, ph0 straight into the trim buffer else
            if deck.kind == "chain":
                lines.append(code_sources(f"gray{n}", [(0.0, gray(deck.pi[n]))], vdd))
                lines.append(f"xpi{n} {PHASE_PINS} {code_nets(f'gray{n}')} pi_out{n} vdd 0 pi")
                lines.append(f"xbuf{n} pi_out{n} {code_nets(f'trim{n}')} clk{n} vdd 0 clkbuf_trim")
            else:
                lines.append(f"xbuf{n} ph0 {code_nets(f'trim{n}')} clk{n} vdd 0 clkbuf_trim")

            # slicer, DAC and the slice's own copy of the front end
            lines += [f"xsa{n} outp{n} outn{n} clk{n} xp{n} xn{n} q{n} qb{n} vdd 0 strongarm",
                      f"xdac{n} xp{n} xn{n} {code_nets(f'dac{n}')} vdd 0 offset_dac",
                      f"xctle{n} dq{n} vref off outp{n} outn{n} vdd 0 ctle",
                      f"xodt{n} dq{n} off vddq 0 rx_odt",
                      f"cesd_vddq{n} vddq dq{n} {{cap_scale * 100f}}", f"cesd_vss{n} dq{n} 0 {{cap_scale * 100f}}",
                      f"cother_p{n} outp{n} 0 {OTHER_SLICER_INPUTS:.4g}",
                      f"cother_n{n} outn{n} 0 {OTHER_SLICER_INPUTS:.4g}"]

            # searches, each with its own integrator and rate
            window = window_shape(deck.clock[n] + WINDOW_START[deck.kind])
            rises, falls, levels = [], [], []
            for index, segment in enumerate(deck.segments):
                start, stop = deck.span(index, n)
                if segment.kind == "instant":
                    for variable, sign, terms in (("rise", 1, rises), ("fall", -1, falls)):
                        node = f"{variable}{n}_{segment.name}"
                        instants = [deck.decision_time(n, cycle) for cycle in segment.decisions(variable)]
                        lines.append(window_source(f"rate_{node}", instants, segment.steps, 1e-9,
                                                   WINDOW_START[deck.kind]))
                        lines += search_variable(node, f"rate_{node}", window, f"q{n}", vdd / 2, sign,
                                                 deck.guesses[segment.name][n][variable] * 1e9)
                        lines.append(selector(f"sel_{node}", start, stop))
                        terms.append(f"v(sel_{node}) * v({node})")
                        saved.append(node)
                elif segment.kind == "offset":
                    node = f"level{n}_{segment.name}"
                    instants = [deck.decision_time(n, cycle) for cycle in segment.decisions("level")]
                    lines.append(window_source(f"rate_{node}", instants, segment.steps, 1.0, WINDOW_START[deck.kind]))
                    lines += search_variable(node, f"rate_{node}", window, f"q{n}", vdd / 2, -1,
                                             deck.guesses[segment.name][n])
                    lines.append(selector(f"sel_{node}", start, stop))
                    levels.append(f"v(sel_{node}) * v({node})")
                    saved.append(node)

            # the pad: edges about the instants searched, or a level about VREF
            if deck.kind == "chain":
                rise = f"({' + '.join(rises)})"
                fall = f"({' + '.join(falls)})"
                edges = edge_expression(deck.clock[n], 0.5 * vddq, vddq, rise, fall)
                lines.append(f"Bpad{n} pad_source{n} 0 v = {edges}")
            else:
                lines.append(f"Bpad{n} pad_source{n} 0 v = v(vref) + {' + '.join(levels)}")
            lines.append(f"Rpad{n} pad_source{n} dq{n} {EDGE_SOURCE_OHM}")
            saved += [f"clk{n}", f"q{n}"] + ([f"dq{n}"] if deck.kind == "chain" else [])

        # the slices' clock loads in rx_retime, on the pins that carry a whole slice load
        lines += ["xretime0 0 0 0 0 clk2 clk1 clk0 0 rq0_3 rq0_2 rq0_1 rq0_0 vdd 0 rx_retime",
                  "xretime1 0 0 0 0 0 0 clk3 0 rq1_3 rq1_2 rq1_1 rq1_0 vdd 0 rx_retime"]

        vectors = " ".join(f"v({node})" for node in saved)
        step = MAX_STEP[deck.kind] * 1e12
        lines += [f".save {vectors}", f".tran {step:g}p {deck.stop():.6g} 0 {step:g}p uic",
                  ".control", "set wr_singlescale", "run", "rusage all", f"wrdata wave.dat {vectors}", ".endc", ".end"]
        self.run(name, lines, deck.seed, aliases)
        table = blocks.read_table(self.folder / name / "wave.dat", len(saved))
        return {"time": table[:, 0]} | {node: table[:, 1 + k] for k, node in enumerate(saved)}


# reading the decks
def settled_value(waves, node, deck, n, segment):
    """A search's value after its last step."""
    end = deck.span(deck.segments.index(segment), n)[1]
    return float(np.interp(end, waves["time"], waves[node]))


def check_windows(waves, deck, level):
    """Every window must open EARLIEST_WINDOW after its slice's clock edge, and the slice's decision must
    hold through it."""
    for n in range(SLICES):
        for segment in deck.segments:
            check_window(waves, deck, n, segment, level)


def check_window(waves, deck, n, segment, level):
    """The windows of slice n in one segment, as check_windows."""
    time_axis = waves["time"]
    variables = {"instant": ("rise", "fall"), "offset": ("level",)}.get(segment.kind, ())
    for variable in variables:
        for cycle in segment.decisions(variable):
            start = deck.decision_time(n, cycle) + WINDOW_START[deck.kind]
            edge = clock_edge(waves, n, deck, cycle, level)
            if start - edge < EARLIEST_WINDOW:
                raise MismatchBenchError(f"seed {deck.seed} slice {n}: a window opens "
                                         f"{(start - edge) * 1e12:.1f} ps after the clock edge of cycle "
                                         f"{cycle}, under {EARLIEST_WINDOW * 1e12:.0f} ps")
            held = np.interp([start, start + WINDOW], time_axis, waves[f"q{n}"])
            if np.any(np.abs(held - level) < RESOLVED * 2 * level) or (held[0] > level) != (held[1] > level):
                raise UnresolvedError(f"seed {deck.seed} slice {n}: the decision of cycle {cycle} in "
                                      f"{segment.kind} {segment.name} is not held through its window")


def clock_edge(waves, n, deck, cycle, level):
    """Slice n's clock edge nearest the expected one of a cycle."""
    expected = deck.decision_time(n, cycle)
    edges = measure.crossings(waves["time"], waves[f"clk{n}"], level, rising=True)
    near = edges[np.abs(edges - expected) < CYCLE / 2]
    if near.size == 0:
        raise MismatchBenchError(f"seed {deck.seed} slice {n}: no clock edge near {expected * 1e12:.1f} ps")
    return float(near[np.argmin(np.abs(near - expected))])


# figures of one seed
@dataclass
class SliceFigures:
    """One slice's transistor figures: instants as absolute deck times, clock edges against their expected
    times, offsets at the slicer input against the reference, in seconds and volts. The trim's reach (early,
    late) from the trained code and the threshold at DAC code 0, from which the DAC's reach counts, come from
    the draw's runs unless a deck measured them."""
    instants: dict = field(default_factory=dict)
    clocks: dict = field(default_factory=dict)
    offsets: dict = field(default_factory=dict)
    trim_reach: tuple = (float("nan"), float("nan"))
    zero: float = float("nan")

    def instant(self, name):
        return float(np.mean(list(self.instants[name].values())))


def read_chain(waves, deck, vdd, vddq):
    """Each slice's instants at the pad and its clock edges, by segment."""
    check_windows(waves, deck, vdd / 2)
    found = [SliceFigures() for _ in range(SLICES)]
    for n, figures in enumerate(found):
        for segment in deck.segments:
            figures.clocks[segment.name] = clock_edge(waves, n, deck, segment.last, vdd / 2) - \
                deck.decision_time(n, segment.last)
            figures.instants[segment.name] = slice_instants(waves, deck, n, segment, vddq)
    return found


def slice_instants(waves, deck, n, segment, vddq):
    """Slice n's rising and falling edge instants at the pad in one segment, as deck times."""
    instants = {}
    for variable in ("rise", "fall"):
        node = f"{variable}{n}_{segment.name}"
        start = deck.guesses[segment.name][n][variable]
        value = settled_value(waves, node, deck, n, segment) * 1e-9
        if not bracketed(start, value, segment.steps):
            raise ReachError(f"seed {deck.seed} slice {n}: the {variable} instant search at {segment.name} "
                             f"ran to the end of its reach, {(value - start) * 1e12:+.2f} ps from its start")
        instants[variable] = deck.clock[n] + value + pad_delay(waves, deck, n, segment, variable, vddq)
    return instants


def pad_delay(waves, deck, n, segment, variable, vddq):
    """Delay from the centre of a searched edge at the source to its crossing of VREF at the pad, on the
    last edge of the search."""
    cycle = segment.decisions(variable)[-1]
    centre = deck.decision_time(n, cycle) + \
        float(np.interp(deck.decision_time(n, cycle), waves["time"], waves[f"{variable}{n}_{segment.name}"])) * 1e-9
    crossings = measure.crossings(waves["time"], waves[f"dq{n}"], sources.VREF_RATIO * vddq, rising=variable == "rise")
    near = crossings[np.abs(crossings - centre) < UI / 2]
    if near.size == 0:
        raise MismatchBenchError(f"seed {deck.seed} slice {n}: no {variable} edge at the pad near "
                                 f"{centre * 1e12:.1f} ps")
    return float(near[np.argmin(np.abs(near - centre))]) - centre


def read_offsets(waves, deck, transfer, vdd):
    """Each slice's thresholds at the slicer input against the reference, by segment."""
    check_windows(waves, deck, vdd / 2)
    return [{segment.name: slice_threshold(waves, deck, n, segment, transfer) for segment in deck.segments}
            for n in range(SLICES)]


def slice_threshold(waves, deck, n, segment, transfer):
    """Slice n's threshold at the slicer input against the reference in one segment."""
    start = deck.guesses[segment.name][n]
    value = settled_value(waves, f"level{n}_{segment.name}", deck, n, segment)
    if not bracketed(start, value, segment.steps):
        raise ReachError(f"seed {deck.seed} slice {n}: the threshold search at {segment.name} ran "
                         f"to the end of its reach, {(value - start) * 1e3:+.2f} mV from its start")
    return transfer.output(value)


def seed_figures(found):
    """A seed's skews, its smallest trim and DAC reaches from the trained codes, and its worst offset."""
    figures = {}
    for name in ("after", "before"):
        if all(name in slice_.instants for slice_ in found):
            figures[f"skew_{name}_ps"] = skew([slice_.instant(name) for slice_ in found]) * 1e12
            for variable in ("rise", "fall"):
                instants = [slice_.instants[name][variable] for slice_ in found]
                figures[f"skew_{name}_{variable}_ps"] = skew(instants) * 1e12
        if all(name in slice_.offsets for slice_ in found):
            figures[f"offset_{name}_mv"] = max(abs(slice_.offsets[name]) for slice_ in found) * 1e3
    trims = [slice_.trim_reach for slice_ in found]
    dacs = [reaches(slice_.zero, slice_.offsets["bottom"], slice_.offsets["top"]) for slice_ in found]
    if not np.all(np.isfinite(np.concatenate([trims, dacs]))):
        raise MismatchBenchError("a slice has no trim reach or no threshold at DAC code 0")
    figures["skew_range_ps"] = min(smaller_side(*reach) for reach in trims) * 1e12
    figures["offset_range_mv"] = min(smaller_side(*reach) for reach in dacs) * 1e3
    return figures


# deck plans from the model of a draw
def trim_reaches(params, codes):
    """Each slice's trim reach (early, late) from its trained code to codes 0 and 63, read on the draw's trim
    table, which the draw's own runs of the trim at 0, 32 and 63 anchor."""
    return [reaches(params.trim[n, codes.trim[n]], params.trim[n, 0], params.trim[n, CODES - 1])
            for n in range(SLICES)]


def zero_thresholds(params):
    """Each slice's threshold at DAC code 0 against the reference, from the draw's own threshold run."""
    return [float(params.offset[n] - params.reference) for n in range(SLICES)]


def clock_estimates(params, codes):
    """Each slice's clock edge in cycle 0 of a deck, from the draw's interpolator and trim curves."""
    return [PHASE_START + (params.pi[n, codes.pi[n]] + params.trim[n, codes.trim[n]]) % CYCLE for n in range(SLICES)]


def instant_guesses(params):
    """Where each slice's rising and falling edge searches start: the centre of the edge at its source, against
    the slice's clock edge, from the model's delay of the pad's crossing of VREF."""
    at_input = params.notes.get("aperture_at_ctle_input")
    if at_input is None:
        raise MismatchBenchError("the draw's parameters give no aperture at the CTLE input to start the searches")
    return [{"rise": at_input[n] - RISE_LEAD, "fall": at_input[n] - FALL_LEAD} for n in range(SLICES)]


def offset_guesses(params, codes, transfer):
    """Where each slice's threshold searches start, as pad levels about VREF."""
    def level(n, raw):
        return transfer.level(params.offset[n] + params.dac[n, raw] - params.reference)
    return {"after": [level(n, codes.dac[n]) for n in range(SLICES)],
            "zero": [level(n, 0) for n in range(SLICES)], "before": [level(n, 0) for n in range(SLICES)],
            "top": [level(n, dac_raw(31)) for n in range(SLICES)],
            "bottom": [level(n, dac_raw(-31)) for n in range(SLICES)]}


# R10
def cal_level(bench, seed, reference):
    """The line and the slicer input against VREF and the reference, cal_settle after the cal switch closes on a
    line held at VDDQ by the termination."""
    rise = sources.ramp(sources.EDGE)
    vdd, vddq = bench.vdd, bench.vddq
    lines = bench.head(f"cal level, seed {seed}", method="gear", offchip=True)
    lines += [blocks.supplies({"vdd": vdd, "vddq": vddq}).rstrip(), blocks.vref_card(vddq).rstrip()]
    lines += ["Vidle idle_clk 0 0",
              sources.pwl_card("odt", "odt_en", [(0, 0), (POWER_UP, vdd), (CAL_START, vdd), (CAL_START + rise, 0)],
                               SOURCE_OHM).rstrip(),
              sources.pwl_card("cal", "cal_en", [(0, 0), (CAL_START, 0), (CAL_START + rise, vdd)], SOURCE_OHM).rstrip(),
              blocks.front_end(dacs=()).rstrip(), "xch dq far agg1_near agg1_far agg2_near agg2_far channel",
              "xdram far vddq 0 dram_idle"]
    for index in (1, 2):
        lines += [f"xagg{index} agg{index}_far vddq 0 dram_idle", f"xaggload{index} agg{index}_near vddq 0 dram_load"]
    end = CAL_START + CAL_SETTLE
    lines += [f".tran {CAL_STEP * 1e12:g}p {end + 1e-9:.6g} 0 {CAL_STEP * 1e12:g}p uic", ".control", "run",
              "let pad = v(dq) - v(vref)", "let slicer = v(outp) - v(outn)",
              f"meas tran pad_level find pad at={end:.6g}", f"meas tran slicer_level find slicer at={end:.6g}",
              ".endc", ".end"]
    name = f"cal_level_seed{seed}"
    found = ngspice.measures(bench.run(name, lines, seed, blocks.front_end_aliases()))
    if "pad_level" not in found or "slicer_level" not in found:
        raise MismatchBenchError(f"run {name}: no pad or slicer level in the log")
    return found["pad_level"], found["slicer_level"] - reference


# the bench
def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def seed_layout(seeds, paths):
    """The DQ that each seed trains on and the parameters files of the byte's eight DQs. Seeds take DQs from 0
    up in the order given. Every DQ without a seed of its own trains on the first seed's draw as a filler, so a
    single seed fills the byte with its own draw and a flag on any DQ is a flag of a draw that was asked for."""
    seeds = list(seeds)
    if not 1 <= len(seeds) <= DQS:
        raise MismatchBenchError(f"the byte trains 1 to {DQS} seeds, not {len(seeds)}: {seeds}")
    for seed in seeds:
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 1:
            raise MismatchBenchError(f"a seed must be a positive integer, not {seed!r}")
    if len(set(seeds)) != len(seeds):
        raise MismatchBenchError(f"a seed is repeated in {seeds}")
    missing = [seed for seed in seeds if seed not in paths]
    if missing:
        raise MismatchBenchError(f"no parameters file for seeds {missing}")
    dq_of = {seed: dq for dq, seed in enumerate(seeds)}
    files = [paths[seed] for seed in seeds] + [paths[seeds[0]]] * (DQS - len(seeds))
    return dq_of, files


def layout_text(dq_of):
    seeds = list(dq_of)
    text = ", ".join(f"seed {seed} on dq {dq}" for seed, dq in dq_of.items())
    if len(seeds) < DQS:
        text += f", dq {len(seeds)} to {DQS - 1} on seed {seeds[0]}'s draw as fillers"
    return text


def trained_codes(result, dq):
    from model.link import Codes

    entry = result["codes"][dq]
    found = {name: [int(c) for c in entry[name]] for name in ("pi", "trim", "dac")}
    for name, values in found.items():
        if len(values) != SLICES or not all(0 <= value < CODES for value in values):
            raise MismatchBenchError(f"training gave dq {dq} no {SLICES} {name} codes in 0 to {CODES - 1}: {values}")
    return Codes(**found)


def unflagged_codes(result, dq_of):
    """Each seed's trained codes. Training that ended in a flag stops the bench before any code is read,
    because a flagged DQ keeps the codes of the step where it stopped, and the DQs that ended with it were
    stopped mid-step."""
    if "flag" not in result:
        raise MismatchBenchError("training gave no flag entry, so it can't tell whether it ended with one")
    flag = result["flag"]
    if flag is not None:
        on = ""
        match = re.search(r"\bdq=(\d+)", str(flag))
        if match:
            dq = int(match.group(1))
            owners = [seed for seed, own in dq_of.items() if own == dq]
            seeds = list(dq_of)
            on = f" (dq {dq} trains seed {owners[0]})" if owners else \
                f" (dq {dq} trains a filler of seed {seeds[0]}'s draw)"
        raise TrainingFlagError(f"training ended with flag {flag}{on}, so no figures are taken")
    codes = result.get("codes")
    if not isinstance(codes, list) or len(codes) != DQS:
        raise MismatchBenchError(f"training gave no codes for its {DQS} DQs")
    return {seed: trained_codes(result, dq) for seed, dq in dq_of.items()}


def measured(bench, make, read, name):
    """Run a deck and read it, and run it again with wider searches while a search runs out of reach. A search
    that ends so near a threshold that the slicer does not resolve in its window also runs again, because the
    wider steps take another path to the same resolution."""
    for widen in range(WIDENINGS + 1):
        deck = make(widen)
        try:
            return read(bench.slices(deck, name if widen == 0 else f"{name}_wider{widen}"), deck)
        except (ReachError, UnresolvedError) as error:
            if widen == WIDENINGS:
                raise
            print(f"mismatch: {error}; running {name} again with every first step doubled", flush=True)


def measure_seeds(bench, seeds, params, codes, before, cal_seed):
    """Every seed's transistor figures at its codes, four runs at a time, and the R10 cal level."""
    with ThreadPoolExecutor(JOBS) as pool:
        jobs = {seed: pool.submit(bench.transfer, seed) for seed in seeds}
        transfers = {seed: job.result() for seed, job in jobs.items()}
        chains, offsets = {}, {}
        for seed in seeds:
            guesses = {"after": instant_guesses(params[seed]), "before": instant_guesses(params[seed])}
            clock = clock_estimates(params[seed], codes[seed])
            chains[seed] = pool.submit(
                measured, bench, lambda widen, seed=seed, guesses=guesses, clock=clock:
                chain_deck(seed, codes[seed], clock, guesses, before, widen),
                lambda waves, deck: read_chain(waves, deck, bench.vdd, bench.vddq), f"chain_seed{seed}")
        for seed in seeds:
            guesses = offset_guesses(params[seed], codes[seed], transfers[seed])
            offsets[seed] = pool.submit(
                measured, bench, lambda widen, seed=seed, guesses=guesses:
                offset_deck(seed, codes[seed], guesses, before, widen),
                lambda waves, deck, seed=seed: read_offsets(waves, deck, transfers[seed], bench.vdd),
                f"offsets_seed{seed}")
        cal = None if cal_seed is None else pool.submit(cal_level, bench, cal_seed, transfers[cal_seed].reference)
        found = {}
        for seed in seeds:
            found[seed] = chains[seed].result()
            zeros = zero_thresholds(params[seed])
            for n, (slice_, thresholds) in enumerate(zip(found[seed], offsets[seed].result())):
                slice_.offsets = thresholds
                slice_.trim_reach = trim_reaches(params[seed], codes[seed])[n]
                slice_.zero = thresholds.get("zero", zeros[n])
        levels = cal.result() if cal is not None else None
    return found, transfers, levels


def slice_lines(seed, n, figures, codes, clock):
    """name = value lines of one slice, before where measured and after. An aperture is the instant less the
    slice's clock edge."""
    prefix = f"seed{seed}.slice{n}"
    lines = [f"mismatch: seed {seed} slice {n} at pi {codes.pi[n]}, trim {codes.trim[n]}, "
             f"dac {dac_signed(codes.dac[n]):+d}"]
    for name, value in sorted(figures.offsets.items()):
        lines.append(f"{prefix}.offset_{name}_mv = {value * 1e3:.3f}")
    for name, edges in sorted(figures.instants.items()):
        for variable, value in edges.items():
            lines.append(f"{prefix}.instant_{name}_{variable}_ps = {(value - n * UI) % CYCLE * 1e12:.3f}")
            lines.append(f"{prefix}.aperture_{name}_{variable}_ps = "
                         f"{(value - clock[n] - figures.clocks[name]) * 1e12:.3f}")
    for name, value in sorted(figures.clocks.items()):
        lines.append(f"{prefix}.clock_{name}_ps = {value * 1e12:.3f}")
    early, late = figures.trim_reach
    below, above = reaches(figures.zero, figures.offsets["bottom"], figures.offsets["top"])
    lines += [f"{prefix}.dac_zero_mv = {figures.zero * 1e3:.3f}",
              f"{prefix}.trim_early_ps = {early * 1e12:.2f}", f"{prefix}.trim_late_ps = {late * 1e12:.2f}",
              f"{prefix}.dac_below_mv = {below * 1e3:.2f}", f"{prefix}.dac_above_mv = {above * 1e3:.2f}"]
    return lines


def cal_table(seed, found, codes):
    """One seed's offsets and skews before and after trim, a row a slice. A slice's skew is its instant less
    the mean of the four, after n UI is taken out."""
    rows = [f"seed {seed}: offsets and skews before (DAC 0, trim 32) and after trim, transistors",
            f"{'slice':>5} {'pi':>3} {'trim':>4} {'dac':>4} {'offset before':>14} {'offset after':>13} "
            f"{'skew before':>12} {'skew after':>11} {'trim reach':>15} {'dac reach':>15}",
            f"{'':>5} {'':>3} {'':>4} {'':>4} {'mV':>14} {'mV':>13} {'ps':>12} {'ps':>11} {'ps':>15} {'mV':>15}"]
    spread = {}
    for name in ("before", "after"):
        instants = np.array([slice_.instant(name) - n * UI for n, slice_ in enumerate(found)])
        relative = (instants - instants[0] + CYCLE / 2) % CYCLE - CYCLE / 2
        spread[name] = (relative - relative.mean()) * 1e12
    for n, slice_ in enumerate(found):
        early, late = slice_.trim_reach
        below, above = reaches(slice_.zero, slice_.offsets["bottom"], slice_.offsets["top"])
        rows.append(f"{n:>5} {codes.pi[n]:>3} {codes.trim[n]:>4} {dac_signed(codes.dac[n]):>+4} "
                    f"{slice_.offsets['before'] * 1e3:>14.2f} {slice_.offsets['after'] * 1e3:>13.2f} "
                    f"{spread['before'][n]:>12.2f} {spread['after'][n]:>11.2f} "
                    f"{-early * 1e12:>7.2f} {late * 1e12:>+7.2f} {-below * 1e3:>7.2f} {above * 1e3:>+7.2f}")
    return rows


def draws(folder, corner, seeds):
    """Shapes once with the lane's mismatch seed, whose runs the lane and the model bench make too, then each
    seed's draw, two at a time since a draw runs two decks."""
    shapes = blocks.shapes(folder / "shapes", corner, SHAPES_SEED)
    params, paths = {}, {}
    with ThreadPoolExecutor(max(1, JOBS // 2)) as pool:
        jobs = {seed: pool.submit(blocks.draw, folder / f"seed{seed}", corner, seed, shapes) for seed in seeds}
        for seed, job in jobs.items():
            params[seed] = job.result()
            paths[seed] = params[seed].save(folder / f"seed{seed}" / "params.json")
    return shapes, params, paths


def main():
    parser = argparse.ArgumentParser(description="offset and skew of four slices before and after trim, "
                                                 "with mismatch, on transistors at the trained codes")
    parser.add_argument("--seed", type=int, help="one seed, with every slice's figures before trim too")
    arguments = parser.parse_args()
    started = time.time()
    cpu_start = ngspice.process_cpu()
    corner = ngspice.corner_name()
    before = arguments.seed is not None
    seeds = [arguments.seed] if before else SEEDS
    default = ROOT / "build" / ("cal" if before else "mismatch") / corner / (f"seed{seeds[0]}" if before else "")
    folder = Path(os.environ.get("SIGNOFF_DIR") or default)

    # check the seeds before any run
    dq_of, _ = seed_layout(seeds, {seed: folder / f"seed{seed}" / "params.json" for seed in seeds})
    folder.mkdir(parents=True, exist_ok=True)
    print(f"mismatch: corner {corner}, seeds {seeds}, runs in {folder}, {JOBS} at a time", flush=True)
    for seed in seeds:
        print(f"mismatch: {mismatch.describe(seed)}", flush=True)

    # block runs: shapes with seed 1, then what each draw changes
    step = ngspice.process_cpu()
    _, params, paths = draws(folder, corner, seeds)
    block_cpu = ngspice.process_cpu() - step

    # train the byte and stop on a flag
    from logic_tb.train import train

    step = ngspice.process_cpu()
    dq_of, files = seed_layout(seeds, paths)
    print(f"mismatch: training the byte logic with {layout_text(dq_of)}", flush=True)
    result = train(files, folder / "train", seed=1)
    training_cpu = ngspice.process_cpu() - step
    print(f"mismatch: training took {training_cpu:.0f} CPU s", flush=True)
    codes = unflagged_codes(result, dq_of)
    print("mismatch: training ended with no flag", flush=True)
    for seed in seeds:
        print(f"mismatch: seed {seed} on dq {dq_of[seed]}: pi {codes[seed].pi} trim {codes[seed].trim} "
              f"dac {[dac_signed(code) for code in codes[seed].dac]}", flush=True)

    # transistors at the trained codes
    step = ngspice.process_cpu()
    bench = Bench(folder / "transistors", corner)
    found, transfers, levels = measure_seeds(bench, seeds, params, codes, before, None if before else seeds[0])
    measure_cpu = ngspice.process_cpu() - step

    print("mismatch: offsets are slicer-input levels against the CTLE's output with the pad at VREF in the same "
          "draw, so a CTLE offset that the trained DAC cancels does not count; instants are the delays of a "
          "12 ps edge at the CTLE input at which a slice decides one and zero equally often, less n UI; "
          "trim reaches are clock-edge moves from the trained code to codes 0 and 63 on the draw's trim table; "
          "DAC reaches count from the threshold at code 0, from the draw's threshold run unless measured here",
          flush=True)
    per_seed = {}
    for seed in seeds:
        print(f"mismatch: {mismatch.describe(seed)}, {bench.drawn[f'chain_seed{seed}']} transistors drawn in its "
              f"slice deck, CTLE reference {transfers[seed].reference * 1e3:+.2f} mV", flush=True)
        for n in range(SLICES):
            for line in slice_lines(seed, n, found[seed][n], codes[seed], clock_estimates(params[seed], codes[seed])):
                print(line, flush=True)
        per_seed[seed] = seed_figures(found[seed])
        for name, value in per_seed[seed].items():
            report(f"seed{seed}.{name}", value)
        if result.get("offset_after_mv") and result.get("skew_after_ps"):
            report(f"seed{seed}.model_offset_after_mv", float(result["offset_after_mv"][dq_of[seed]]))
            report(f"seed{seed}.model_skew_after_ps", float(result["skew_after_ps"][dq_of[seed]]))

    if before:
        for line in cal_table(seeds[0], found[seeds[0]], codes[seeds[0]]):
            print(line, flush=True)
    if levels is not None:
        print(f"mismatch: R10 cal level with {mismatch.describe(seeds[0])}, {CAL_SETTLE * 1e9:g} ns after cal_en "
              "from a line at VDDQ", flush=True)
        report("cal_level_pad_mv", levels[0] * 1e3)
        report("cal_level_slicer_mv", levels[1] * 1e3)
    report("block_cpu_seconds", block_cpu)
    report("training_cpu_seconds", training_cpu)
    report("transistor_cpu_seconds", measure_cpu)
    for kind in ("transfer", "chain", "offsets", "cal_level"):
        runs = [wall for name, wall in bench.wall.items() if name.startswith(kind)]
        if runs:
            print(f"mismatch: {len(runs)} {kind} runs took {sum(runs):.0f} s of wall time together", flush=True)
    report("offset_after_trim_mv", max(figures["offset_after_mv"] for figures in per_seed.values()))
    report("offset_range_mv", min(figures["offset_range_mv"] for figures in per_seed.values()))
    report("skew_after_trim_ps", max(figures["skew_after_ps"] for figures in per_seed.values()))
    report("skew_range_ps", min(figures["skew_range_ps"] for figures in per_seed.values()))
    report("cpu_seconds", ngspice.process_cpu() - cpu_start)
    print(f"mismatch: {time.time() - started:.0f} s wall", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MismatchBenchError, blocks.BlockError, ngspice.SimulationError, mismatch.MismatchError, ValueError,
            RuntimeError, OSError) as error:
        sys.exit(f"mismatch: {ngspice.corner_name()}: {error}")
