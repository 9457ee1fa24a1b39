#!/usr/bin/env python3
# Retiming, demux and write mux timing bench

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from almeye import measure, ngspice  # noqa: E402

PERIOD = 250e-12
UI = PERIOD / 4
EDGE = 15e-12
SOURCE_OHMS = 200
START = 750e-12
RESET_RELEASE = START - PERIOD / 2
SEED = 7
SCAN_SHIFT = 31e-12

# A trim moves a clock by up to 6 ps plus half the largest interpolator step, under 10 ps.
TRIM_SHIFT = 10e-12
BYTE_SKEW = 10e-12
WORD = 2 * PERIOD
FOLDER = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("RUN_FOLDER", "/tmp/run_timing"))


class BenchError(RuntimeError):
    pass


def phase_source(name, node, phase, supply, shift=0.0):
    """A 4 GHz bench phase through the source impedance, first rising crossing at START - 2 cycles."""
    first = START - 2 * PERIOD + phase * PERIOD / 8 + shift
    return (f"V{name} {name}_ideal 0 PULSE(0 {supply} {first - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
            f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})\nR{name} {name}_ideal {node} {SOURCE_OHMS}\n")


def pwl_source(name, node, crossings, levels, supply, initial):
    """A data source whose 50% crossings fall at the given times."""
    points = [(0.0, initial * supply)]
    level = initial
    for time, value in zip(crossings, levels):
        if value == level:
            continue
        points += [(time - EDGE / 2, level * supply), (time + EDGE / 2, value * supply)]
        level = value
    text = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    return f"V{name} {name}_ideal 0 PWL({text})\nR{name} {name}_ideal {node} {SOURCE_OHMS}\n"


def crossings(time, value, level, rising=None):
    """Times at which value crosses level, in either direction unless rising is given."""
    if rising is None:
        return measure.crossings_either_way(time, value, level)
    return measure.crossings(time, value, level, rising=rising)


def level_at(waves, name, when, supply):
    time, value = waves[name]
    return (np.interp(when, time, value) > supply / 2).astype(int)


def separations(edges, changes):
    """Setup (edge minus last change) and hold (next change minus edge) of one signal against its edges."""
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    for name, times in (("edges", edges), ("changes", changes)):
        if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
            raise BenchError(f"the {name} hold NaN or are out of order")
    setup, hold = [], []
    for edge in edges:
        before = changes[changes < edge]
        after = changes[changes >= edge]
        if len(before):
            setup.append(edge - before[-1])
        if len(after):
            hold.append(after[0] - edge)
    if not setup or not hold:
        raise BenchError("no data transition near the capture edges")
    return min(setup), min(hold)


def last_passing(good, offsets, what):
    """Offset of the last captured bit before the first miss of a sweep."""
    if not good[0] or good.all():
        raise BenchError(f"requirement: {what} did not find the failing edge")
    return offsets[np.nonzero(~good)[0][0] - 1]


def window_margins(opens, closes, changes, after):
    """Distance of each lane change after a time from the mux windows, negative inside a window."""
    ends = np.array([closes[closes > start][0] for start in opens if np.any(closes > start)])
    starts = opens[:len(ends)]
    margins = []
    for change in changes:
        if change < after:
            continue
        inside = (starts <= change) & (change <= ends)
        if inside.any():
            margins.append(-min(change - starts[inside][0], ends[inside][0] - change))
        else:
            margins.append(min(np.min(np.abs(starts - change)), np.min(np.abs(ends - change))))
    return margins


def divided_clock(time, value, supply, name):
    """Edges of clk2g after START, and its delay from the second clk0 edge after reset."""
    rises = crossings(time, value, supply / 2, rising=True)
    falls = crossings(time, value, supply / 2, rising=False)
    rises, falls = rises[rises > START], falls[falls > START]
    if not len(rises) or not np.allclose(np.diff(rises), 2 * PERIOD, atol=2e-12):
        raise BenchError(f"{name}: clk2g is not clk0 divided by two")
    if not START + 2 * PERIOD < rises[0] < START + 3 * PERIOD:
        raise BenchError(f"{name}: clk2g first rose at {rises[0] * 1e12:.0f} ps, not on the second clk0 edge after reset")
    return rises, falls, rises[0] - START - 2 * PERIOD


def best_lag(time, first, second, level, largest, step=0.5e-12):
    """Delay of the second waveform against the first, by the smallest mean difference of their logic levels."""
    time = np.asarray(time, dtype=float)
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if not (time.shape == first.shape == second.shape) or time.size < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("the waveforms for the lag differ in length or have no rising time axis")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise BenchError("the waveforms for the lag hold NaN")
    if time[-1] - time[0] < 3 * largest:
        raise BenchError("the waveforms are too short for the lag range")
    grid = np.arange(time[0] + largest, time[-1] - largest, step)
    reference = np.interp(grid, time, first) > level
    if reference.all() or not reference.any():
        raise BenchError("the first waveform never moves")
    lags = np.arange(-largest, largest + step / 2, step)
    mismatch = [np.mean(reference != (np.interp(grid + lag, time, second) > level)) for lag in lags]
    return float(lags[int(np.argmin(mismatch))])


# Byte clock trees, estimated. A tx_retime2 clock pin of 2 fins is taken as 0.4 fF, which covers it with
# margin, behind a 1 fF stub, and the balanced route across the byte about 20 fF. The core's clock root is a
# BUFx12f_ASAP7_75t_L, whose input is 2.44 fF in the flow platform's asap7sc7p5t_INVBUF_LVT_TT_nldm_220122
# Liberty. The receive logic's root is the same buffer, with about 5 fF of route to rx_demux2.
TREE_ROUTE = "20f"
WRITE_PIN = 0.4e-15
ROOT_BUFFER = "2.44f"
RECEIVE_ROUTE = "5f"


def write_trees(slices):
    """Loads of clk2g_tx and clk_core for the slices of the byte not in the deck, with route and stubs."""
    return ("* byte clock trees, estimated\n"
            f"Cwrite_route clk2g_tx 0 {{cap_scale * wire_scale * {TREE_ROUTE}}}\n"
            "Cwrite_stubs clk2g_tx 0 {cap_scale * wire_scale * 8f}\n"
            f"Cwrite_pins clk2g_tx 0 {(8 - slices) * WRITE_PIN:.3e}\n"
            f"Ccore_route clk_core 0 {{cap_scale * wire_scale * {TREE_ROUTE}}}\n"
            "Ccore_stubs clk_core 0 {cap_scale * wire_scale * 8f}\n"
            f"Ccore_root clk_core 0 {ROOT_BUFFER}\n")


def receive_root():
    """Load of clk2g: the receive logic's clock root and its route."""
    return (f"Croot clk2g 0 {ROOT_BUFFER}\n"
            f"Croot_route clk2g 0 {{cap_scale * wire_scale * {RECEIVE_ROUTE}}}\n")


def header(folder):
    # The latches' operating point diverges at the cold corner, so every run starts from zero (uic) with a small gmin
    return (f"* serdes timing\n.include {ngspice.header(folder)}\n.include {ngspice.netlist(folder, CELLS)}\n"
            f".param wire_scale={ngspice.wire_scale()}\n.option method=gear gmin=1e-15\n")


CELLS = ["rx_retime", "rx_demux2", "tx_clkdiv", "tx_retime2", "tx_mux4"]


# flip-flop requirement

def run_requirement(folder, supply, cycles=24, step=2.5e-12):
    """Setup and hold time of the retiming flip-flop, from a sweep of the data edge against the clock."""
    deck = header(folder)
    deck += "Vvdd_load vdd_load 0 {vdd}\nVvdd_retime vdd_retime 0 {vdd}\n"
    for n in range(4):
        deck += phase_source(f"clk{n}", f"clk{n}", 2 * n, supply)
    edges = {n: START + np.arange(cycles) * PERIOD + (n + 3) * UI for n in range(4)}
    values = np.arange(cycles) % 2
    offsets = 40e-12 - step * np.arange(cycles)

    # move the data edge toward the clock on slices 0 and 1, away from it on slices 2 and 3
    for n in (0, 1):
        deck += pwl_source(f"d{n}", f"d{n}", edges[n] - offsets, values, supply, 1)
    for n in (2, 3):
        times = np.sort(np.concatenate([edges[n] - 100e-12, edges[n] + offsets - 15e-12]))
        levels = np.ravel(np.column_stack([values, 1 - values]))
        deck += pwl_source(f"d{n}", f"d{n}", times, levels, supply, 1)
    deck += "Xretime d3 d2 d1 d0 clk3 clk2 clk1 clk0 q3 q2 q1 q0 vdd_retime 0 rx_retime\n"
    for n in range(4):
        deck += f"Nlp{n} load{n} q{n} vdd_load vdd_load pmos_lvt l=20n nfin=2\nNln{n} load{n} q{n} 0 0 nmos_lvt l=20n nfin=2\n"
        deck += f"Clo{n} load{n} 0 {{cap_scale * 1f}}\n"
    stop = START + (cycles + 1) * PERIOD
    deck += f".tran 2p {stop:.4e} uic\n.control\nrun\nwrdata {folder}/requirement.txt v(q0) v(q1) v(q2) v(q3)\n.endc\n.end\n"
    _, cpu = ngspice.run(deck, folder, "requirement")
    waves = ngspice.read_wrdata(folder / "requirement.txt", ["q0", "q1", "q2", "q3"])
    result = {}
    for kind, slices, shift in (("setup", (0, 1), 0.0), ("hold", (2, 3), -15e-12)):
        worst = []
        for n in slices:
            good = level_at(waves, f"q{n}", edges[n] + 150e-12, supply) == values
            worst.append(last_passing(good, offsets, f"the {kind} sweep on slice {n}") + shift)
        result[f"flop_{kind}_ps"] = max(worst) * 1e12
    result["cpu_s"] = cpu
    return result


# receive path

def receive_deck(folder, bits, delays, cycles, supply, moves):
    deck = header(folder)
    deck += "Vvdd_load vdd_load 0 {vdd}\nVvdd_retime vdd_retime 0 {vdd}\nVvdd_demux vdd_demux 0 {vdd}\n"
    for n in range(4):
        deck += phase_source(f"clk{n}", f"clk{n}", 2 * n, supply, moves.get(n, 0.0))

    # launch each slice like a slicer latch after its own clock
    for n in range(4):
        times = [START + k * PERIOD + n * UI + delays[n][k] for k in range(cycles)]
        deck += pwl_source(f"d{n}", f"d{n}", times, bits[n], supply, 0)

    deck += pwl_source("rst", "rst", [RESET_RELEASE], [0], supply, 1)
    deck += "Xretime d3 d2 d1 d0 clk3 clk2 clk1 clk0 q3 q2 q1 q0 vdd_retime 0 rx_retime\n"
    data = " ".join(f"data{k}" for k in range(7, -1, -1))
    deck += f"Xdemux q3 q2 q1 q0 clk0 rst {data} clk2g vdd_demux 0 rx_demux2\n"

    # load every output with a logic input
    for k in range(8):
        deck += f"Nlp{k} load{k} data{k} vdd_load vdd_load pmos_lvt l=20n nfin=2\n"
        deck += f"Nln{k} load{k} data{k} 0 0 nmos_lvt l=20n nfin=2\nClo{k} load{k} 0 {{cap_scale * 1f}}\n"
    deck += receive_root()
    saved = "clk0 clk1 clk2 clk3 d0 d1 d2 d3 q0 q1 q2 q3 xdemux.q1_held xdemux.q2_held clk2g "
    saved += " ".join(f"data{k}" for k in range(8))
    stop = START + cycles * PERIOD + PERIOD
    power_from, power_to = START + 2 * PERIOD, START + 2 * PERIOD + 2 * PERIOD * ((cycles - 2) // 2)
    deck += f".tran 2p {stop:.4e} uic\n.control\nrun\n"
    deck += f"meas tran retime_current avg i(Vvdd_retime) from={power_from:.4e} to={power_to:.4e}\n"
    deck += f"meas tran demux_current avg i(Vvdd_demux) from={power_from:.4e} to={power_to:.4e}\n"
    deck += f"wrdata {folder}/receive.txt {' '.join(f'v({s})' for s in saved.split())}\n.endc\n.end\n"
    return deck, saved.split()


def run_receive(folder, name, rng, cycles, supply, moves=None):
    """One receive run. Without moves a third of the launches are moved by an eye scan. With moves, the
    clocks named in it are moved instead, each slice's launches with its own clock, and every margin of
    the run counts as a scanned one."""
    bits = rng.integers(0, 2, size=(4, cycles))
    delays = rng.uniform(40e-12, 80e-12, size=(4, cycles))
    if moves:
        shifts = np.array([[moves.get(n, 0.0)] * cycles for n in range(4)])
        scanned = np.ones((4, cycles), dtype=bool)
    else:
        shifts = rng.choice([-SCAN_SHIFT, 0.0, SCAN_SHIFT], size=(4, cycles))
        scanned = shifts != 0
    delays = delays + shifts
    deck, names = receive_deck(folder, bits, delays, cycles, supply, moves or {})
    log, cpu = ngspice.run(deck, folder, name)
    waves = ngspice.read_wrdata(folder / "receive.txt", names)
    waves = {name.replace("xdemux.", ""): wave for name, wave in zip(names, waves.values())}
    found = ngspice.measures(log)
    figures = {"cpu_s": cpu}
    errors = 0

    # check each retimer just before its next clock
    margins = {"setup": {True: [], False: []}, "hold": {True: [], False: []}}
    for n in range(4):
        clock = (n + 3) % 4
        edges = crossings(*waves[f"clk{clock}"], supply / 2, rising=True)
        launches = START + np.arange(cycles) * PERIOD + n * UI + delays[n]
        for change in crossings(*waves[f"d{n}"], supply / 2):
            k = int(np.argmin(np.abs(launches - change)))
            if abs(launches[k] - change) > 20e-12:
                raise BenchError(f"{name}: d{n} moved at {change * 1e12:.1f} ps, away from every launch")
            capture = edges[edges > change][0]
            release = edges[edges < change][-1]
            margins["setup"][bool(scanned[n][k])].append(capture - change)
            margins["hold"][bool(scanned[n][k])].append(change - release)
        when = START + np.arange(cycles - 1) * PERIOD + n * UI + 3 * UI + 0.6 * PERIOD
        errors += int(np.sum(level_at(waves, f"q{n}", when, supply) != bits[n][: cycles - 1]))
    for kind in ("setup", "hold"):
        for moved, label in ((False, "retime"), (True, "retime_scan")):
            if margins[kind][moved]:
                figures[f"{label}_{kind}_ps_min"] = min(margins[kind][moved]) * 1e12
            elif moved or not moves:
                raise BenchError(f"{name}: no {label} {kind} transition")
    figures["retime_bits"] = 4 * (cycles - 1)
    figures["retime_scan_bits"] = int(np.count_nonzero(scanned[:, :-1]))

    # check the divided clock from the reset on
    rises, falls, delay = divided_clock(*waves["clk2g"], supply, name)
    figures["clk2g_delay_ps"] = delay * 1e12

    # check the words on the rising edge of clk2g
    serial = bits.T.reshape(-1)
    words = 0
    word_errors = 0
    for edge in rises:
        cycle = int(np.floor((edge - START) / PERIOD + 1e-3))
        first = 4 * (cycle - 4) + 1
        if first < 0 or first + 8 > len(serial):
            continue
        sampled = np.array([level_at(waves, f"data{k}", np.array([edge]), supply)[0] for k in range(8)])
        word_errors += int(np.sum(sampled != serial[first:first + 8]))
        words += 1
    if words * 8 < 32:
        raise BenchError(f"{name}: only {words} words reached the output")
    figures["rx_words"] = words
    figures["rx_bits"] = 8 * words
    figures["rx_timing_errors"] = errors + word_errors

    # measure the demux inputs against both edges of clk2g
    capture = np.sort(np.concatenate([rises, falls]))
    capture = capture[capture > START + 2 * PERIOD]
    for n, signal in ((0, "q0"), (1, "q1_held"), (2, "q2_held"), (3, "q3")):
        stime, svalue = waves[signal]
        setup, hold = separations(capture, crossings(stime, svalue, supply / 2))
        figures[f"demux_setup_ps_slice{n}"] = setup * 1e12
        figures[f"demux_hold_ps_slice{n}"] = hold * 1e12
    figures["demux_setup_ps_min"] = min(figures[f"demux_setup_ps_slice{n}"] for n in range(4))
    figures["demux_hold_ps_min"] = min(figures[f"demux_hold_ps_slice{n}"] for n in range(4))

    # measure the data window around the rising edge of clk2g
    changes = np.concatenate([crossings(*waves[f"data{k}"], supply / 2) for k in range(8)])
    changes = np.sort(changes[changes > START + 4 * PERIOD])
    setup, hold = separations(rises[rises > START + 5 * PERIOD], changes)
    figures["data_setup_ps_min"] = setup * 1e12
    figures["data_hold_ps_min"] = hold * 1e12
    figures["retime_power_uw"] = -found["retime_current"] * supply * 1e6
    figures["demux_power_uw"] = -found["demux_current"] * supply * 1e6
    return figures


# transmit path

# Slice b of the byte runs on phases BYTE_SKEW later than slice a. The byte's one tx_clkdiv runs on slice a's ph0,
# and the outside reset is released between the two slices' ph0 edges.
TX_RESET_RELEASE = START - PERIOD + BYTE_SKEW / 2
SLICES = {"a": 0.0, "b": BYTE_SKEW}


def transmit_deck(folder, launches, words, supply, stop):
    deck = header(folder)
    deck += "Vvdd_clkdiv vdd_clkdiv 0 {vdd}\nVvdd_retime2 vdd_retime2 0 {vdd}\nVvdd_mux4 vdd_mux4 0 {vdd}\nVvdd_byte vdd_byte 0 {vdd}\n"
    for slice_, shift in SLICES.items():
        for k in (0, 2, 4, 6):
            deck += phase_source(f"ph{k}{slice_}", f"ph{k}{slice_}", k, supply, shift)
    deck += pwl_source("rst", "rst", [TX_RESET_RELEASE], [0], supply, 1)

    # the core launches its data and its own reset of the retiming 60 ps after clk2g_tx
    release = launches[0] if len(launches) else stop
    deck += pwl_source("txrst", "tx_rst", [release], [0], supply, 1)
    for i in range(8):
        deck += pwl_source(f"d{i}", f"d{i}", launches, [word[i] for word in words], supply, 0)
    data = " ".join(f"d{i}" for i in range(7, -1, -1))
    deck += "Xclkdiv ph0a rst clk2g_tx clk_core vdd_clkdiv 0 tx_clkdiv\n"
    deck += write_trees(len(SLICES))
    saved = ["clk2g_tx", "clk_core", "xretime2a.capture_clk", "xretime2b.capture_clk", *(f"d{i}" for i in range(8))]
    for slice_ in SLICES:
        phases = " ".join(f"ph{k}{slice_}" for k in (0, 2, 4, 6))
        lanes = " ".join(f"q{n}{slice_}" for n in range(3, -1, -1))
        supply_a, supply_b = ("vdd_retime2", "vdd_mux4") if slice_ == "a" else ("vdd_byte", "vdd_byte")
        deck += f"Xretime2{slice_} {data} clk2g_tx tx_rst {phases} {lanes} {supply_a} 0 tx_retime2\n"
        deck += f"Xmux4{slice_} {lanes} {phases} out{slice_} {supply_b} 0 tx_mux4\n"
        deck += f"Cpredriver{slice_} out{slice_} 0 {{cap_scale * 5f}}\n"
        saved += [f"ph{k}{slice_}" for k in (0, 2, 4, 6)] + [f"q{n}{slice_}" for n in range(4)] + [f"out{slice_}"]
    deck += f".tran 2p {stop:.4e} uic\n.control\nrun\n"
    power_from, power_to = START + 4 * PERIOD, START + 12 * PERIOD
    if stop > power_to:
        for block in ("clkdiv", "retime2", "mux4"):
            deck += f"meas tran {block}_current avg i(Vvdd_{block}) from={power_from:.4e} to={power_to:.4e}\n"
    deck += f"wrdata {folder}/transmit.txt {' '.join(f'v({name})' for name in saved)}\n.endc\n.end\n"
    return deck, saved


def serial_errors(waves, slice_, words, word_edge, first, supply):
    """Bit errors of one slice's serial output at the centre of each UI, and its median mux delay."""
    out_time, out_value = waves[f"out{slice_}"]
    window_starts = np.sort(np.concatenate([crossings(*waves[f"ph{k}{slice_}"], supply / 2, rising=True) for k in (0, 2, 4, 6)]))
    out_changes = crossings(out_time, out_value, supply / 2)
    delays = [change - window_starts[window_starts <= change][-1] for change in out_changes
              if change > first + 2 * PERIOD and np.any(window_starts <= change)]
    if len(delays) < len(words):
        raise BenchError(f"transmit: out{slice_} hardly moved")
    mux_delay = float(np.median(delays))
    errors = 0
    for k, word in enumerate(words):
        for i in range(8):
            centre = word_edge + 2 * PERIOD * k + 2 * PERIOD + i * UI + UI / 2 + mux_delay
            errors += int(np.interp(centre, out_time, out_value) > supply / 2) != word[i]
    late = [delay - mux_delay for delay in delays]
    return errors, mux_delay, max(late) - min(late)


def run_transmit(folder, rng, word_count, supply):
    figures = {}

    # find the write clock's rising edges with the data held low, in the same deck as the main run
    probe_stop = START + 2 * PERIOD + 150e-12
    deck, names = transmit_deck(folder, [], [], supply, probe_stop)
    _, cpu = ngspice.run(deck, folder, "transmit_probe")
    waves = ngspice.read_wrdata(folder / "transmit.txt", names)
    rises = crossings(*waves["clk2g_tx"], supply / 2, rising=True)
    rises = rises[rises > START]
    if len(rises) != 1:
        raise BenchError(f"transmit_probe: clk2g_tx rose {len(rises)} times after reset, not once")
    first = rises[0]
    figures["clkdiv_delay_ps"] = (first - (START + 2 * PERIOD)) * 1e12

    # launch the words 60 ps after each rising edge of clk2g_tx
    words = rng.integers(0, 2, size=(word_count, 8))
    launches = [first + 2 * PERIOD * k + 60e-12 for k in range(word_count)]
    stop = launches[-1] + 4 * PERIOD + 2 * UI
    deck, names = transmit_deck(folder, launches, words, supply, stop)
    log, more = ngspice.run(deck, folder, "transmit")
    figures["cpu_s"] = cpu + more
    waves = ngspice.read_wrdata(folder / "transmit.txt", names)
    found = ngspice.measures(log)

    # check the divided clocks once the reset has reached the dividers
    write_rises = crossings(*waves["clk2g_tx"], supply / 2, rising=True)
    write_rises = write_rises[write_rises > START]
    core_rises = crossings(*waves["clk_core"], supply / 2, rising=True)
    core_rises = core_rises[core_rises > START]
    if not np.allclose(np.diff(write_rises), 2 * PERIOD, atol=2e-12):
        raise BenchError("transmit: clk2g_tx is not ph0 divided by two")
    if len(core_rises) < 2 or not np.allclose(np.diff(core_rises), 8 * PERIOD, atol=2e-12):
        raise BenchError("transmit: clk_core is not ph0 divided by eight")
    if abs(core_rises[0] - write_rises[0]) > 5e-12:
        raise BenchError("transmit: clk_core does not rise with clk2g_tx")
    figures["core_after_write_ps"] = (core_rises[0] - write_rises[0]) * 1e12
    launched = crossings(*waves["d0"], supply / 2)
    figures["launch_delay_ps"] = float(np.median([change - write_rises[write_rises < change][-1] for change in launched
                                                  if np.any(write_rises < change)])) * 1e12
    if abs(figures["launch_delay_ps"] - 60) > 5:
        raise BenchError(f"transmit: data launched {figures['launch_delay_ps']:.1f} ps after clk2g_tx, not 60 ps")

    setups, holds, margins = [], [], []
    errors = 0
    for slice_ in SLICES:
        # measure d[0] and d[2] on ph4, d[1] on ph6 and the rest on capture_clk, each at the edge that takes the word
        ph = {k: crossings(*waves[f"ph{k}{slice_}"], supply / 2, rising=True) for k in (0, 2, 4, 6)}
        if slice_ == "a":
            word_edge_a = ph[0][ph[0] < first][-1]
        word_edge = ph[0][np.argmin(np.abs(ph[0] - word_edge_a))]
        capture = crossings(*waves[f"xretime2{slice_}.capture_clk"], supply / 2, rising=True)
        for i in range(8):
            if i < 3:
                phase = 6 if i == 1 else 4
                edges = ph[phase]
                offset = (edges - word_edge - (PERIOD + phase * UI / 2)) % (2 * PERIOD)
                edges = edges[np.minimum(offset, 2 * PERIOD - offset) < UI / 4]
            else:
                edges = capture
            changes = crossings(*waves[f"d{i}"], supply / 2)
            if len(changes) < 2:
                continue
            setup, hold = separations(edges[(edges > changes[0]) & (edges < changes[-1])], changes)
            setups.append(setup)
            holds.append(hold)

        # measure each lane against its mux window
        for n in range(4):
            changes = crossings(*waves[f"q{n}{slice_}"], supply / 2)
            margins += window_margins(ph[2 * n], ph[(2 * n + 2) % 8], changes, first + 2 * PERIOD)

        # check the serial output at the centre of each UI, both slices on the words of slice a's clk2g_tx edge
        missed, mux_delay, spread = serial_errors(waves, slice_, words, word_edge, first, supply)
        errors += missed
        figures[f"tx_errors_{slice_}"] = missed
        if slice_ == "a":
            figures["txmux_delay_ps"] = mux_delay * 1e12
            figures["txout_spread_ps"] = spread * 1e12
    if not setups:
        raise BenchError("transmit: no input bit moved twice")
    if not margins:
        raise BenchError("transmit: no lane transition to measure")
    figures["txcapture_setup_ps_min"] = min(setups) * 1e12
    figures["txcapture_hold_ps_min"] = min(holds) * 1e12
    figures["txmux_window_margin_ps_min"] = min(margins) * 1e12
    figures["tx_bits"] = 8 * word_count * len(SLICES)
    figures["tx_timing_errors"] = errors

    # compare the two slices' serial outputs, which must be the same words one phase skew apart
    time, out_a = waves["outa"]
    figures["byte_write_skew_ps"] = abs(best_lag(time, out_a, waves["outb"][1], supply / 2, 2 * WORD)) * 1e12
    if "clkdiv_current" in found:
        for block in ("clkdiv", "retime2", "mux4"):
            figures[f"{block}_power_uw"] = -found[f"{block}_current"] * supply * 1e6
    return figures


def run_corner(corner):
    os.environ["CORNER"] = corner
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    supply = ngspice.corner_value("vdd")
    rng = np.random.default_rng(SEED)
    figures = {}

    # flip-flop setup and hold at this corner
    print(f"serdes_timing: {corner} flip-flop requirement run", flush=True)
    requirement = run_requirement(folder, supply)
    cpu = requirement.pop("cpu_s")
    figures.update(requirement)
    print(f"serdes_timing: {corner} requirement run took {cpu:.0f} s of CPU", flush=True)

    # receive path with slicer-like launches, a third of them moved by an eye scan
    print(f"serdes_timing: {corner} receive run", flush=True)
    receive = run_receive(folder, "receive", rng, cycles=14, supply=supply)
    more = receive.pop("cpu_s")
    figures.update(receive)
    print(f"serdes_timing: {corner} receive run took {more:.0f} s of CPU", flush=True)
    cpu += more

    # receive path with clk0 or clk3 moved by an eye scan and the other by its trim, the other way
    moved_clocks = {"clk0_early": {0: -SCAN_SHIFT, 3: TRIM_SHIFT}, "clk0_late": {0: SCAN_SHIFT, 3: -TRIM_SHIFT},
                    "clk3_early": {3: -SCAN_SHIFT, 0: TRIM_SHIFT}, "clk3_late": {3: SCAN_SHIFT, 0: -TRIM_SHIFT}}
    for label, moves in moved_clocks.items():
        print(f"serdes_timing: {corner} receive run with {label}", flush=True)
        moved = run_receive(folder, f"receive_{label}", rng, cycles=12, supply=supply, moves=moves)
        more = moved.pop("cpu_s")
        print(f"serdes_timing: {corner} {label} run took {more:.0f} s of CPU", flush=True)
        cpu += more
        for name in ("retime_scan_setup_ps_min", "retime_scan_hold_ps_min", "demux_setup_ps_min", "demux_hold_ps_min",
                     "data_setup_ps_min", "data_hold_ps_min"):
            figures[f"{label}_{name}"] = moved[name]
            figures[name] = min(figures[name], moved[name])
        figures[f"{label}_rx_errors"] = moved["rx_timing_errors"]
        figures["rx_timing_errors"] += moved["rx_timing_errors"]
        figures["rx_bits"] += moved["rx_bits"]

    # transmit path from reset
    print(f"serdes_timing: {corner} transmit run", flush=True)
    transmit = run_transmit(folder, rng, word_count=5, supply=supply)
    more = transmit.pop("cpu_s")
    figures.update(transmit)
    print(f"serdes_timing: {corner} transmit runs took {more:.0f} s of CPU", flush=True)
    cpu += more
    figures["cpu_s"] = cpu

    # take the flip-flop's own setup and hold out of the separations
    for name in list(figures):
        if any(part in name for part in ("retime_", "demux_", "txcapture_")) and "_ps" in name:
            kind = "setup" if "_setup_" in name else "hold" if "_hold_" in name else None
            if kind:
                figures[name] -= figures[f"flop_{kind}_ps"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=[ngspice.corner_name()])
    args = parser.parse_args()
    failed = []
    for corner in args.corners:
        try:
            figures = run_corner(corner)
        except (ngspice.SimulationError, BenchError, OSError, KeyError, ValueError, IndexError) as error:
            print(f"serdes_timing: {corner} run failed: {error}", flush=True)
            failed.append(corner)
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

        # report bit errors and negative margins, which the sign-off rows judge
        errors = figures["rx_timing_errors"] + figures["tx_timing_errors"]
        negative = [name for name, value in figures.items()
                    if name.startswith(("retime_", "demux_", "txcapture_", "txmux_window")) and "_ps" in name and value <= 0]
        if errors or negative:
            print(f"serdes_timing: {corner} run has {errors} bit errors and no margin in {negative}", flush=True)
    if failed:
        sys.exit(f"serdes_timing: failed at {', '.join(failed)}")


if __name__ == "__main__":
    main()
