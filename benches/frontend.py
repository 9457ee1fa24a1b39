#!/usr/bin/env python3
"""Receive front-end bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from almeye import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE_OHM = 200
SLICERS = 4
SWEEP_SPAN = 0.2
SWEEP_STEP = 0.0025
CAL_OFFSETS = (-0.05, -0.03, -0.01, 0.01, 0.03, 0.05)
PEAK_FREQUENCY = 8e9
LOW_FREQUENCY = 1e6
CLOCK_PERIOD = 250e-12
EDGE = 15e-12
KICK_INPUT = 0.01
KICK_START = 100e-12
KICK_CYCLES = 4
CELLS = ["rx_odt", "ctle", "strongarm"]


class BenchError(RuntimeError):
    pass


def gain_spread_db(level, differential, centre, span, reference_level=None):
    """Largest change, in dB, of the small-signal or the large-signal gain over centre +/- span.

    Gains are taken against the small-signal gain at reference_level (centre when not given), and the
    large-signal gain is the secant from reference_level.
    """
    reference_level = centre if reference_level is None else reference_level
    level = np.asarray(level, float)
    differential = np.asarray(differential, float)
    if level.ndim != 1 or differential.shape != level.shape:
        raise ValueError(f"the output has shape {differential.shape}, the sweep {level.shape}")

    # Reject a garbled sweep, because interpolation over NaN or unordered levels returns a spread anyway
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(differential))):
        raise BenchError("the sweep or the output holds NaN or infinite values")
    if np.any(np.diff(level) <= 0):
        raise BenchError("the sweep levels are not strictly increasing")
    if level.size < 5 or not (level.min() <= min(centre - span, reference_level)
                              and level.max() >= max(centre + span, reference_level)):
        raise BenchError(f"the sweep {level.min():.3f} to {level.max():.3f} V misses {centre:.3f} +/- {span:.3f} V")
    slope = np.gradient(differential, level)
    reference = np.interp(reference_level, level, slope)
    if reference <= 0:
        raise BenchError(f"the gain at the centre is {reference:.3g}, not positive")
    inside = level[np.abs(level - centre) <= span + 1e-12]
    offset = np.interp(reference_level, level, differential)
    worst = 0.0
    for point in inside:
        gains = [np.interp(point, level, slope)]
        if abs(point - reference_level) > 4 * SWEEP_STEP:
            gains.append((np.interp(point, level, differential) - offset) / (point - reference_level))
        for gain in gains:
            if gain <= 0:
                return math.inf
            worst = max(worst, abs(20 * math.log10(gain / reference)))
    return worst


def gain_spreads(level, differential, vref):
    """Gain spread over the whole sweep and over each half, both halves against the gain at vref."""
    values = {"ctle_gain_spread_db": gain_spread_db(level, differential, vref, SWEEP_SPAN)}

    # Keep the points one step past vref, which float rounding can put just outside an exact bound
    below = level <= vref + 1.5 * SWEEP_STEP
    above = level >= vref - 1.5 * SWEEP_STEP
    values["ctle_gain_spread_low_db"] = gain_spread_db(level[below], differential[below], vref - SWEEP_SPAN / 2,
                                                       SWEEP_SPAN / 2, vref)
    values["ctle_gain_spread_high_db"] = gain_spread_db(level[above], differential[above], vref + SWEEP_SPAN / 2,
                                                        SWEEP_SPAN / 2, vref)
    return values


def kickback(time_points, differential, run):
    """Largest move of the slicer inputs at the later sampling instants, and their level before any clock, in V."""
    time_points = np.asarray(time_points, float)
    differential = np.asarray(differential, float)
    instants = [KICK_START + EDGE / 2 + step * CLOCK_PERIOD / SLICERS for step in range(SLICERS, SLICERS * KICK_CYCLES)]

    # Check the waveform, because interpolation holds its last sample past the end and passes NaN on
    if time_points.ndim != 1 or differential.shape != time_points.shape or time_points.size < 2:
        raise BenchError(f"run {run} has a waveform of shape {differential.shape} on a time axis of "
                         f"{time_points.shape}")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(differential))):
        raise BenchError(f"run {run} has NaN or infinite values in its waveform")
    if np.any(np.diff(time_points) <= 0):
        raise BenchError(f"run {run} has a time axis that is not strictly increasing")
    if time_points[0] > KICK_START or time_points[-1] < instants[-1]:
        raise BenchError(f"run {run} covers {time_points[0] * 1e12:.1f} to {time_points[-1] * 1e12:.1f} ps, "
                         f"the sampling instants need {KICK_START * 1e12:.1f} to {instants[-1] * 1e12:.1f} ps")

    quiet = np.interp(KICK_START, time_points, differential)
    kicks = [abs(np.interp(instant, time_points, differential) - quiet) for instant in instants]
    if quiet <= 0:
        raise BenchError(f"run {run} has {quiet * 1e3:.2f} mV at the slicer inputs for a positive input")
    return max(kicks), quiet


def figure(found, name, run):
    if name not in found or not math.isfinite(found[name]):
        raise BenchError(f"run {run} printed no {name}")
    return found[name]


def preamble(folder, title):
    header = ngspice.header(folder)
    netlist = ngspice.netlist(folder, CELLS)
    return f"* {title}\n.include {header}\n.include {netlist}\n.param wire_scale={ngspice.wire_scale()}\n.option method=gear\n"


def slicer_loads(vdd):
    """Four StrongARM slicers on the CTLE outputs, clock held low (precharge)."""
    lines = [f"vslicer_supply slicer_vdd 0 {vdd}", "vslicer_clock clock_source 0 0",
             f"rslicer_clock clock_source slicer_clk {SOURCE_OHM}"]
    for index in range(SLICERS):
        lines.append(f"Xslicer{index} outp outn slicer_clk xp{index} xn{index} q{index} qb{index} "
                     f"slicer_vdd 0 strongarm")
    return "\n".join(lines)


def run_odt(folder, vddq):
    name = "odt"
    deck = preamble(folder, "rx_odt resistance") + f"""
vsupply vddq 0 {vddq}
venable enable_source 0 {vddq}
renable enable_source odt_en {SOURCE_OHM}
vforce dq 0 {0.75 * vddq}
Xodt dq odt_en vddq 0 rx_odt
.control
op
let odt_ohm = ({vddq} - v(dq)) / i(vforce)
print odt_ohm
alter vforce dc = {0.5 * vddq}
op
let odt_ohm_half = ({vddq} - v(dq)) / i(vforce)
print odt_ohm_half
alter venable dc = 0
op
let odt_off_leakage_ua = i(vforce) * 1e6
print odt_off_leakage_ua
.endc
"""
    log, cpu = ngspice.run(deck, folder, name)
    found = ngspice.measures(log)
    return {key: figure(found, key, name) for key in ("odt_ohm", "odt_ohm_half", "odt_off_leakage_ua")}, cpu


def run_ctle(folder, vdd, vref):
    name = "ctle"
    low, high = vref - SWEEP_SPAN - 0.02, vref + SWEEP_SPAN + 0.02
    waveform = Path(folder) / "ctle_sweep.txt"
    deck = preamble(folder, "ctle gain and operating point") + f"""
vsupply vdd 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref {SOURCE_OHM}
creference vref 0 10p
vdata data_source 0 dc {vref} ac 1
rdata data_source dq {SOURCE_OHM}
vcal cal_source 0 0
rcal cal_source cal_en {SOURCE_OHM}
Xctle dq vref cal_en outp outn vdd 0 ctle
{slicer_loads(vdd)}
.control
op
let ctle_power_mw = -i(vsupply) * {vdd} * 1000
let outcm_v = (v(outp) + v(outn)) / 2
let ctle_offset_mv = (v(outp) - v(outn)) * 1000
let pair_current_ua = @n.xctle.n1[ids] * 1e6
let pair_junction_af = (@n.xctle.n1[cjst] + @n.xctle.n1[cjdt]) * 1e18
let tail_junction_af = (@n.xctle.n3[cjst] + @n.xctle.n3[cjdt]) * 1e18
print ctle_power_mw outcm_v ctle_offset_mv pair_current_ua pair_junction_af tail_junction_af
alter vdata dc = {vref - SWEEP_SPAN}
op
let low_current_ua = @n.xctle.n1[ids] * 1e6
let low_tail_vds = v(xctle.source_dq)
print low_current_ua low_tail_vds
alter vdata dc = {vref + SWEEP_SPAN}
op
let high_pair_vds = v(outn) - v(xctle.source_dq)
print high_pair_vds
alter vdata dc = {vref}
ac dec 40 {LOW_FREQUENCY} 40e9
let gain_db = db(v(outp) - v(outn)) - db(v(dq))
meas ac ctle_dc_gain_db find gain_db at={LOW_FREQUENCY}
meas ac ctle_gain_8g_db find gain_db at={PEAK_FREQUENCY}
meas ac ctle_peak_db max gain_db
dc vdata {low} {high} {SWEEP_STEP}
let differential = v(outp) - v(outn)
wrdata {waveform} differential v(dq)
.endc
"""
    log, cpu = ngspice.run(deck, folder, name)
    found = ngspice.measures(log)
    keys = ("ctle_power_mw", "outcm_v", "ctle_offset_mv", "pair_current_ua", "pair_junction_af", "tail_junction_af",
            "low_current_ua", "low_tail_vds", "high_pair_vds", "ctle_dc_gain_db", "ctle_gain_8g_db", "ctle_peak_db")
    values = {key: figure(found, key, name) for key in keys}
    sweep = ngspice.read_wrdata(waveform, ["differential", "dq"])
    level, differential = sweep["dq"][1], sweep["differential"][1]
    values.update(gain_spreads(level, differential, vref))
    return values, cpu


def run_cal(folder, vdd, vddq, vref):
    """The calibration switch alone. Both of its ends are forced, so the bench's vref source plays no part."""
    name = "cal_switch"
    on = [f"alter vforce dc = {vref + offset}\nop\nlet cal_ohm_{index} = {offset} / -i(vforce)\nprint cal_ohm_{index}"
          for index, offset in enumerate(CAL_OFFSETS)]
    deck = preamble(folder, "ctle calibration switch") + f"""
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vforce dq 0 dc {vref} ac 1
vcal cal_source 0 {vdd}
rcal cal_source cal_en {SOURCE_OHM}
Xctle dq vref cal_en outp outn vdd 0 ctle
{slicer_loads(vdd)}
.control
{chr(10).join(on)}
alter vcal dc = 0
alter vforce dc = {0.5 * vddq}
op
let cal_off_low_ua = -i(vforce) * 1e6
print cal_off_low_ua
alter vforce dc = {vddq}
op
let cal_off_high_ua = -i(vforce) * 1e6
print cal_off_high_ua
alter vforce dc = {vref}
ac lin 1 1e9 1e9
let dq_input_ff = -imag(i(vforce)) / (2 * pi * 1e9) * 1e15
print dq_input_ff
.endc
"""
    log, cpu = ngspice.run(deck, folder, name)
    found = ngspice.measures(log)
    resistances = [figure(found, f"cal_ohm_{index}", name) for index in range(len(CAL_OFFSETS))]
    if min(resistances) <= 0:
        raise BenchError(f"run {name} found a switch resistance of {min(resistances):.1f} ohm")
    values = {key: figure(found, key, name) for key in ("cal_off_low_ua", "cal_off_high_ua", "dq_input_ff")}
    values["cal_switch_ohm"] = max(resistances)
    return values, cpu


def run_kickback(folder, vdd, vref):
    """Slicer kickback at each later sampling instant, with dq held KICK_INPUT above vref so every slicer decides one."""
    name = "kickback"
    waveform = Path(folder) / "kickback.txt"
    clocks = []
    for index in range(SLICERS):
        delay = KICK_START + index * CLOCK_PERIOD / SLICERS
        clocks.append(f"vclock{index} clock_source{index} 0 pulse(0 {vdd} {delay:.4e} {EDGE} {EDGE} "
                      f"{CLOCK_PERIOD / 2 - EDGE:.4e} {CLOCK_PERIOD})\n"
                      f"rclock{index} clock_source{index} clk{index} {SOURCE_OHM}\n"
                      f"Xslicer{index} outp outn clk{index} xp{index} xn{index} q{index} qb{index} vdd 0 strongarm")
    stop = KICK_START + KICK_CYCLES * CLOCK_PERIOD
    deck = preamble(folder, "ctle kickback from four clocked slicers") + f"""
vsupply vdd 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref {SOURCE_OHM}
creference vref 0 10p
vdata data_source 0 {vref + KICK_INPUT}
rdata data_source dq {SOURCE_OHM}
vcal cal_source 0 0
rcal cal_source cal_en {SOURCE_OHM}
Xctle dq vref cal_en outp outn vdd 0 ctle
{chr(10).join(clocks)}
.tran 0.5p {stop:.4e}
.control
run
let differential = v(outp) - v(outn)
wrdata {waveform} differential
.endc
"""
    _, cpu = ngspice.run(deck, folder, name)
    time_points, differential = ngspice.read_wrdata(waveform, ["differential"])["differential"]
    kick, quiet = kickback(time_points, differential, name)
    return {"ctle_kickback_mv": 1e3 * kick, "kick_input_mv": 1e3 * quiet}, cpu


def main():
    corner = ngspice.corner_name()
    folder = Path(os.environ.get("FRONTEND_RUN", "/tmp/run_frontend")) / corner
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vddq = ngspice.corner_value("vdd"), ngspice.corner_value("vddq")
    vref = 0.75 * vddq
    if not os.environ.get("SIGNOFF_NETLIST"):
        missing = [cell for cell in CELLS if not (ROOT / f"build/netlist/{cell}.spice").exists()]
        if missing:
            raise BenchError(f"no netlist of {', '.join(missing)}: run python3 tools/netlist.py {' '.join(missing)}")
    print(f"frontend: corner {corner}, vdd {vdd} V, vddq {vddq} V, vref {vref:.4f} V, runs in {folder}", flush=True)

    # Measure the termination
    print("frontend: rx_odt at 0.75 and 0.5 vddq, then disabled", flush=True)
    odt, cpu_odt = run_odt(folder, vddq)

    # Measure the CTLE with four slicers on each output
    print(f"frontend: ctle operating point, ac and dc sweep, {SLICERS} strongarm slicers on the outputs", flush=True)
    ctle, cpu_ctle = run_ctle(folder, vdd, vref)

    # Measure the calibration switch
    print("frontend: calibration switch on over vref +/- 50 mV, then off", flush=True)
    cal, cpu_cal = run_cal(folder, vdd, vddq, vref)

    # Measure kickback at the sampling instants
    print(f"frontend: kickback, {SLICERS} slicers clocked for {KICK_CYCLES} cycles", flush=True)
    kick, cpu_kick = run_kickback(folder, vdd, vref)

    # Report
    ctle["ctle_peaking_db"] = ctle["ctle_gain_8g_db"] - ctle["ctle_dc_gain_db"]
    ctle["ctle_peak_db"] -= ctle["ctle_dc_gain_db"]
    ctle["ctle_low_current_pct"] = 100 * ctle["low_current_ua"] / ctle["pair_current_ua"]
    figures = {**odt, **ctle, **cal, **kick}
    order = ("odt_ohm", "odt_ohm_half", "odt_off_leakage_ua",
             "ctle_dc_gain_db", "ctle_peaking_db", "ctle_peak_db", "ctle_gain_spread_db", "ctle_gain_spread_low_db",
             "ctle_gain_spread_high_db", "ctle_power_mw", "pair_current_ua", "outcm_v", "ctle_offset_mv",
             "ctle_low_current_pct", "low_tail_vds", "high_pair_vds", "ctle_kickback_mv", "kick_input_mv",
             "cal_switch_ohm", "cal_off_low_ua", "cal_off_high_ua", "dq_input_ff", "pair_junction_af", "tail_junction_af")
    for key in order:
        print(f"{key} = {figures[key]:.4g}")
    print(f"frontend: {cpu_odt + cpu_ctle + cpu_cal + cpu_kick:.1f} CPU seconds in ngspice", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, OSError, ValueError, KeyError) as error:
        sys.exit(f"frontend: failed: {error}")
