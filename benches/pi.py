#!/usr/bin/env python3
"""Phase interpolator bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from almeye import ngspice  # noqa: E402
from almeye.measure import crossings  # noqa: E402
from almeye.patterns import gray  # noqa: E402
from clkbuf import clock_loads  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR") or "/tmp/run_pi")
PERIOD = 250e-12
PHASE_STEP = PERIOD / 8
EDGE = 15e-12
CODES = 64
CODE_STEP = PERIOD / CODES
FIRST_EDGE = 100e-12
SETTLE = 3 * PERIOD
STATIC_STOP = SETTLE + 1.2 * PERIOD
STATIC_CHECKS = [21]
TRIM_MIDDLE = "vdd vss vss vss vss vss"
MAX_STEP = "4p"

# Hold each code for 390 ps, so that the steps walk across the clock phase. A code's delay is read
# from an output edge whose interpolator edge comes between 150 ps after its step and 20 ps after
# the next step, a window longer than one period and one code. The unit weights settle about
# 90 ps after a step at tt and 120 ps at ss, and an interpolator edge inside that time can be
# 3 ps off.
WALK_START = 3 * PERIOD
WALK_INTERVAL = 390e-12
SETTLED = 150e-12
LATE = 20e-12

# Cross every sector boundary three times, forward, back and forward again. Steps come 140 ps later
# in the clock cycle each time, so each boundary is crossed at three phase offsets.
WALK = [step for code in [*range(1, CODES), 0]
        for step in ([code, (code - 1) % CODES, code] if code % 8 == 0 else [code])]


def fail(message):
    sys.exit(f"pi: {message}")


def bit_levels(code, vdd):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, not {code!r}")
    return [vdd if gray(code) >> bit & 1 else 0.0 for bit in range(6)]


def common(title, header, cells, vdd):
    lines = [title, f".include {header}", f".include {cells}", f".param wire_scale={ngspice.wire_scale()}", ".option method=trap",
             "", "* supplies, the interpolator apart for its power",
             f"Vdd vdd 0 {vdd}", f"Vpi vdd_pi 0 {vdd}", "Vss vss 0 0", "Vheld held 0 0.45",
             "", "* eight phases through 200 ohm"]
    for k in range(8):
        delay = FIRST_EDGE + k * PHASE_STEP
        lines += [f"Vph{k} phase_source{k} 0 pulse(0 {vdd} {delay:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
                  f"Rph{k} phase_source{k} ph{k} 200"]
    phases = " ".join(f"ph{k}" for k in range(7, -1, -1))
    codes = " ".join(f"gray{bit}" for bit in range(5, -1, -1))
    lines += ["", "* interpolator, its clock buffer and the slice's clock load",
              f"Xpi {phases} {codes} pi_out vdd_pi vss pi",
              f"Xbuffer pi_out {TRIM_MIDDLE} clk vdd vss clkbuf_trim",
              clock_loads(["clk"], cells).rstrip()]
    for bit in range(6):
        lines.append(f"Rgray{bit} gray_source{bit} gray{bit} 200")
    return lines


def static_deck(header, cells, vdd):
    """A few codes held still in one deck, a short transient each."""
    lines = common("pi at codes held still", header, cells, vdd)
    lines += [f"Vgray{bit} gray_source{bit} 0 0" for bit in range(6)]
    threshold = vdd / 2
    # Start each code from zero with uic because the slicer's latch has no operating point that converges
    # with its clock driven. The first cycles are left out.
    lines += ["", ".control"]
    for code in STATIC_CHECKS:
        for bit, level in enumerate(bit_levels(code, vdd)):
            lines.append(f"alter vgray{bit} dc={level}")
        lines += [f"tran 0.5p {STATIC_STOP:.6g} 0 {MAX_STEP} uic",
                  f"meas tran phase_in_{code} when v(ph0)={threshold} rise=1 td={SETTLE:.6g}",
                  f"meas tran clock_out_{code} when v(clk)={threshold} rise=1 td={SETTLE:.6g}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def walk_deck(header, cells, vdd):
    """One transient that steps the Gray code one code at a time through a whole cycle of codes."""
    lines = common("pi stepping through every sector boundary", header, cells, vdd)
    for bit in range(6):
        points = [(0.0, bit_levels(0, vdd)[bit])]
        for step, code in enumerate(WALK):
            old, new = bit_levels(WALK[step - 1] if step else 0, vdd)[bit], bit_levels(code, vdd)[bit]
            if old != new:
                start = WALK_START + step * WALK_INTERVAL
                points += [(start, old), (start + EDGE, new)]
        pwl = " ".join(f"{time:.6g} {level}" for time, level in points)
        lines.append(f"Vgray{bit} gray_source{bit} 0 pwl({pwl})")
    stop = walk_stop()
    lines += ["", "* waveforms and power", ".save v(ph0) v(pi_out) v(clk) i(Vpi)",
              f".tran 0.5p {stop:.6g} 0 {MAX_STEP} uic", ".control", "run",
              f"meas tran pi_current avg i(Vpi) from={WALK_START:.6g} to={stop - PERIOD:.6g}",
              "wrdata pi_walk.txt v(ph0) v(pi_out) v(clk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def walk_stop():
    return WALK_START + len(WALK) * WALK_INTERVAL + 2.3 * PERIOD


def linearity(delays):
    """Reversals, flat steps, largest step in codes, and INL in degrees after removing the best-fit line.

    Only a step that goes backwards counts as nonmonotonic. A flat step is reported on its own.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"need one finite delay for each of the {CODES} codes")
    steps = np.diff(delays)
    codes = np.arange(CODES)
    slope, offset = np.polyfit(codes, delays, 1)
    error = delays - (slope * codes + offset)
    return {"nonmonotonic_steps": int(np.sum(steps < 0)),
            "flat_steps": int(np.sum(steps == 0)),
            "static_step_max_codes": float(np.max(np.abs(steps)) / CODE_STEP),
            "inl_deg": float(np.max(np.abs(error)) / PERIOD * 360),
            "gain_ps_per_code": float(slope * 1e12)}


def held_delays(time, reference, interpolated, output, level):
    """Delay and high time of the last settled output edge of every held code of the walk, by code.

    An output edge counts for a code when the interpolator's own edge that caused it comes at least
    SETTLED after the code's step and no later than LATE after the next step. A code held again on a
    boundary crossing keeps the delay of its first hold.
    """
    reference_edges = crossings(time, reference, level)
    sources = crossings(time, interpolated, level)
    rises = crossings(time, output, level)
    falls = crossings(time, output, level, rising=False)
    holds = [(0, WALK_START - 1.5 * PERIOD, WALK_START + LATE)]
    holds += [(code, WALK_START + step * WALK_INTERVAL + SETTLED, WALK_START + (step + 1) * WALK_INTERVAL + LATE)
              for step, code in enumerate(WALK[:-1])]
    delays, highs = np.zeros(CODES), np.zeros(CODES)
    measured = set()
    for code, start, stop in holds:
        if code in measured:
            continue
        measured.add(code)
        settled = sources[(sources > start) & (sources < stop)]
        if len(settled) == 0:
            raise ValueError(f"no settled interpolator edge while code {code} is held")
        later = rises[rises > settled[-1]]
        if len(later) == 0:
            raise ValueError(f"no output edge after the last settled edge of code {code}")
        edge = later[0]
        earlier = reference_edges[reference_edges < edge]
        fall = falls[falls > edge]
        if len(earlier) == 0 or len(fall) == 0:
            raise ValueError(f"no reference edge or output fall around the edge of code {code}")
        delays[code] = np.mod(edge - earlier[-1], PERIOD)
        highs[code] = fall[0] - edge
    return np.unwrap(delays * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi), highs


def count_edges(time, reference, output, level, delays):
    """Missing and extra output edges of the walk, and the largest move of one output period in codes."""
    reference_edges = crossings(time, reference, level)
    output_edges = crossings(time, output, level)
    walk_end = WALK_START + len(WALK) * WALK_INTERVAL
    first_delay = delays[0]
    last_delay = delays[WALK[-1]] + (PERIOD if WALK[-1] == 0 else 0.0)

    # Open and close the window half a period away from the predicted static edges
    before = reference_edges + first_delay
    after = reference_edges + last_delay
    before = before[(before > WALK_START - 2 * PERIOD) & (before < WALK_START - PERIOD / 2)]
    after = after[(after > walk_end) & (after < time[-1] - PERIOD)]
    if len(before) < 1 or len(after) < 1:
        raise ValueError("the walk has no settled edges before or after the steps")
    start, stop = before[-1] + PERIOD / 2, after[0] + PERIOD / 2

    # count the edges in the window
    needed = int(np.sum(reference_edges + first_delay > start) - np.sum(reference_edges + last_delay >= stop))
    counted = output_edges[(output_edges > start) & (output_edges < stop)]
    found = len(counted)
    periods = np.diff(counted)
    largest = float(np.max(np.abs(periods - PERIOD)) / CODE_STEP) if len(periods) else float("nan")
    return max(needed - found, 0), max(found - needed, 0), largest, found, needed


def simulate(deck, name):
    """(measures, CPU seconds) of one deck, or a failure that names the run."""
    try:
        log, used = ngspice.run(deck, FOLDER, name)
    except ngspice.SimulationError as error:
        fail(str(error))
    return ngspice.measures(log), used


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = ngspice.header(FOLDER)
    try:
        cells = ngspice.netlist(FOLDER, ["pi", "clkbuf_trim", "strongarm", "rx_retime"])
    except ngspice.SimulationError as error:
        fail(str(error))
    vdd = ngspice.corner_value("vdd")
    cpu = 0.0

    # walk the code through every boundary
    print(f"pi: corner {ngspice.corner_name()}, code walk of {len(WALK)} steps every {WALK_INTERVAL * 1e12:.0f} ps",
          flush=True)
    try:
        walk = walk_deck(header, cells, vdd)
    except ValueError as error:
        fail(str(error))
    values, used = simulate(walk, "pi_walk")
    cpu += used
    if "pi_current" not in values:
        fail(f"run pi_walk in {FOLDER}: no power measure in the log")
    power = -values["pi_current"] * vdd
    try:
        waves = ngspice.read_wrdata(FOLDER / "pi_walk.txt", ["ph0", "pi_out", "clk"])
    except (ngspice.SimulationError, ValueError) as error:
        fail(f"run pi_walk in {FOLDER}: {error}")
    time, reference_wave = waves["ph0"]
    try:
        delays, highs = held_delays(time, reference_wave, waves["pi_out"][1], waves["clk"][1], vdd / 2)
        missing_edges, extra_edges, largest, found, needed = count_edges(time, reference_wave, waves["clk"][1],
                                                                        vdd / 2, delays)
    except ValueError as error:
        fail(f"run pi_walk in {FOLDER}: {error}")
    print(f"pi: walk gave {found} output edges, {needed} expected, {used:.0f} s", flush=True)
    print(f"pi: delay {delays[0] * 1e12:.1f} ps at code 0, {delays[-1] * 1e12:.1f} ps at code 63", flush=True)

    # check held codes against codes that never moved
    print(f"pi: static codes {STATIC_CHECKS}", flush=True)
    values, used = simulate(static_deck(header, cells, vdd), "pi_static")
    cpu += used
    missing = [code for code in STATIC_CHECKS if f"phase_in_{code}" not in values or f"clock_out_{code}" not in values]
    if missing:
        fail(f"run pi_static in {FOLDER}: no output edge measured at codes {missing}")
    still = np.mod([values[f"clock_out_{code}"] - values[f"phase_in_{code}"] for code in STATIC_CHECKS], PERIOD)
    held = np.mod(delays[STATIC_CHECKS], PERIOD)
    difference = np.mod(still - held + PERIOD / 2, PERIOD) - PERIOD / 2

    # report
    try:
        figures = linearity(delays)
    except ValueError as error:
        fail(f"run pi_walk in {FOLDER}: {error}")
    figures["largest_step_codes"] = largest
    figures["edges_missing"] = missing_edges
    figures["edges_extra"] = extra_edges
    figures["static_check_ps"] = float(np.max(np.abs(difference)) * 1e12)
    figures["duty_worst_pct"] = float(highs[np.argmax(np.abs(highs - PERIOD / 2))] / PERIOD * 100)
    figures["pi_power_uw"] = power * 1e6
    figures["cpu_seconds"] = cpu
    print("pi: inl_deg is taken after removing the best-fit straight line", flush=True)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
