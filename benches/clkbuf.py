#!/usr/bin/env python3
"""Clock buffer trim bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from almeye import ngspice  # noqa: E402
from almeye.measure import crossings  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/run_clkbuf_{ngspice.corner_name()}")
PERIOD = 250e-12
EDGE = 15e-12
CODES = range(64)
MIDDLE = 32
CYCLES = 3


def fail(message):
    sys.exit(f"clkbuf: {message}")


def has_cell(path, cell, depth=0):
    """Whether a netlist file, or a file it includes, defines the subcircuit."""
    path = Path(path)
    if depth > 2 or not path.exists():
        return False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return True
        if words and words[0].lower() == ".include" and has_cell(words[1].strip('"'), cell, depth + 1):
            return True
    return False


def clock_loads(clocks, cells, supply="vdd"):
    """The slice's own load on each clock: a StrongARM with its inputs held at 0.45 V, and one clock pin of
    rx_retime. Only clk[1] to clk[3] of rx_retime are used, because they carry the dummy loads that match
    rx_demux2 on clk0, so each pin is a whole slice clock load."""
    missing = [cell for cell in ("strongarm", "rx_retime") if not has_cell(cells, cell)]
    if missing:
        raise ValueError(f"no {' or '.join(missing)} in {cells} for the clock load")
    lines = [f"Xslicer{index} held held {clock} sxp{index} sxn{index} sq{index} sqb{index} {supply} vss strongarm"
             for index, clock in enumerate(clocks)]
    for group in range(0, len(clocks), 3):
        pins = (list(clocks[group:group + 3]) + ["vss", "vss"])[:3]
        outputs = " ".join(f"rq{group // 3}_{bit}" for bit in range(3, -1, -1))
        lines.append(f"Xretime{group // 3} vss vss vss vss {pins[2]} {pins[1]} {pins[0]} vss {outputs} {supply} vss rx_retime")
    return "\n".join(lines) + "\n"


def trim_bits(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
        raise ValueError(f"trim code must be an integer from 0 to 63, not {code!r}")
    return " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(5, -1, -1))


def deck(header, cells):
    vdd = ngspice.corner_value("vdd")
    lines = [f"clkbuf_trim at every code, corner {ngspice.corner_name()}",
             f".include {header}", f".include {cells}", f".param wire_scale={ngspice.wire_scale()}", ".option method=gear",
             "", "* supplies, the mid-scale buffer apart for its power",
             f"Vdd vdd 0 {vdd}", f"Vmiddle vdd_middle 0 {vdd}", "Vss vss 0 0", "Vheld held 0 0.45",
             "", "* clock through 200 ohm for each buffer",
             f"Vclock source 0 pulse(0 {vdd} {PERIOD / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"]
    for code in CODES:
        supply = "vdd_middle" if code == MIDDLE else "vdd"
        lines += [f"Rin{code} source in{code} 200",
                  f"X{code} in{code} {trim_bits(code)} out{code} {supply} vss clkbuf_trim"]
    lines += ["", "* the slice's clock load on every output", clock_loads([f"out{code}" for code in CODES], cells).rstrip()]
    # Start from zero with uic because the operating point of the slicer's latch fails to converge
    # with the buffer on its clock. The first cycle is left out of every measure.
    lines += ["", "* waveforms and power",
              f".tran 0.5p {PERIOD * (CYCLES + 0.5)} 0 1p uic",
              ".control", "run",
              f"meas tran middle_current avg i(Vmiddle) from={PERIOD * 1.5} to={PERIOD * (CYCLES - 0.5)}",
              "wrdata clkbuf.txt " + " ".join(f"v(in{c}) v(out{c})" for c in CODES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slice_clocks_deck(header, cells):
    """The four slice clocks of rx_path at mid-scale trim, each from its own phase, with the real loads:
    slicers, rx_retime on all four clocks and rx_demux2 on clk0."""
    vdd = ngspice.corner_value("vdd")
    lines = [f"four slice clocks with their loads, corner {ngspice.corner_name()}",
             f".include {header}", f".include {cells}", f".param wire_scale={ngspice.wire_scale()}", ".option method=gear",
             "", "* supplies", f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vheld held 0 0.45"]
    for n in range(4):
        lines += [f"Vph{n} source{n} 0 pulse(0 {vdd} {PERIOD / 2 + n * PERIOD / 4} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
                  f"Rin{n} source{n} in{n} 200", f"X{n} in{n} {trim_bits(MIDDLE)} clk{n} vdd vss clkbuf_trim",
                  f"Xslicer{n} held held clk{n} sxp{n} sxn{n} sq{n} sqb{n} vdd vss strongarm"]
    data = " ".join(f"data{k}" for k in range(7, -1, -1))
    lines += ["", "* retiming on every clock, the demux on clk0 with the logic's clock root on clk2g",
              "Xretime vss vss vss vss clk3 clk2 clk1 clk0 q3 q2 q1 q0 vdd vss rx_retime",
              f"Xdemux q3 q2 q1 q0 clk0 vss {data} clk2g vdd vss rx_demux2",
              "Croot clk2g 0 {cap_scale * 7.44f}",
              "", f".tran 0.5p {PERIOD * (CYCLES + 1.5)} 0 1p uic", ".control", "run",
              "wrdata slice_clocks.txt " + " ".join(f"v(in{n}) v(clk{n})" for n in range(4)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_skew(delays):
    """Largest difference between the delays of the slice clocks."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("need two or more finite clock delays")
    return float(np.max(delays) - np.min(delays))


def delay_and_duty(time, clock_in, clock_out, level, start):
    """Delay from the input to the output rising edge, and the output duty cycle, after start."""
    ins = crossings(time, clock_in, level)
    rises = crossings(time, clock_out, level)
    falls = crossings(time, clock_out, level, rising=False)
    ins, rises, falls = ins[ins > start], rises[rises > start], falls[falls > start]
    if len(ins) < 1 or len(rises) < 2:
        raise ValueError("too few clock edges after the start")
    first = rises[rises > ins[0]]
    later_falls = falls[falls > first[0]] if len(first) else []
    if len(first) < 2 or len(later_falls) < 1:
        raise ValueError("no output rise and fall after the input edge")
    period = first[1] - first[0]
    return first[0] - ins[0], (later_falls[0] - first[0]) / period


def trim_figures(delays):
    """Span about mid-scale, largest step, and steps that go backwards or stay flat, of the delay against code.

    Only a step that goes backwards counts as nonmonotonic. A flat step is reported on its own.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (64,) or not np.all(np.isfinite(delays)):
        raise ValueError("need one finite delay for each of the 64 codes")
    steps = np.diff(delays)
    return {"trim_span_neg_ps": (delays[MIDDLE] - delays[0]) * 1e12,
            "trim_span_pos_ps": (delays[-1] - delays[MIDDLE]) * 1e12,
            "trim_step_max_ps": np.max(np.abs(steps)) * 1e12,
            "trim_nonmonotonic": int(np.sum(steps < 0)),
            "trim_flat_steps": int(np.sum(steps == 0))}


def worst_duty(duties):
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size == 0 or not np.all(np.isfinite(duties)):
        raise ValueError("need one or more finite duty cycles")
    return float(duties[np.argmax(np.abs(duties - 0.5))])


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = ngspice.header(FOLDER)
    try:
        cells = ngspice.netlist(FOLDER, ["clkbuf_trim", "strongarm", "rx_retime", "rx_demux2"])
    except ngspice.SimulationError as error:
        fail(str(error))
    vdd = ngspice.corner_value("vdd")
    print(f"clkbuf: corner {ngspice.corner_name()}, 64 codes in one deck", flush=True)

    # run every code at once
    try:
        log, cpu = ngspice.run(deck(header, cells), FOLDER, "clkbuf")
    except (ngspice.SimulationError, ValueError) as error:
        fail(str(error))
    values = ngspice.measures(log)
    if "middle_current" not in values:
        fail(f"run clkbuf in {FOLDER}: no power measure in the log")
    try:
        waves = ngspice.read_wrdata(FOLDER / "clkbuf.txt", [f"{kind}{c}" for c in CODES for kind in ("in", "out")])
    except (ngspice.SimulationError, ValueError) as error:
        fail(f"run clkbuf in {FOLDER}: {error}")

    # measure delay and duty per code
    delays, duties = [], []
    for code in CODES:
        time, clock_in = waves[f"in{code}"]
        try:
            delay, duty = delay_and_duty(time, clock_in, waves[f"out{code}"][1], vdd / 2, PERIOD * 1.5)
        except ValueError as error:
            fail(f"run clkbuf in {FOLDER}, code {code}: {error}")
        delays.append(delay)
        duties.append(duty)
    print(f"clkbuf: delay {delays[0] * 1e12:.2f} ps at code 0, {delays[MIDDLE] * 1e12:.2f} ps at {MIDDLE}, "
          f"{delays[-1] * 1e12:.2f} ps at 63", flush=True)

    # compare the four slice clocks under their own loads
    for cell in ("rx_demux2",):
        if not has_cell(cells, cell):
            fail(f"no {cell} in {cells} for the slice clocks")
    try:
        _, used = ngspice.run(slice_clocks_deck(header, cells), FOLDER, "slice_clocks")
        waves = ngspice.read_wrdata(FOLDER / "slice_clocks.txt", [f"{kind}{n}" for n in range(4) for kind in ("in", "clk")])
        slice_delays = [delay_and_duty(waves[f"in{n}"][0], waves[f"in{n}"][1], waves[f"clk{n}"][1], vdd / 2, PERIOD * 1.5)[0]
                        for n in range(4)]
    except (ngspice.SimulationError, ValueError) as error:
        fail(f"run slice_clocks in {FOLDER}: {error}")
    cpu += used
    print("clkbuf: slice clock delays " + ", ".join(f"{delay * 1e12:.2f}" for delay in slice_delays) + " ps", flush=True)

    # report
    figures = trim_figures(delays)
    figures["slice_clock_skew_ps"] = clock_skew(slice_delays) * 1e12
    figures["clk0_after_others_ps"] = (slice_delays[0] - np.mean(slice_delays[1:])) * 1e12
    figures["duty_pct"] = duties[MIDDLE] * 100
    figures["duty_worst_pct"] = worst_duty(duties) * 100
    figures["clkbuf_power_uw"] = -values["middle_current"] * vdd * 1e6
    figures["cpu_seconds"] = cpu
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
